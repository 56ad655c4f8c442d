Design review
=============

The lane's plan was reviewed before any circuit was drawn, by reviewers who had only the specification and the plan and who worked concrete failing cases through it. A second reading of the plan and the specification added DR10 to DR12, found by reading alone and checked here with the shortest simulation that shows each. A review of the first transistor lane, by reading its netlists, benches and notes and by rerunning its decks, added DR13 to DR20. A review of the lane at every corner and of the drawn core, by reading and by a clean-clone CI run, added DR21 to DR24. Rows L1 on are faults found in the built lane since. Every finding below is fixed in the plan or the design. The last column names the test or run that covers it, and says so plainly where that run is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The logic's only clock is divided down from the CML dividers, so div_rst and pd stop the clock that would release them, and wake never comes.
     - serious
     - A free-running 125 MHz REFCLK runs the sequencer, registers, time-outs and every output to the analog blocks. rx_clk serves the data path only, behind synchronisers, with an activity counter.
     - The logic bench (``benches/logic.py``) runs idle and wake with rx_clk stopped by the lane model, and a divider that never starts, which ends with its CLKCHK time-out bit set.
   * - DR2
     - Samplers fed from the CTLE's emitter followers put the clock pair of every sampler stack into saturation at ss_cold (VBC about +0.8 V).
     - serious
     - The data pairs are driven straight from the CTLE collectors. Only clock and select inputs come from emitter followers. The CTLE's load includes the five sampler inputs and their wires.
     - ``benches/ctle_tb.sp`` prints the largest VBC and the least tail voltage at every corner under sign-off. ``benches/sampler_tb.sp`` prints the same for the sampler, but runs on its own at tt and is not in the configuration yet (pending). The lane deck drives the samplers from the CTLE collectors.
   * - DR3
     - A cursor taken as a 50% point conditioned on one reference bit is undefined wherever the eye is open, so h can land on the inner eye level.
     - serious
     - Each cursor is a conditional mean over the monitor threshold's whole range, with the reference bit taken from the locked PRBS7 reference.
     - ``tests/test_model.py`` recovers every cursor of the Gaussian-filtered pulse within one monitor step from conditional means, and the logic bench's noise-free case recovers r-3 to r7 within 0.094 mV.
   * - DR4
     - Training cannot lock before the eye is open, because h starts at its reset value and the eye is closed at every code.
     - serious
     - A coarse scan of every fourth code with h in 16 mV steps finds an error-free start, then a one-code sweep of c - 32 to c + 31 holds the reference and a walk back reaches the best code.
     - ``tests/test_model.py`` trains from the eye crossing and lands within one code of the best E, and the logic bench's case that starts on the eye crossing does the same.
   * - DR5
     - The select mux's output is right for about one UI only, and a first demux stage clocked in phase with the stream's own edge captures inside the wrong interval.
     - serious
     - Each stream's first 1:2 stage is clocked from the divider latch that switches on the other stream's edge.
     - The lane bench prints the capture margin at both sides of the window for each stream at the first demux latch (49 ps and 73 ps at tt). ``benches/divider_tb.sp`` prints the same on the dividers and demux alone.
   * - DR6
     - The model mapped codes to phases relative to code 0, so its best code sampled the transistor lane about half a UI away.
     - serious
     - The lane bench measures the absolute sampling instant of every code through the interpolator, clock buffer and sampler, and the pulse response from pad to sampler input, at the same corner, and gives both to the model.
     - The lane bench prints the offset between the model's and the transistors' sampling instants (2.4 ps at tt).
   * - DR7
     - With both odd samplers resolving 1 during offset trim, the even mux never shows the even -h sampler, so its trim runs to an end and raises a false exhausted flag.
     - serious
     - A select override per stream (sel_force, sel_value) lets calibration observe each data sampler alone.
     - ``benches/selforce.py`` (bench ``selforce``) checks the override at every corner, and the logic bench's case with offsets of +10, +10, -10 and -10 mV trims every sampler within one step with no exhausted flag.
   * - DR8
     - Binary interpolator codes glitch by up to 84 degrees at quadrant boundaries, and the 4 GHz mode was not characterised.
     - serious
     - Thermometer weights of 16 unit cells per quadrant with sign bits that change at zero weight, moved one cell at a time, and a rate bit that slows the edges at 4 GHz.
     - ``benches/interp_tb.sp`` steps the 64 codes at 8 GHz and at 4 GHz and counts divider slips across every quadrant boundary. The lane8 run is not built yet (pending).
   * - DR9
     - CI's budget left out the 8 Gb/s lane and the fault reruns.
     - moderate
     - Faults aim at short benches or rows bound at tt. The transistor deck releases div_rst a fixed number of clocks before the first driven bit, so no bits are spent on word alignment.
     - ``.ci/run`` prints its own wall and CPU time.
   * - DR10
     - A switch across the CTLE outputs cannot null live data during offset trim. With the far end sending PRBS7 a 50 ohm thick-oxide switch leaves about 40 mV, so no trim code reaches a 50% crossing.
     - serious
     - Calibration turns the CTLE's signal pair off and hands its tail current to a dummy pair whose bases are tied together, so the outputs keep their common mode and carry only feedthrough.
     - ``benches/ctle_tb.sp`` prints the residual output with 800 mVppd data at the pads under cal_short, and the logic bench trims every sampler with live channel data and a 1 mV CTLE residual.
   * - DR11
     - A wake search that steps 256 threshold values at each of five codes holds the data phase away from the trained code for about 10,000 words, far past the 32-word limit.
     - serious
     - The wake search moves one code at a time and turns back as soon as E falls, and the wake test counts words to the last error after the search ends, at the least opening and both drift signs.
     - The logic bench runs the wake search to its end at each of the four divider states after +0.05 UI and after -0.05 UI of drift, eight wakes a case, on the project's channel pulse and on the lane model of ff_cold, the corner of least opening (``tests/cases/wake_ff_cold.json``, written by ``benches/export_wake_case.py`` from the lane bench of the CI run of 5781ed9). Words are counted from pd release, with rx_clk stopped and the bias settling counted as lost, until the lane model's decisions are right and until every word on rx_word is right (13 and 15 words, no retraining). In 4 of the 16 wakes the search ends 2 codes from the model's best code, where the bench's check allows one, and that check stays a listed miss (pending).
   * - DR12
     - The wake row would pass whatever time the bias takes to settle, because the model starts the CML as soon as pd falls and words are counted on rx_clk.
     - serious
     - The bias bench measures vbn's settling from pd release with the whole tail load, and the model takes that time. Wake is counted in word periods from pd release, including time with rx_clk stopped.
     - The ``bias`` bench prints the settling time from pd release with the lane's whole tail load (9.6 to 14.9 ns). The wake test takes the slowest of these, 14.84 ns at ss_hot, from the same case file, which names the bias runs it came from.
   * - DR13
     - The whole lane has no DC operating point. Newton from zero sends the npn13G2 thermal nodes to NaN, and without self-heating the clocked latches and dynamic nodes still defeat gmin and source stepping, so no transistor lane ran.
     - serious
     - Every lane deck starts from zero with ``tran ... uic``, the supplies, IREF and the common modes ramped in over 1 ns. The bench clocks and data stay idle while the bias settles. The clocks start at 18 ns in the block decks, at 22 ns in the sampler deck and at 15 ns in the lane deck, whose data start 4 ns earlier, and the lane's div_rst is released while its clocks are still idle. The circuit settles by itself (DR20).
     - ``benches/lane.py`` runs its pulse, clock, sampler and lane decks this way at every corner, checks that every monitored tail has settled before its first measurement (DR21), and prints ``bias_settle_ns``, ``tail_settle_ns`` and ``ctle_cm_drift_mv`` over the compared bits.
   * - DR14
     - The bench driver parked at the zero level charged its 100 nF couplers to -0.4 V per side, so every later bit landed 0.4 V off centre and the pulse was compressed.
     - serious
     - The driver is DC coupled with its common mode at the corner's vtt and idles at 0 V differential. The pulse response is half the difference of a positive and a negative one-UI pulse.
     - The lane bench prints ``pulse_asymmetry_pct``, the pulse peak and the CTLE's output common mode, and ``pads_mean_mv`` over one PRBS7 period, which must lie within 5 mV of zero.
   * - DR15
     - The lane bench compared each word with bits at least 64 UI away from its own, because it took the word latency as zero.
     - serious
     - The captured words are compared with the sent bits at every PRBS7 offset and the unique best is kept.
     - ``tacklane.measure.align_words`` and its known-answer tests in ``tests/test_measure.py``. The lane bench prints ``latency_ui`` and ``second_best_errors`` beside ``bit_errors``.
   * - DR16
     - E over r-1, r2 and r3 alone gives 0.110 at the centre and 0.088 sampled 0.5 T early on the specification's pulse, so the search keeps the centre.
     - serious
     - The training measures r-3 to r7 in one monitor sweep and E sums every one of them but r0 and r1.
     - ``tests/test_model.py`` checks E of 0.055 and 0.071 through the training's own criterion and cursor set, and that the model's training keeps a code ahead of the pulse centre. The logic's cursor counters are checked in the logic bench.
   * - DR17
     - The select override's level shifter could not flip at ss_cold, had no power-up state and set its forced level with a resistor divider that left the live select a share of the tail.
     - serious
     - The shifter's VDD side wins at ss_cold, the latch powers up from the VDD side, and the forced level is one VBE below VCC.
     - ``benches/selforce.py`` (bench ``selforce``) prints the forced output swing, the takeover time and the override state after power-up at every corner.
   * - DR18
     - The lane bench measured the DR5 capture margins at the mux outputs, ahead of the demux's own data delay.
     - moderate
     - The margins are taken at the data input of each first demux latch.
     - The lane bench prints the early and late margins of each stream at the latch data input, at every corner.
   * - DR19
     - The pulse record ended 28 UI after the edge with 0.9 mV per UI still in its tail, so the model saw too little ISI.
     - serious
     - Each pulse is recorded for 60 UI and, where the last cursor still exceeds 0.1 mV, an exponential fitted to the last 16 cursors extends it. The statistical eye takes the exact ISI distribution of every cursor.
     - The model bench prints ``pulse_last_cursor_mv``, ``pulse_tail_beyond_mv`` and the record length. ``tests/test_model.py`` checks the statistical eye on known cases.
   * - DR20
     - Idle and power-up left vbn to recharge about 50 pF of tail gates from 600 uA, and the CTLE's tail gates followed through weak pass devices, so a uic start of the lane had no clock at the samplers after 40 ns.
     - serious
     - The bias has a start-up that drives vbn with milliamps until it reaches its level, the samplers' DAC sources carry less gate area, and the CTLE's tails stay on vbn while calibration steers their current at the drain side.
     - The ``bias`` bench prints the settling time of every tail from pd release and from power-up with the lane's whole tail load at every corner, and the lane bench prints ``bias_settle_ns``.
   * - DR21
     - At the slow corners the lane compared bits from 9.8 ns while the bias boost still ran. Every tail settled within 1% only at 14.9 ns, and a 1% band on vbn is five to ten times looser than 1% on a tail's current.
     - moderate
     - Every deck judges settling on the drain current of real tails (the CTLE's, the clock buffer's, the monitor's and the drawn cores' slave tails), averaged over 1 ns, within 1% of their mean over the measured part. The first measurement of each deck comes at least 1 ns after its clocks start, and the lane compares the third and fourth words, whose first bit is sampled 3.6 ns after its clocks start.
     - The lane bench prints ``tail_settle_ns`` from its own deck and fails when ``compare_start_ns`` precedes it. The pulse, clock and sampler decks print their own settling times and fail the same way.
   * - DR22
     - The lane's eye height is taken against an ideal +-h, the tap code times one sampler's tap step, so no sampler's own offset, trim or DAC path moves it.
     - moderate
     - Each data sampler's threshold is to be measured at the lane's own tap code and trims, and each bit's margin taken against the threshold of the sampler that its previous bit selects.
     - Not built yet, listed in ``signoff/pending``. The lane bench still takes the eye against +-h.
   * - DR23
     - The drawn core couples dn into each sampler's input-side nets more than dp (0.705 against 0.146 fF on the slave outputs), and no offset row measures a drawn data sampler.
     - moderate
     - The data pair is to be routed so that each side passes both halves of every sampler alike, and the mismatch bench is to run on a drawn data sampler with its own DAC.
     - Not built yet, listed in ``signoff/pending``. The ``sampler`` bench still runs on the schematic monitor sampler.
   * - DR24
     - CI cost 245 CPU-minutes on eight cores before the 8 Gb/s lanes and the flow were in, more than a two-core machine finishes in two hours, and a deck store shared results between benches.
     - serious
     - The deck store and the training store are gone, so every bench runs its own decks. The model's figures come from three small decks (pulse, clock, sampler), each with only the blocks that its figure needs. Every deck crosses the bias start-up with idle clocks at a 20 ps step and a step-limit element takes the clocked part to 4 ps. The lane deck starts its clocks at 15 ns and ends after the fourth word, the bias bench writes its load in 12 instances, the selforce bench runs 59.5 ns instead of 160 ns, and the model fault is a CTLE slip on the model bench.
     - ``.ci/run`` prints its wall and CPU time. Each bench logs the CPU time of every deck, and the README's bench table gives them.
   * - L1
     - The lane puts each odd sample before its even partner and the monitor on even line 3; rx_datapath and the lane model expected otherwise.
     - serious
     - Both now take the circuit's order.
     - Lane rows ``word_order`` and ``monitor_position``, in the RTL's order.
   * - L2
     - The wake count read the lane model's decisions, not rx_word, and the model rotated the lines at each divider start, which the lane cannot: rx_word took 36 words.
     - serious
     - The model moves the data instead.
     - Logic row ``wake_rx_word``, every divider state.
