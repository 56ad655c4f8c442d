Design review
=============

The lane's plan was reviewed before any circuit was drawn, by reviewers who had only the specification and the plan and who worked concrete failing cases through it. A second reading of the plan and the specification added DR10 to DR12, found by reading alone and checked here with the shortest simulation that shows each. Every finding below is fixed in the plan or the design. The last column names the test or run that covers it, and says so plainly where that run is not built yet.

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
     - The lane's REFCLK port exists on the transistor top level. The logic bench cases for idle, wake and a divider that never starts are not built yet (pending).
   * - DR2
     - Samplers fed from the CTLE's emitter followers put the clock pair of every sampler stack into saturation at ss_cold (VBC about +0.8 V).
     - serious
     - The data pairs are driven straight from the CTLE collectors. Only clock and select inputs come from emitter followers. The CTLE's load includes the five sampler inputs and their wires.
     - ``benches/ctle_tb.sp`` prints the largest VBC and the least tail voltage at every corner under sign-off. ``benches/sampler_tb.sp`` prints the same for the sampler, but runs on its own at tt and is not in the configuration yet (pending). The lane deck drives the samplers from the CTLE collectors.
   * - DR3
     - A cursor taken as a 50% point conditioned on one reference bit is undefined wherever the eye is open, so h can land on the inner eye level.
     - serious
     - Each cursor is a conditional mean over the monitor threshold's whole range, with the reference bit taken from the locked PRBS7 reference.
     - ``tests/test_model.py`` recovers every cursor of the Gaussian-filtered pulse within one monitor step from conditional means. The logic-bench case is not built yet (pending).
   * - DR4
     - Training cannot lock before the eye is open, because h starts at its reset value and the eye is closed at every code.
     - serious
     - A coarse scan of every fourth code with h in 16 mV steps finds an error-free start, then a one-code sweep of c - 32 to c + 31 holds the reference and a walk back reaches the best code.
     - ``tests/test_model.py`` trains from the eye crossing and lands within one code of the best E. The logic-bench case is not built yet (pending).
   * - DR5
     - The select mux's output is right for about one UI only, and a first demux stage clocked in phase with the stream's own edge captures inside the wrong interval.
     - serious
     - Each stream's first 1:2 stage is clocked from the divider latch that switches on the other stream's edge.
     - ``benches/divider_tb.sp`` prints the capture margin at both sides of the window for each stream, on the dividers and demux alone. The lane bench prints the same margins in the whole lane at every corner once that runs (pending).
   * - DR6
     - The model mapped codes to phases relative to code 0, so its best code sampled the transistor lane about half a UI away.
     - serious
     - The lane bench measures the absolute sampling instant of every code through the interpolator, clock buffer and sampler, and the pulse response from pad to sampler input, at the same corner, and gives both to the model.
     - The lane bench prints the offset between the model's and the transistors' sampling instants at every corner once the whole lane runs (pending).
   * - DR7
     - With both odd samplers resolving 1 during offset trim, the even mux never shows the even -h sampler, so its trim runs to an end and raises a false exhausted flag.
     - serious
     - A select override per stream (sel_force, sel_value) lets calibration observe each data sampler alone.
     - The override is in ``ip/sel_mux.sp``, and no bench exercises it yet. The logic-bench case with same-sign offsets is not built yet (pending).
   * - DR8
     - Binary interpolator codes glitch by up to 84 degrees at quadrant boundaries, and the 4 GHz mode was not characterised.
     - serious
     - Thermometer weights of 16 unit cells per quadrant with sign bits that change at zero weight, moved one cell at a time, and a rate bit that slows the edges at 4 GHz.
     - ``benches/interp_tb.sp`` at 8 GHz, ``benches/interp4g_tb.sp`` at 4 GHz and ``benches/interp_boundary_tb.sp`` across a quadrant boundary. The lane8 run is not built yet (pending).
   * - DR9
     - CI's budget left out the 8 Gb/s lane and the fault reruns.
     - moderate
     - Faults aim at short benches or rows bound at tt. The transistor deck releases div_rst a fixed number of clocks before the first driven bit, so no bits are spent on word alignment.
     - ``.ci/run`` prints its own wall time.
   * - DR10
     - A switch across the CTLE outputs cannot null live data during offset trim. With the far end sending PRBS7 a 50 ohm thick-oxide switch leaves about 40 mV, so no trim code reaches a 50% crossing.
     - serious
     - Calibration turns the CTLE's signal pair off and hands its tail current to a dummy pair whose bases are tied together, so the outputs keep their common mode and carry only feedthrough.
     - ``benches/ctle_tb.sp`` prints the residual output with 800 mVppd data at the pads under cal_short. Trim with data present in the logic bench is not built yet (pending).
   * - DR11
     - A wake search that steps 256 threshold values at each of five codes holds the data phase away from the trained code for about 10,000 words, far past the 32-word limit.
     - serious
     - The wake search moves one code at a time and turns back as soon as E falls, and the wake test counts words to the last error after the search ends, at the least opening and both drift signs.
     - Not built yet (pending with the logic and the wake test).
   * - DR12
     - The wake row would pass whatever time the bias takes to settle, because the model starts the CML as soon as pd falls and words are counted on rx_clk.
     - serious
     - The bias bench measures vbn's settling from pd release with the whole tail load, and the model takes that time. Wake is counted in word periods from pd release, including time with rx_clk stopped.
     - ``benches/bias_tb.sp`` prints the settling time. The model and wake test are not built yet (pending).
