CML-to-CMOS output stage at 4 GHz
=================================

The first buffer converted the pair's resistor-loaded output through one
ac-coupled, self-biased inverter and a dc-coupled driver, both with
``pfet_01v8_lvt`` at 0.35 um. At 4 GHz neither stage had a gain much above one.
With the ss_hot tank (0.50 V differential peak) clk0 swung from 0.29 to 1.14 V
and was high for 38 % of the cycle, and eight copies on the same source
differed by 7.2 ps rms in delay with the kit's mismatch (schematic, buffer
alone on a sine source with 100 ohm source impedance, clkinv_4 and 30 fF,
ss_hot, seed 1, run by hand).

Two further gain stages, still dc-coupled after the self-biased one, brought
the swing to 94 % of vdd at ss_hot but left the delay sigma at 5.7 ps and the
duty at 56 %. Each dc-coupled stage compares a partial swing with its own
threshold, and the threshold mismatch of 1 to 2 um devices divided by the
slope at that node gave most of the spread. Mixing ``nfet_01v8_lvt`` in the
self-biased stage with standard devices in the next one also moved the
thresholds apart across the corners, so the duty at ss_hot fell to 14 %.

In the present buffer every stage is ac-coupled and held at its own threshold
by a 15 kohm feedback resistor, so no stage's threshold offset reaches the
next. The inverters use ``nfet_01v8_lvt`` and the short ``pfet_01v8``
(0.15 um) at a ratio of 1 to 3, tapered 1.5, 4 and 6 um (nmos) into the load.
The figures below come from the same hand-run testbench (schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Output low (V)
     - Output high (V)
     - Duty at the clkinv_4 threshold (%)
     - Supply current with the load (mA)
   * - tt
     - -0.013
     - 1.811
     - 52.0
     - 1.51
   * - ss_hot
     - 0.020
     - 1.681
     - 51.2
     - 1.40
   * - ff_cold
     - -0.013
     - 1.903
     - 51.4
     - 1.65

With sixteen copies at ss_hot (seed 1) the delay sigma is 0.87 ps and the duty
51.3 ± 0.1 %. Runs with the mismatch switched off in every group but one gave
about 0.35 ps for the input pair, 0.16 ps for its load resistors, and 0.4 to
0.6 ps for each of the three inverter stages. The input pair alone meets the
0.35 ps aim, but the whole buffer does not, and doubling every inverter's
width lowered the total only to about 0.8 ps in the same run. The supply
current at tt is 1.51 mA against 1.18 mA for the first buffer.

At the crossing of slow process and -40 C (1.71 V, passives low), which is
outside the three signoff corners, the short ``pfet_01v8`` is weak at
mid-rail and the buffer swings only from 0.32 to 1.08 V with a duty of 40 %
(same hand-run testbench, threshold taken as 0.85 V). The first buffer swung
from 0.16 to 0.98 V there. A pmos ratio of 4 instead of 3 raised the swing only
to 0.21 to 1.22 V, for 6 % more current at tt, and was not kept. This case is
open.

The chain was later cut to one inverter of 4.5 um (nmos) feeding the driver,
to lower the delay spread under mismatch. Its figures are in the note on the
quadrature error with mismatch. At the crossing of slow process and -40 C
(1.71 V, passives low, nominal devices) both buffers were run on the
sixteen-buffer testbench of that note with a threshold of 0.85 V. The buffer of
three inverter stages swung from 0.08 to 1.31 V with a duty of 43.4 %, and the
present one swings from 0.05 to 1.48 V with a duty of 42.5 % (schematic). The
earlier figures for this crossing came from another testbench, and the case
stays open.
