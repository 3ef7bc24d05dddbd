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
     - pump bench (mismatch_pct, bleed_pct). The model's jitter run and its test against mismatch with and without the bleed are not built yet (pending row jitter).
   * - 2
     - Phase margin at the slow corner falls to 45 to 51 degrees with a constant-gm pump current and the varactor's local slope.
     - Serious
     - Pump current from a bandgap current on rppd, so that pump current times R1 holds (bias bench icp_r1_ratio 0.99 to 1.03). The search is planned to trim the pump to the measured gain (logic not built yet).
     - model bench pm_deg at every corner, worst of the gains at vlo, vmid, vhi and the lock voltage of the searched band. The logic bench case for the trim is not built yet.
   * - 3
     - Relock from the end of the control window takes 4.7 to 5.3 us, and the modulator's frequency noise never stays within 16 kHz.
     - Serious
     - Boost doubles the pump and shorts 30% of R1 after a wake. Relock is judged on the frequency averaged over 64 reference cycles.
     - pump bench boost_ratio (1.92) and boost_short_pct (29.5%). The model's relock run is not built yet (pending row relock).
   * - 4
     - Standby droop of 180 to 240 mV in 10 ms from the varactor's gate current at 125 C.
     - Serious
     - The hold switch opens between the C1/C2 node and R3, and the replica buffer drives the varactor side through vbuf.
     - pump bench hold_drift at 125 C (a 10 us run, extrapolated to 10 ms). The hold bench at every corner with both ends of the window is not built yet (hold-bench).
   * - 5
     - Standby entry and wake move the output phase by up to 188 ps (lost modulator step) and 125 ps (uncounted wake cycles).
     - Serious
     - The modulator clock is gated first, from a signal synchronised into the divider domain. Reference cycles are counted from the last modulator step to the release edge, wake cycles included.
     - Logic bench case with FRAC 0x4CCD and standby of 1, 2, 17 cycles and 10 ms. Not built yet.
   * - 6
     - A lock detector allowing 2 counts in 256 read a loop parked on a rail as locked, and CLOSE had no exit.
     - Serious
     - Lock is the cumulative count difference since CLOSE within one, plus a detector time error inside 3 ns. CLOSE times out to SEARCH. A write to INT, FRAC or BAND restarts the search.
     - Logic bench cases (fraction write while locked, target above the range, INT write in standby). Not built yet.
   * - 7
     - Counters that sample the divider output with the reference alias and go metastable in lock.
     - Serious
     - Counters run in the divider domain with asynchronous reset and hand their counts to ref_clk. The flow declares both clocks.
     - Logic bench search, reset test with the divider clock stopped, flow with both clocks. Not built yet.
   * - 8
     - Quadrature error of 0.9 to 2.6 degrees from the first 2/3 cell loading only I.
     - Serious
     - A copy of the first 2/3 cell's input stage loads Q.
     - divider bench, quadrature row, 30 mismatch samples. The row is still unmet under mismatch (6.87 degrees, from the output buffers).
   * - 9
     - Power-up deadlock: RESET turned refbuf off, and the register bus runs on ref_clk.
     - Serious
     - refbuf has no enable and is on with the supply.
     - refbuf bench. The reset test and the logic bench's power-up case are not built yet.
   * - 10
     - CPU time. The whole transistor loop needs 60 to 100 minutes a corner.
     - Serious
     - The settle and cycles runs carry every corner. The whole loop stays in CI only where it finishes in 30 minutes, otherwise it is a make target with recorded results.
     - settle and cycles benches at every corner; the measured cost per step in the README. The whole loop after a phase step needs 3 to 4.5 hours and is make loop-full.
   * - 11
     - The lock flag rose no earlier than 10.4 us after a wake.
     - Minor
     - Lock after 64 good cycles of the lock test.
     - Logic bench wake case. Not built yet.
   * - 12
     - No converter between the CML cell and the CMOS cells, and the modulus loop between cells 1 and 2 has one 625 ps period to close.
     - Minor
     - div23_cml ends in its own converter. The loop between cells 1 and 2 is timed at the slow corner.
     - chain bench at every corner, ratios 8, 12, 16, 20 and 31 (row chain_ratio of the project's configuration).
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
     - The pump, cycles and settle benches release rst before the second reference edge. The logic's wake case is not built yet (signoff/pending, logic-wake-detector-reset).
   * - 2
     - Ending boost with a fixed 15 uA bleed moves the balance point from 0.75 to 1.5 ns, and settling starts again (error under 10 ppm only at 6.5 us).
     - Serious
     - The bleed is mirrored from the trimmed pump current at 15%, and boost doubles every mirrored current, the bleed included, so the balance point stays where it is.
     - pump bench bleed_pct (15.3% at trim 4) and pump_ua_boost. The bleed in boost is not printed on its own yet. The relock model with the bleed offset is not built yet (model-relock).
   * - 3
     - After a wake, lock rises about 0.8 us after release while the frequency is still hundreds of ppm off, and boost ending with CLOSE restores the slow tail.
     - Serious
     - Planned for the logic: boost runs from its own 3 us timer, and after a wake lock stays low until a timer set from the worst-corner relock time has run out and the last 64 cycles were good.
     - Logic bench wake case, not built yet (logic-boost-timer).
   * - 4
     - A fixed bleed puts a 3 ns offset at 50 uA, which defeats the lock test, and loses its purpose at 150 uA.
     - Serious
     - The bleed is 15% of the trimmed pump current, as in case 2, so the offset is 1.5 ns at every trim.
     - pump bench bleed_pct. The logic bench's lock test at trim 0 and 7 is not built yet (logic-trim-lock).
   * - 5
     - Standby of several seconds drains C1 through the off pump's leakage, far beyond both tested relock starts.
     - Serious
     - Planned for the logic: the loop is relocked briefly during standby with the outputs gated, at an interval set by the worst hot leakage.
     - Logic bench case after several seconds of standby, not built yet (logic-long-standby).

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
     - Not fixed yet. Give the bias and the buffer an enable of their own that stays high in standby, and add the port to analog_top.
     - A hold bench through analog_top with en low and hold high at every corner, and a wake run that checks bias and vbuf before the divider is released. Not built yet (signoff/pending, standby-enable-split).
   * - 2
     - The chain's modulus register resets to 0, so the first period after rst_div is 8 input periods. Released on a reference edge, the first feedback edge comes 5.6 to 6.1 ns later, 4 to 6 ns from the 1.5 ns balance, and div23_cml has no reset (another 640 ps). A linear estimate gives 4.9 to 5.3 us of relock from that start alone.
     - Serious
     - Not fixed yet. Load the register from the integer part during reset, or send a first modulus that absorbs the short period, and give div23_cml a reset.
     - A wake run released as the logic will do it, whose first paired error must lie within 0.5 ns of the balance. Not built yet (wake-divider-phase).
   * - 3
     - The lock test's 3 ns window has no margin. The modulator's accumulated error spans 1.99 input periods, so the feedback edge reaches 1.71 + 1.99 x 0.640 = 2.99 ns at 3.125 GHz and 3.02 ns at 3.05 GHz, and a window built from gate delays would be shorter still at the fast corner.
     - Serious
     - Planned for the logic: an upper limit of at least 3.5 ns, counted in divider-input periods.
     - Logic bench cases at FRAC 0xF830 and 0xA000 with the window at its fast-corner value. Not built yet (logic-lock-window).
   * - 4
     - The bleed runs while the detector is held in reset, so 16 cycles of WAKE remove 2.6 pC from C1 (64 mV at trim 4, 88 mV at trim 7).
     - Minor
     - Not fixed yet. Gate the bleed with the detector's reset.
     - Pump bench with rst high for 160 ns. Not built yet (bleed-in-reset).
   * - 5
     - No gated row pins the balance point. A pump whose bleed is three times too large moves every time error to 3.2 to 5.8 ns, outside the lock window, yet the cycle-to-cycle sign test, the count test and the settling fit still pass. The model also takes the static 107 uA where the cycles data show an effective 89 uA.
     - Serious
     - Not fixed yet. Fit the charge against the time error over the judged cycles, bound its zero (about 1.2 to 1.9 ns) and its slope (within 25% of the up current), and feed the slope to the model.
     - A planted bleed fault that must fail the cycles rows. Not built yet (cycles-balance-fit).
   * - 6
     - The benches take the nearer of two medium codes, while the plan's search keeps the highest code at or above the target, which can leave the lock voltage at 0.30 V. lock_voltage also clamps to the window's ends without failing.
     - Minor
     - The loop benches now fail when the searched band cannot reach the target inside the window. The rule itself is not settled yet: the benches and the logic must use one.
     - cycles and settle runs with the target just below a medium code. Not built yet (band-rule).
   * - 7
     - The replica buffer's sink is 300 uA, exactly the boosted up current at trim 7, so a 5% shortfall lifts vbuf by about 4.4 mV/ns while DN is on.
     - Minor
     - Not fixed yet. Use 40 sink units.
     - Pump bench at trim 7 with boost and DN held for 20 ns. Not built yet (buffer-sink-margin).
