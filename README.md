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

RESULTS_TABLE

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
