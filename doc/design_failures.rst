Design failures
===============

Each entry is a failure met while the first cut of the lane was designed, with its cause and the fix that was made. Figures come from the block testbench named in the entry, at tt unless a corner is named.

Channel
-------

The first ladder put most of each cell's loss in the dielectric branches on a compressed delay. The loss rose far too steeply (74 dB at 24 GHz), because the dielectric branches took most of each cell's capacitance. The loss is now split about 60% skin and 40% dielectric, and the series inductance and shunt capacitance of each cell are trimmed to 50 ohm at 8 GHz, which gives a smooth curve and 14.0 dB at 8 GHz (``benches/channel.py``).

bias
----

With a plain diode-connected reference, whose drain sits at VGS (about 1.06 V), the unit tail carried only 88 uA at 0.3 V of drain voltage. The reference diode is now cascoded so that its drain sits near 0.45 V, in the middle of the tails' drain range (``benches/bias_tb.sp``).

The x2 copy of IREF followed the pmos gate voltage and moved by 1.8% over corners. Lengthening the input pair from 1 um to 2 um roughly halved that.

ctle
----

An Nx=1 input pair at 3 mA lost about 1.6 dB of gain at low frequency and 3.3 dB at 8 GHz to its ohmic resistance, so peaking could not be had at a useful gain. The pair is now Nx=2.

With the signal tails switched off for offset calibration, the input pair's collector-base capacitance alone left 8.6 mV of data at the outputs. Cross-coupled copies of the pair with shorted emitters cancel it, leaving 0.05 mV in simulation (``benches/ctle_tb.sp``). No mismatch run was made, so the residual on silicon depends on how well those capacitances match.

The first calibration pass device (10 um hv pmos) drew about 55 uA from vbn when cal_short toggled and dipped vbn by 18 mV across the whole lane. Narrowing it to 2 um limits the dip to 4.5 mV, at the cost of about 0.3 us of settling.

The zero was first placed against an approximate channel and left the first postcursor too small against the project's channel. RE and CE were retuned from 138 ohm and 390 fF to 112 ohm and 540 fF.

interp and clkbuf
-----------------

With 1.2 V gates, the hv nmos steering switches left each unit cell in triode (79 uA instead of 100 uA). Every control bit now has its own level shifter to VCC, with gate drivers that make each cell reach its new side before it leaves the old one. The first shifter took over 1 ns to release the old side, and resizing brought that to 0.7 ns at ss_cold.

The first benches showed 3 to 4.6 ps of duty-cycle error that was not in the circuit. The clocks started at a rail, so the operating point left one side of every pair on, and npn self-heating (about 11 K/mW with a time constant of about 5 ns) held that offset through the transient. Every bench now starts its clocks from their common mode, and the error fell to 0.02 ps.

Plain emitter followers could not make 20 ps edges into about 145 fF without more than 8 mA. Steered pull-downs driven by pilot followers now make 17.8 ps edges at 6.9 mA, which is still 0.9 mA over the block's budget.

div2, demux14 and mon_retime
----------------------------

The first divider reset used hv nmos sinks on one latch output. With a 1.2 V gate they passed only about 40 uA per um, and the divider kept toggling under reset. rst now drives a level shifter and a tail-stealing npn in each latch.

With the divider's followers and 40 fF of wire, ck4 reaches the demux about 105 ps after the sampling edge, past the window in which the select mux output is right (DR5), and the late margin was 6 to 9 ps. Two buffers in demux14 delay the data by about 36 ps, which centres the capture in the window (``benches/divider_tb.sp``).

Without realignment, the odd demux's second stage would have changed its b bit at the same instant as ck2, because both come from the first divider's i output. The b bit is realigned to ck4 rising and the second stage uses the second divider's q output, which leaves at least 76 ps of margin at every corner.

In the ngspice control language ``>`` and ``<`` are redirections, so comparisons in the first bench wrote stray files and went wrong without an error. The bench uses ``gt`` and ``lt``, and every measure starts from a sentinel so that a failed measure ends the run with exit code 1.

sampler and sel_mux
-------------------

With the threshold DAC in the clocked master's loads, the decided threshold at code 64 was about 1.4 times the static one, because the DAC current stays on while the data pair's balancing current fades at the latch edge. Moving the DAC into the clocked tails gave the opposite error (0.4 times). An unclocked, degenerated preamplifier now carries the DACs, so the threshold is its static balance point (``benches/sampler_tb.sp``).

The DAC drains on split-tail emitters put about 110 fF on each emitter and made a peaking stage with a long memory. The preamplifier uses a common tail, and the DAC currents enter its collectors behind a cascode whose gate is tied to VCC.

The slave pass pair's collector-base capacitance kicked back into the master and gave 18 to 20 mV of hysteresis. Cross-coupled cap_cmim neutralisers bring it below 1.5 mV at tt.

A 300 mV swing at tt gave VBC of 0.31 to 0.33 V at ss_cold, so the sampler and mux loads were reduced, and their swing at tt is about 0.27 V and 0.25 V.

A resistor-divider level for the select override lost 30% of the mux output at ss_hot. An Nx=8 diode at 4 uA now sets the level, which tracks VBE.

cml2cmos and tspc_deser
-----------------------

Early cuts of cml2cmos gave a duty cycle of 34 to 77% at 2 GHz. The hv-pmos outputs switch slowly and only partly, and a single-ended inverter after them trips far from their midpoint. Minimum first inverters, a cross-coupled pair that keeps both phases in step and 12.5 kohm loads give 48.6 to 52.8% over the corners (``benches/cml2cmos_tb.sp``).

With vbn at vss both phases of cml2cmos pulled low against the cross-coupled pull-ups and drew 120 to 180 uA from VDD in power-down. A header on those pull-ups, switched off by an idle detector, brings that to about 0.03 uA.

Capturing every deserialiser line on the falling edge of the fully buffered clock failed at ss_hot (174 bit errors), because the 150 to 270 ps of clock-tree delay moved the sample onto the next bit. Each line now has a retime flop on a lightly loaded inverted clock, and the shift, count and load flops share the buffered rising clock (``benches/tspc_deser_tb.sp``).

With rst released during a high clock phase, the word boundary moved by one cycle between corners. The divider reset must therefore fall while ck is low or stopped, which the lane's div_rst does because the dividers hold ck2 still.

Lane bench
----------

With a maximum time step of 10 ps, the lane's transient stopped with "timestep too small" in the interpolator's input pair when its code lines moved. The lane bench now limits the step to 5 ps.

Neither Newton iteration from zero, gmin stepping, source stepping nor ngspice's pseudo-transient finds an operating point for the whole lane, although each block converges alone. A lone monitor sampler (mon=1) already fails at the default tolerances, and converges with abstol at 100 pA and vntol at 10 uV. The bench therefore loosens those two tolerances and gives the whole lane the operating point of its front end (termination, bias and CTLE with the channel) as .nodeset lines. The pulse decks then converge at every corner, but the clock-instant deck and the whole lane still do not. The NaN comes from the thermal nodes of the npn13G2 self-heating network, and the sampler testbench converges once every HBT thermal node is given a .nodeset of 0 and vbn one of 1.05 V. The same .nodeset lines alone did not make the lane bench's clock-instant deck converge, so this failure is still open (see the pending list).
