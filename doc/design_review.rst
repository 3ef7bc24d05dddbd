Design review
=============

The plan was reviewed before design work by reviews that had no part in it and that worked from the requirements and the plan alone, by reading and arithmetic. The table keeps each failing case, its severity, the fix taken into the design, and the test or run that covers it. A run named here as "not built yet" is listed in signoff/pending until it exists.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Jitter at typical. The modulator's time error swings on both sides of zero, so pump mismatch folds shaped noise into the band (1.52 ps with 3.5% mismatch).
     - Serious
     - Bleed of 15% of the pump current keeps the detector on one side. Filter ratio 40, third pole at 8 MHz. The model takes the pump as two currents with the measured mismatch and bleed.
     - model bench at typical: the modulator's feedback errors through a cycle-by-cycle pump with the measured up, down and bleed currents give 0.56 ps at 3% mismatch with the bleed and 0.99 ps without it, and the detector stays on one side (rows mismatch_folding and detector_one_side); tests/test_noise.py checks jitter against mismatch with and without the bleed. Pump matching under mismatch is the match bench (row pump_match).
   * - 2
     - Phase margin at the slow corner falls to 45 to 51 degrees with a constant-gm pump current and the varactor's local slope.
     - Serious
     - Pump current from a bandgap current on rppd, so that pump current times R1 holds (bias bench icp_r1_ratio 0.99 to 1.03). The search is planned to trim the pump to the measured gain (logic not built yet).
     - model bench pm_deg at every corner over the searched band's whole window (finding 23 below). Logic bench gain cases at 0.75 and 1.25 of nominal: trim 7 leaves the product 10.8% low and trim 3 leaves it 1.8% low.
   * - 3
     - Relock from the end of the control window takes 4.7 to 5.3 us, and the modulator's frequency noise never stays within 16 kHz.
     - Serious
     - After a wake, boost doubles the pump and shorts 45% of R1 (30% before) for 300 reference cycles from the detector's release. Relock is judged on the frequency averaged over 64 reference cycles.
     - model bench relock_us at every corner from 10 ms of standby and both ends of the window (row relock); pump bench boost_ratio and boost_short_pct (rows boost_ratio and boost_short).
   * - 4
     - Standby droop of 180 to 240 mV in 10 ms from the varactor's gate current at 125 C.
     - Serious
     - The hold switch opens between the C1/C2 node and R3, and the replica buffer drives the varactor side through vbuf.
     - hold bench at every corner from 0.3 and 0.9 V with the varactor in place (row hold_droop, at most 150 mV); pump bench at 125 C from 0.6 V (row pump_hold_drift).
   * - 5
     - Standby entry and wake move the output phase by up to 188 ps (lost modulator step) and 125 ps (uncounted wake cycles).
     - Serious
     - The modulator clock is gated first, from a signal synchronised into the divider domain. Reference cycles are counted from the last modulator step to the release edge, wake cycles included.
     - Logic bench cases with FRAC 0x4CCD and standby of 1, 2 and 17 reference cycles and 10.5 ms past one refresh: the I phase against the reference moves by at most 0.1 ps with no slipped cycle. The planted fault logic_wake_fraction moves it by 320 ps and fails the logic bench.
   * - 6
     - A lock detector allowing 2 counts in 256 read a loop parked on a rail as locked, and CLOSE had no exit.
     - Serious
     - Lock is the cumulative count difference since the release within one, plus a detector time error between 0 and 5.0 ns (half a reference period, 7.6 to 8.0 divider-input periods). CLOSE re-arms on a count difference of 2 and times out to SEARCH after 32 windows. A write to INT, FRAC or BAND restarts the search.
     - Logic bench cases: target above the range, INT, FRAC and BAND writes while locked and in standby, CLOSE timeout with a forced band, loss of lock, refused INT writes.
   * - 7
     - Counters that sample the divider output with the reference alias and go metastable in lock.
     - Serious
     - Counters run in the divider domain with asynchronous reset and hand their counts to ref_clk. The flow declares both clocks.
     - Logic bench search, counted in the fb domain and handed over by request and acknowledge. Reset test with the divider clock stopped (unknown_outputs 0). Flow bench with both clocks and each crossing bounded by one period of its launching clock (rows flow_routing, flow_setup and flow_hold).
   * - 8
     - Quadrature error of 0.9 to 2.6 degrees from the first 2/3 cell loading only I.
     - Serious
     - A copy of the first 2/3 cell's input stage loads Q.
     - divider bench, quadrature row, 30 mismatch samples. The row is still unmet under mismatch (6.90 degrees, from the output buffers; the divide-by-two's own differential crossings reach 2.18 degrees).
   * - 9
     - Power-up deadlock: RESET turned refbuf off, and the register bus runs on ref_clk.
     - Serious
     - refbuf has no enable and is on with the supply.
     - refbuf bench. Reset test: enable written and STATUS read over the bus with fb stopped. Every logic bench case starts from a bus write. The logic testbench's reference is its own clock, not refbuf's model.
   * - 10
     - CPU time. The whole transistor loop needs 60 to 100 minutes a corner.
     - Serious
     - The settle and cycles runs carry every corner. The whole loop stays in CI only where it finishes in 30 minutes, otherwise it is a make target with recorded results.
     - settle and cycles benches at every corner; the measured cost per step in the README. The whole loop after a phase step needs 3 to 4.5 hours and is make loop-full.
   * - 11
     - The lock flag rose no earlier than 10.4 us after a wake.
     - Minor
     - Lock after 64 good cycles of the lock test.
     - Logic bench wake cases: lock 6.0 us after the wake request, after the 5 us relock timer and 64 good cycles.
   * - 12
     - No converter between the CML cell and the CMOS cells, and the modulus loop between cells 1 and 2 has one 625 ps period to close.
     - Minor
     - div23_cml ends in its own converter. The loop between cells 1 and 2 is timed at the slow corner.
     - chain bench at every corner at 1.90 and 1.25 GHz of divider input, ratios 8, 12, 16, 20 and 31 (row chain_ratio), with modulus_loop_ps of 274, 354 and 217 ps at typical, slow and fast against 526 ps.
   * - 13
     - A reset path of 150 to 250 ps cannot be built from kit flip-flops.
     - Minor
     - Reset path of 0.5 to 0.8 ns at typical, carried in the pump noise budget.
     - pump bench pulse widths and reset delay.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The detector wakes from standby with UP set, because fb stops while ref runs. The loop then gains a whole reference cycle before it settles, and relock exceeds 5 us.
     - Serious
     - pfd has an rst input that clears and holds both flip-flops. The logic must assert it whenever the pump is off and release it just after the reference edge that releases the divider (the logic is not built yet).
     - Logic bench wake cases: rst_pfd released just after the release edge, and the reference minus feedback edge count reads 1 after relock, so no cycle slipped. A transistor wake run released by the logic is not built yet (wake-divider-phase).
   * - 2
     - Ending boost with a fixed 15 uA bleed moves the balance point from 0.75 to 1.5 ns, and settling starts again (error under 10 ppm only at 6.5 us).
     - Serious
     - The bleed is mirrored from the trimmed pump current at 15%, and boost doubles every mirrored current, the bleed included, so the balance point stays where it is.
     - pump bench bleed_pct (row bleed_share) and pump_ua_boost. The relock model takes the measured boosted and normal currents and the bleed (model bench relock_us).
   * - 3
     - After a wake, lock rises about 0.8 us after release while the frequency is still hundreds of ppm off, and boost ending with CLOSE restores the slow tail.
     - Serious
     - Boost runs from its own 300-cycle timer after the detector's release, and after a wake lock stays low until the 500-cycle relock timer has run out and the last 64 cycles were good.
     - Logic bench wake cases: boost lasts exactly 300 reference cycles from the release, and lock rises no earlier than 6.0 us after the wake request.
   * - 4
     - A fixed bleed puts a 3 ns offset at 50 uA, which defeats the lock test, and loses its purpose at 150 uA.
     - Serious
     - The bleed is 15% of the trimmed pump current, as in case 2, so the offset is 1.5 ns at every trim.
     - pump bench bleed_pct (row bleed_share). Logic bench at pump trim 0 and 7: time error 0.324 to 2.776 ns and 0.292 to 2.808 ns inside 0 to 5.0 ns, and lock held for 100 us.
   * - 5
     - Standby of several seconds drains C1 through the off pump's leakage, far beyond both tested relock starts.
     - Serious
     - The loop is relocked every 10 ms of standby (REFRESH_CYCLES) with the outputs gated and lock low.
     - Logic bench case after 10.5 ms of standby, which sees one refresh. Several seconds of standby are not run (logic-long-standby).

Review of the block-level changes
---------------------------------

The first cut changed the plan in places: pfd gained an rst input, the bleed became 15% of the trimmed pump current, the pump gained the vbuf port, C1 moved above R1, the bias derives its currents from a bandgap, the coil gained a centre tap, every loop bench releases the detector before the second reference edge, the loop benches pick the nearer of two medium codes, and the ten-cycle run judges each pump correction against the cycle before it. A review that had no part in these changes read them against the requirements, the plan and the built netlists, by reading and arithmetic, with no new simulation. The leakage, gate-delay spread, relock times, spur and sink figures below are its own estimates.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - One en powers bias, pump, tank and dividers in analog_top. In standby en is low, so the bias cuts iref_cp and the replica buffer that must hold vbuf has no tail current. The open hold switch then sees 0.6 to 0.9 V, and about 1 nA at 125 C moves C1 by 0.25 to 0.4 V in 10 ms. On wake the bias needs 139 to 245 ns to settle, against a 160 ns WAKE.
     - Serious
     - The bias has its own enable, en_bias, a port of analog_top that stays high in standby. The pump's set diode, matching loop and both sources run whenever it is awake (en, hold or a preset), so the replica buffer holds vbuf in standby.
     - wake bench at every corner (rows wake_up_current and wake_vtune) and hold bench at every corner (row hold_droop); bias bench start_ok (row bias_start).
   * - 2
     - The chain's modulus register resets to 0, so the first period after rst_div is 8 input periods. Released on a reference edge, the first feedback edge comes 5.6 to 6.1 ns later, 4 to 6 ns from the 1.5 ns balance, and div23_cml has no reset (another 640 ps). A linear estimate gives 4.9 to 5.3 us of relock from that start alone.
     - Serious
     - While rst_div is high every cell holds the state after an edge of fb and the chain's register follows m0..m4, so the first period is the modulus set (16 from the modulator's reset). div23_cml has a reset and is released about 0.4 ns after the CMOS cells.
     - chain bench first_period_errors, 0 at every corner (row chain_first_period). The wake run released by the logic is not built yet (wake-divider-phase).
   * - 3
     - The lock test's 3 ns window has no margin. The modulator's accumulated error spans 1.99 input periods, so the feedback edge reaches 1.71 + 1.99 x 0.640 = 2.99 ns at 3.125 GHz and 3.02 ns at 3.05 GHz, and a window built from gate delays would be shorter still at the fast corner.
     - Serious
     - The lock test's upper limit is the falling reference edge, 5.0 ns, which is 7.6 to 8.0 divider-input periods and does not depend on gate delays.
     - Logic bench at FRAC 0xF830 (0.245 to 2.818 ns) and 0xA000 (0.617 to 2.346 ns).
   * - 4
     - The bleed runs while the detector is held in reset, so 16 cycles of WAKE remove 2.6 pC from C1 (64 mV at trim 4, 88 mV at trim 7).
     - Minor
     - The bleed's switch is gated with the detector's reset (pump port rst).
     - wake bench reset_bleed_na at every corner (row wake_reset_bleed).
   * - 5
     - No gated row pins the balance point. A pump whose bleed is three times too large moves every time error to 3.2 to 5.8 ns, outside the lock window, yet the cycle-to-cycle sign test, the count test and the settling fit still pass. The model also takes the static 107 uA where the cycles data show an effective 89 uA.
     - Serious
     - Not fixed yet. Fit the charge against the time error over the judged cycles, bound its zero (about 1.2 to 1.9 ns) and its slope (within 25% of the up current), and feed the slope to the model.
     - cycles bench rows lock_frequency and lock_charge at every corner. The fit of net charge against time error is printed as pump_gain_ua and balance_ps by the model and cycles benches, but bounded by no row, and no planted bleed fault is built (cycles-balance-fit).
   * - 6
     - The benches take the nearer of two medium codes, while the plan's search keeps the highest code at or above the target, which can leave the lock voltage at 0.30 V. lock_voltage also clamps to the window's ends without failing.
     - Minor
     - The logic uses the benches' rule: the highest coarse and then medium code at or above the target at vmid, then the next medium code up when it is nearer. The loop benches fail when the searched band cannot reach the target inside the window.
     - The logic bench checks each chosen band against the same rule on its plant, within one count (about 3 MHz).
   * - 7
     - The replica buffer's sink is 300 uA, exactly the boosted up current at trim 7, so a 5% shortfall lifts vbuf by about 4.4 mV/ns while DN is on.
     - Minor
     - 40 sink units (400 uA).
     - pump bench buffer_error_mv at trim 7 with boost (row buffer_sink).

Review of the first transistor loop
-----------------------------------

The first loop on transistors was reviewed by reading its netlists, benches and model, by reading the waveforms of a clean-clone sign-off run, and by a reading review that recomputed the relock, trim and divider margins. Finding 26 came from a time-stepped loop model with each corner's measured figures.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The ten-cycle run was not started in lock. At typical the whole-loop oscillator ran 500 ppm low at the tank bench's lock voltage, the bleed pulled vtune down while the detector was held in reset, and the time error averaged 1206 ps against a balance point of 1524 ps.
     - Serious
     - The bleed is gated with the detector's reset. A start run times the whole loop's oscillator over a whole divider period and shifts the tank curve to it. The judged time errors, less the modulator's accumulated quantization, are placed at the balance point that the switching pump keeps, measured by the detector and pump at two time errors. Over the judged cycles the oscillator still ran about 300 ppm fast before the tail mirror's filter was added (cycles-start-frequency note).
     - cycles bench rows lock_frequency (within 100 ppm) and lock_charge (within 10 fC) at every corner.
   * - 15
     - The settling run's balance point drifted, and the run stopped at 3 us, so the hold window hid it.
     - Serious
     - The settling run lasts 4 us with the hold window at its end and prints drift_ps. The pump, filter, varactor and bias alone, for 6 us at a fixed detector input, move only with C1, forty times too little for the drift, so the moving part is not in them (frontend-balance-drift-search and settle-drift-4us notes). The run's 50 ps step limit moved the feedback buffer's delay by 5 to 13 ps from cycle to cycle and made the fast corner's 29.8 ps of drift, so the limit is now 20 ps (settle-run-cost note). At 20 ps a slow tail of a few picoseconds remains at typical and slow, and its cause is not found.
     - settle bench rows settle_drift (within 5 ps over the last microsecond) and settle_edge_grid (the buffer delay's spread within 1 ps) at every corner.
   * - 16
     - No up current for about 1.3 us after a wake at the slow corner (0.13% of final at release), because xmaoff held vbp at vdd in standby.
     - Serious
     - The pump's set diode, matching loop and both sources run whenever it is awake (en, hold or a preset), with both currents dumped into vbuf while the detector is held in reset. en gates only the bleed, which also stays off while rst is high. The steering switches' n-well moved from nu to vbuf. The bias has its own enable, high in standby.
     - wake bench at every corner (rows wake_up_current, wake_vtune, wake_reset_bleed): 99.99, 100.00 and 100.01% of the final up current at release at typical, slow and fast.
   * - 17
     - Relock misses 5 us at the slow corner even after a clean wake (R1 C1 is 1.58 us there).
     - Serious
     - The relock model at the slow corner gave 6.24 us from 0.3 V with 30% of R1 shorted. Longer, ramped and staged boost ends gained nothing, because ending boost kicks the time error by about 20 ps. Boost now shorts 45% of R1 for 300 reference cycles (relock-boost note).
     - model bench relock_us at every corner, from 10 ms of standby and from both ends of the window (row relock).
   * - 18
     - The gain trim cannot resolve its 25% target with counts over 1024 reference cycles, and the window average is not the gain at the lock voltage.
     - Serious
     - Counts of 16,384 cycles at vmid and at the tap on the lock voltage's side, trim nearest the nominal gain-current product.
     - Logic bench gain cases at 0.75 and 1.25 of nominal.
   * - 19
     - hold_drift_mv_10ms, boost_ratio, boost_short_pct, mismatch_pct, bleed_pct, reset_path_ns and start_ok were printed but judged by nothing.
     - Serious
     - Project rows pump_hold_drift, boost_ratio, boost_short, pump_mismatch, pump_match (30 mismatch samples), bleed_share, reset_path, bias_start and buffer_sink, with limits from the design.
     - the rows themselves, in signoff/pll.toml.
   * - 20
     - The first 2/3 cell was shown only at 1.6 GHz, while the tank reaches 3.494 GHz at slow (1.747 GHz on div23_cml) and 3.628 GHz at fast.
     - Serious
     - The chain bench runs 1.90 and 1.25 GHz at every corner. At 1.90 GHz at slow the modulus loop took 618 ps against 526, so cell 2's modulus flip-flop is built from transistors and opened from the first cell's converter, the first cell's modulus inverter and converters are stronger, and the register is clocked by cell 3's modulus output with p0 buffered (divider-chain-speed note).
     - chain bench ratio_errors at every corner (row chain_ratio).
   * - 21
     - Quadrature error of 6.87 degrees over 30 samples against 2 degrees, from the output buffers.
     - Serious
     - Not fixed. A second round of 16 buffer variants reached 3.06 degrees over the 30 samples with a resistor-loaded NMOS pre-amplifier deciding on the differential crossing, a self-biased receiver and a self-biased output stage at 0.2 um. That buffer stalled the divider chain in the whole loop at slow when the modulus fell from 16 to 15, so the first buffer is kept. The divide-by-two's own crossings reach 2.18 degrees, so closing the row needs faster divide-by-two outputs and a chain bench that carries the buffers' load.
     - divider bench, quadrature row (signoff/pending, divider-quadrature-mismatch note).
   * - 22
     - CI took 41 minutes on 8 cores, with cycles 68, settle 40 and model 14 CPU minutes over three corners, and each loop bench repeats the band search at every corner.
     - Serious
     - The band search keeps every probe for the rest of the bench run (7 probes instead of 9, code 0 only when the search ends there), and the window curve runs in one deck. A shorter probe moves its frequency by 700 ppm or more (loop-probe-length note), and a settling step above 50 ps moves single time errors by up to 35 ps (settle-step-size note), so neither was taken. The operating point now simulates only the bands that a search decision rests on, predicting the others within a measured error bound from the bank units and the nearest simulated bands, with each tank deck parsed once (loop-search-cost note), so it runs 5 or 6 tank transients a corner instead of 11 with the same codes and window frequencies. The longer settling run, now at a 20 ps step for accuracy (settle-run-cost note), the start run, the relock model's case sweep and the new benches raised the cost again (ci-cost in signoff/pending).
     - README cost table, from the ngspice logs of the clean-clone run.
   * - 23
     - Phase margin was judged at 0.45, 0.6 and 0.75 V and the lock voltage, not over the 0.3 to 0.9 V window.
     - Minor
     - The operating point measures the searched band at 0.3, 0.45, 0.6, 0.75 and 0.9 V, and the model bench judges the margin at the gain of each point and at the lock voltage.
     - model bench pm_deg at every corner (row phase_margin).
   * - 24
     - The modulus may change until 3.5 ns after fb in the divider chain's comment and 4.0 ns in the RTL's.
     - Minor
     - Measured as the register clock after fb less the register's setup time, ratio 8 at 1.90 GHz: 2.86, 2.91 and 2.81 ns at typical, slow and fast. The one figure, 2.8 ns, is in the chain's netlist and the RTL's comment, and the flow's constraint is to take it.
     - chain bench modulus_window_ns (row chain_modulus_window, at least 2.8 ns). Flow bench, whose modulus outputs carry an output delay against fb of the period less 2.91 ns, the slow corner's window (0.52 ns of slack at slow).
   * - 25
     - The oscillator's tail mirror gate had no filter, so the bias noise reached the tail multiplied by 41 at trim 4.
     - Minor
     - The noise model carries the tail and bias noise, which gave 1.32 of 1.59 ps at typical, 92% of it from the bias block. An RC on the mirror gate (200 kohm rppd and 4 pF with the tail gates, corner near 90 kHz) now filters it, and the model takes each device's noise at five points a decade from 1 kHz to 100 MHz so that the filter shows. It is bypassed while the core is off, and the footer alone switches the core, so the gates keep their bias through standby (noise-tail-bias-flicker note).
     - model bench jitter_oscillator_tail_and_bias_ps and jitter_ps at typical (row jitter).
   * - 26
     - Relock from the low end of the window at the fast corner, where the gain falls to about 13 MHz/V at 0.3 V.
     - Serious
     - The relock model takes the searched band's curve over the whole window. With boost, the falling gain costs 0.17 us at slow and nothing at fast. The low gain at 0.3 V also costs phase margin at the bottom of the window (model-window-margin note).
     - model bench relock_us from 0.3 and 0.9 V at every corner, and pm_deg over the window.
   * - 27
     - The margin left out the detector's sampling delay.
     - Minor
     - The model bench passes half a reference period plus the receiver and feedback buffer delays that the pump balance run measures (5.16 ns at typical). The receiver's share lies outside the loop and is kept as margin.
     - model bench pm_deg and loop_delay_ns.

Review of the changes to the first loop
---------------------------------------

The repairs above, the logic, the tail mirror's filter and the divider chain's reset changed the plan in places. A review that had no part in these changes read them against the specification, the plan and the built netlists, RTL and models, by reading and arithmetic, with no new simulation. The device-charge, pushing and time figures are its own estimates.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - Wake with the tail mirror's filter. In standby the footer is off, the tail's source floats up and its channel empties. When en rose, the bypass opened at once, so the tail's channel charge (0.75 to 1.0 pC) came from the filter capacitor. The gate fell by about 0.1 V and recovered through 200 kohm with a time constant of about 2 us, so the oscillator would run tens of MHz high at the divider's release.
     - Serious
     - The bypass is held for about 70 ns after en rises by an RC delay (100 kohm and 1 pF) into a kit inverter, so the diode refills the gates before the filter opens, well inside the 16 wake cycles.
     - corewake bench at every corner in CI (rows core_wake_tail, core_wake_frequency, core_wake_start). The 1u bypass alone left the tail 3.7 to 12% short at the release, so capacitors kicked from 0 to vdd as the footer closes now return the tail's channel charge, and the bypass is 8u with a dummy (note "Oscillator tail short after a wake").
   * - 29
     - The relock model starts from a first edge that the logic never gives. The modulus register holds INT plus the last modulator output through standby, and the chain loads that value, so the first two periods after a wake run at it. At FRAC 0xA000 the first errors lie about -4.0 to +1.5 ns from the 1.5 ns balance, against the model's -1.26 ns, and the release delay of about 1 ns is not in the model.
     - Serious
     - The relock model now takes the first periods as the logic gives them: three periods at INT plus the held output, because the chain takes each register value one period late, then the modulator resuming from its held state with the wake phase, and a release delay of 0 to 1.5 ns. With the held register in the first two periods the worst relock was 5.28 us at slow (held output -2, from 0.3 V). INT + 3 from rst_div to the first fb edge centred the first edge but slowed the logic bench's plant, so it was not kept. The divider domain now presents INT + 1 from standby entry to the first fb edge after the release, chosen on the model's worst relock over INT, INT + 1, INT + 2 and the held register (relock-first-periods note), and the first edge lies 0.24 to 1.74 ns after the reference edge.
     - model bench relock_us, worst over every held state (16 at FRAC 0xA000), 8 wake phases and 3 release delays from each start: 4.36, 4.49 and 4.39 us at typical, slow and fast (signoff sim at every corner), with relock_worst_held, relock_worst_wake_phase and relock_worst_delay_ns. tests/test_relock.py checks the first moduli after a wake and the first edges against known shifts. The logic bench checks that the modulus at the release is INT + 1 and the next is INT plus the held output. The plant of the logic bench relocks more slowly than the model in some wakes (lock-after-wake in signoff/pending).
   * - 30
     - Phase margin at the bottom of the window. Judged over 0.3 to 0.9 V, the margin at the fast corner is 38.9 degrees at 5.3 MHz/V, and in boost the relock model prints 37.6, 52.4 and 28.6 degrees at typical, slow and fast.
     - Serious
     - A flatter varactor over the window (finding 26). Listed in signoff/pending until met.
     - model bench pm_deg at every corner over the window, and pm_boost_deg.
   * - 31
     - CI time. One corner of the cycles bench takes about 40 CPU minutes and the settle bench about 26, so CI cannot finish in 30 minutes on any number of cores, and the benches sum to far over 200 CPU minutes.
     - Serious
     - Fixed. The operating point is cut from 11 tank transients a corner to 5 or 6, the tuning bench's capacitance deck and the divider bench's two transients a sample are cut, and the model bench costs 4 to 13 minutes of ngspice a corner. The relock model steps its 1,152 cases together as arrays, about 30 CPU seconds a corner instead of about 10 minutes, with the same figures (relock-sweep-cost note). The ten-cycle run stops just past its last judged cycle, and the cycles and settle benches run only the curve's three vtune values. The ten-cycle run with its start run and the settling run, which could not be cut and runs at a 20 ps step for accuracy (38 minutes a corner), keep the sum far over 200 CPU minutes. The clean-clone run of the wake-modulus change took 94 minutes on 8 cores, with 423 CPU minutes of ngspice on a machine about 30% slower a step than in the run before. The whole-loop decks then ran at trtol 1, which ngspice sets for the whole circuit once the modulator's XSPICE device is in it; at its default of 7 they take the steps of their 6.4 ps limit (cycles-fast-step-count note), and the planted R1 fault now reruns the filter bench instead of the model bench. The clean-clone run of the commit that records the settling run's later step attempts took 28.5 minutes on 8 cores and 183.8 CPU minutes of user time in all.
     - README cost table from the clean-clone run.
   * - 32
     - A tail trim written while en is high switches a section onto the filtered line. Turning on trim2 takes about 0.5 pC from about 8 pF, the tail current falls to about half for microseconds, and the oscillator moves about 45 MHz, so the loop loses lock.
     - Minor
     - The tail output takes the CTRL code only while en is low, on the falling reference edge, so a code written with the core running waits for the next standby, refresh or disable.
     - Logic bench case "tail write while locked": lock held through the write and the code taken in standby (logic_bench, 0 failures of 23 cases, signoff sim).
   * - 33
     - The lock test's window is half a reference period less the reset path, 4.1 to 4.5 ns at 50% duty, not 5.0 ns. At refbuf's 35% duty floor it falls to 3.5 ns, and at slow the latest feedback edge with its reset path reaches 3.65 ns.
     - Minor
     - The README states the window as the reference's high time less the reset path, and refbuf's duty must be 40% or more.
     - refbuf bench rows refbuf_duty and refbuf_small_duty at every corner (50.07, 50.09 and 50.05% full swing and 50.14, 50.21 and 50.10% small swing at typical, slow and fast, schematic, signoff sim).
   * - 34
     - The relock timer is loaded when en rises, so lock rose 6.0 us after the wake request in every wake case, although the model relocks in under 5 us.
     - Minor
     - The 6.0 us came from the bench polling lock once a microsecond, and lock really rose 5.04 to 5.09 us after the request. The timer is loaded on the edge that sees the wake request and now runs for 450 cycles (WAKE_RELOCK_CYCLES), the model's worst relock of 4.43 us rounded up, so lock rises 4.54 to 4.59 us after the request.
     - The logic bench times the rising edge of lock in each wake (row logic_wake_lock, at most 5 us) and fails any wake where lock comes before the plant is within 10 ppm (plant 3.67 to 4.47 us). The timer still needs the relock model with the RTL's moduli (lock-after-wake in signoff/pending).
   * - 35
     - The logic bench's plant cut R1 by 30% in boost, after the filter moved to 45%.
     - Minor
     - The plant takes 55% of R1 in boost.
     - logic bench wake cases.
   * - 36
     - The README, signoff/pending and two notes still gave figures of the first loop.
     - Minor
     - Updated from the clean-clone run.
     - README results table against the clean-clone run.

Review of the drawn bank and the redesigned output buffers
-----------------------------------------------------------

The medium bank was drawn and returned to the loop, and the output buffers were redesigned, a redesign later withdrawn (row 46). A review that had no part in these changes read them against the specification, the plan and the built netlists, layout script and benches, and ran the bank bench, a per-side .ac of the bank, single-buffer operating points and en steps, and the bias bench on the patched copy. It ran no loop bench.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 37
     - Quadrature and duty cycle were judged only under mismatch at typical, while the second buffer without mismatch gave 2.02 degrees at slow and 2.72 degrees at fast.
     - Serious
     - Project rows quadrature_corners, duty_low_corners and duty_high_corners judge the divider bench without mismatch at every corner. With the first buffer, which is kept, slow misses the row.
     - divider bench at every corner (0.50, 2.79 and 1.03 degrees, duty 49.21 to 50.07%, signoff sim --samples 0); quadrature_corners in signoff/pending.
   * - 38
     - The tuning bench took each bank's capacitance from the tank_p side alone, so a load to ground on tank_n was missed, and the shift of the drawn bank at code 14 read about 2 MHz small.
     - Serious
     - Every bank's current is now taken from both sides, as in the bank bench.
     - tuning bench medium_shift figures at every corner (README medium bank table).
   * - 39
     - The README's results still described the schematic bank and the first buffers.
     - Serious
     - The results, block figures and cost table are taken from the clean-clone run with the drawn bank.
     - README against the clean-clone run.
   * - 40
     - A bank whose shunt gates are tied to vss passes medium_dnl, because its steps stay even, while its quality factor at code 14 falls from 38 to 9.8.
     - Serious
     - Project row medium_q on the bank bench's quality factor with every unit on, at least 20 (25.6 at slow).
     - signoff/medium_bank.toml, row medium_q at every corner (38.7, 25.6 and 51.0).
   * - 41
     - The bias_kick_gate fault fails bias_start through both of its parts, the outputs after the ramp and 36.5 uA of supply with en low, so it does not isolate the start-up check.
     - Minor
     - None in the bench. The row's definition in the specification holds both parts, and the README gives both figures of the patched copy.
     - bias bench on the patched copy (faults check).
   * - 42
     - make, make loop-full and make corewake could simulate a missing or stale medium bank layout.
     - Minor
     - The three targets now depend on make layout.
     - make -n -W layout/medium_bank.py all loop-full corewake.
   * - 43
     - No bench runs the buffers with en low or through a wake. After en rises, the AC-coupled stages take about 8 ns (13 output cycles) before the duty cycle is within its rows.
     - Minor
     - Not built yet. The wake holds the outputs for 16 reference cycles, far longer.
     - outbuf-enable in signoff/pending.
   * - 44
     - Row 21 named the per-stage delay and error figures as coverage, but no row judges them and their spreads are computed outside the bench.
     - Minor
     - The stage timing left the bench with the second buffer, and row 21 no longer names it.
     - divider-quadrature-mismatch note.
   * - 45
     - No figure gave the bank's balance between tank_p and tank_n. The drawn bank loads tank_n with 9 fF more to ground than tank_p, and the README said that every unit crosses all 28 lines.
     - Minor
     - The bank bench prints each side's capacitance to ground at codes 0 and 14 and the larger difference. About 0.15% of a side, so the layout is kept. The README sentence is corrected.
     - bank bench side_imbalance_ff (9.2 fF extracted, 8.1 fF on the schematic at typical).
   * - 46
     - The second output buffer, which brought quadrature to 3.06 degrees on the divider bench, stalled the divider chain in the whole loop at slow when the modulus fell from 16 to 15. The chain bench drives the chain from a divide-by-two that carries no output buffers, so it passed.
     - Serious
     - The first buffer is kept. The chain bench must carry the buffers' load on div_p and div_n before a new buffer is taken.
     - cycles bench at slow (lock_count and lock_sign) with the first buffer; chain-buffer-load in signoff/pending.
   * - 47
     - The routed logic missed setup by 2.45 ns at the slow Liberty with fb at 5.0 ns (modulus 8 at 1.60 GHz). The modulator's three cascaded 16-bit accumulators, with the wake phase added ahead of them after a release, take about 6.6 ns. Swapped adder architectures and a tighter synthesis target did not close it.
     - Serious
     - The registers take only moduli of 12 to 31 (INT 12 to 31 with FRAC 0, 15 to 27 otherwise), which holds the specified ratios of 12 to 20, and fb is timed at 7.5 ns.
     - flow bench (flow_setup +0.137 ns at slow); logic bench refused-write case, INT 14 with a fraction refused.
   * - 48
     - At slow process and -40 C the replica buffer's NMOS input switch passed the preset level only in subthreshold, and the hold bench read 8.2 V of droop over 10 ms.
     - Serious
     - A PMOS is placed beside the NMOS (select switch of the pump's buffer). The droop is then 8.0 mV at that crossing, and the CI corners' pump and hold rows stay met.
     - make crossings (hold at slow_cold); hold and pump benches at every corner in CI.
   * - 49
     - The output buffers lose their duty cycle at the crossings: quadrature error 17.5 degrees and lowest duty cycle 45.8% at slow process and -40 C, 3.15 and 3.19 degrees at fast process and 125 C at low supply and at slow process with bcs passives. The divide-by-two stays within 0.4 degrees there.
     - Serious
     - Not fixed. The buffers need their duty cycle held over temperature, which is the same rework as rows 21 and 46.
     - make crossings (divider); divider-crossings in signoff/pending.
   * - 50
     - With slow devices and bcs passives the divider chain miscounts at ratio 31: the modulus register's change reaches the first cell's range extension at its clock edge, and a ratio-31 period comes out as 39 input cycles at 1.60 GHz.
     - Serious
     - Not fixed. The register's timing against the first cell must be reworked. Ratios 12 and 20 count correctly there.
     - make crossings (chain); chain-crossing-ss-bcs in signoff/pending.
   * - 51
     - With the front end on transistors and the logic's RTL driving the wake, the end of boost moves vtune by about 200 mV and the frequency by up to 790 ppm, so the loop has not relocked 5.62 us after the wake at any corner, against the relock model's 4.31 to 4.34 us for the same wake. The model's boost end shows no such step.
     - Serious
     - The cause was the boosted set diode moving the pump's bias nodes (row 53). Boost now adds copies of the output sources on fixed bias nodes.
     - standby bench (make standby, outside CI) at every corner from three starts: 4.57 to 4.71 us at typical and slow and 4.97 to 5.02 us at fast, within 17.6% of the model. The fast start after 10 ms of droop met 5 us once the pump's steering drivers were matched (row 76).
   * - 52
     - The whole transistor loop after a 150 ps phase step settles about three times faster and far less damped than the model (undershoot of about 37 ps of a 96 ps step at 0.27 us), so the model's fitted step is 19.7 ps and the comparison cannot be made. The settling run with a behavioural oscillator agrees with the model within 11.8 to 19.8%.
     - Serious
     - Not fixed. The gain that the transistor oscillator, the chain or the shared bias lines add must be found and carried in the model.
     - make loop-full at typical (outside CI); lock_typical and model_agreement_typical in signoff/pending.

Review of the characterised loop
--------------------------------

The loop after the logic, the model, the drawn medium bank, the flow, the crossings and the standby runs was reviewed by reading its netlists, benches, logic and model, by its published plots and tables, by a clean-clone sign-off run, and by two reviews that had no part in the design: one read the whole design and ran a pump deck and tank decks, one re-fitted the published whole-loop step and ran the oscillator, divide-by-two and chain at two fixed vtune values at typical. Findings 54 and 55 are taken up after the relock work and are listed here with their state.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 53
     - Boost moved the pump's bias nodes. At its end nset settled in about 50 ns while vbp crawled for about 400 ns, so the up current stayed boosted while down and bleed had halved, and each boost edge left hundreds of femtocoulombs on C1 (the edge run at typical gives +700 and +247 fC with equal pulses, -1.80 and +2.87 pC with up leading by 1.54 ns).
     - Serious
     - Boost adds always-running copies of the up, down and bleed sources on the same vbp and nset, steered into vbuf (the bleed copy into a parked diode) while boost is low, so no bias node moves by more than about 1 mV. The relock model takes each edge's measured charge, spread over the 100 cycles after it.
     - pump bench rows boost_edge_start and boost_edge_end at every corner (within 4 fC); model bench relock with the measured edge charges; standby bench (make standby, outside CI) at every corner from three starts. Boost changing inside the detector's pulses is listed as boost-in-pulse in signoff/pending.
   * - 54
     - The band chosen at one temperature cannot be held over -40 to 125 C (about -40 ppm/K against a window of 21 MHz).
     - Serious
     - Not fixed yet. A tracking mode is later work.
     - Not covered yet.
   * - 55
     - The whole-loop step was fitted without the oscillator's frequency error at the release, and the model took the tank runs' gain and the pump's static current.
     - Serious
     - The model bench now takes the oscillator's gain measured in place (42.6 MHz/V at typical against 38.3 from the tank runs) and the pump's charge slope. The release transient and the fit with a free initial state are not done yet.
     - model bench figures kvco_mhz_per_v and pump_gain_ua at every corner; lock_typical and model_agreement_typical stay in signoff/pending.
   * - 56
     - The oscillator's tail and bias set most of the jitter, and the core woke with its tail 4 to 12% short and 1059 to 1707 ppm off 160 ns after en.
     - Serious
     - The wake part is fixed (see the corewake note). A quieter tail with a filter corner below 10 kHz is later work, and the wake scheme was also run with a filter capacitor ten times larger.
     - corewake bench in CI at every corner (rows core_wake_tail, core_wake_frequency, core_wake_start); model bench jitter by source at typical.
   * - 57
     - The loop's bandwidth was 0.66 MHz at typical and 0.45 MHz at the fast corner's least-margin gain, below the specification's 0.8 MHz.
     - Serious
     - Every pump current is 1.56 times larger, so that the logic's nominal product (40 MHz/V and the trim-4 charge slope of 132 uA) crosses over at 0.8 MHz, and R3 is 56 kohm to hold the modulator's shaped noise (loop bandwidth note).
     - model bench row loop_bandwidth at every corner (0.8 MHz within 15% at the lock voltage); phase_margin, jitter and ref_spur.

Review of the boost copies, the 0.8 MHz loop and the core's wake
----------------------------------------------------------------

The boost copies, the larger pump currents with the lower third pole, and the core's wake charge changed the plan. A review that had no part in these changes read them against the specification, the plan and the netlists, and ran eight decks of its own: the bias and pump at DC against a copy with the former reference diode, the boost edge run at 0.3, 0.6 and 0.9 V, the pump's standby leakage at DC at fast_hot and slow, and a wake of the core alone. Its margin figures come from a filter-only model.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 61
     - The upper trims ran out of current: at slow_cold and 0.6 V trims 0, 4 and 7 gave 70.4, 140.7 and 148.0 uA, trim 7 30% short, because the 2 um set switch saturated with its source at nset.
     - Serious
     - The set switch is 8 um wide.
     - pump bench pump_ua_t7 against pump_ua_t0 at every CI corner; a trim-ratio row and the crossings are not run yet (trim-ratio in signoff/pending).
   * - 62
     - The replica buffer follows out by -26 mV at typical and -78.5 mV at slow at 0.9 V with trim 7 and boost, and by +32.8 mV at 0.3 V at fast, while buffer_sink is judged at 0.6 V alone, and the pump gives 5 to 12% less current at 0.3 V than at 0.6 V, which the relock model does not carry.
     - Serious
     - Not fixed. A class-AB buffer output, or a sink that does not scale with pg, and the relock model with the current over the window.
     - buffer-window in signoff/pending.
   * - 63
     - The pump leaks 0.76 nA onto C1 at fast_hot with out at 0.9 V in standby, about 205 mV in 10 ms against the hold budget of 150 mV (0.22 nA before the boost copies and the larger currents), while pump_hold_drift is judged at 0.6 V.
     - Serious
     - Not fixed. A guarded series pair on the copies' out switches, with vbuf held to out.
     - standby-leak-crossings in signoff/pending (hold bench at fast_hot and ss_bcs from both ends).
   * - 64
     - A standby shorter than the bypass delay (90 to 115 ns) wakes the core without its bypass or kick: the tail is 0.5 to 4.6% short 160 ns after the wake after 10 to 150 ns low at slow, and still 167 ppm off 4 us later after 100 ns low. The former core did the same.
     - Serious
     - Not fixed. Discharge the bypass delay when en falls and keep the kicks low whenever en is low.
     - core-wake-short in signoff/pending (corewake with en low for 1 to 15 cycles).
   * - 65
     - The boost edge rows switch boost half a period from the detector's pulses, while the logic switches it on the reference edge, inside the up pulse (-8.9 and -5.9 fC at slow), and at 0.3 V the edge run gives +7.8 fC.
     - Serious
     - Not fixed. Let the copies take boost only while up and dn are both low.
     - boost-in-pulse in signoff/pending.
   * - 66
     - With the lower third pole the margin is 56.8 degrees at typical and 50.0 at slow RC with 1.25 times the gain, the boosted margin at fast RC and the window-end gain is 49.9 degrees with no row, and the bandwidth row takes the trim from exact frequencies while the logic's counts carry about 3% and the trim steps 7.7%.
     - Serious
     - Not fixed. A row on the boosted margin, R3 and C2 derived again against it, and the trim taken from the logic's counts.
     - phase_margin and loop_bandwidth at every CI corner; boost-margin in signoff/pending.
   * - 67
     - The README and this table gave figures from before these changes, and relock now reaches 4.65 us against the 4.5 us wake relock timer.
     - Minor
     - The README and datasheet are updated from the clean-clone run; the timer is lock-after-wake in signoff/pending.
     - README results table; lock-after-wake.
   * - 68
     - The gain in place is read while the core still drifts, and the two low windows cancel only a linear drift (a 20 mV step is about 270 ppm against about 350 ppm of early drift).
     - Minor
     - Not fixed. Run the deck on until the drift between the low windows is under 20 ppm.
     - model bench figure kvco_drift_ppm (printed, 94 to 109 ppm at slow and typical).

Review of the relock work
-------------------------

The boost copies, the 0.8 MHz loop, the core's wake and the standby runs on transistors were reviewed by reading the pump, filter, core, sequencer and standby bench, by a clean-clone sign-off run, by the relock model on that run's slow-corner decks with other boost lengths, and by the standby bench rerun at fast from 10 ms of droop with its waveform read. The rows below are the findings of that review that have been taken up so far.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 76
     - The boosted pump balanced about 190 ps later than the normal pump in the loop's own conditions (model bench's balance deck with boost tied high: 1757, 1683 and 1747 ps at typical, slow and fast against 1551, 1487 and 1551 ps), so the end of boost was a phase step, and the standby run at fast from 10 ms of droop relocked 1.85 us after boost ended, 5.02 us after the wake.
     - Serious
     - Partly fixed. The copies' steering switches took the detector's other output through one more gate, and now every steering switch, main or copy, has an identical driver on the output of its own polarity, which takes 40 to 90 ps off the shift (balance deck at 20 ps steps: 193, 190 and 179 ps before, 132, 103 and 137 ps after). The rest comes from the pump node's ripple, which doubles in boost and drives the up switches into triode, so that the up sources' drain capacitance takes more of each boosted pulse. It is not fixed, because every remedy that was measured costs boosted margin or holds at one corner only (standby-boost-balance note).
     - pump bench row boost_balance_shift at every CI corner (130.8, 128.2 and 145.9 ps at 0.6 V and trim 4, unmet, in signoff/pending); standby bench on the commit that starts the hold deck with the pump's drivers parked, one run a start: 4.54 to 4.64 us at typical, 4.57 to 4.65 us at slow, and 4.85 to 4.86 us at fast on the commit with the new drivers.

Review of the CML buffers ahead of the output buffers
-----------------------------------------------------

The CML buffers between the divide-by-two and the output buffers, the first cell's 250 fF coupling and its charge-cancelling device were reviewed by one review that had no part in them, by reading the changed netlists, benches and notes and by arithmetic, with no simulation. Row 77 is the fault that led to the change.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 77
     - The output buffers' receivers took a third of the divide-by-two's swing, so the chain lost feedback edges at slow and at ff, 125 C.
     - Serious
     - CML buffers on I and Q, 250 fF first-cell coupling, charge cancelling.
     - chain bench row chain_loaded.
   * - 78
     - The buffers take their tails from ibn_cml, which then carries 176 bias units, while bias already has an unused copy of that line (ibn_buf).
     - Minor
     - Tried. With the buffers on ibn_buf the operating point of one mismatch sample failed (typ sample 5), so they stay on ibn_cml, whose refill after a wake takes about 12 ns of the 160 ns before the release.
     - divider bench, 30 samples; corewake bench.
   * - 79
     - The raise of the coupling from 150 to 250 fF adds only 10 to 17% of clock swing and more load on I that Q's dummy does not copy.
     - Minor
     - Kept, because the buffer alone lost edges at ff, 1.14 V and 125 C. The dummy carries the same capacitors, and the output NMOS now centres the duty cycle.
     - chain bench row chain_loaded; divider bench row quadrature_corners.
   * - 80
     - The buffer's pair is 0.13 um long, the length that the earlier pre-amplifier left because of its mismatch.
     - Minor
     - Tried at 12 um and 0.2 um, which gave 6.23 deg over the 30 samples and 2.08 deg at slow against 6.27 and 1.46 deg, so 0.13 um is kept.
     - divider bench rows quadrature and quadrature_corners.
   * - 81
     - The README, the datasheet and signoff/pending still described the divider driving the output buffers directly.
     - Minor
     - Updated with this change.
     - README and datasheet.
