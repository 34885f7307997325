bloquad datasheet
=================

Design
------

bloquad is a 4.0 GHz quadrature clock PLL on sky130 at 1.8 V. It multiplies a
125 MHz reference by 32 and delivers four CMOS clocks 90 degrees apart to the
transmit side of a 16 Gb/s quarter-rate serializer. The oscillator is a
series-coupled LC quadrature VCO, in which the coupling pair of each core sits
in series with its cross-coupled switch pair, so coupling and regeneration
share one current. Each tank tunes with an AC-coupled accumulation varactor in
three staggered sections and a three-bit MIM bank. Band search over the bank is
the only calibration. The loop is an integer-N charge-pump loop of the third
order, with a CML divide-by-2 followed by four TSPC divide-by-2 stages in its
feedback path. The logic sequences the start-up, runs band search and watches
lock through its APB3 registers.

::

    ref 125 MHz ──► PFD ──up/dn──► charge pump ──► loop filter ──vctrl──► S-QVCO (I and Q cores, coils outside)
                     ▲  └pwin─► logic           ▲ icp[3:0]                ▲ band[2:0]   │ i_p i_n q_p q_n
                     │                          bias                      │             ├─► 4 x CML-to-CMOS ─► clk0 clk90 clk180 clk270
                     └──fb 125 MHz── 4 x TSPC ÷2 ◄── CML-to-CMOS ◄── CML ÷2 ◄── I tank (dummy ÷2 input pair on Q tank)

The analog macro is the subcircuit ``bloquad`` in ``spice/bloquad.sp``, with
the two tank coils as pi models outside every drawn cell. qorder reads the
phase order of the running tanks into a static level, so that the logic can
restart the oscillator when it starts in the reverse order. The logic is the
SystemVerilog module ``bloquad_logic``. The integrator joins the two port to
port: fb, pwin and order run from the macro to the logic, and en_bias, en_vco,
clk_en, rst_div, preset, band and icp run back.

Ports
-----

.. list-table:: Ports of the macro (bloquad)
   :header-rows: 1
   :widths: 25 12 63

   * - Port
     - Direction
     - Function
   * - ref
     - in
     - 125 MHz reference, CMOS
   * - fb
     - out
     - divided clock to the logic, 125 MHz in lock
   * - pwin
     - out
     - high for a reference cycle whose phase error exceeds the lock window (about 1 ns)
   * - order
     - out
     - high while the tanks run in the specified quadrature order (clk90 a quarter period after clk0)
   * - clk0, clk90, clk180, clk270
     - out
     - the four 4.0 GHz CMOS clocks
   * - en_bias, en_vco
     - in
     - bias cell and oscillator enables
   * - clk_en
     - in
     - lets the four clocks run, retimed by each output on its own clock
   * - rst_div
     - in
     - holds the dividers in reset
   * - preset
     - in
     - ties the loop filter's capacitor to vmid, holds the pump's output and
       vctrl near vmid through small switches against the pump, which runs
       while en_vco is high, and shorts the oscillator's bias filters
   * - band0 to band2
     - in
     - capacitor bank code, band 0 the lowest frequency
   * - icp0 to icp3
     - in
     - pump current code, 50 uA a step
   * - vdd, vss
     - supply
     - 1.8 V and ground

.. list-table:: Ports of the logic (bloquad_logic)
   :header-rows: 1
   :widths: 25 12 10 53

   * - Port
     - Direction
     - Width
     - Function
   * - clk_ref
     - in
     - 1
     - 125 MHz reference
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low
   * - clk_logic
     - out
     - 1
     - clk_ref divided by 2, on which the APB3 master must run
   * - paddr, pwdata, prdata
     - in, in, out
     - 6, 16, 16
     - APB3 byte address and data
   * - psel, penable, pwrite
     - in
     - 1
     - APB3 control
   * - pready, pslverr
     - out
     - 1
     - pready is always high, pslverr marks an unmapped address or a refused write
   * - fb, pwin, order
     - in
     - 1
     - from the macro
   * - en_bias, en_vco, clk_en, rst_div, preset
     - out
     - 1
     - to the macro
   * - band
     - out
     - 3
     - to band0 to band2
   * - icp
     - out
     - 4
     - to icp0 to icp3, the code of the selected band
   * - lock, fault
     - out
     - 1
     - status

clk_en is high from lock until the oscillator is stopped. Each output buffer
takes it through two flip-flops and a latch clocked by its own output, so an
edge reaches the output within four of its cycles and never cuts a pulse. With
en_vco low the four clocks sit at ground and the buffers draw leakage alone.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Value
   * - supply
     - 1.8 V ± 5 %, one supply for the macro and the logic
   * - temperature
     - -40 to 125 C
   * - reference
     - 125 MHz, CMOS with about 20 ps edges (50 ohm and two inverters, clkinv_2 then clkinv_4, in every bench)
   * - clock loads
     - clkinv_4 and 30 fF of wire on each of clk0 to clk270
   * - tank coils
     - two, placed outside the drawn cells and joined to i_p, i_n and q_p, q_n, centre taps at vdd
   * - coil inductance
     - 2.0 nH differential (1 nH each half)
   * - coil Q
     - 10 at 4 GHz and 27 C, falling to about 7.5 at 125 C with the top metal's resistance
   * - coil capacitance to substrate
     - about 30 fF at each end and 20 fF at the centre tap
   * - coil matching
     - I coil within 0.1 % of the Q coil's inductance
   * - supply noise
     - white noise at most 215 nV/rtHz above the loop bandwidth, and a tone at most 0.071 mV for each MHz of its frequency (0.18 mV at 2.2 MHz), for the oscillator's supply pushing of -213 to -281 MHz/V (vco bench, ``signoff sim`` on 432e78d, schematic; the README's section on the supply gives the derivation)

The tanks sit at vdd through the coils, so supply noise reaches the oscillator
as frequency noise. The quadrature error follows the inductance difference
between the two coils, which makes their matching an integration requirement
of the quadrature row. The jitter figures below take the reference as
noiseless.

Registers
---------

All registers are 16 bits wide at even byte addresses, and an access takes two
clk_logic cycles with no wait state. A write to COUNT or PWIN, to BAND outside
manual mode or during band search, or to LOCK_CFG with a count tolerance or a
lock count of 0 is refused with PSLVERR and changes nothing.

.. list-table::
   :header-rows: 1
   :widths: 12 14 60 14

   * - Address
     - Name
     - Fields
     - Reset
   * - 0x00
     - CTRL
     - 0 start (write 1, reads 0), 1 relock enable, 2 manual band
     - 0x0002
   * - 0x02
     - STATUS
     - 3:0 state, 4 lock, 5 loss of lock (sticky, write 1 to clear), 6 fault, 8:7 cause, 9 search done, 10 order, 11 acquisition timed out
     - 0x0000
   * - 0x04
     - BAND
     - 2:0 band driven to the bank
     - 0x0000
   * - 0x06
     - LOCK_CFG
     - 3:0 count tolerance, 7:4 phase-window fail limit, 15:8 lock windows
     - 0x0411
   * - 0x08
     - SEARCH_CFG
     - 0 final counts of 512 cycles, 7:4 reach, 15:8 settle time in clk_logic cycles
     - 0x1090
   * - 0x0A
     - COUNT
     - 11:0 fb count of the last band-search window (read only)
     - 0x0000
   * - 0x0C
     - PWIN
     - 11:0 flagged reference cycles since reset, modulo 4096 (read only)
     - 0x0000
   * - 0x10 + 2 b
     - ICP0 to ICP7
     - 3:0 pump code used while band b is selected
     - 0x0004

The fault causes are 1 (no band reaches down to 4.0 GHz), 2 (no band reaches up
to it) and 3 (the oscillator started in the reverse order three times in a
row). Every pump code from 1 to 15 holds its static offset within 8 ps at every
corner, and every ICP register resets to code 4, from which the filter was
chosen. The pump runs during band search, so each count is taken with the
loop pulling the band toward 4.0 GHz, not at vmid. The logic's reference
manual gives the sequence, band search, lock detection and the bring-up
library.

Results
-------

Every figure comes from the schematic with the drawn divider's extracted
layout in its place, from the phase-domain model fitted at each corner to those
simulations, or from the logic's own tools, as its source says. The figures
were printed by ``.ci/run`` on a fresh clone of commit ec08b43, through
``signoff run`` on ``signoff/cml_div2.toml`` and ``signoff/bloquad.toml``, and
the bench column names the run of that CI run that made each one. Every bench
ran its own simulations. The same figure comes from ``signoff sim
signoff/bloquad.toml BENCH --corner CORNER``. The loop figures come from two
runs. The settling run has a behavioural oscillator and divider fitted at the
corner, with the bias cell, PFD, pump and filter on transistors. The two
ten-cycle runs are the whole macro on transistors, started about 50 ps either
side of the settling run's lock point. A blank cell is a corner that the row
does not name, and an unmet figure is marked as such.

.. list-table::
   :header-rows: 1
   :widths: 24 16 10 10 10 16 14

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - Source
     - Bench
   * - range_low
     - at most 3.9 GHz
     - 3.582
     - 3.515
     - 3.649
     - schematic
     - vco
   * - range_high
     - at least 4.1 GHz
     - 4.343
     - 4.290
     - 4.316
     - schematic
     - vco
   * - band_overlap
     - at least 1 MHz
     - 201.7
     - 146.5
     - 204.9
     - schematic
     - vco
   * - divider_low
     - at most 3.4 GHz
     - 2.6
     - 2.6
     - 2.6
     - extracted layout
     - cml_div2
   * - divider_high
     - at least 4.8 GHz
     - 6.2
     - 6.2
     - 6.2
     - extracted layout
     - cml_div2
   * - drawn_divider_high
     - at least 4.8 GHz
     - 6.2
     - 6.2
     - 6.2
     - extracted layout
     - cml_div2, in signoff/cml_div2.toml
   * - tspc_divider_low
     - at most 1.7 GHz
     - 0.125
     - 0.125
     - 0.125
     - schematic
     - tspc_div2
   * - tspc_divider_high
     - at least 2.4 GHz
     - 4.5
     - 3.6
     - 5.0
     - schematic
     - tspc_div2
   * - bandwidth, open-loop unity-gain frequency
     - 1.5 to 4 MHz
     - 2.42
     - 2.07
     - 2.71
     - model
     - model
   * - phase_margin
     - at least 55 deg
     - 59.8
     - 61.0
     - 56.8
     - model
     - model
   * - bandwidth_window_low, open-loop unity-gain frequency
     - at least 1.5 MHz
     - 2.29
     - 1.53
     - 2.18
     - model
     - model
   * - bandwidth_window_high, open-loop unity-gain frequency
     - at most 4 MHz
     - 2.51
     - 2.20
     - 3.20
     - model
     - model
   * - phase_margin_window
     - at least 55 deg
     - 57.8
     - 58.1
     - 56.3
     - model
     - model
   * - jitter
     - at most 1.5 ps
     - 0.51
     - 0.65
     - 0.53
     - model, estimate
     - model
   * - temperature_drift
     - at least 0 mV
     - 271.7
     - 141.1
     - 217.8
     - model, from a plant that holds vctrl at vmid during band search,
       which the circuit does not do
     - model
   * - lock_time
     - at most 20 us
     - 17.25
     - 16.99
     - 17.25
     - model with the RTL in Icarus
     - model
   * - reference_spur
     - at most -40 dBc
     - -70.3
     - -68.9
     - -73.7
     - schematic
     - pump
   * - quadrature
     - at most 3 deg
     - 0.22
     - 0.45
     - 0.29
     - schematic
     - quad
   * - quadrature_mismatch
     - at most 3 deg
     - 4.75, unmet
     - 4.17, unmet
     - 7.00, unmet
     - schematic
     - quad, 8 seeds
   * - quadrature_early
     - at least -3 deg
     - -0.19
     - -0.45
     - -0.29
     - schematic
     - quad
   * - quadrature_early_mismatch
     - at least -3 deg
     - -4.75, unmet
     - -3.45, unmet
     - -7.00, unmet
     - schematic
     - quad, 8 seeds
   * - quadrature_coil
     - at most 3 deg
     - 0.67
     - 0.73
     - 1.57
     - schematic
     - quad
   * - clock_swing
     - at least 90 %
     - 105.7
     - 103.1
     - 105.7
     - schematic
     - quad
   * - clock_duty_low
     - at least 45 %
     - 49.7
     - 50.8
     - 51.6
     - schematic
     - quad
   * - clock_duty_high
     - at most 55 %
     - 49.7
     - 51.3
     - 51.7
     - schematic
     - quad
   * - clock_off_level
     - at most 5 % of vdd
     - 1e-5
     - 2.5e-4
     - 1.7e-6
     - schematic
     - quad
   * - clock_off_current
     - at most 10 uA
     - 0.019
     - 0.373
     - 0.0044
     - schematic
     - quad
   * - clock_runts
     - at most 0 pulses under 100 ps
     - 0
     - 0
     - 0
     - schematic
     - quad
   * - clock_enable_edges
     - at most 0 edges without effect
     - 0
     - 0
     - 0
     - schematic
     - quad
   * - quadrature_order_start
     - 80 to 100 deg
     - 90.0
     - 90.0
     - 90.1
     - schematic
     - vco_order
   * - quadrature_order_held
     - 80 to 100 deg
     - 90.0
     - 90.0
     - 270.1, unmet
     - schematic
     - vco_order
   * - quadrature_order_restart
     - 80 to 100 deg
     - 90.0
     - 90.0
     - 90.1
     - schematic
     - vco_order
   * - startup_efold
     - at most 0.5 ns
     - 0.52, unmet
     - 1.20, unmet
     - 0.42
     - schematic
     - vco
   * - supply_split
     - at most 0.1 mA
     - 0.00098
     - 0.00080
     - 0.00092
     - schematic
     - vco_split
   * - pump_static_offset
     - -15 to 15 ps
     - -4.7
     - -5.7
     - -2.5
     - schematic
     - pump
   * - pump_code_offset
     - -15 to 15 ps
     - -3.8
     - -7.4
     - -2.8
     - schematic
     - pump
   * - lock_tt
     - at most 100 ps
     - 12.3
     -
     -
     - schematic, behavioural oscillator and divider
     - loop, settling run
   * - lock
     - at most 100 ps
     - 12.3
     - 11.6
     - 6.0
     - schematic, behavioural oscillator and divider
     - loop, settling run
   * - lock_ratio
     - at most 1000 ppm
     - 257
     - 515
     - 141
     - schematic
     - loop, ten-cycle runs
   * - lock_sign
     - at least 1
     - 1
     - 1
     - -1, unmet
     - schematic
     - loop, ten-cycle runs
   * - loop_static_offset
     - -15 to 15 ps
     - -12.5
     - -11.6
     - -14.9
     - schematic
     - loop, ten-cycle runs
   * - loop_gain_bandwidth
     - 1.5 to 4 MHz
     - 2.31
     - 2.06
     - 2.74
     - model, lock point alone
     - loop_gain
   * - loop_gain_phase_margin
     - at least 55 deg
     - 60.2
     - 61.2
     - 56.7
     - model, lock point alone
     - loop_gain
   * - model_agreement
     - at most 20 %
     - 9.0
     - 11.1
     - 10.2
     - model against the settling run
     - loop
   * - power
     - at most 40 mW
     - 38.63
     -
     -
     - schematic
     - loop, ten-cycle runs
   * - logic_bench
     - at most 0 failed checks
     - 0
     -
     -
     - RTL in Icarus
     - logic
   * - logic_cases
     - at least 5 cases
     - 40
     -
     -
     - RTL in Icarus
     - logic
   * - logic_reset
     - at most 0 unknown outputs
     - 0
     -
     -
     - RTL in Icarus
     - logic
   * - flow_setup
     - at least 0 ns
     - 0.72
     -
     -
     - routed logic
     - flow
   * - flow_hold
     - at least 0 ns
     - 0.16
     -
     -
     - routed logic
     - flow
   * - flow_violations
     - at most 0
     - 0
     -
     -
     - routed logic
     - flow

The rows quadrature_early, quadrature_early_mismatch, quadrature_coil,
clock_swing, clock_duty_low, clock_duty_high, clock_off_level,
clock_off_current, clock_runts, clock_enable_edges, quadrature_order_start,
quadrature_order_held, quadrature_order_restart, startup_efold, supply_split,
tspc_divider_low, tspc_divider_high, pump_static_offset, pump_code_offset and
loop_static_offset are the project's own, placed beside the rows of the
specification that they extend. The divider divided
every point of its sweep from 2.6 to 6.2 GHz in 0.2 GHz steps, so its two rows
give the sweep's ends. drawn_divider_high is judged in the drawn divider's own configuration on
the extracted netlist, and the flow rows time the logic's own slow and fast
corners with a 5 % derate. The row power binds at tt alone, and the same run
read 31.2 mW at ss_hot and 48.3 mW at ff_cold.

The jitter is an estimate from device noise and simulated sensitivities, since
ngspice has no periodic noise analysis. The slow noise of the tails and bias
lines enters through the oscillator's measured pushing. The divider's and
detector's timing noise enters as source divider_pfd, from charge kicks and
.noise along each edge of the fb path, with 205, 342 and 174 fs at the output
at tt, ss_hot and ff_cold (16, 27 and 11 % of the variance). That is above the
100 fs that the jitter budget gives the divider and the PFD, mostly from the
small internal devices of the detector's kit flip-flops.

Stretch rows
------------

The stretch rows are printed by every run and gate nothing. The figures are
those of the same CI run on commit ec08b43.

.. list-table::
   :header-rows: 1
   :widths: 24 20 10 10 10 26

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - Result
   * - jitter_stretch
     - at most 0.3 ps
     - 0.51
     - 0.65
     - 0.53
     - missed
   * - quadrature_3sigma
     - at most 3 deg, mean plus three sigma over 8 seeds
     - 6.57
     - 6.52
     - 8.82
     - missed
   * - spur_stretch
     - at most -60 dBc
     - -70.3
     - -68.9
     - -73.7
     - met
   * - power_stretch
     - at most 30 mW at tt
     - 38.63
     -
     -
     - missed

Unmet rows
----------

Each row below is listed as open in the project's pending list.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Row
     - Reason
   * - quadrature_mismatch, quadrature_early_mismatch
     - Under the kit's mismatch the worst quarter over eight seeds reaches 4.75, 4.17 and 7.00 deg at tt, ss_hot and ff_cold, and the shortest -4.75, -3.45 and -7.00 deg. The seeds draw differently from earlier runs since the bias cell's pull-up, the extracted divider and the buffers' enable added devices; the last run before them read 2.69, 2.78 and 3.41 deg. The buffers and their loads carried 91 % of the variance at tt. A resized buffer, the device multiplier, a buffer with complementary paths and a gate-only dummy were tried, and none was adopted.
   * - lock_sign
     - At ff_cold the whole loop's net charge a cycle is zero with fb 14.9 ps early, and the settling run locks at -5.7 ps. The early ten-cycle run still carries the varactors' start-up charge in its first cycles, and the cycles between the two points read a correction sign of -1. Three attempts are recorded in the design note on the static offset of the whole loop.
   * - quadrature_order_held
     - At ff_cold a reverse order that is already at full amplitude persists for as long as en_vco stays high (270 deg in bands 0 and 7). Only a restart through en_vco ends it, which the sequencer makes when it reads order low (row quadrature_order_restart).
   * - startup_efold
     - The envelope's e-fold time from a small start is 1.20 ns at ss_hot and 0.52 ns at tt, both in band 0 at 0.45 V, where the coil's loss is highest. At tt it rises from 0.47 ns at -40 C to 0.78 ns at 125 C (note "Temperature sweep at tt"). Wider switch and coupling pairs with a smaller bank reached 0.46 ns at ss_hot but cost the temperature_drift row there (-39 mV), and more tail current or lvt switches did not serve (note "Start-up margin at ss_hot").

Power by block
--------------

The power of each block at tt was measured by the power_split bench (``make
power``), which runs the whole macro on transistors for ten reference cycles
with each instance's vdd pin fed through its own 0 V source. The run starts in
lock from the oscillator fit, with the filter set for 4.0 GHz and fb aimed at
the reference, and each figure is the mean over the last four reference cycles.
The figures come from the schematic with the extracted divider, in ``signoff
sim signoff/bloquad.toml power_split --corner tt`` on commit f0c7f70, with the
output buffers' enable and clk_en retiming in place. From the second reference
edge on, that run held the phase error within 15.9 ps. It read 38.624 mW from
the supply, equal to the sum of the blocks. Before the enable (commit 4929caf)
the same bench read 32.966 mW, with 10.539 mW in the four output buffers and
1.877 mW in the divider's buffer.

.. list-table::
   :header-rows: 1
   :widths: 40 30 15 15

   * - Block
     - Instances
     - Power (mW)
     - Share (%)
   * - bias
     - xbias
     - 0.287
     - 0.7
   * - oscillator cores, through the coil taps
     - xcoil_i, xcoil_q
     - 12.203
     - 31.6
   * - qvco, at its own vdd pin
     - xqvco
     - 0.594
     - 1.5
   * - output buffers
     - xbuf0, xbuf90, xbuf180, xbuf270
     - 16.206
     - 42.0
   * - qorder
     - xqorder
     - 0.417
     - 1.1
   * - cml_div2
     - xdiv
     - 2.484
     - 6.4
   * - divider dummy
     - xdummy
     - 2.487
     - 6.4
   * - divider buffer
     - xbufdiv
     - 2.566
     - 6.6
   * - tspc stages
     - xtspc1 to xtspc4
     - 0.172
     - 0.4
   * - fb driver
     - xfb_a, xfb_b
     - 0.012
     - 0.03
   * - pfd
     - xpfd
     - 0.149
     - 0.4
   * - cp
     - xcp
     - 1.048
     - 2.7
   * - loop_filter
     - xlf
     - 0.000
     - 0
   * - total
     -
     - 38.624
     - 100

The two cores' tails draw their current through the coils' centre taps, and
qvco's own pin carries the tail reference. The bias cell's outputs sink their
currents, so each block's reference current is counted with that block. The
bench reads the four output buffers as one group. Each buffer draws about 0.8 mA
more than before its enable, for the two retiming flip-flops and the latch
clocked at 4 GHz and the added NAND and output inverter, and the divider's
buffer, whose clk_en is tied high, keeps its flip-flops clocked as well. The
divider's dummy draws within 0.2 % of the divider. Each tspc stage draws half
the power of the one before it, at half its clock rate.

Plots
-----

.. figure:: plots/tuning_curves.png

   Tuning curves of the eight bands at tt, schematic with the extracted
   divider (``make vco CORNER=tt`` and ``make plots`` on commit 592846c; the
   vco_sweep bench read 3.582 to 4.343 GHz and took 5.96 CPU minutes).

.. figure:: plots/lock_transient.png

   Lock transient at tt (the settling run at tt of the CI run on commit
   ec08b43, drawn by ``benches/plot_lock.py`` from that run's folder).

.. figure:: plots/cold_start.png

   Cold start at tt: the band search with the plant holding vctrl at vmid
   during band search, which the circuit does not do, then the loop's
   acquisition and lock, with the RTL in Icarus around the plant that the model
   bench fitted at tt in the release run on commit 592846c (model). It was drawn by
   ``make coldstart-plot`` with that plant, which runs ``tb/coldstart.py`` and
   ``tb/plot_coldstart.py``, and reads lock at 17.25 us in band 5.

.. figure:: plots/phase_noise.png

   Phase noise by source at tt (the model bench at tt of the CI run on commit
   ec08b43, drawn by ``benches/plot_phase_noise.py`` from its noise.json). This
   is an estimate from device noise and simulated sensitivities.

.. figure:: plots/cml_div2_layout.png

   Layout of the drawn divider, 66.8 by 58.8 um, drawn by
   ``layout/plot_cml_div2.py`` from the GDS that ``layout/cml_div2.py`` of
   commit e58da36 writes.
