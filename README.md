# bloquad

bloquad is a 4.0 GHz quadrature clock PLL on sky130 at 1.8 V. It multiplies a 125 MHz reference by 32 and delivers four CMOS clocks 90 degrees apart to the transmit side of a 16 Gb/s quarter-rate serializer. Its oscillator is a series-coupled LC quadrature VCO (S-QVCO): in each of the two cores the coupling pair sits in series with the cross-coupled switch pair, so coupling and regeneration share one current. Each tank tunes with an AC-coupled accumulation varactor in three staggered sections and a three-bit MIM bank, and band search over the bank is the only calibration.

```
 ref 125 MHz ──► PFD ──up/dn──► charge pump ──► loop filter ──vctrl──► S-QVCO (I and Q cores, coils outside)
                  ▲  └pwin─► logic           ▲ icp[3:0]                ▲ band[2:0]   │ i_p i_n q_p q_n
                  │                          bias                      │             ├─► 4 x CML-to-CMOS ─► clk0 clk90 clk180 clk270
                  └──fb 125 MHz── 4 x TSPC ÷2 ◄── CML-to-CMOS ◄── CML ÷2 ◄── I tank (dummy ÷2 input pair on Q tank)
```

Every analog block is a hand-written SPICE subcircuit on the kit's devices, one block a file in `spice/`, and `spice/bloquad.sp` wires them with the two coils. qorder samples the phase order of the running oscillator into a static level, so that the logic can restart the oscillator when it starts in the reverse order. The logic in `rtl/` (SystemVerilog, clocked by clk_logic, the reference divided by two) sequences the start-up, runs band search and watches lock through its APB3 registers, which `rtl/README.md` lists. The C library in `bringup/` takes the part from reset to lock through those registers alone. The phase-domain model in `model/` (NumPy and SciPy) is fitted at each corner from block simulations, and gives bandwidth, phase margin, the jitter estimate, the drift run and the step response. The CML divider is drawn by a klayout.db script in `layout/` and has its own analog configuration, `signoff/cml_div2.toml`, and every bench of the macro that holds it simulates its extracted layout. The logic goes through the stock OpenROAD flow on sky130hd by `flow/run.py`, routed and timed at its slow and fast corners. `doc/datasheet.rst` gives the macro to an integrator: ports, operating conditions, registers and every row with its figure.

## Using the macro

The analog macro is the subcircuit `bloquad` in `spice/bloquad.sp`, and the logic is the module `bloquad_logic` in `rtl/`. The two are joined port to port by the integrator: fb, pwin and order run from the macro to the logic, and en_bias, en_vco, clk_en, rst_div, preset, band and icp run back. Both sit on one 1.8 V supply.

| Port (bloquad) | Direction | Function |
|---|---|---|
| ref | in | 125 MHz reference, CMOS, driven as by two clkinv stages (about 20 ps edges) |
| fb | out | divided clock to the logic, 125 MHz when locked |
| pwin | out | high for a reference cycle whose phase error exceeds the lock window |
| order | out | high when the tanks run in the specified quadrature order |
| clk0, clk90, clk180, clk270 | out | the four 4.0 GHz CMOS clocks, each sized for clkinv_4 and 30 fF of wire |
| en_bias, en_vco | in | bias cell and oscillator enables, from the logic |
| clk_en | in | lets clk0 to clk270 run; each output retimes it on its own clock, so no pulse is cut, and holds it low while clk_en is low |
| rst_div | in | holds the dividers in reset |
| preset | in | ties the loop filter's capacitor to vmid, and holds the pump's output and vctrl near vmid through small switches against the pump, which runs while en_vco is high |
| band0 to band2 | in | capacitor bank code, band 0 the lowest frequency |
| icp0 to icp3 | in | pump current code, 50 uA a step |
| vdd, vss | supply | 1.8 V ± 5 % and ground |

The logic's ports and its registers are listed in `rtl/README.md`. Its APB3 master must run on clk_logic, which the logic brings out. With en_vco low the four clocks sit at ground and the buffers draw leakage alone. A clk_en edge reaches an output within four of its cycles, after a two-flip-flop synchroniser, and the divider's own buffer ignores clk_en, so fb runs through band search.

### Coils

The two tank coils are not part of any drawn block. `spice/bloquad.sp` instantiates the pi model of `spice/coil.sp` on each tank (xcoil_i on i_p and i_n, xcoil_q on q_p and q_n, centre taps at vdd), so that every bench simulates the tanks with their coils. In the macro the coils are placed outside the drawn cells and joined to the same four nets.

| Coil property | Value |
|---|---|
| inductance | 2.0 nH differential (1 nH each half), centre tap to vdd |
| Q at 4 GHz, 27 C | 10, falling to about 7.5 at 125 C with the top metal's resistance |
| capacitance to substrate | about 30 fF at each end and 20 fF at the tap |
| matching between the I and Q coils | within 0.1 % of inductance |

The quadrature error follows the inductance difference between the two coils, so the matching is an integration requirement of the 3 degree quadrature row. The quad bench runs the I coil 0.2 % above and below the Q coil with nominal devices and gives the larger worst quarter as the row quadrature_coil (schematic, `signoff sim signoff/bloquad.toml quad --corner CORNER` on commit 192afe9):

| Corner | I coil 0.2 % larger | I coil 0.2 % smaller | Tank phase, larger and smaller |
|---|---|---|---|
| tt | -0.58 deg | +0.56 deg | -0.44 and +0.41 deg |
| ss_hot | +0.41 deg | -0.41 deg | -0.31 and +0.29 deg |
| ff_cold | +1.31 deg | -1.26 deg | -1.03 and +0.91 deg |

Scaled linearly, a 0.1 % difference costs about 0.65 degree at ff_cold, more than three times the 0.19 degree that the quadrature budget of the architecture allows the coils from the tt figure.

### Supply

The oscillator's frequency follows its supply, because the tanks sit at vdd through the coils while vctrl is referred to ground. Above the loop bandwidth the loop no longer corrects it, so the oscillator's supply must be clean there. The vco bench prints the pushing at each corner's lock point as supply_pushing_mhz_per_v. It comes from one run in which both supplies and the logic levels step from 20 mV below vdd to 20 mV above, and the frequency 14 ns after the step is compared with the frequency just before it. The bias filters hold their nodes through the step as they do for supply noise above their 160 kHz corner. At a slow supply change the varactor biases follow the supply and largely cancel the pushing (+38 MHz/V at ss_hot), so the figure below applies above about 1 MHz only.

| Corner | Lock point, band and vctrl | Pushing (MHz/V) | Loop bandwidth (MHz) | Jitter without supply noise (ps) |
|---|---|---|---|---|
| tt | 5, 0.772 V | -246 | 2.24 | 0.50 |
| ss_hot | 5, 0.929 V | -213 | 2.32 | 0.56 |
| ff_cold | 4, 0.877 V | -281 | 2.77 | 0.51 |

The pushing comes from the schematic (`signoff sim signoff/bloquad.toml vco --corner CORNER` on commit 432e78d). The loop bandwidth and the jitter are those of the results below (model). The lock point is found from the range runs along a straight line through each band's window ends, within 14 MHz of 4.0 GHz.

White supply noise of density e_n (one-sided) between the loop bandwidth f_c and f_h = 62.5 MHz gives, with the loop taken as an ideal high-pass at f_c for the oscillator, the rms jitter

    sigma_t = |K_s| e_n sqrt(1/f_c - 1/f_h) / (2 pi f_0)

where K_s is the pushing and f_0 is 4.0 GHz. The jitter row allows 1.5 ps rms in all, and the jitter without supply noise (sigma_0) adds in power, so the supply may carry at most

    e_n = 2 pi f_0 sqrt((1.5 ps)^2 - sigma_0^2) / (|K_s| sqrt(1/f_c - 1/f_h))

A supply tone of peak amplitude A at a frequency f_m above the loop bandwidth modulates the frequency by K_s A and gives two spurs at 20 log10(|K_s| A / (2 f_m)) dBc each. The -40 dBc spur row then allows at most

    A = 0.02 f_m / |K_s|

which is smallest at the loop bandwidth. The loop's peaking near its bandwidth is left out of both.

| Corner | Largest noise density (nV/rtHz) | Largest tone at the loop bandwidth (mV) | Largest tone at 10 MHz (mV) |
|---|---|---|---|
| tt | 220 | 0.18 | 0.81 |
| ss_hot | 255 | 0.22 | 0.94 |
| ff_cold | 215 | 0.20 | 0.71 |

ff_cold binds the noise density at 215 nV/rtHz and, with the largest pushing, every tone above 2.8 MHz (0.071 mV for each MHz of the tone's frequency). Between 2.2 and 2.8 MHz tt binds, at 0.18 mV at its bandwidth. A tone at its limit adds 0.56 ps rms of its own, so a supply that carries both noise and tones is held to a share of each.

### Bring-up

The C library in `bringup/` takes the macro from reset to lock through register reads and writes alone. The integrator supplies a read and a write callback that perform one APB transfer each.

```c
#include "bloquad_bringup.h"

static uint16_t apb_read(void *bus, uint8_t address) { return my_apb_read(bus, address); }
static void apb_write(void *bus, uint8_t address, uint16_t value) { my_apb_write(bus, address, value); }

struct bloquad_settings settings;
struct bloquad_result result;
bloquad_default_settings(&settings);
int code = bloquad_bring_up(apb_read, apb_write, bus, &settings, &result);
if (code != BLOQUAD_LOCKED)
    report(bloquad_code_name(code), result.status, result.band, result.count);
```

`bloquad_bring_up` writes the pump codes and the lock and search settings, starts the sequence and polls STATUS until the sequencer reports lock or a fault. Its poll limit follows from the lock window count and the search length that it wrote, so a slow lock setting gets a longer wait. It returns BLOQUAD_LOCKED with the kept band and its last count, or one of these codes.

| Code | Meaning |
|---|---|
| BLOQUAD_NO_BAND_FAST, BLOQUAD_NO_BAND_SLOW | the kept band counts beyond its reach of the target, so no band reaches 4.0 GHz |
| BLOQUAD_ORDER_REVERSED | the oscillator started in the reverse quadrature order three times in a row |
| BLOQUAD_NO_LOCK | acquisition timed out with relock disabled |
| BLOQUAD_TIMEOUT | STATUS showed neither lock nor a fault within the poll limit |
| BLOQUAD_BAD_SETTINGS | a lock threshold below the legal minimum of `rtl/README.md`, refused before any write |
| BLOQUAD_READBACK | a register read back differently from what was written |
| BLOQUAD_UNKNOWN_FAULT | fault set with a cause that the library does not know |
| BLOQUAD_DEAD_BUS | a register bit that always reads 0 read 1, so no bloquad answers at that address (a bus reading all ones, for example) |

## Results

Every figure below comes from the schematic with the drawn divider's extracted layout in place of cml_div2 (it loads the I tank in every bench that holds it), from the model fitted to those simulations, or from the logic's own tools, as its run says. Each was made by `.ci/run` on a fresh clone of commit ec08b43, through `signoff run signoff/bloquad.toml` (its benches are those of `signoff sim signoff/bloquad.toml BENCH --corner CORNER`), and every bench ran its own simulations. The loop figures come from the two-run form: the settling run has a behavioural oscillator and divider fitted at the corner, with the bias cell, PFD, pump and filter on transistors, and the two ten-cycle runs are the whole macro on transistors started about 50 ps either side of the settling run's lock point. A row marked open is listed in `signoff/pending` with its reason. The datasheet, `doc/datasheet.rst`, gives the same table with the operating conditions and the power by block.

| Row | Limit | tt | ss_hot | ff_cold | Source, run |
|---|---|---|---|---|---|
| range_low, lowest band at 0.45 V (GHz) | at most 3.9 | 3.582 | 3.515 | 3.649 | schematic, vco |
| range_high, highest band at 1.25 V (GHz) | at least 4.1 | 4.343 | 4.290 | 4.316 | schematic, vco |
| band_overlap, smallest (MHz) | at least 1 | 201.7 | 146.5 | 204.9 | schematic, vco |
| divider_low (GHz) | at most 3.4 | 2.6 | 2.6 | 2.6 | extracted layout, cml_div2, sweep end |
| divider_high (GHz) | at least 4.8 | 6.2 | 6.2 | 6.2 | extracted layout, cml_div2, sweep end |
| bandwidth, open-loop unity-gain frequency at the lock point (MHz) | 1.5 to 4 | 2.42 | 2.07 | 2.71 | model with the measured charge slope, model |
| phase_margin at the lock point (deg) | at least 55 | 59.8 | 61.0 | 56.8 | model, model |
| bandwidth_window_low, open-loop unity-gain frequency (MHz) | at least 1.5 | 2.29 | 1.53 | 2.18 | model, model |
| bandwidth_window_high, open-loop unity-gain frequency (MHz) | at most 4 | 2.51 | 2.20 | 3.20 | model, model |
| phase_margin_window (deg) | at least 55 | 57.8 | 58.1 | 56.3 | model, model |
| jitter, 10 kHz to 62.5 MHz, estimate (ps) | at most 1.5 | 0.51 | 0.65 | 0.53 | model, model |
| temperature_drift (mV), a figure from a plant that holds vctrl at vmid during band search, which the circuit does not do | at least 0 | 271.7 | 141.1 | 217.8 | model, model |
| lock_time from cold start (us) | at most 20 | 17.25 | 16.99 | 17.25 | model with the RTL in Icarus, model |
| reference_spur (dBc) | at most -40 | -70.3 | -68.9 | -73.7 | schematic, pump |
| quadrature, nominal, worst quarter's departure (deg) | at most 3 | 0.22 | 0.45 | 0.29 | schematic, quad |
| quadrature_mismatch, largest of 8 seeds (deg) | at most 3 | 4.75, open | 4.17, open | 7.00, open | schematic, quad samples |
| lock_tt and lock, largest phase error over the last 16 cycles (ps) | at most 100 | 12.3 | 11.6 | 6.0 | settling run, loop |
| lock_ratio, oscillator cycles per fb cycle against 32 (ppm) | at most 1000 | 257 | 515 | 141 | schematic, ten-cycle runs, loop |
| lock_sign, counted from the lock point | 1 | 1 | 1 | -1, open | schematic, ten-cycle runs, loop |
| model_agreement, step response (%) | at most 20 | 9.0 | 11.1 | 10.2 | model against the settling run, loop |
| power, whole macro locked (mW) | at most 40 at tt | 38.63 | | | schematic, ten-cycle runs, loop |
| logic_bench, failed checks | at most 0 | 0 | | | Icarus, logic |
| logic_cases | at least 5 | 40 | | | Icarus, logic |
| logic_reset, unknown outputs | at most 0 | 0 | | | Icarus, logic |
| flow_setup, worst of the slow and fast corners (ns) | at least 0 | 0.72 | | | routed layout, OpenROAD, flow |
| flow_hold, worst of the slow and fast corners (ns) | at least 0 | 0.16 | | | routed layout, OpenROAD, flow |
| flow_violations | at most 0 | 0 | | | routed layout, OpenROAD, flow |

The drawn divider's own configuration, `signoff/cml_div2.toml`, ended SIGNOFF PASS in the same run: zero DRC errors, an LVS match, and drawn_divider_high at 6.2 GHz (the sweep's end) at every corner on the extracted netlist. The cell is 66.8 by 58.8 um (3927 um2) and carries 204 fF of extracted wiring capacitance (note "Drawn divider").

The project's own rows:

| Row | Limit | tt | ss_hot | ff_cold | Source, run |
|---|---|---|---|---|---|
| quadrature_order_start, q lag after a small reverse start (deg) | 80 to 100 | 90.0 | 90.0 | 90.1 | schematic, vco_order |
| quadrature_order_held, q lag with the reverse order held (deg) | 80 to 100 | 90.0 | 90.0 | 270.1, open | schematic, vco_order |
| quadrature_order_restart, q lag after en_vco drops for 100 ns (deg) | 80 to 100 | 90.0 | 90.0 | 90.1 | schematic, vco_order |
| supply_split, supply current swing with the supplies 50 mV apart (mA) | at most 0.1 | 0.00098 | 0.00080 | 0.00092 | schematic, vco_split |
| clock_swing, smallest output swing (% of vdd) | at least 90 | 105.7 | 103.1 | 105.7 | schematic, quad |
| clock_duty_low and clock_duty_high (%) | 45 to 55 | 49.7 | 50.8 to 51.3 | 51.6 to 51.7 | schematic, quad |
| clock_off_level, farthest output from its nearer rail with en_vco low (% of vdd) | at most 5 | 1e-5 | 2.5e-4 | 1.7e-6 | schematic, quad |
| clock_off_current, five buffers with en_vco low (uA) | at most 10 | 0.019 | 0.373 | 0.0044 | schematic, quad |
| clock_runts, pulses under 100 ps with clk_en switched at eight phases each way | at most 0 | 0 | 0 | 0 | schematic, quad |
| clock_enable_edges, clk_en edges without effect | at most 0 | 0 | 0 | 0 | schematic, quad |
| quadrature_early, nominal (deg) | at least -3 | -0.19 | -0.45 | -0.29 | schematic, quad |
| quadrature_early_mismatch, shortest quarter (deg) | at least -3 | -4.75, open | -3.45, open | -7.00, open | schematic, quad samples |
| quadrature_coil, I coil 0.2 % off the Q coil (deg) | at most 3 | 0.67 | 0.73 | 1.57 | schematic, quad |
| startup_efold, envelope from a small start, worst of bands 0 and 7 (ns) | at most 0.5 | 0.52, open | 1.20, open | 0.42 | schematic, vco |
| tspc_divider_low and tspc_divider_high, one tspc stage (GHz) | at most 1.7, at least 2.4 | 0.125 and 4.5 | 0.125 and 3.6 | 0.125 and 5.0 | schematic, tspc_div2, sweep ends |
| pump_static_offset, at the lock point (ps) | -15 to 15 | -4.7 | -5.7 | -2.5 | schematic, pump |
| pump_code_offset, worst of codes 1 to 15 (ps) | -15 to 15 | -3.8 | -7.4 | -2.8 | schematic, pump (code 1 at every corner) |
| loop_static_offset, zero of the whole loop's net charge (ps) | -15 to 15 | -12.5 | -11.6 | -14.9 | schematic, ten-cycle runs, loop |
| loop_gain_bandwidth, the lock point alone (MHz) | 1.5 to 4 | 2.31 | 2.06 | 2.74 | model, loop_gain |
| loop_gain_phase_margin, the lock point alone (deg) | at least 55 | 60.2 | 61.2 | 56.7 | model, loop_gain |

That run ended SIGNOFF OPEN in 82 minutes of wall time, with every fault caught. Against the CI run on 0592314 the output buffers now carry their enable and clk_en retiming, which adds a NAND, an output inverter, two flip-flops and a latch clocked at 4 GHz to each of the five buffers: power at tt rose from 32.27 to 38.63 mW, the duty moved from 47 to 49 % to 50 to 52 %, and the swing rose, since the output inverter now drives the load. The added devices give every mismatch seed other draws. The jitter now carries the divider's and detector's timing noise (below).

The stretch rows are printed by every run and gate nothing. In the same run jitter_stretch (at most 0.3 ps) was missed at every corner (0.51 to 0.65 ps), quadrature_3sigma (at most 3 degrees as mean plus three sigma over the eight seeds) was missed at every corner (6.57, 6.52 and 8.82 degrees at tt, ss_hot and ff_cold), spur_stretch (at most -60 dBc) was met at every corner, and power_stretch (at most 30 mW at tt) was missed at 38.63 mW.

Other figures, from the CI run on 3cf45af:

| Figure | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| pump static offset at 0.45 and 1.25 V (ps) | -1.2, -4.4 | -3.1, -5.6 | 1.8, -2.5 | pump |
| pump up and down current at the lock point, code 4 (uA) | 200.7, 200.7 | 168.5, 168.5 | 239.3, 239.3 | pump |
| pump charge slope near lock over the held current | 0.98 | 0.96 | 1.19 | model |
| phase margin at the lock point with the reference's sampling delay (deg) | 56.3 | 58.1 | 52.8 | model |
| Kvco at the lock point (MHz/V) | 394 | 354 | 363 | model |
| control capacitance on vctrl, AC at the lock point (pF) | 2.15 | 1.83 | 2.60 | model |
| band kept and vctrl at lock, a figure from a plant that holds vctrl at vmid during band search, which the circuit does not do | 5, 0.81 V | 6, 0.71 V | 5, 0.80 V | model |
| jitter shares: pump, bias cell, filter, tails (%) | 53, 28, 10, 8 | 65, 17, 10, 2 | 19, 53, 4, 23 | model |
| supply pushing at the lock point (MHz/V) | -240 | -212 | -283 | vco |
| settling run's lock point (ps) | -12.1 | -11.3 | -5.7 | loop |
| step agreement edge by edge above 10 ps, largest (%) | 819 | 325 | 501 | loop |

The pump's 15 codes each hold their static offset within 8 ps at every corner, since each code bit now has its own steering switches (note "Pump at every code"). Code 4 (200 uA) stays the reset value of the ICP registers, because it is the code from which the filter was chosen. The jitter figures are estimates from device noise and simulated sensitivities with the reference taken as noiseless. The slow noise of the tails and the bias lines enters through the oscillator's pushing, measured at the lock point of each corner, in one weighted .noise sum that keeps its correlation over the four tank nodes (note "Slow noise through measured pushing"). The divider's and detector's timing noise enters as source divider_pfd, from charge kicks and .noise along each edge of the fb path: 205, 342 and 174 fs at the output at tt, ss_hot and ff_cold, 16, 27 and 11 % of the jitter's variance. That is above the 100 fs that the plan's jitter budget gives the divider and the PFD, mostly from the small internal devices of the kit flip-flops in the detector (note "Timing noise of the divider and the phase detector"). The phase margin with the reference's sampling delay counted is 52.8 degrees at ff_cold. No row reads it, but it is under the 55 degrees of the margin rows, which read the loop without that delay. The step agreement edge by edge is far above the share-of-step figure, because the settling run's tail approaches the loop's static offset, which the model does not carry (note "Lock point of the ten-cycle runs").

Two measured rows of the specification (quadrature_mismatch and lock_sign) and three of the project's (quadrature_early_mismatch, quadrature_order_held and startup_efold) are not met. Under the kit's mismatch the worst quarter over eight seeds reaches 4.75, 4.17 and 7.00 degrees at tt, ss_hot and ff_cold. These seeds draw differently from those of earlier runs, because the bias cell's start-up pull-up, the extracted divider and the buffers' enable added devices; the last run before them, on b835d8d, read 2.69, 2.78 and 3.41 degrees. The buffers carried 91 % of the variance at tt (notes "Quadrature error with mismatch" and "Drawn divider"). At ff_cold the whole loop's net charge crosses zero with fb 14.9 ps early, within the project row's 15 ps, but the early ten-cycle run still carries the varactors' start-up charge in its first cycles, so the cycles between that zero and the settling run's lock point at -5.7 ps read a correction sign of -1 (note "Static offset of the whole loop"). A reverse quadrature order that is already at full amplitude persists at ff_cold for as long as en_vco stays high, and only the restart that the sequencer makes clears it (row quadrature_order_restart). The envelope's e-fold time from a small start is 1.20 ns at ss_hot and 0.52 ns at tt against 0.5 ns. These are listed in `signoff/pending`.

The lock transient in `doc/plots/lock_transient.png` and the phase noise by source in `doc/plots/phase_noise.png` are drawn from the tt folders of the CI run on ec08b43 by `benches/plot_lock.py` and `benches/plot_phase_noise.py`. The layout in `doc/plots/cml_div2_layout.png` is drawn by `layout/plot_cml_div2.py` from the GDS of e58da36's script. The tuning curves in `doc/plots/tuning_curves.png` come from `make vco CORNER=tt` and `make plots` on commit 592846c (schematic with the extracted divider). The cold start in `doc/plots/cold_start.png` is drawn by `make coldstart-plot` from the plant that the model bench fitted at tt in the release run on 592846c (model). qorder reads 1.80, 1.71 and 1.89 V in the specified order and under 0.1 mV in the reverse order at tt, ss_hot and ff_cold (vco_order). `make loop-whole`, the whole loop on transistors for 1.1 us from a 1 ns error, ran to its end at tt on 592846c in 212.8 CPU minutes and read a largest error of 29.3 ps over its last 16 cycles, a ratio error of 0.29 ppm, a correction sign of 1 and 32.0 mW (note "CPU time of the closed loop"). `make temperature-sweep` met every vco and quad row from -40 to 125 C at tt except startup_efold (note "Temperature sweep at tt"). CPU minutes per bench and corner are in `doc/cpu_time.rst`, and the runs at the crossings of the specification's ranges in `doc/notes/crossings.rst`.

## Release

`signoff run signoff/bloquad.toml --release` applies the release bars, under which nothing may stay open. It was run once, on a clone of commit 592846c with `-j 48` and the simulation tokens set as in CI, and ended SIGNOFF FAIL after a spec check of 110 minutes. What stands in the way of a release is below.

| Item | Kind | Figure in the release run |
|---|---|---|
| quadrature_mismatch | row of the specification, measured and unmet | 6.89 deg at ff_cold, sample 4 (at most 3), 18 of 24 samples outside |
| lock_sign | row of the specification, measured and unmet | -1 at ff_cold (at least 1), met at tt and ss_hot |
| quadrature_early_mismatch | project's row, measured and unmet | -5.44 deg at ff_cold, sample 4 (at least -3) |
| quadrature_order_held | project's row, measured and unmet | 270.1 deg at ff_cold (80 to 100) |
| startup_efold | project's row, measured and unmet | 1.20 ns at ss_hot (at most 0.5), 0.52 at tt |
| reference_spur, pump_static_offset, pump_code_offset at tt | no figure | the pump bench at tt had not ended after 110 minutes |
| loop_gain_bandwidth, loop_gain_phase_margin at tt | no figure | the loop_gain bench at tt had not ended after 30 minutes |
| filter fault (filter_r1_decimal) | not judged | its row had no clean figure at tt, so the fault could not be told from a miss |
| clock_enable, noise_divider_pfd, review_filter_start and the other project rows of `signoff/pending` | open items that signoff does not judge | not built or not measured in that commit (see `signoff/pending`) |

The five measured rows are the same misses that CI lists as open, with the same figures as the CI run on 3cf45af. The missing pump and loop_gain figures are a fault of that run and not of the design: the release run shared the eight cores with `make loop-whole`, the temperature sweep and three design runs, about thirteen simulations at once, and a bench's time-out counts its wait for a free core. Both benches met their rows at every corner in the CI run on 3cf45af, and the loop_gain bench now has 110 minutes like the others. A release therefore needs the quadrature error under mismatch, the correction sign at ff_cold, the held reverse order at ff_cold and the oscillator's start-up margin mended, and a release run on a machine that runs nothing else. Since that run the varactor biases, which were not settled at the band search's first count in that commit, have been mended (row review_filter_start is closed), the output buffers' enable has been built (clock_enable is closed), and the divider's and detector's timing noise is in the jitter estimate (noise_divider_pfd is closed).

## Setup

The project needs ngspice, Icarus Verilog (iverilog and vvp), g++, make, Python 3 with the packages in `requirements.txt` (NumPy, SciPy, Matplotlib, pytest and cocotb), the sky130A kit under `$PDK_ROOT`, Yosys and OpenROAD with the OpenROAD flow under `$FLOW_HOME`, a Python with the klayout module as `$PYTHON_EXE` for the layout script, and `signoff`, the sign-off command that judges every row of the specification (it runs KLayout, Magic and Netgen for the drawn divider). `.ci/run` installs ngspice, Icarus Verilog, g++ and make from Debian's packages where they are missing, and stops with a message where another of these is missing. Only a last line of SIGNOFF PASS from `signoff run` on both configurations, `signoff/bloquad.toml` and `signoff/cml_div2.toml`, means that bloquad is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

The benches are started by signoff as `python3 benches/NAME.py`, so the `python3` found first on PATH must have the packages. A virtual environment activated before make serves:

```
python3 -m venv ~/bloquad-venv
. ~/bloquad-venv/bin/activate
pip install -r requirements.txt
make lock
```

`.ci/run` instead installs the packages into the `python3` on PATH and runs `make test`.

The whole CI run on commit d07f7b4, in which every bench ran its own simulations, took 83 minutes of wall time on eight cores, 78.6 of them in the spec check and 4.1 in the faults check, with the drawn divider's configuration beside them, and its bench runs printed about 622 CPU minutes; the run on ec08b43, with the same circuits, took 82 minutes and about 593 CPU minutes. That is far above the 360 CPU minutes and the 50-minute goal: the retiming flip-flops and latch of the five output buffers, clocked at 4 GHz, slowed every transient that holds the buffers, so the oscillator, order, split, quad and model benches took about twice their CPU time of the run on 87f1c3f (47.5 minutes, about 342 CPU minutes), and the model bench's edge noise added about 7 CPU minutes a corner (the CPU time table holds every run). The CI service stopped the run of cd4b3f2, whose benches differ from those of ec08b43 only in the edge-noise deck's net naming, at its 120 minutes, and on a machine with two cores 622 CPU minutes are at least 311 minutes, so CI cannot land there (pending row ci_time). The memory of that run was not recorded; in the run on ef74cb2 the largest single process held 4.8 GB. `make lock` runs the loop bench alone at tt, two simulations at a time. On a fresh clone of 1ceafe6 and an empty HOME it built the divider's layout, ran the loop bench and wrote the plot in 28.3 minutes of wall time, and the bench printed 54.9 CPU minutes (lock error 12.3 ps, correction sign 1, 38.63 mW, schematic with the extracted divider); on 6dacaa8 it took 26 minutes and 50.2 CPU minutes; on 2801575, before the enable, it took 19.1 minutes and 36.2 CPU minutes.

## Use

| Command | What it does |
|---|---|
| `make lock` | runs the loop bench at tt, prints the lock figures and writes `doc/plots/lock_transient.png` |
| `make test` | builds the divider's layout, runs the pytest suite, prints `signoff/pending`, runs `signoff run signoff/bloquad.toml` whole with `signoff run signoff/cml_div2.toml` beside it, whose report it prints after the macro's (what `.ci/run` calls), with one simulation a core across the macro's benches, each bench running its own simulations |
| `make layout` | writes `build/gds/cml_div2.gds` with `$PYTHON_EXE`, which must have the klayout module |
| `make layout-plot` | redraws `doc/plots/cml_div2_layout.png` from the built GDS |
| `make codes CORNER=tt` | runs the model bench with every pump code and prints the window figures of each, from which the code was chosen |
| `make coldstart` | runs the model bench at tt, then the cold start of the logic around the plant fitted there, and prints its register trace, band and lock time |
| `make bringup` | builds the bring-up library with g++ into `build/logic` |
| `make vco CORNER=ss_hot` | sweeps every band over the control window at one corner (bench vco_sweep, which no row reads), for the tuning curves, Kvco, amplitude and current |
| `make vco-drift CORNER=ss_hot` | measures each band's reach at -40 and 125 C at the corner's process and supply |
| `make divider CORNER=ff_cold` | runs the divider bench at one corner |
| `make loop-whole` | runs the whole loop on transistors from a 1 ns phase error at tt, and prints its CPU time |
| `make crossings` | runs the blocks' shortest benches at the crossings of the specification's ranges, outside CI |
| `make plots` | redraws the tuning curves from the last `make vco` run at the same CORNER |
| `make flow` | takes the logic through the stock OpenROAD flow to routing and prints its slack and violations (bench flow) |
| `make power` | runs the locked macro at tt with each block on its own supply branch and prints each block's power (bench power_split) |
| `make temperature-sweep` | runs the vco bench and the nominal quad bench at -40, 0, 27, 85 and 125 C at the typical process and supply |
| `make quad-mismatch` | runs the quad bench over thirty mismatch seeds at tt |

## Layout

| Folder | Contents |
|---|---|
| `spice/` | the blocks, one subcircuit a file, and the top `bloquad.sp` |
| `layout/` | the divider's layout script and the script that draws its plot |
| `flow/` | the logic's OpenROAD config, its SDC and the script that runs the flow and reads its reports |
| `benches/` | the command benches, the oscillator fits, the measurement module and the behavioural stand-ins |
| `model/` | the phase-domain loop and noise model |
| `rtl/` | the logic, one module a file, and its reference manual |
| `bringup/` | the C bring-up library |
| `tb/` | the cocotb bench of the logic, its plant, the reset test and the cold start |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `tests/` | pytest tests, the plant's cases in `cases/` and the planted faults in `faults/` |
| `doc/` | the datasheet, the design review, the design notes, the CPU table and the plots |
