Tail current over temperature
=============================

The oscillator's tail is a mirror of ib_vco, the bias cell's 50 uA sink shared by the two cores. The reference is vgs(xm1) over r_ref and moves little with temperature (42.9 uA at -40 C and 40.4 uA at 125 C at ss_hot, 48.1 and 45.2 uA at tt), so the core current is nearly flat and the tank amplitude follows the coil's Q. From -40 to 125 C the amplitude halves.

A tail share that rises with temperature was considered to hold the amplitude, because the varactor's large-signal capacitance follows the amplitude and was thought to carry a large part of the drift described in "Reach of a band across temperature". Before anything was built, the tail reference was scaled by hand at each end of the range to see how much drift goes when the amplitude is held. A cut of 50 MHz or more at ss_hot was needed to make the change worth building.

Hand-scaled runs
----------------

Every run uses the oscillator bench's deck (bias cell, both coils, every tank load, the band and vctrl given, ``.temp`` at the end of the range, 20 ns measured over the last 40 cycles). A meter is placed in series with ib_vco and a current-controlled source from ib_vco to vss adds k - 1 times the metered current, so the diodes of both cores carry k times the bias cell's reference. The process and supply are the corner's. The amplitude is the differential peak, the lesser of the i and q tanks, and the current is the oscillator's supply current. All figures are from the schematic.

====== ==== ===== ====== ==== ========= ============= ============
Corner Band vctrl Temp   k    f (MHz)   Amplitude (V) Current (mA)
====== ==== ===== ====== ==== ========= ============= ============
ss_hot 5    0.85  -40    1    4102.0    1.170         6.01
ss_hot 5    0.85  125    1    3970.8    0.624         5.76
ss_hot 5    0.85  -40    0.75 4100.4    0.899         4.58
ss_hot 5    0.85  125    1.35 3962.3    0.832         7.61
ss_hot 5    0.85  -40    0.85 4103.0    1.011         5.15
ss_hot 5    0.85  125    1.6  3955.2    0.969         8.89
ss_hot 5    0.85  -40    1.2  4090.8    1.351         7.13
ss_hot 5    0.85  125    0.8  3976.2    0.496         4.68
ss_hot 5    0.45  -40    1    3951.5    1.084         6.00
ss_hot 5    0.45  -40    0.75 3948.4    0.831         4.57
ss_hot 5    1.25  125    1    4110.2    0.714         5.77
ss_hot 5    1.25  125    1.35 4094.3    0.933         7.62
ss_hot 7    0.85  -40    1    4290.3    1.234         6.06
ss_hot 7    0.85  -40    0.75 4291.5    0.951         4.62
ss_hot 7    0.85  125    1    4145.8    0.671         5.81
ss_hot 7    0.85  125    1.35 4138.6    0.889         7.66
tt     3    0.85  -40    1    3958.4    1.263         6.88
tt     3    0.85  125    1    3855.9    0.698         6.58
tt     3    0.85  -40    0.75 3972.2    1.001         5.25
tt     3    0.85  125    1.35 3838.5    0.917         8.68
====== ==== ===== ====== ==== ========= ============= ============

Band 5 is the band kept at ss_hot and band 3 the one kept at tt. The reference currents quoted above are the meter readings of the runs with k = 1. The tt frequencies are about 60 MHz below those of the model bench's own decks, while the drift agrees within 2 MHz.

The drift at vmid is the -40 C frequency less the 125 C frequency of the same band. The reaches are the bench's, for band 5 alone (reach_low from 125 C at vmid and -40 C at 0.45 V, reach_high from 125 C at 1.25 V and -40 C at vmid).

====== ==== ============ ================= ============ =========== ============
Corner Band k at -40 C,  Amplitude at -40, Drift at     Reach below Reach above
            k at 125 C   125 C (V)         vmid (MHz)   (MHz)       (MHz)
====== ==== ============ ================= ============ =========== ============
ss_hot 5    1, 1         1.170, 0.624      131.2        19.3        8.2
ss_hot 5    0.75, 1.35   0.899, 0.832      138.1        13.9        -6.1
ss_hot 5    0.85, 1.6    1.011, 0.969      147.8
ss_hot 5    1.2, 0.8     1.351, 0.496      114.6
ss_hot 7    1, 1         1.234, 0.671      144.5
ss_hot 7    0.75, 1.35   0.951, 0.889      152.9
tt     3    1, 1         1.263, 0.698      102.5
tt     3    0.75, 1.35   1.001, 0.917      133.7
====== ==== ============ ================= ============ =========== ============

Conclusion
----------

The frequency at vmid falls as the amplitude rises. At 125 C the slope is about 40 MHz/V at ss_hot and 80 MHz/V at tt. At -40 C it is 53 MHz/V at tt, while at ss_hot the frequency stays within 3 MHz from 0.9 to 1.17 V and falls only above that. The amplitude lost on heating therefore raises the hot frequency and takes part of the drift away instead of adding to it.

With k = 0.75 at -40 C and 1.35 at 125 C the amplitude holds within 9 %, and the drift grows by 7 to 8 MHz at ss_hot (bands 5 and 7) and by 31 MHz at tt (band 3). Both band 5 reaches at ss_hot shrink, by 5 and 14 MHz. The oscillator current at 125 C rises from 5.8 to 7.6 mA at ss_hot and from 6.6 to 8.7 mA at tt. A tail share that rises with temperature was therefore not built, and the bias cell is unchanged.

The opposite scaling (1.2 at -40 C, 0.8 at 125 C) cuts the band 5 drift at ss_hot by 17 MHz, a third of what lock needs, and leaves 0.50 V at 125 C, which narrows the start-up margin at ss_hot and raises the cold amplitude that the device voltages at ff_cold bound. It was not pursued. The drift has to be met by the other means listed in "Reach of a band across temperature".

Not run: the vco_drift, vco and model benches under signoff at any corner, any run at ff_cold, the window's ends outside band 5 at ss_hot, and start-up with a scaled tail.
