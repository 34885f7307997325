# bloquad

bloquad is a 4.0 GHz quadrature clock PLL on sky130 at 1.8 V. It multiplies a 125 MHz reference by 32 and delivers four CMOS clocks 90 degrees apart to the transmit side of a 16 Gb/s quarter-rate serializer. Its oscillator is a series-coupled LC quadrature VCO (S-QVCO): in each of the two cores the coupling pair sits in series with the cross-coupled switch pair, so coupling and regeneration share one current. Each tank tunes with an AC-coupled accumulation varactor in three staggered sections and a three-bit MIM bank, and band search over the bank is the only calibration.

```
 ref 125 MHz ──► PFD ──up/dn──► charge pump ──► loop filter ──vctrl──► S-QVCO (I and Q cores, coils outside)
                  ▲  └pwin─► logic           ▲ icp[3:0]                ▲ band[2:0]   │ i_p i_n q_p q_n
                  │                          bias                      │             ├─► 4 x CML-to-CMOS ─► clk0 clk90 clk180 clk270
                  └──fb 125 MHz── 4 x TSPC ÷2 ◄── CML-to-CMOS ◄── CML ÷2 ◄── I tank (dummy ÷2 input pair on Q tank)
```

Every analog block is a hand-written SPICE subcircuit on the kit's devices, one block a file in `spice/`, and `spice/bloquad.sp` wires them with the two coils. The logic, the phase-domain model, the bring-up code and the drawn divider are not built yet. They are listed in `signoff/pending`.

## Results

Every figure below is from the schematic (no block is drawn yet), from the run named beside it. The loop figures come from the two-run form that CI uses: the settling run has a behavioural oscillator and divider fitted at that corner, with the bias cell, PFD, pump and filter on transistors, and the ten-cycle run is the whole loop on transistors started in lock. Each column was made by `signoff sim signoff/bloquad.toml BENCH --corner CORNER` (the make targets below) on the circuits of this commit. A row marked open is listed in `signoff/pending`. The ratio at ss_hot is within 6 % of its limit; it is the largest of eight cycle-by-cycle counts, and the cause of the spread between cycles has not been looked into yet.

| Row | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| range_low, lowest band at 0.45 V | at most 3.9 GHz | 3.619 | 3.515 | 3.722 | vco bench |
| range_high, highest band at 1.25 V | at least 4.1 GHz | 4.540 | 4.457 | 4.533 | vco bench |
| band_overlap, smallest between adjacent bands | at least 1 MHz | 211.7 | 166.4 | 211.6 | vco bench |
| divider_low, lowest input divided | at most 3.4 GHz | 2.6 | 2.6 | 2.6 | cml_div2 bench, sweep end |
| divider_high, highest input divided | at least 4.8 GHz | 6.2 | 6.2 | 6.2 | cml_div2 bench, sweep end |
| lock_tt and lock, largest phase error over the last 16 cycles | at most 100 ps | 29.9 | 61.2 | 39.3 | loop bench, settling run |
| lock_ratio, oscillator cycles per fb cycle against 32 | at most 1000 ppm | 298 | 947 | 220 | loop bench, ten-cycle run |
| lock_sign, pump charge against the phase error | 1 | 1 | 1 | 1 | loop bench, ten-cycle run |
| power, whole loop from vdd, locked | at most 40 mW at tt | 29.9 | 23.4 | 37.6 | loop bench, ten-cycle run |
| quadrature_order_start (project row) | 80 to 100 deg | 89.6 | 89.7 | 89.4 | vco bench |
| quadrature_order_held (project row) | 80 to 100 deg | 89.6 | 89.7 | 270.3, open | vco bench |

The oscillator bench also prints figures that no row reads yet:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| smallest differential amplitude at vmid (V) | 0.942 | 0.502 | 1.426 |
| Kvco's largest over smallest ratio in the window | 1.36 | 1.99 | 1.66 |
| Kvco at vmid, band nearest 4.0 GHz (MHz/V) | 457 | 427 | 416 |
| QVCO supply current (mA) | 6.89 | 5.77 | 8.22 |

The plan asks for Kvco within ±30 % over the window, a ratio of 1.86 at most. At ss_hot the first cut gives 1.99, so the varactor sections' biases need another pass.

Bandwidth, phase margin, jitter, temperature drift, lock time, reference spur, quadrature error, the model's agreement and the logic's rows are not measured yet, because the model, the quad and pump benches and the logic are not built. The tuning curves are in `doc/plots/tuning_curves.png` (`make plots`) and the lock transient in `doc/plots/lock_transient.png` (`make lock`), both drawn by the scripts under `benches/` from the tt runs above.

## Tools

The project needs ngspice, Python 3 with the packages in `requirements.txt`, the sky130A kit under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every row of the specification. Only a last line of SIGNOFF PASS from `signoff run signoff/bloquad.toml` means that bloquad is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which is the state of the project today.

## Use

| Command | What it does |
|---|---|
| `make lock` | runs the loop bench at tt, prints the lock figures and writes `doc/plots/lock_transient.png` |
| `make test` | runs the pytest suite, prints `signoff/pending` and runs `signoff run signoff/bloquad.toml` whole (what `.ci/run` calls) |
| `make vco CORNER=ss_hot` | runs the oscillator bench at one corner |
| `make divider CORNER=ff_cold` | runs the divider bench at one corner |
| `make loop-whole` | runs the whole loop on transistors from a 1 ns phase error at tt, and prints its CPU time |
| `make plots` | redraws the tuning curves from the last `make vco` run |

## Layout

| Folder | Contents |
|---|---|
| `spice/` | the blocks, one subcircuit a file, and the top `bloquad.sp` |
| `benches/` | the command benches, the measurement module and the behavioural stand-ins |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the measurements and of the behavioural loop |
| `doc/` | the design review, the design notes and the plots |
