# bloquad

bloquad is a 4.0 GHz quadrature clock PLL on sky130 at 1.8 V. It multiplies a 125 MHz reference by 32 and delivers four CMOS clocks 90 degrees apart to the transmit side of a 16 Gb/s quarter-rate serializer. Its oscillator is a series-coupled LC quadrature VCO (S-QVCO): in each of the two cores the coupling pair sits in series with the cross-coupled switch pair, so coupling and regeneration share one current. Each tank tunes with an AC-coupled accumulation varactor in three staggered sections and a three-bit MIM bank, and band search over the bank is the only calibration.

```
 ref 125 MHz ──► PFD ──up/dn──► charge pump ──► loop filter ──vctrl──► S-QVCO (I and Q cores, coils outside)
                  ▲  └pwin─► logic           ▲ icp[3:0]                ▲ band[2:0]   │ i_p i_n q_p q_n
                  │                          bias                      │             ├─► 4 x CML-to-CMOS ─► clk0 clk90 clk180 clk270
                  └──fb 125 MHz── 4 x TSPC ÷2 ◄── CML-to-CMOS ◄── CML ÷2 ◄── I tank (dummy ÷2 input pair on Q tank)
```

Every analog block is a hand-written SPICE subcircuit on the kit's devices, one block a file in `spice/`, and `spice/bloquad.sp` wires them with the two coils. qorder samples the phase order of the running oscillator into a static level, so that the logic can restart the oscillator when it starts in the reverse order. The logic in `rtl/` (SystemVerilog, clocked by clk_logic, the reference divided by two) sequences the start-up, runs band search and watches lock through its APB3 registers, which `rtl/README.md` lists. The C library in `bringup/` takes the part from reset to lock through those registers alone. The phase-domain model in `model/` (NumPy and SciPy) is fitted at each corner from block simulations, and gives bandwidth, phase margin, the jitter estimate, the drift run and the step response. The drawn divider and the logic's flow are not built yet, and are listed in `signoff/pending`.

## Using the macro

The analog macro is the subcircuit `bloquad` in `spice/bloquad.sp`, and the logic is the module `bloquad_logic` in `rtl/`. The two are joined port to port by the integrator: fb, pwin and order run from the macro to the logic, and en_bias, en_vco, rst_div, preset, band and icp run back. Both sit on one 1.8 V supply.

| Port (bloquad) | Direction | Function |
|---|---|---|
| ref | in | 125 MHz reference, CMOS, driven as by two clkinv stages (about 20 ps edges) |
| fb | out | divided clock to the logic, 125 MHz when locked |
| pwin | out | high for a reference cycle whose phase error exceeds the lock window |
| order | out | high when the tanks run in the specified quadrature order |
| clk0, clk90, clk180, clk270 | out | the four 4.0 GHz CMOS clocks, each sized for clkinv_4 and 30 fF of wire |
| en_bias, en_vco | in | bias cell and oscillator enables, from the logic |
| rst_div | in | holds the dividers in reset |
| preset | in | ties vctrl to vmid |
| band0 to band2 | in | capacitor bank code, band 0 the lowest frequency |
| icp0 to icp3 | in | pump current code, 50 uA a step |
| vdd, vss | supply | 1.8 V ± 5 % and ground |

The logic's ports and its registers are listed in `rtl/README.md`. Its APB3 master must run on clk_logic, which the logic brings out. The logic's clk_en output has no input on the macro yet, because the output buffers have no clock enable, so the four clocks run whenever the oscillator runs.

### Coils

The two tank coils are not part of any drawn block. `spice/bloquad.sp` instantiates the pi model of `spice/coil.sp` on each tank (xcoil_i on i_p and i_n, xcoil_q on q_p and q_n, centre taps at vdd), so that every bench simulates the tanks with their coils. In the macro the coils are placed outside the drawn cells and joined to the same four nets.

| Coil property | Value |
|---|---|
| inductance | 2.0 nH differential (1 nH each half), centre tap to vdd |
| Q at 4 GHz, 27 C | 10, falling to about 7.5 at 125 C with the top metal's resistance |
| capacitance to substrate | about 30 fF at each end and 20 fF at the tap |
| matching between the I and Q coils | within 0.1 % of inductance |

The quadrature error moves by about 1.9 degrees per 1 % of inductance between the two coils (schematic, quad bench at tt with nominal devices), so the matching is an integration requirement of the 3 degree quadrature row.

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

## Results

Every figure below comes from the schematic (no block is drawn yet) or from the model fitted to schematic simulations, as its run says. Each was made by `signoff run signoff/bloquad.toml` through `.ci/run` on a fresh clone of commit 382aa6d, which ended SIGNOFF OPEN (its benches are those of `signoff sim signoff/bloquad.toml BENCH --corner CORNER`). The loop figures come from the two-run form: the settling run has a behavioural oscillator and divider fitted at the corner, with the bias cell, PFD, pump and filter on transistors, and the ten-cycle run is the whole macro on transistors started in lock. A row marked open is listed in `signoff/pending` with its reason.

| Row | Limit | tt | ss_hot | ff_cold | Source, run |
|---|---|---|---|---|---|
| range_low, lowest band at 0.45 V (GHz) | at most 3.9 | 3.593 | 3.525 | 3.663 | schematic, vco |
| range_high, highest band at 1.25 V (GHz) | at least 4.1 | 4.373 | 4.317 | 4.354 | schematic, vco |
| band_overlap, smallest (MHz) | at least 1 | 204.0 | 147.3 | 209.5 | schematic, vco |
| divider_low (GHz) | at most 3.4 | 2.6 | 2.6 | 2.6 | schematic, cml_div2, sweep end |
| divider_high (GHz) | at least 4.8 | 6.2 | 6.2 | 6.2 | schematic, cml_div2, sweep end |
| bandwidth at the lock point (MHz) | 1.5 to 4 | 2.47 | 2.31 | 2.49 | model, model |
| phase_margin at the lock point (deg) | at least 55 | 59.1 | 61.5 | 58.9 | model, model |
| bandwidth_window_low (MHz) | at least 1.5 | 2.44 | 1.60 | 1.79 | model, model |
| bandwidth_window_high (MHz) | at most 4 | 2.65 | 2.29 | 2.76 | model, model |
| phase_margin_window (deg) | at least 55 | 57.1 | 58.4 | 57.6 | model, model |
| jitter, 10 kHz to 62.5 MHz, estimate (ps) | at most 1.5 | 0.56 | 0.90 | 1.01 | model, model |
| temperature_drift (mV) | at least 0 | 259.0 | 129.3 | 257.1 | model, model |
| lock_time from cold start (us) | at most 20 | 17.02 | 17.28 | 17.28 | model with the RTL in Icarus, model |
| reference_spur (dBc) | at most -40 | -93.6 | -78.1 | -80.6 | schematic, pump |
| quadrature, nominal (deg) | at most 3 | -0.14 | -0.13 | 0.17 | schematic, quad |
| quadrature_mismatch, worst of 8 seeds (deg) | at most 3 | 4.20, open | -3.65, open | 3.40, open | schematic, quad |
| lock_tt and lock, largest phase error over the last 16 cycles (ps) | at most 100 | 1.2 | 3.3 | 8.5 | settling run, loop |
| lock_ratio, oscillator cycles per fb cycle against 32 (ppm) | at most 1000 | 204 | 580 | 131 | schematic, ten-cycle run, loop |
| lock_sign | 1 | 1 | 1 | -1, open | schematic, ten-cycle run, loop |
| model_agreement, step response (%) | at most 20 | 2.7 | 2.6 | 2.4 | model against the settling run, loop |
| power, whole macro locked (mW) | at most 40 at tt | 32.1 | 26.1 | 40.5 | schematic, ten-cycle run, loop |
| logic_bench, failed checks | at most 0 | 0 | | | Icarus, logic |
| logic_cases | at least 5 | 23 | | | Icarus, logic |
| logic_reset, unknown outputs | at most 0 | 0 | | | Icarus, logic |
| flow_setup, flow_hold, flow_violations | | open | | | the flow is not built yet |

The project's own rows:

| Row | Limit | tt | ss_hot | ff_cold | Source, run |
|---|---|---|---|---|---|
| quadrature_order_start, q lag after a small reverse start (deg) | 80 to 100 | 90.0 | 90.0 | 90.0 | schematic, vco_order |
| quadrature_order_held, q lag with the reverse order held (deg) | 80 to 100 | 90.0 | 90.0 | 270.0, open | schematic, vco_order |
| quadrature_order_restart, q lag after en_vco drops for 100 ns (deg) | 80 to 100 | 90.0 | 90.0 | 90.0 | schematic, vco_order |
| supply_split, supply current swing with the supplies 50 mV apart (mA) | at most 0.1 | 0.00015 | 0.00019 | 0.00040 | schematic, vco_split |
| clock_swing, smallest output swing (% of vdd) | at least 90 | 100.9 | 93.6 | 101.2 | schematic, quad |
| clock_duty_low and clock_duty_high (%) | 45 to 55 | 48.0 | 47.4 to 47.5 | 49.1 | schematic, quad |
| quadrature_early, nominal (deg) | at least -3 | -0.14 | -0.13 | 0.17 | schematic, quad |
| quadrature_early_mismatch (deg) | at least -3 | -2.63 | -3.65, open | -2.97 | schematic, quad |
| pump_static_offset (ps) | -15 to 15 | 5.6 | 7.6 | -6.9 | schematic, pump |

Other figures of the same runs:

| Figure | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| Kvco's largest over smallest ratio in the window | 1.07 | 1.35 | 1.37 | vco |
| Kvco at the lock point (MHz/V) | 396 | 370 | 385 | model |
| control capacitance on vctrl, AC at the lock point (pF) | 2.25 | 1.69 | 2.48 | model |
| smallest differential amplitude at vmid (V) | 0.93 | 0.52 | 1.40 | vco |
| bank's switched-capacitance Q | 57 | 30 | 154 | vco |
| QVCO supply current (mA) | 6.78 | 5.76 | 8.09 | vco |
| pump up and down current at the lock point, code 4 (uA) | 202, 202 | 170, 172 | 238, 241 | model |
| band kept and vctrl at lock | 5, 0.76 V | 5, 0.89 V | 4, 0.88 V | model |

Pump code 4 (200 uA) is the only code whose bandwidth and margin stay inside the window rows over the whole control window at all three corners, so the ICP registers reset to it. The jitter figures are estimates from device noise and simulated sensitivities with the reference taken as noiseless; the divider's and PFD's timing noise is left out. The bias cell is the largest source (`doc/notes/noise_estimate.rst`).

Four rows of the specification are not met. The loop bench's correction sign is -1 at ff_cold, where the whole loop has no net pump charge with fb about 12.6 ps early and the check counts every cycle beyond 5 ps. The pump's own offset moves by 14.6 ps between ss_hot and ff_cold, and a pump that held it within 2 ps at the three corners was not kept, because its offset grew with the control voltage and at the crossings (`doc/notes/loop_static_offset.rst`). Under the kit's mismatch the quadrature error reaches 3.4 to 4.2 degrees, because the buffers' delay sigma is 0.74 ps and the cores alone give up to 2.9 degrees (`doc/notes/quad_mismatch.rst`), and the same samples put the shortest quarter 3.65 degrees short at ss_hot. A reverse quadrature order that is already at full amplitude persists at ff_cold for as long as en_vco stays high, and only the restart that the sequencer makes clears it (row quadrature_order_restart). These four are listed in `signoff/pending`. The temperature drift row is met since band search ends on 512-cycle counts and the varactor gate biases fall with temperature (`doc/notes/model_temperature_drift.rst`, `doc/notes/bias_varactor_temperature.rst`).

The tuning curves are in `doc/plots/tuning_curves.png` (`make plots` on the vco run at tt of the CI run on commit b351e0d, whose oscillator figures the run on 382aa6d repeats), the lock transient in `doc/plots/lock_transient.png` (`make lock` on a fresh clone of commit 382aa6d, the settling run at tt) and the phase noise by source in `doc/plots/phase_noise.png`, each naming its run. The phase noise plot comes from a run made before the varactor gate biases were changed, and has not been redrawn. qorder reads 1.80, 1.71 and 1.89 V in the specified order and under 0.1 mV in the reverse order at tt, ss_hot and ff_cold (vco_order). CPU minutes per bench and corner are in `doc/cpu_time.rst`, and the runs at the crossings of the specification's ranges in `doc/notes/crossings.rst`.

## Setup

The project needs ngspice, Icarus Verilog (iverilog and vvp), g++, make, Python 3 with the packages in `requirements.txt` (NumPy, SciPy, Matplotlib, pytest and cocotb), the sky130A kit under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every row of the specification. Only a last line of SIGNOFF PASS from `signoff run signoff/bloquad.toml` means that bloquad is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

The benches are started by signoff as `python3 benches/NAME.py`, so the `python3` found first on PATH must have the packages. A virtual environment activated before make serves:

```
python3 -m venv ~/bloquad-venv
. ~/bloquad-venv/bin/activate
pip install -r requirements.txt
make lock
```

`.ci/run` instead installs the packages into the `python3` on PATH and runs `make test`.

RUN_TIMES

## Use

| Command | What it does |
|---|---|
| `make lock` | runs the loop bench at tt, prints the lock figures and writes `doc/plots/lock_transient.png` |
| `make test` | runs the pytest suite, prints `signoff/pending` and runs `signoff run signoff/bloquad.toml` whole (what `.ci/run` calls) |
| `make coldstart` | runs the model bench at tt, then the cold start of the logic around the plant fitted there, and prints its register trace, band and lock time |
| `make bringup` | builds the bring-up library with g++ into `build/logic` |
| `make vco CORNER=ss_hot` | sweeps every band over the control window at one corner (bench vco_sweep, which no row reads), for the tuning curves, Kvco, amplitude and current |
| `make vco-drift CORNER=ss_hot` | measures each band's reach at -40 and 125 C at the corner's process and supply |
| `make divider CORNER=ff_cold` | runs the divider bench at one corner |
| `make loop-whole` | runs the whole loop on transistors from a 1 ns phase error at tt, and prints its CPU time |
| `make crossings` | runs the blocks' shortest benches at the crossings of the specification's ranges, outside CI |
| `make plots` | redraws the tuning curves from the last `make vco` run at the same CORNER |

## Layout

| Folder | Contents |
|---|---|
| `spice/` | the blocks, one subcircuit a file, and the top `bloquad.sp` |
| `benches/` | the command benches, the oscillator fits, the measurement module and the behavioural stand-ins |
| `model/` | the phase-domain loop and noise model |
| `rtl/` | the logic, one module a file, and its reference manual |
| `bringup/` | the C bring-up library |
| `tb/` | the cocotb bench of the logic, its plant, the reset test and the cold start |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest tests, the plant's cases in `cases/` and the planted faults in `faults/` |
| `doc/` | the design review, the design notes, the CPU table and the plots |
