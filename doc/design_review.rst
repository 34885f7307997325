Design review
=============

The plan was reviewed before any circuit was drawn, by reading the specification, the plan and the locked limits and working concrete cases by hand on the plan's values and the kit's model files. A second reading of the plan added four more cases (R-1 to R-4). Each row gives the failing case, its severity, the fix, and the test or run that covers it. A row whose test belongs to a part that is not built yet says so, and that part is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - With the varactor between the tank (at vdd) and vctrl, the kit's accumulation varactor, which steps near 0.29 V gate to well, used 15 % of its swing at tt and 3 % at ff_cold over the 0.45 to 1.25 V window. Mid-window Kvco varied 11 to 32 times between corners.
     - serious
     - The varactor gate is AC-coupled to the tank through MIM, its well is on vctrl, and it is split in three sections whose gates sit at vb_var0..2 about 0.25 V apart.
     - The vco bench prints ``kvco_ratio`` (largest over smallest Kvco in the window) at every corner. The crossings run is not done yet.
   * - DR-2
     - A three-count binary search always ends on one side of the target, so 4.0 GHz can lie a whole band step plus one count from the chosen band's vmid frequency, outside the window, and band 0 is never counted.
     - serious
     - A fourth count of the neighbour across the target, the nearer count wins, end bands are counted, and fault is raised when band 0 counts above 256 plus its reach or band 7 below 256 less its reach.
     - The logic bench's cases with the target at 10, 50 and 90 % of a step on each side, lock in bands 0 and 7, and no band in reach at either end.
   * - DR-3
     - The amplitude was computed with the differential tank loss where the S-QVCO analysis takes one half-tank, giving half the expected swing and doubling the buffers' offset-driven quadrature error.
     - serious
     - A = (4/π)(1 - δ) I R_half with a coil of about 2 nH, 0.62 V at tt and 0.49 V at ss_hot, and the quadrature budget is taken at 0.49 V.
     - The vco bench prints ``amplitude_v`` at every corner, and the quad bench runs row quadrature_mismatch at every corner, ss_hot included.
   * - DR-4
     - The divider's clock pair and the buffers' input pairs had their gates on the tank at vdd, leaving the latch stack above the clock pair no headroom.
     - serious
     - Every tank tap is AC-coupled through MIM with a poly-resistor bias to vb_tap, the dummy pair too.
     - Rows divider_low and divider_high on the cml_div2 bench at every corner.
   * - DR-5
     - After band search at -40 C, warming to 125 C lowers the tank Q and moves the S-QVCO's offset above resonance by 50 to 60 MHz, past a band's reach of ±45 MHz, and lock is lost.
     - serious
     - Each band tunes at least ±125 MHz about its vmid frequency at every corner, so Kvco is about 310 MHz/V, and the loop was recomputed for it.
     - Row temperature_drift of the model bench. The reach was later found short (AR-2).
   * - DR-6
     - A per-band Icp that followed f cubed changed the bandwidth by 12.5 % a band for no change in Kvco, because the loop always locks at 4.0 GHz.
     - serious
     - One Icp code serves every band. It was later chosen from the model's table over the window (AR-1), and it is code 4 (200 uA).
     - Rows bandwidth, phase_margin and the window rows of the model bench at every corner. The loop and pump benches run code 4.
   * - DR-7
     - The whole loop on transistors, about 280 devices and 0.9 million time points for 1.1 us, could take 12 to 38 minutes a corner on one thread.
     - serious
     - Its CPU time is measured once at tt. Over 25 minutes, CI uses the two-run form and the whole run is a make target.
     - ``make loop-whole`` at tt on 592846c took 212.8 CPU minutes and met the lock row with 29.3 ps (note "CPU time of the closed loop").
   * - DR-8
     - pwin, one flag per 8 ns reference cycle, was sampled by a two-flop synchroniser on the 16 ns logic clock, so every other cycle was missed.
     - moderate
     - pwin is counted in the reference domain and the count crosses Gray-coded.
     - The logic bench's cases with pwin on single odd and even cycles, which expect exact counts.
   * - R-1
     - I drives Q directly and Q drives I crossed, so two states meet the phase condition, one above and one below the tank's resonance. No circuit chose between them, and a part that started in the reverse order would lock normally with clk90 and clk270 swapped.
     - serious
     - Started from both orders in bands 0 and 7, the specified order (q_p lagging i_p by 90 degrees) turned out to be the lower state, 2.3 to 4.0 % below resonance. From rest or from a small start in the reverse order it wins at tt, ss_hot and ff_cold. At ff_cold a reverse order that is already at full amplitude persists. Series gate resistors in the coupling and switch pairs were tried and did not remove it, so no forced start-up was added. Because the oscillator runs below resonance, its offset grows downwards as the coil's Q falls with temperature, the opposite of the plan's assumption in DR-5.
     - Project rows quadrature_order_start and quadrature_order_held on the vco bench at every corner, and ``doc/notes/qvco_quadrature_order.rst``. The held case at ff_cold is listed in ``signoff/pending``.
   * - R-2
     - The drift run used only the band-search error that happened to be left at each corner. A band centred on 4.0 GHz could pass with 45 mV to spare, while a part whose bands lie half a step away needs up to 166 MHz of reach and loses lock.
     - serious
     - The drift run must shift the fitted oscillator across one full band step, take the one-count search error in the unfavourable direction, and report the smallest margin. The sign of the temperature offset must come from the fitted oscillator, since it runs below resonance (R-1).
     - Row temperature_drift of the model bench, whose drift run shifts the fitted oscillator across a band step with the one-count error against it.
   * - R-3
     - The quad bench held only the oscillator and four buffers, while the I tank also drives the divider's clock pair and the Q tank its dummy. A 3 fF difference a side gives about 2.4 degrees of phase error against a budget of 0.3 degrees.
     - serious
     - The quad bench must carry cml_div2 on the I tank and cml_div2_dummy on the Q tank, and the extracted divider once it is drawn. The dummy carries an extra gate load for the divider's swinging clock drains. In a scratch run of the two blocks alone at 4.0 GHz and tt (0.49 V differential input, schematic), they loaded the tank with 32.1 and 32.3 fF.
     - The quad bench carries the divider on the I tank and a device-for-device copy of it as the dummy on the Q tank, and prints the tank phase residue. The extracted divider waits for the drawn block.
   * - R-4
     - The APB slave ran on the logic clock (clk_ref divided by two), which no port brought out. A master on clk_ref could hold penable for a single 8 ns cycle, which the slave samples only every 16 ns, so a write to CTRL or BAND could be lost depending on the divider's phase after reset.
     - moderate
     - The logic clock must be brought out as a port, the APB inputs and outputs constrained to it, and the logic bench must drive APB from that port only.
     - The logic brings clk_logic out as a port and the logic bench drives APB from it alone. The SDC that constrains the APB ports to it comes with the flow.

Review of the first loop
------------------------

The first closed loop was read block by block and the suspect blocks were simulated alone at tt, ss_hot and ff_cold (schematic, one thread, trap). A later reading of the changed plan added AR-1 to AR-3. Each row below gives the failing case as it was found, and the fix and covering run as they stand in this design.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR-1
     - The CML-to-CMOS buffer's output inverter worked as a linear amplifier at 4 GHz. With 0.50 V differential peak at its input (the ss_hot tank), clk0 swung 0.29 to 1.13 V on 1.71 V and was high 38 % of the cycle. Under the kit's mismatch two buffers on one tank differed by 7.0 ps rms, about 10 degrees.
     - critical
     - Every stage of the buffer is AC-coupled and held at its own threshold by a feedback resistor, and the input pair is 16 um wide. The outputs now switch rail to rail at ss_hot with a duty of 51 %. The delay sigma came down to 0.87 ps at ss_hot, not the 0.35 ps aimed at, so the mismatch row is still listed.
     - The quad bench at every corner (rows quadrature and quadrature_mismatch, project rows for swing and duty), and the cml_div2 bench for the buffer after the divider.
   * - CR-2
     - The varactor wells put 1.5 to 2.2 pF on vctrl where the filter assumed 0.2 pF, so the ripple pole fell to about 13 MHz and the phase margin to 46 to 50 degrees. The settling run used the same estimate.
     - serious
     - xc3 is removed, so the measured control capacitance forms C3 with R3 (1.1 kohm), and C2 is 1.2 pF. The settling run and the model take the capacitance measured by AC at the corner's operating point.
     - Rows phase_margin and phase_margin_window of the model bench, and the loop bench's settling run.
   * - CR-3
     - The reverse quadrature order runs 8 to 11.5 % high, so band search can fail at ff_cold or the loop can lock with clk90 and clk270 swapped.
     - serious
     - qorder holds the order as a static level. The sequencer drops en_vco for 100 ns when it reads the reverse order, and sets fault after three reversed starts.
     - The vco bench's restart from a full-amplitude reverse start at every corner (project row quadrature_order_restart), and the logic bench's cases for a reversed start, a reversal while locked and three reversed starts.
   * - CR-4
     - The bank's switched capacitance had a Q of 28 at tt and 14 at ss_hot, which adds about 11 % to the tank's loss in band 0 at ss_hot.
     - moderate
     - The bank switches are twice as wide and the fixed capacitor was trimmed to give back the frequency. The bank's Q is now 57 at tt and 30 at ss_hot.
     - Rows range_low, range_high and band_overlap of the vco bench at every corner.
   * - CR-5
     - The settling run was not flat at its end. At tt the phase error crept from 0 to 30 ps between 0.4 and 1.2 us, in steps near the run's time step, and the pump's DC mismatch explained only about 3 ps of the static phase error.
     - moderate
     - The pump's out switches conducted at different points of their gate edges and left 7.9 fC a cycle on the filter at zero phase error. Wider and longer down switches balance them, and the settling run's reference is now placed against the right fb edge. The static offset is now 5 to 8 ps.
     - The pump bench's static offset and currents at the lock point, and the loop bench's settling run.
   * - CR-6
     - With the oscillator's supply 50 mV from the bias cell's, the core current swung 5.7 to 7.9 mA and the frequency 20 MHz peak to peak with a period near 0.46 us, undecayed after 600 ns.
     - moderate
     - The loop ran through vb_tap, not through the sinks. The tank taps pumped charge into vb_tap, which sat on the ladder above the reference resistor and pulled every current down. vb_tap now has its own leg.
     - Project row supply_split on the vco_split bench at every corner.
   * - AR-1
     - With Icp times R1 tracking, the bandwidth follows Kvco, and a window ratio of 1.99 at ss_hot took a single pump code out of the window rows at one end or the other.
     - serious
     - The varactor sections were enlarged and their gate biases moved, which brings the window's Kvco ratio to 1.12 to 1.26. The model bench prints bandwidth and margin for every pump code over the window, and code 4 is the only one that meets the window rows at all three corners.
     - Rows bandwidth_window_low, bandwidth_window_high and phase_margin_window of the model bench, and the vco bench's Kvco ratio.
   * - AR-2
     - The offset below resonance scales with 1/Q, which moves 1.75 times from -40 to 125 C, so warming alone lowers the frequency by about 69 MHz, and a reach of 125 MHz is used up before the tank capacitors' own drift.
     - moderate
     - The vco_drift bench measures each band's reach from runs at -40 and 125 C at the corner's process and supply, and the model's drift run uses the same fits. Cooling raised a band by 79 to 131 MHz, more than planned. Band search now ends on 512-cycle counts, and the varactor gate biases fall by 1.7 mV/K from a pfet diode at the foot of their string, which leaves a fall of 36 to 43 MHz at ss_hot. The row is met at all three corners.
     - Row temperature_drift of the model bench, and ``make vco-drift``.
   * - AR-3
     - The loop bench took 34 CPU minutes a corner, so CI's 30 minute aim could not be met by cores alone.
     - moderate
     - The loop and model benches fit the oscillator from oscillator-only decks with the real tank loads, and every bench prints its CPU minutes.
     - The table of CPU minutes per bench and corner in ``doc/cpu_time.rst``.

Review of the corners landing
-----------------------------

The landing with the logic, the model and three corners was read again as netlists and benches, and the doubtful parts were simulated alone. The rows below are those that the CI run time, the loop's lock point and the logic's repairs answer, with PR-3 and PR-4 from the reading of the plan changed after that review. The oscillator's periphery (CR-7 to CR-13, CR-15, CR-16, PR-1, PR-2 and PR-5) is not taken up here, and its rows are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - AR-4
     - CI took 76.7 minutes of its 120 before the drawn divider, the flow and two more faults. About 27 of 67 oscillator runs a corner repeated another bench's points, the vco bench's 20 ns runs had settled by 14 ns, the split-supply runs stepped at 25 points a cycle, and no deck saved only what it read.
     - serious
     - Oscillator runs stop on a settling check of their last two 20-cycle windows, halted and resumed in ngspice's pipe mode, and fail if still moving at their limit. The vco bench runs only the 16 points its rows read, and the full sweep is the bench vco_sweep behind ``make vco``. The order and split runs end once settled, the split runs step at 50 points a cycle, the quad search starts at the corner's band and control voltage, and every deck has save lines. The model bench's cost did not fall (note "Run time of the oscillator benches"). On a machine about 2.4 times slower a point, a whole run passed the CI service's 120 minutes; the tuning runs now end on two 10-cycle windows from 5 ns, the model bench measures the chosen pump code alone, the loop bench runs its blocks beside a settling run of 20 ps steps, quad runs end at 14 ns, and ``make test`` caches one run's simulations for the faults check, starts every bench run at once and gives each core one simulation, the loop bench's first (section "A slower machine" of the same note). The periphery's bias feeds are high_po strips, whose kit model has no expression to evaluate, which halved the oscillator decks' time, and the model and order benches take free cores after the loop bench and before the rest; the run on eb954ce took 81.3 minutes, still over the 50 minute goal (note "Bias feed resistors" and section "Bias feeds and levels").
     - The table of CPU minutes per bench and corner in ``doc/cpu_time.rst``, from the last whole run.
   * - AR-5
     - A new user could not place the macro from the README. The port table, the coils, a bring-up example, the setup of the Python environment, the run times and the stretch rows were missing.
     - moderate
     - The README has a section on using the macro (ports, coils and their matching, the bring-up call and its return codes) and one on setup (tools, a virtual environment for the benches, run times and memory), and names the stretch rows beside the results.
     - The README's setup steps in a fresh clone with a new virtual environment, up to the logic bench. ``make lock`` on a fresh clone was not run after this change.
   * - CR-14
     - The loop's static offset was a cancellation between unlike switches, +4.4 ps at tt, -7.5 ps at ff_cold and -10.8 ps at tt with vctrl at 0.50 V. ref clocked three flip-flops in the PFD and fb two. The ten-cycle run counted every cycle beyond 5 ps from zero, so the loop's own lock point near -12.6 ps at ff_cold read as a wrong sign.
     - serious
     - The pump's up and down currents are switched by identical nfet cells at out, with the up sources trimmed to a replica, and a copy of the pwin flip-flop on fb gives ref and fb equal loads (note "Matched switch cells of the pump"). The ten-cycle runs start 50 ps either side of the settling run's lock point and count the sign against it, and the zero of their net charge is the project row loop_static_offset (note "Lock point of the ten-cycle runs").
     - Rows lock_sign, pump_static_offset and loop_static_offset at every corner. The pump bench at the crossings ss_cold, ff_hot_low and ss_passives_low; at ff_passives_high it stopped in the oscillator fit.
   * - LP-1
     - Near lock the pump delivered 1.4 to 1.9 times its DC current times the pulse width, so the bandwidth, margin and jitter rows understated the loop gain, and the step agreement as a share of the step hid misses of over 20 % on 70 % of the edges.
     - serious
     - A pulse bench (``benches/charge.py``) measures the charge per cycle into the filter from +-5 ps to +-3 ns at the corner's lock point. The model's step response follows that law, and its slope at lock sets the gain in the bandwidth, margin, window and jitter rows. The loop bench also prints the agreement edge by edge above a 10 ps floor (step_error_edge_pct) (note "Charge law of the pump near lock").
     - Rows model_agreement, bandwidth, phase_margin and the window rows at every corner, and the figures charge_slope_ratio and step_error_edge_pct.
   * - LP-2
     - A reference phase step of 1 to 3 ns flagged pwin on 4 to 11 cycles, lost lock and restarted band search, about a 17 us outage, while the loop re-settles in about 1.5 us.
     - moderate
     - A loss of lock from the phase window with a good fb count returns to acquisition in the same band (note "Band search after a loss of lock from the phase window").
     - Logic bench case pwin_burst_keeps_band.
   * - LP-3
     - The cold start wrote the pump code of a 50 uA rounding of the fitted current, 3 at ss_hot and 5 at ff_cold, not the code 4 that the registers reset to.
     - moderate
     - The plant file carries the pump code, and the cold start writes it (note "Cold start pump code").
     - pytest case of the cold start on a 170 uA plant; ``make coldstart`` at tt.
   * - LP-4
     - A -3 ns step takes the pump output to 0.35 V, below the 0.45 to 1.25 V over which the pump was characterised.
     - moderate
     - The pump bench sweeps the held currents down to 0.30 V, and the pulse bench covers negative steps and a law at 0.30 V.
     - The pump bench's currents at 0.30 V and the pulse bench at every corner.
   * - LR-1
     - With back-to-back APB transfers a second bring-up returned a stale lock or fault, because the start acted one edge after its write.
     - serious
     - The sequencer leaves LOCKED and FAULT on the edge of the CTRL write, and the bench's APB driver can run transfers back to back (note "Stale status after a start written back to back").
     - Logic bench cases second_bring_up_after_lock and second_bring_up_after_fault.
   * - LR-2
     - The plant dropped an fb edge when fb lined up with the reference, so a locked loop lost lock every 18 to 22 us, which the bench's 2 us hold never saw.
     - serious
     - The plant emits an edge for every half cycle crossed within a step (note "Plant lost fb edges with fb aligned to the reference").
     - Logic bench case long_hold (30 us) and the plant's unit test.
   * - LR-3
     - A BAND write as search ended overrode its result and left the sequencer in ACQUIRE, and a status clear beat a loss of lock set in the same cycle.
     - moderate
     - BAND writes outside manual mode answer PSLVERR, ACQUIRE times out to SEARCH with relock enabled and to FAULT otherwise, and a set of a sticky bit wins over its clear (note "Register writes racing band search and loss of lock").
     - Logic bench cases band_write_0_cycles_after_search to band_write_2_cycles_after_search, sticky_set_beats_clear and acquire_times_out_to_fault.
   * - LR-4
     - The bank saw bands 4, 0 and 3 in turn at the end of search, the analog controls were decoded from the state, and the fb counter left reset on the raw reset.
     - moderate
     - BAND is loaded with each trial and with the kept band on the edge that search ends, every analog control is a flip-flop loaded from the next-state decode, and the fb side has its own synchronised reset (note "Stale band between band search and acquisition").
     - Logic bench case band_each_cycle and the reset test. The flow's gate-level netlist is not built yet.
   * - LR-5
     - One unknown cycle on pwin left the count unknown for good, zero lock thresholds were accepted, and a stopped reference left lock high.
     - moderate
     - Counters advance only when enabled, LOCK_CFG refuses a count tolerance or lock window count of 0 with PSLVERR, the library refuses them too, and a watchdog clocked by fb clears lock after 48 fb edges with no reference (note "Unknown pwin, zero thresholds and a stopped reference").
     - Logic bench cases unknown_pwin_cycle, zero_thresholds and stopped_reference, and the reset test with fb, pwin and order unknown for four cycles after release.
   * - PR-3
     - One fb count over the 32-cycle window is more than a band step, so after a loss from the phase window alone a good count did not prove the band.
     - serious
     - ACQUIRE times out after the lock windows plus eight (3.07 us at the default), to SEARCH while relock is enabled.
     - Logic bench case bands_move_one_step.
   * - PR-4
     - With the filter of CR-2 and the pump's measured charge slope of 1.4 to 1.9 times its DC current, the margin at ff_cold fell under 55 degrees with code 4, and a code alone could not restore it with the sampling delay counted.
     - serious
     - The matched pump brought the slope at lock to 0.89, 1.00 and 1.10 times the held current at tt, ss_hot and ff_cold, and the shunt capacitor xc2 went from 1.2 to 0.5 pF. With the sampling delay counted the margin at lock is 56.5, 59.0 and 54.1 degrees, so it stays 0.9 degree short at ff_cold (note "Charge law of the pump near lock", section "Filter with the matched pump").
     - Rows bandwidth, phase_margin and the window rows of the model bench at every corner, and its figure pm_sampled_deg.

Oscillator periphery
--------------------

The rows below are those of the oscillator's periphery. Where a fix is not built or not met, the rows it covers are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR-9
     - qvco_core, cap_bank and qorder carried m= without mult=, so the kit's mismatch on those devices was overstated by up to 8 times.
     - serious
     - Every multiplied kit device carries m=N mult=N. On the same eight seeds at tt the tanks' quarter error fell from 0.85 to 0.77 degree rms, so the tanks were not the main cause (note "Device multiplier in the kit models").
     - Rows quadrature_mismatch and quadrature_early_mismatch, eight samples at every corner; both are still missed.
   * - CR-10
     - The buffers carry most of the quarter-period variance.
     - serious
     - Not fixed. A buffer with complementary paths lowered the delay spread only with a cross-coupled pair that made its self-biased paths ring, and was not adopted (note "Complementary paths in the CML-to-CMOS buffer (not adopted)"). On a bench of sixteen buffers a sample, three samples at ss_hot, weak cross-coupled inverters and a resistor-loaded second pair were worse, and a gate-only dummy with a wider inverter and driver gave 0.60 ps in place against 0.69 ps for the present buffer, about one standard error, so it was not adopted either. The load inverters' own thresholds take about 0.45 ps at the outputs' 27 to 33 mV/ps (note "Delay spread of the CML-to-CMOS buffer in place").
     - Rows quadrature_mismatch and quadrature_early_mismatch, open; the hand bench ``benches/buffer_spread.py``.
   * - CR-7
     - The tails' slow noise entered through the mean of the impulse sensitivity function, which the kicks do not resolve; measured pushing put the jitter at about 1.75 ps at tt.
     - critical
     - The noise bench measures the pushing of the shared tail gate at the lock point with two short runs and takes the tails' currents and the twelve varactor gates through one weighted .noise sum; the ISF's mean is not used. On the circuit before the filters this gave 1.89 ps at tt. The tail gate and the three varactor biases are now filtered near 160 kHz inside qvco, and the same bench gives 0.50 ps at tt (notes "Slow noise through measured pushing" and "Bias filters and the shared tail reference").
     - Row jitter at every corner (model bench), with the pushing and the jitter by source printed: 0.50, 0.56 and 0.51 ps at tt, ss_hot and ff_cold (model, CI run on b835d8d).
   * - CR-8
     - A source's slow noise was summed over one core as if the four tank nodes were unrelated or wholly related.
     - serious
     - Superseded by CR-7's sum: .noise of one weighted sum of the tail currents and the varactor gates keeps every correlation, so the bias cell's noise adds over all four nodes and a core's own devices over its two.
     - ``tests/test_noise.py``, test_weighted_sum_keeps_correlation, which runs the sum in ngspice on a known case; row jitter.
   * - CR-11
     - Each core had its own small tail mirror, so the I and Q tail currents, and with them the amplitudes, differed under mismatch.
     - serious
     - One tail reference for both cores in qvco, four times the earlier mirror's device area, feeding both tails through the filtered node tail_gate (note "Bias filters and the shared tail reference").
     - The quad bench's mismatch samples with their I and Q amplitudes, rows quadrature_mismatch and quadrature_early_mismatch; CI run on 01ef98c.
   * - CR-12
     - The buffers have no power-down and no clock enable, so the outputs sit near mid-rail while the oscillator is off and carry the start-up's runts.
     - serious
     - Each buffer has en and clk_en. en low cuts the mirror, opens the self-biased stages' feedback and takes their inputs to ground, so every output sits at ground; the macro feeds en from en_vco. Two earlier versions let short pulses through and were not adopted (note "Buffer enable and clk_en retiming").
     - Rows clock_off_level and clock_off_current (quad bench with en_vco low) and clock_runts (start with clk_en low). The quad bench at tt, ss_hot and ff_cold on 9b99be3 read every output within 2.5e-4 % of vdd from ground, at most 0.37 uA for the five buffers and no pulse under 100 ps (schematic).
   * - CR-13
     - The oscillator's start-up margin at ss_hot is thin.
     - serious
     - Measured, not mended: the vco bench runs the window's ends in bands 0 and 7 from a start of about 1 % of the swing and prints the longest e-fold time of the envelope, 1.19 ns at ss_hot and 0.51 ns at tt in band 0 at 0.45 V against the project row's 0.5 ns (CI run on b835d8d, schematic).
     - Row startup_efold (vco bench, every corner), open in ``signoff/pending``; tests of the e-fold reading in ``tests/test_benches.py``.
   * - PR-1
     - A filter of about 1 us would outlast the sequencer's waits and keep the tail on through a restart.
     - critical
     - Each filter resistor is shorted by a transmission gate while preset is high, which covers reset, the bias wait, the start, a restart and band search; en low pulls tail_gate to vss. The varactor filters have 1 pF each, since the string's 5 uA charges them whether shorted or not, and the tail filter 2 pF, since 10 pF made a restart take about 40 ns longer; the order bench gives a restart 120 ns, against the sequencer's 512 ns.
     - Rows quadrature_order_start and quadrature_order_restart (vco_order bench, every corner), met in the CI run on b835d8d; the vco_split bench holds preset through its start as the sequencer does (note "Split supply run with the bias filters"). The frequency trace from en_bias through the first band count (filter_start bench, ``make filter-start``) found the varactor biases 0.2 to 0.8 V low at the count and the count 100 to 170 MHz high on 592846c's strings. With the strings at 50 uA it read 0.3 and 4.0 MHz from the settled frequency at ss_hot and ff_cold (schematic, note "Varactor biases at the first band count").
   * - PR-2
     - A plain clock gate on clk_en would cut pulses, stop fb or blind qorder.
     - serious
     - Built as planned: each output takes clk_en through two flip-flops clocked by its own driver and a latch that opens only while that output is low, into a NAND and the output inverter. The divide-by-2 path's buffer has clk_en tied high, and qorder reads the tanks.
     - Rows clock_runts and clock_enable_edges, with clk_en switched at eight phases of the output each way: no pulse under 100 ps and no edge without effect at tt, ss_hot and ff_cold (quad bench on 9b99be3, schematic).
   * - PR-5
     - At 0.45 ps a buffer, the worst of 32 quarters over eight samples fails one time in four.
     - serious
     - The budget is 0.35 ps a buffer in place and coils matched within 0.1 %; no buffer structure tried reaches it (CR-10). The coil matching is in the README's section on the coils.
     - Rows quadrature_mismatch, quadrature_early_mismatch and quadrature_coil.
   * - CR-15
     - The quadrature error follows the coil mismatch at about 1.9 degrees per 1 % at tt.
     - moderate
     - The quad bench runs the I coil 0.2 % above and below the Q coil with nominal devices, as the project row quadrature_coil, and the README gives the coil matching the macro needs.
     - Row quadrature_coil at every corner.
   * - CR-16
     - The quad bench read the quarters at 128 points a cycle at the threshold of a fifth inverter with its own mismatch draw.
     - moderate
     - 200 points a cycle, each output read at its own load inverter's threshold, swept in the same run. The shortest quarter is its own figure (early_error_deg), so a longer quarter no longer hides it in the early rows. The impulse sensitivity fit compares three doubled kicks with their neighbours. A drift term fitted over the whole run did not follow the oscillator's settling; the fit round each kick now carries its own drift term over 16 cycles a kick, read from the tenth, leaves out an edge that the kick has already moved, and starts at 16 ns, after the oscillator has settled (notes "Slow noise through measured pushing" and "Kick linearity check against the wrong kick").
     - Quad bench rows at every corner; tests in ``tests/test_quad.py`` and ``tests/test_noise.py``.

Periphery landings and CI time
------------------------------

The landings on the oscillator's periphery and on CI's time were read again as benches, the Makefile, ``.ci/run``, ``signoff/pending``, the design notes and the CPU table, and the logic and bring-up library were run against further cases. The rows below are those findings with their fixes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - PL-1
     - ``make test`` ran signoff with a simulation cache shared between benches and between the spec and faults checks, so a bench's figures and CPU time were partly another bench's.
     - serious
     - The cache is removed. Every bench runs its own points, cut by settling checks, KLU in transients and saved vectors alone. The filter fault reruns a short bench, loop_gain, that fits the loop at the lock point from its own runs (note "Loop gain bench and the model bench's CPU time").
     - The CI run on 3cf45af, the first with no cache: every figure printed by the bench that ran it, with each bench's own CPU minutes (``doc/cpu_time.rst``).
   * - PL-2
     - At ff_cold the whole loop's net charge crossed zero with fb 18.2 ps early, against about -4 ps for the pump alone, and lock_sign read -1.
     - serious
     - Measured, not fully mended. Hand decks of the whole macro at ff_cold split the 14 ps: about 3 ps are the loop's ref and fb paths, and about 11 ps the tanks' start, whose varactor charge lifts cp_out about 38 mV above hold for some 25 ns, so the pump delivers 4 to 5 fC more in the first counted cycles, which a locked loop never sees. The fb path, the shared bias cell and the bias filters carry no measurable share. The ten-cycle runs now start cp_out and vctrl below hold by the step that the probe measures, which moved the zero from -18.2 to -13.6 ps (note "Static offset of the whole loop").
     - Rows lock_sign and loop_static_offset in the CI run on 3cf45af: loop_static_offset -12.2, -11.6 and -14.7 ps at tt, ss_hot and ff_cold, met; lock_sign 1, 1 and -1, open at ff_cold with its attempts in ``signoff/pending``. The loop bench at ff_passives_high has not run to its end (note "Crossings of the specification's ranges").
   * - PL-3
     - The matched pump's replica copied the shared switch at its code-4 share, so every other code carried a standing current at out (+4.3 uA at code 8 at tt).
     - serious
     - Each code bit has its own steering switches, one finger per half unit as in the replica, each gate driven by a NOR of the PFD output and the bit's off signal, so an unused bit never conducts. The idle current at 0.85 V and tt is now +0.5 nA at code 1 and +3.4 nA at code 8 (note "Pump at every code").
     - Project row pump_code_offset, the worst of codes 1 to 15 at each corner: -4.24, -7.50 and -2.67 ps at tt, ss_hot and ff_cold, all at code 1 (``signoff sim signoff/bloquad.toml pump --corner CORNER`` on 2b1a6ef, schematic).
   * - PL-4
     - A trial buffer that was not adopted sat among the blocks in ``spice/``.
     - moderate
     - Removed. The note "Delay spread of the CML-to-CMOS buffer in place" names commit 3452bb0, which holds it.
     - Listing of ``spice/``.
   * - PL-5
     - ``.ci/run`` stopped when ngspice, iverilog, g++ or make were missing.
     - moderate
     - ``.ci/run`` installs the Debian packages ngspice, iverilog, g++ and make where their commands are missing, after one ``apt-get update``.
     - CI on a clean clone.
   * - PL-6
     - On a dead bus every polling call but bring-up reported no lock rather than a bus fault.
     - moderate
     - Every read-back and every STATUS poll checks the bits that always read 0, and a set one returns BLOQUAD_DEAD_BUS (code 9) (note "Dead bus in the bring-up library").
     - ``tests/test_logic_bringup.py``: an all-ones bus in bring-up and in wait_lock, a bus that dies after 7 polls, each always-zero STATUS bit alone.
   * - PL-7
     - One logic cycle of order low while locked restarted the oscillator and the search, and at the largest LOCK_CFG lock came only 1.5 us before ACQUIRE gave up.
     - moderate
     - The sequencer and the lock detector take order as low after four low reads in a row (64 ns), and ACQUIRE gives up after 2 N + 8 windows for N lock windows (notes "Order glitch while locked" and "Acquisition time at the largest lock count").
     - Logic bench cases order_glitch_while_locked, reversal_while_locked, largest_lock_cfg and acquire_times_out_to_fault.
   * - PL-8
     - With the cache off CI took 84.9 minutes on eight cores and 582 CPU minutes, at least 291 minutes on two cores.
     - serious
     - KLU in the oscillator transients with a fallback to the default solver, order runs at 50 points a cycle of their fastest cycle, split runs checked every 5 ns, the model bench's charge law cut to the points near lock, the loop bench cut to what its settling run and ten-cycle runs read, and the filter fault on a short bench (notes "CPU time of the oscillator benches", "Loop gain bench and the model bench's CPU time" and "CPU time of the closed loop").
     - ``doc/cpu_time.rst``: the CI run on 87f1c3f took 47.5 minutes of wall time on eight cores and about 342 CPU minutes, inside the 50 minute goal and the 360 CPU minutes. It misses the 30 minute aim and would take at least 171 minutes on two cores, so the pending row ci_time stays.
   * - PL-9
     - The oscillator moves with its supply by about -0.2 to -0.3 GHz/V, and nothing told an integrator how clean the supply must be.
     - moderate
     - The vco bench steps both supplies by 40 mV while the bias filters hold and prints supply_pushing_mhz_per_v, -246, -213 and -281 MHz/V at tt, ss_hot and ff_cold (``signoff sim`` on 432e78d, schematic). The README's section on using the macro gives the supply noise density (215 nV/rtHz, ff_cold binding) and the largest tone that the jitter and spur rows allow (note "Supply pushing of the oscillator").
     - vco bench figure supply_pushing_mhz_per_v at every corner.
   * - PL-10
     - The bias cell's start-up pull-up (pfet_01v8 w=0.42 l=20) stopped a run at ss with the kit's parameter check on.
     - moderate
     - Two w=0.42 l=10 devices in series, inside the kit's bins, with the same weak current (note "Start-up pull-up inside the kit's bins").
     - Hand decks with the parameter check on at tt, ss_hot, ss at -40 C and ff_cold; the bias bench's 20 and 500 us supply ramps at every corner (ramp_current_error_pct, ramp_voltage_error_mv).
   * - PL-11
     - Documents said preset holds vctrl at vmid, though the pump runs through band search, and left the bandwidth rows undefined.
     - moderate
     - Ports, band search and affected rows corrected; bandwidth rows named open-loop unity-gain frequency.
     - No run; documents only.
