# bloquad logic

The logic brings bloquad from reset to lock and watches the lock afterwards. It runs on clk_logic, the reference divided by two (62.5 MHz), and brings that clock out as a port so that the APB3 master runs on it (R-4). fb and pwin are counted in their own clock domains, fb on its own edges and pwin on the reference, and each count crosses into clk_logic as a Gray code through two flops. The logic therefore sees every flagged reference cycle although clk_logic runs at half the reference rate (DR-8). A counter advances only on a cycle in which its enable is high, so an unknown pwin in one cycle leaves the count as it was. The quadrature order enters through a two-flop synchroniser. The fb domain leaves reset through its own synchroniser, two fb edges after the divider starts.

Every output to the analog side (en_bias, en_vco, rst_div, preset, clk_en, band, icp) and lock come from flip-flops loaded from the next-state decode, so a change of state cannot glitch them. The lock pin is that flip-flop ANDed with the reference watchdog's own flip-flop, which can only clear it while it is high and releases it only after it has fallen, so the gate cannot glitch.

| Module | Contents |
|---|---|
| `bloquad_logic` | top, clock and reset wiring |
| `clock_divider` | clk_logic from clk_ref |
| `reset_synchroniser` | reset released on the reference and on clk_logic |
| `synchroniser` | two flops, for order and the Gray counts |
| `crossing_counter` | 12-bit counter in its own domain, Gray crossing into clk_logic |
| `sequencer` | start-up, order check and its filter, fault and relock |
| `band_search` | binary search, neighbour count and reach check |
| `lock_detect` | frequency and phase-window windows |
| `reference_watchdog` | fb-clocked check that the reference still runs |
| `apb_registers` | APB3 slave and the registers |

The RTL is plain always_ff and always_comb with asynchronous active-low resets and no initial blocks. Yosys (read_slang, synth, check -assert) reads it with no latch and no problem reported, and all 366 flip-flops of the synthesised top have an asynchronous reset. Each of en_bias, en_vco, rst_div, preset, clk_en, band, icp and fault is driven straight from a flip-flop in the synthesised netlist.

The logic goes through the stock OpenROAD flow by `flow/run.py` (`make flow`). Its SDC, `flow/constraint.sdc`, finds three registers by name: the clk_logic flip-flop of the instance `divider`, the first Gray-code stage `pwin_counter.gray_crossing.first` and the first stage `order_synchroniser.first`. It counts the pins it finds, so a rename stops the flow rather than dropping a constraint.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk_ref | in | 1 | 125 MHz reference |
| rst_n | in | 1 | asynchronous reset, active low |
| clk_logic | out | 1 | clk_ref / 2, the APB clock |
| paddr, pwdata, prdata | in, in, out | 6, 16, 16 | APB3 address and data, byte addresses |
| psel, penable, pwrite | in | 1 | APB3 control |
| pready, pslverr | out | 1 | pready is always high; pslverr marks an unmapped address or a refused write (see Registers) |
| fb | in | 1 | divided clock, 125 MHz when locked |
| pwin | in | 1 | phase error above the lock window in this reference cycle, held for the cycle |
| order | in | 1 | high for the specified quadrature order |
| en_bias, en_vco | out | 1 | bias cell and oscillator enables |
| rst_div | out | 1 | divider reset |
| preset | out | 1 | ties the loop filter's capacitor to vmid, and holds the pump's output and vctrl near vmid through small switches against the pump, which runs while en_vco is high |
| clk_en | out | 1 | lets the output buffers run, high from lock until the oscillator is stopped |
| band | out | 3 | capacitor bank code, band 0 the lowest frequency |
| icp | out | 4 | pump current code (50 uA a step) of the selected band |
| lock, fault | out | 1 | status |

## Registers

All registers are 16 bits wide at even byte addresses. Read data is registered in the setup phase, so an access takes two clk_logic cycles with no wait state, and transfers may follow each other with no idle cycle.

| Address | Name | Fields | Reset |
|---|---|---|---|
| 0x00 | CTRL | 0 start (write 1, reads 0), 1 relock enable, 2 manual band | 0x0002 |
| 0x02 | STATUS | 3:0 state, 4 lock, 5 loss of lock (sticky, write 1 to clear), 6 fault, 8:7 cause, 9 search done, 10 order, 11 acquisition timed out | 0x0000 |
| 0x04 | BAND | 2:0 band driven to the bank; band search loads each trial and its result here, software writes it for a manual band | 0x0000 |
| 0x06 | LOCK_CFG | 3:0 count tolerance (at least 1), 7:4 phase-window fail limit, 15:8 lock windows (at least 1) | 0x0411 |
| 0x08 | SEARCH_CFG | 0 final counts of 512 cycles, 7:4 reach in counts of the 256-cycle window, 15:8 settle time in clk_logic cycles | 0x1090 |
| 0x0A | COUNT | 11:0 fb count of the last band-search window (read only) | 0x0000 |
| 0x0C | PWIN | 11:0 flagged reference cycles since reset, modulo 4096 (read only) | 0x0000 |
| 0x10 + 2 b | ICP0 to ICP7 | 3:0 pump code used while band b is selected | 0x0004 |

Fault causes are 1 (FAST, the kept band counts above the target by more than its reach), 2 (SLOW, below by more than its reach) and 3 (ORDER). A fault from an acquisition that timed out has cause 0 and STATUS bit 11 set. The sticky loss-of-lock bit is set when a loss falls on the same cycle as a write that clears it.

Three kinds of write are refused. Each answers PSLVERR and changes nothing.

| Write | Refused when |
|---|---|
| COUNT, PWIN | always (read only) |
| BAND | CTRL.manual is clear, or band search is running |
| LOCK_CFG | count tolerance 0 or lock windows 0 |

A lock window reads 31, 32 or 33 fb cycles at lock, so a count tolerance of 0 cannot hold lock, and 1 is the smallest legal value. The smallest legal number of lock windows is 1. A phase-window fail limit of 0 is legal and drops lock on any flagged cycle.

The number of lock windows N also sets the acquisition time. ACQUIRE gives up after 2 N + 8 windows of 16 clk_logic cycles, which is 4.10 us at the reset value of 4 and 132.6 us at the largest value of 255. The 8 windows cover the loop's settling, and the second N let a count that one bad window has restarted run to its end, so every legal LOCK_CFG can declare lock before acquisition gives up.

## Sequence

A write of CTRL with start set begins the sequence from any state and clears fault, search done, the timeout bit and the count of reversed starts. The sequencer acts on the edge that ends the write's access phase, so a STATUS read in the next transfer already shows BIAS.

| State | Code | en_bias | en_vco | rst_div | preset | Leaves when |
|---|---|---|---|---|---|---|
| IDLE | 0 | 0 | 0 | 1 | 1 | start |
| BIAS | 1 | 1 | 0 | 1 | 1 | 63 cycles (1.008 us) |
| START | 2 | 1 | 1 | 1 | 1 | 32 cycles (0.512 us), then order is read |
| RESTART | 3 | 1 | 0 | 1 | 1 | 7 cycles (112 ns) |
| SEARCH | 4 | 1 | 1 | 0 | 1 | band search done, or order low |
| ACQUIRE | 5 | 1 | 1 | 0 | 0 | lock, order low, or the acquisition time |
| LOCKED | 6 | 1 | 1 | 0 | 0 | a failed window, or order low |
| FAULT | 7 | 0 | 0 | 1 | 1 | start |

At the end of START a low order sends the sequencer to RESTART, and the third reversed start in a row sets fault with cause ORDER. A start that passes goes to SEARCH, or straight to ACQUIRE when the band is manual or when a search has already been done and relock is disabled. The lock output is high only in LOCKED.

The sequencer and the lock detector take order as low only after four low reads in a row on clk_logic. A low of 48 ns or less at the pin is therefore always ignored, and one longer than 64 ns always acted on. qorder follows a change of order within 2 ns (schematic at tt, the order part of the vco testbench), so a real reversal holds order low far longer than four reads, while a restart stops the clocks for about 16 us and runs the band search again. The four reads delay a real restart by 64 ns. STATUS bit 10 shows order as synchronised, ahead of this filter.

clk_en rises on entry to LOCKED and stays high through a loss of lock, a return to ACQUIRE and a new search. It falls only when en_vco falls, that is in RESTART, FAULT, IDLE and on a new start.

### Loss of lock

Every loss of lock sets the sticky loss-of-lock bit.

| Cause of the loss | Next state |
|---|---|
| order low | RESTART, the oscillator restarts |
| fb count outside the tolerance, relock enabled and the band not manual | SEARCH |
| fb count outside the tolerance, otherwise | ACQUIRE in the same band |
| too many flagged cycles with a good fb count | ACQUIRE in the same band |

A loss from pwin alone keeps the band, because a reference phase step flags up to 11 cycles in a row while the loop re-settles in about 1.5 us with no cycle slip. A good count does not prove the band, since one count of the 32-cycle window is 3.1 % and a band step 2 %. ACQUIRE therefore gives up after the acquisition time that LOCK_CFG sets (see Registers). It then goes to SEARCH while relock is enabled and the band is not manual, and to FAULT with STATUS bit 11 otherwise.

### Reference watchdog

Every register runs on clk_logic, which stops with the reference. A watchdog clocked by fb counts fb edges while the sequencer holds lock. A two-bit counter on clk_logic gives a level that changes every four logic cycles, and after 48 fb edges with no change the watchdog clears the lock pin, about 0.4 us after the last reference edge. The lock pin stays low until the sequencer has left LOCKED. When the reference returns, the window that was open has counted every fb edge of the stop, so it fails on its count and the loss is handled as in the table above.

## Band search

Each count waits the settle time with the new band and then counts fb over 256 reference cycles (128 clk_logic cycles), which gives 256 at 4.0 GHz and one count for 15.6 MHz. The pump runs during band search, so each count is taken with the loop pulling the band toward 4.0 GHz, not at vmid. Three counts decide the bits from the top, and a band is kept when its count is at most 256. The neighbour of the last trial on the far side of the target is counted next (band 0 when the trial was band 1 and counted high), and of the two the band whose count is nearer 256 is kept, the last trial on a tie. When the last trial is band 7 and counts at most 256 there is no neighbour and band 7 is kept. With SEARCH_CFG bit 0 set, the last two counts last 512 cycles against a target of 512 and the reach is doubled.

The kept band must count within its reach of the target. Otherwise no band can reach 4.0 GHz, fault is set with cause FAST or SLOW and the sequence stops. This covers band 0 above 256 plus the reach and band 7 below 256 less the reach, and also a gap between two adjacent bands.

## Lock detection

In ACQUIRE and LOCKED the detector counts fb and pwin over windows of 32 reference cycles (0.256 us). A window is good when the fb count is within the count tolerance of 32, no more flagged cycles than the fail limit were counted, and order is high. Lock is declared after the number of good windows in a row set by LOCK_CFG (four by default, 1.02 us). While locked, one bad window or a low order is a loss of lock, and the detector tells the sequencer whether that window's fb count failed.

## Bring-up library

`bringup/` holds a C library that g++ builds as a shared object. The caller supplies two callbacks, one that reads and one that writes a register, and the library works through them alone.

| Function | Action |
|---|---|
| `bloquad_default_settings` | fills the settings with the register reset values, pump code 4 and 512-cycle final counts |
| `bloquad_bring_up` | checks the settings, writes the pump code to every ICP register, LOCK_CFG and SEARCH_CFG, reads them back, clears the sticky loss of lock, starts with relock enabled and polls STATUS until lock or fault |
| `bloquad_wait_lock` | reads LOCK_CFG and SEARCH_CFG, then polls STATUS until lock, fault, a dead bus or the poll limit |
| `bloquad_lock_polls` | the poll limit for a LOCK_CFG and SEARCH_CFG value |
| `bloquad_code_name` | text for a return code |

The poll limit covers the longest sequence the registers allow, counted in logic cycles: the bias wait and three starts with two restarts (173 cycles), then two rounds of a band search and an acquisition that times out. A search is four counts of settle + 2 cycles plus their windows (128 cycles, 256 for the final two with SEARCH_CFG bit 0), and an acquisition lasts (2 x lock windows + 8) x 16 cycles. The limit is half that cycle count plus one, because a STATUS read takes at least two cycles. At the library's defaults it is 1183 polls. The library refuses a count tolerance or a number of lock windows below the register minimum of 1, as it refuses any field out of range, and writes nothing.

| Code | Meaning |
|---|---|
| 0 | locked |
| 1 | no band reaches down to the target (FAST) |
| 2 | no band reaches up to the target (SLOW) |
| 3 | the quadrature order stayed reversed |
| 4 | no lock within the poll limit |
| 5 | a setting out of range, nothing written |
| 6 | a register read back differently |
| 7 | fault with no cause |
| 8 | fault after an acquisition that timed out (STATUS bit 11) |
| 9 | dead bus, a bit that always reads 0 read 1 |

STATUS bits 3 and 15:12, SEARCH_CFG bits 3:1 and the ICP bits 15:4 always read 0. Both `bloquad_bring_up` and `bloquad_wait_lock` check them in every read-back and every STATUS poll, and return code 9 on the first read that sets one. A bus with no bloquad behind it, such as one at a wrong base address that reads all ones, is then reported at once instead of polling to the limit and returning code 4. A bus that reads all zeros fails the read-back with code 6.

## Testbench

The bench in `tb/` runs the RTL in Icarus under cocotb. A phase-domain plant closes the loop once every reference cycle. It turns band, icp, preset and the enables into fb edges, pwin and order, from f(band, vctrl) tables, a tri-state PFD, the pump current and the filter (R1 C1, C2, R3 C3) integrated exactly between edges. An fb edge is given for every half cycle that the phase passes within a step, including one that rounding carries to the end of a reference cycle. The harness drives clk_ref itself, and can stop it while the plant runs on. APB is driven on clk_logic only, with an idle cycle between transfers or, in the cases that ask for it, back to back. Each case calls the bring-up library through ctypes, and its callbacks turn into APB cycles through cocotb's bridge and resume. The cases use the tables in `tests/cases/logic_plant.json` (bands 80 MHz apart, 440 MHz/V, 3.74 to 4.30 GHz at vmid), moved as a whole to place the target.

| Case | Expected |
|---|---|
| lock_band0, lock_band7 | target 30 MHz beyond band 0 or band 7, lock in that band |
| lock_band0_near_reach, lock_band7_near_reach | the same at 120 MHz (7.7 counts, inside the reach of 9) |
| lock_middle_band | target on band 3, lock in band 3 |
| target_above and target_below, 10, 50 and 90 percent | target that share of a step from band 4, lock in the nearer band (either at 50 percent) |
| long_final_counts | 512-cycle final counts, lock in the nearer band |
| no_band_reaches_down, no_band_reaches_up | bands 250 MHz beyond the target at either end, fault FAST or SLOW and the oscillator off |
| pwin_single_cycles | one flagged cycle at a time, odd and even, each counted exactly once, lock kept at a limit of 1 and lost at 0 |
| reversed_start, two_reversed_starts, three_reversed_starts | lock after the restarts, or fault ORDER after three starts |
| reversal_while_locked | loss of lock, oscillator restart, clk_en low through the restart and relock in the same band |
| reversal_during_search | search abandoned, oscillator restart and lock in the same band |
| order_glitch_while_locked | order low for one and for three logic cycles keeps lock with no restart and clk_en high, four cycles restart the oscillator and it relocks in the same band |
| loss_and_relock | bands moved three steps, loss of lock and relock in band 6 |
| registers, manual_band | reset values, read and write, pslverr, a locked manual band with no search |
| second_bring_up_after_lock, second_bring_up_after_fault | back to back, the STATUS read right after a start shows BIAS, and a second bring-up locks anew in band 3 |
| long_hold | lock held for 30 us with no loss |
| band_write_0, 1 and 2_cycles_after_search | a BAND write landing on the edge that search ends, or one or two edges later, answers PSLVERR, and lock comes in the searched band |
| sticky_set_beats_clear | a STATUS clear landing on the edge that sets loss of lock leaves the bit set |
| acquire_times_out_to_fault | a manual band that cannot reach, at LOCK_CFG 0x0411 and 0xFFFF, fault with STATUS bit 11, code 8 and the oscillator off after 4.096 and 132.608 us in ACQUIRE |
| largest_lock_cfg | LOCK_CFG 0xFFFF and 40 flagged cycles 128 windows into ACQUIRE, lock at least 255 windows after them, with no new search and at least 8 windows before acquisition gives up |
| band_each_cycle | from the start of search to lock every band reaches the bank for at least 250 reference cycles, the kept band last |
| unknown_pwin_cycle | one cycle of X on pwin while locked, PWIN stays known and lock is kept |
| zero_thresholds | the library refuses a count tolerance or lock windows of 0, LOCK_CFG writes of them answer PSLVERR |
| stopped_reference | lock falls within 0.5 us of the reference stopping, and relock once it returns |
| pwin_burst_keeps_band | 11 flagged cycles with a good count, relock within 3 us in the same band with no search and clk_en high throughout |
| bands_move_one_step | bands reaching 0.65 of a step at 0.3 of the gain (pump code 13), moved one step while locked, a new search and relock in band 4 |
| slow_lock_detection | settle time 255 and 255 lock windows, polls back to back, lock before the library's poll limit |

Every case must also lock within 20 us of reset release where it locks, settle within 0.1 % of 4.0 GHz with vctrl inside 0.45 to 1.25 V, with clk_en high, and hold lock for 2 us. The reset test holds fb, pwin and order at X during reset and for four reference cycles after its release. It fails on any output bit that is X or Z during reset, for 64 reference cycles after it, or while every register is read.

`python3 benches/logic.py` builds the library, runs both and prints failures, cases and unknown_outputs. A failure of the reset test counts among the failures. `python3 tb/coldstart.py PARAMS.json` runs one cold start on a plant given by the model and prints lock_us, band and the register trace. The cold start writes the plant's icp_code to every ICP register, so the pump runs at the code that the model fitted. Besides the keys that the model writes, the parameters may hold long_final (1 unless given) and reach (counts). Without a reach the least reach of any band in the window is used. The plant also takes rails (pump compliance, 0.2 to 1.6 V), pwin_window (1 ns) and reverse_ratio (the frequency of the reverse order over the specified one, 1.08), with those defaults.

## Results

The figures below come from `signoff sim signoff/bloquad.toml logic` on commit 55e0050, with the RTL in Icarus around the behavioural plant and its tables in `tests/cases/logic_plant.json`. No transistor corner bears on them.

| Figure | Value |
|---|---|
| failures | 0 |
| cases | 40 |
| unknown_outputs | 0 |
| cpu_minutes | 0.46 |
| lock after reset release, most cases (512-cycle final counts) | 16.99 to 17.25 us |
| lock when the search ends at band 7 (no neighbour count) | 12.86 us |
| lock after one and two reversed starts | 17.87 and 18.50 us |
| lock pin low after the reference stops | 0.416 us |
| order low for one and three logic cycles while locked | no restart, lock held |
| clk_en low after a reversal while locked, restart to relock | 15.63 us |
| relock after 11 flagged cycles, same band | 1.21 us after the burst |
| bands moved one step while locked | search from 4.41 us, relock in band 4 at 19.16 us after the move |
| acquisition time, LOCK_CFG 0x0411 and 0xFFFF | 4.096 and 132.608 us |
| lock at LOCK_CFG 0xFFFF after a bad window in the count | 98.33 us after entry to ACQUIRE, 34.28 us before it gives up |
| lock with settle time 255 and 255 lock windows | 96.32 us, after 2994 of the library's 10171 polls |

Lock is measured from the release of rst_n and includes the register writes of the bring-up library. With the deliberate test bug `tests/faults/logic_farther_neighbour.patch` applied to a copy of commit 55e0050, `benches/logic.py` run in that copy gave failures 28. The cold start on the model's own plant (`make coldstart`) is reported in the design note "Cold start pump code".
