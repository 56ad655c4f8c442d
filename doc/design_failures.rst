Design failures
===============

Each entry is a failure met while the first cut of the lane was designed, with its cause and the fix that was made. Figures come from the block testbench named in the entry, at tt unless a corner is named.

Channel
-------

The first ladder put most of each cell's loss in the dielectric branches on a compressed delay. The loss rose far too steeply (74 dB at 24 GHz), because the dielectric branches took most of each cell's capacitance. The loss is now split about 60% skin and 40% dielectric, and the series inductance and shunt capacitance of each cell are trimmed to 50 ohm at 8 GHz, which gives a smooth curve and 14.0 dB at 8 GHz (``benches/channel.py``).

bias
----

With a plain diode-connected reference, whose drain sits at VGS (about 1.06 V), the unit tail carried only 88 uA at 0.3 V of drain voltage. The reference diode is now cascoded so that its drain sits near 0.4 V, in the middle of the tails' drain range.

The first cut recharged vbn from its 600 uA reference alone. The line carries the gates of every tail and DAC source in the lane, about 50 pF, so a uic start of the whole lane had vbn at 0.73 V after 40 ns and no clock at the samplers. The bias now adds 60 boost units of the reference, with 15 times its current, for a fixed time after pd release or power-up, and a kick on the pmos gate line for the first 1 to 2 ns. The boost brings every tail within 1% 9.6 to 14.9 ns after pd release over the corners (bench ``bias``).

The boost took several tries. A 40 um join switch limited the pull back to 9 mV/ns. Separate switches for the boost pmos and the boost diodes could not be timed closely enough, and 6 mA left unbalanced for about 100 ps stepped vbn by up to 23 mV. One drain switch at the slices' own node, which carries only the settling current, fixed that, and the boost diodes' gates join vbn through their own switch with a dummy, so their channel charge no longer pulls vbn down when they open.

The low-threshold IREF copy first sat at 0.13 to 0.35 V of drain while the reference sat at its VGS, and the mirror came out 12% low. The reference now has the same cascode, with its gate at VDD. The timers' charging current also pulled down the pd inverter that gated the copy's cascode, so the timers have their own inverter.

A resistor-set diode drain moved 37 mV at ss_hot with the resistor corner and gave 86 to 89 uA at 0.3 V. A wide cascode with 0.2 V across its resistor gives 90.8 uA.

Three attempts to bring the settling down to a few nanoseconds failed, each on the bias bench at tt and ss_hot. An hv nmos follower onto vbn, its gate set by a replica loop, wound up while the replica sat below its diode threshold and overshot by 150 to 540 mV at wake. A stronger boost with a weaker kick still ended in a 6 to 27 mV dip when the boost opened, because the gate join's channel charge reaches vbn before the dummy's does, and it settled in 11.3 ns. A kick ended by a vbn detector tripped only after the timer, and the 110 mV overshoot came from the pmos gate line recovering after the kick. The tails are within 1% 1 to 3 ns before vbn itself settles, but the boost-end dip sets the figure.

A later version started the boost at pd release. Its joins to vbn stayed closed in pd, where a small latch held pgate at VCC so that the joined slices could not leak into the vbn pull-down (39 uA without it). The kick was half as strong and shorter, and the join gates fell over about 12 ns, so their channel charge drained into the slices while they still conducted, with a 63 um dummy ramping with them. The tails settled 6.3 to 12.5 ns after pd release and 6.7 to 10.8 ns after power-up, and the overshoot fell from 26 to 194 mV to 0.8 to 22 mV (bench ``bias``). It was not kept. The slices' 6 mA then ran until 16 to 18 ns after power-up at tt, inside the window where the lane bench reads the supply current, and the lane's energy read 8.88 instead of 8.2 pJ/bit. At the crossed corners its tails took 22.6 ns at ss_hot with best-case passives, whose short RC timer ends the boost early. Three more attempts missed a few nanoseconds. A kick ended by a current comparator on vbn tripped 1 to 2 ns after the timer and gave no kick at power-up, where its reference was not up. A fast boost end with a dummy balanced to 2 mV at one width only, and the rest decayed with the reference's own 15 to 20 ns. Twenty-five slices overshot by 39 mV at ss_hot, where the slices' pmos run near triode and their gate-drain capacitance pulls pgate down as the slices' drains fall, which also sets the 12.5 ns left at ss_hot. The kick's charge also depends on the corner (9 mA peak at ss_hot against 31 mA at ff_cold). A bias line of its own for the sampler DAC sources, which carry about 41% of the gate area on vbn, is the next step.

The bias bench's deck first cost 63 to 87 CPU-s a corner with each of the 462 load gates on vbn as its own instance. Shortening its spans changed its figures. After the 1% settling the tails carry a remainder that decays with 17 to 20 ns, so 100 ns after an event instead of 150 ns raised the vbn ripple from 8.25 to 95 uV at ss_hot. The power-down VCC current keeps falling over the whole idle, and step bounds looser than 50 ps moved it by 1 to 2% or the overshoot by up to 2.4 mV. The spans and the step bound were kept. Gates whose settings match apart from m are now written as one instance with their m summed, 12 instances in all, which leaves every figure within 0.021 mV of overshoot and 0.002% elsewhere, at 8 to 13 CPU-s a corner (bench ``bias``).

ctle
----

An Nx=1 input pair at 3 mA lost about 1.6 dB of gain at low frequency and 3.3 dB at 8 GHz to its ohmic resistance, so peaking could not be had at a useful gain. The pair is now Nx=2.

With the signal tails switched off for offset calibration, the input pair's collector-base capacitance alone left 8.6 mV of data at the outputs. Cross-coupled copies of the pair with shorted emitters cancel it, leaving 0.05 mV in simulation (``benches/ctle_tb.sp``). No mismatch run was made, so the residual on silicon depends on how well those capacitances match.

The first calibration pass device (10 um hv pmos) drew about 55 uA from vbn when cal_short toggled and dipped vbn by 18 mV across the whole lane. Narrowing it to 2 um limited the dip to 4.5 mV, but the tail gates then followed vbn in about 0.3 us, far too slowly for a wake or a transient start. The tails now stay on vbn, and four 80 um hv nmos switches steer each tail drain to the signal or the dummy emitter, their gates driven at full VCC swing by a shifter that powers up on the signal side.

The zero was first placed against an approximate channel and left the first postcursor too small against the project's channel. RE and CE were retuned from 138 ohm and 390 fF to 112 ohm and 540 fF.

interp and clkbuf
-----------------

With 1.2 V gates, the hv nmos steering switches left each unit cell in triode (79 uA instead of 100 uA). Every control bit now has its own level shifter to VCC, with gate drivers that make each cell reach its new side before it leaves the old one. The first shifter took over 1 ns to release the old side, and resizing brought that to 0.7 ns at ss_cold.

The first benches showed 3 to 4.6 ps of duty-cycle error that was not in the circuit. The clocks started at a rail, so the operating point left one side of every pair on, and npn self-heating (about 11 K/mW with a time constant of about 5 ns) held that offset through the transient. Every bench now starts its clocks from their common mode, and the error fell to 0.02 ps.

Stepping the codes in one transient with two clock periods a code read each code about 1.5 codes early against separate transients, because a cell reaches its new side about 200 ps after a step and leaves the old one about 500 ps after it. The bench then dwelt five periods a code at 8 GHz, about 15 CPU-minutes a corner.

The level shifters set that settling, and latching shifters reached only 0.41 ns at ss_hot, because an hv nmos passes about 28 uA/um with a 1.14 V gate. The second design drops them. Each weight and sign switch is an lv nmos driven straight from VDD logic, with an npn cascode over each switch group that holds the switches' drains near 0.5 V, and each summing node keeps a small keep-alive current, cancelled by a crossed dummy pair, so an emptied pair never turns fully off. Cross-coupled NAND drivers first moved a cell only 140 to 170 ps after its control edge at ss_hot, and codes read 145 ps after their step were 2.4 to 4.2 degrees short. Moving the late input to the top of each stack or widening the stacks made it worse (5.5 degrees). Skewed inverters now drive each pair, one stage with a weak pull-down to the I gate and two stages to the Q gate, so the gate that takes the cell is high before the other has fallen, and the cell moves about 100 ps after its edge. At a quadrant boundary the last cell left through a cascode carrying the 40 uA keep-alive with a 40 ps tail, so the keep-alive carries about 80 uA, and the sign switches use the same drivers. Every code stepped at 250 ps is within 0.86 degrees of its settled phase at ss_hot and 0.56 degrees or less at the other corners (a stepping deck of interp, clkbuf and div2 with 40 ps control edges). The interpolator bench dwells three periods a code at 8 GHz and one at 4 GHz, about 3 CPU-minutes a corner (``benches/interp_tb.sp``).

The faster drivers load each weight pin with 12.4 fF and each sign pin with 24.2 fF, against 6.6 and 5.4 fF before. With 80 ps control edges instead of 40 ps, codes miss their phase by up to 3.6 degrees at ss_hot in the same deck, so the control pins need buffers near the interpolator that give about 40 ps edges where the codes are stepped every two clock periods. Training steps codes far more slowly, so the lane itself does not depend on it.

The second interpolator's cascode bases were first fed through a 30 kohm rppd into their 0.6 pF hold capacitor, so in the lane the sampler clock came up only 8 ns after power-up at tt (11 ns at ss_cold), and the switch drains settled about 20 ns after it. A 6 kohm feed (about 150 uA) brings the bases within 5 ns, the clock to full swing 2.5 to 3.8 ns after power-up, and leaves the stepping within 0.68 degrees at ss_hot.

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

The slave pass pair's collector-base capacitance kicked back into the master and gave 18 to 20 mV of hysteresis. Cross-coupled cap_cmim neutralisers were meant to bring it below 1.5 mV at tt, but that figure came from a testbench that read only window centres. The mismatch bench, which kicks the input by 100 mV of alternating sign before each probe, measured 10 to 18 mV. A deck that reads the master 15 ps after the edge showed why: the 3.4 fF neutralisers overcorrected the kickback (+12.5 mV at tt, against -25.8 mV without them), while the preamplifier kept no memory (under 0.15 mV) and self-heating moved it by 0.15 mV. 2.35 fF neutralisers leave -3.2 to 3.6 mV over the corners, and -7.5 to 7.5 mV over 20 mismatch samples. A matched collector-base junction in their place tracked the corners worse (9.8 to 53 mV).

The samplers' long-channel DAC sources carried about 77% of the gate area on vbn and made the lane's bias far too slow to start. Quarter-area units at the same W/L gave an LSB 34% high at tt and a 31% current spread over the corners, because narrow and short hv devices shift with the corner. The units are now sized where the short-length and narrow-width shifts cancel (0.648/3.2 um for the tap, 0.4/4.2 um for the trim), which halves the sampler's vbn gate area to 1031 um2 and spreads the unit current by 1 to 2.5% over the corners. One DAC shared by both signs would have halved it again, but its operating point did not converge and a full code pulled the common drain to 0.2 to 0.4 V, so it was dropped.

Over 20 mismatch samples the raw offset reached 48.75 mV at ss_hot, beyond the trim range of +-31 mV, and one sample was left at 11 mV after trim. The kit gives every npn13G2 about 2.5 mV of VBE mismatch whatever its size, and the preamplifier's gain of 0.39 multiplies the master pair's offset by 2.6 at the input. The bench had read that sample as 38.75 mV, because its raw search window ended at 40 mV and a window that closed on an unconfirmed bound was not moved. Each trim step is now two 1 mV units, which gives +-56 to +-70 mV over the corners, and every sample ends within 1.4 mV. The bench moves a window past a bound that no decision has confirmed within the same run (``benches/sampler_tb.sp``).

The mismatch bench first predicted the trim code at exactly one DAC step a millivolt, but the clocked sampler sees a step 4 to 12% larger than the DC step, so the first code often missed and the bench reran wide windows, up to seven runs a sample at ss_hot. It now scales the next code by the step that the sample showed, and a sample costs about a third less.

A trim code changed in the middle of a transient takes about 7 ns to settle, because the cascode source on the side with no DAC current floats, so the mismatch bench runs each code in its own transient.

A 300 mV swing at tt gave VBC of 0.31 to 0.33 V at ss_cold, so the sampler and mux loads were reduced, and their swing at tt is about 0.27 V and 0.25 V.

A resistor-divider level for the select override lost 30% of the mux output at ss_hot. An Nx=8 diode at 4 uA now sets the level, which tracks VBE.

The override's level shifter was a weak latch with no power-up state. A weak always-on pmos pull-up in its place lagged the VCC ramp by a threshold and let force_a reach 0.84 V at power-up. The shifter now pulls up through 50 kohm rppd resistors, so its outputs follow VCC while VDD is down or force is low, and clamps hold the override bases at vss without help from vbn. A 2 um shifter nmos took 1.6 ns to take over at ss_hot, and 10 um brings that to 0.77 ns (bench ``selforce``).

With an Nx=1 override pair the live select kept about 2% of the tail at the slow corners (12 to 13 mV left in the forced output), because the device at 1 mA sits near its knee. An Nx=2 pair leaves 2.4 to 2.9 mV and adds 0.27 ps to the DFE loop.

The level diode first had its collector on VCC as a follower, and its collector-base capacitance coupled the supply ramp into the forced base (0.39 V). The diode takes its collector from the driver.

cml2cmos and tspc_deser
-----------------------

Early cuts of cml2cmos gave a duty cycle of 34 to 77% at 2 GHz. The hv-pmos outputs switch slowly and only partly, and a single-ended inverter after them trips far from their midpoint. Minimum first inverters, a cross-coupled pair that keeps both phases in step and 12.5 kohm loads give 48.6 to 52.8% over the corners (``benches/cml2cmos_tb.sp``), and 48.2 to 51.3% with the output stage below.

With vbn at vss both phases of cml2cmos pulled low against the cross-coupled pull-ups and drew 120 to 180 uA from VDD in power-down. A header on those pull-ups, switched off by an idle detector, brings that to about 0.03 uA.

At ss_cold and ss_hot the word clock never ran in the whole lane. The clock's cml2cmos drove the deserialiser's first clock inverter and the lane's 10 fF ck2cmos wire from one 0.5/1.1 um inverter, so ck2cmos reached only 0.98 V of 1.14 V at ss_cold (0.90 V at ss_hot) with slow edges. Each inverter of the deserialiser's clock tree widened the duty error (ck_retime high 60%, the next node 30%), the shift clock never toggled, and the counter stayed in its reset state. The block benches had loaded that output with 5 fF or less, and a duty check at VDD/2 did not see the short swing. The output is now two inverters from yp (0.5/1.1 um, then 1.5/3.3 um), which gives 74/70 ps edges and 50% duty at ss_cold, and rx_clk runs at every corner in a clock-path deck of the lane's clock blocks and in the whole lane. The extra stage adds 36 to 56 ps to every converter, clock and data alike, and about 0.1 mA to the lane's VDD current. In power-down the output now sits low, as it does under div_rst.

Capturing every deserialiser line on the falling edge of the fully buffered clock failed at ss_hot (174 bit errors), because the 150 to 270 ps of clock-tree delay moved the sample onto the next bit. Each line now has a retime flop on a lightly loaded inverted clock, and the shift, count and load flops share the buffered rising clock (``benches/tspc_deser_tb.sp``).

With rst released during a high clock phase, the word boundary moved by one cycle between corners. The divider reset must therefore fall while ck is low or stopped, which the lane's div_rst does because the dividers hold ck2 still.

rx_logic and the lane model
---------------------------

The first PRBS7 generators were 64-deep XOR chains, which Icarus re-evaluated over and over, and the bench ran at 4 ms per rx_clk cycle. Each output bit is now one XOR of masked state bits, which gives 0.25 ms per cycle. The lane model made one word at a time (235 us a word) until it made 32 words at a time with a vectorised DFE (29 us).

The cursors read up to 2.4 mV low on the specification's pulse, almost a whole monitor step, because PRBS7 pulls each conditional mean by the sum of the other cursors over 126. The logic now removes that pull using the sweep's mean level.

Training first landed 2 to 5 codes off the best E. A 10 mV threshold grid gives up to 3 mV of error in E at each code, while neighbouring codes differ by 0.25 to 0.7 mV near the peak. Each sweep step now dithers its threshold by a pseudorandom part of a step, the default step is 5 mV, the best code is taken from a parabola fitted to E over nine codes, and the kept code is measured once more.

The first comparison of codes worked modulo 2 UI, but a code's instant matters only modulo 1 UI, because a whole UI just hands each bit to the other stream. Codes are compared modulo 1 UI.

Unrolled over 11 lags the cursor arithmetic took 392k um2 of sg13g2_stdcell. One lag per cycle and running sums that slide by one code bring it to 368k um2.

rx_logic first drove its own encodings onto the lane's pins: a high sign bit negated I or Q where the interpolator selects the positive pair, and the offset trims and the monitor threshold were two's complement where the samplers take a magnitude and a sign. Logic code c landed on lane code c + 32, and a trim of -1 became 31 steps the wrong way. The logic bench had not seen it, because the lane model decoded the pins with the RTL's own conventions. The RTL now drives the IP's encodings, the lane model decodes the pins as the IP does, and unit tests tie each encoding to the connections and DAC directions in the subcircuits.

Word order
----------

The lane delivered each odd-stream sample one UI ahead of its even partner on the same demux line and bit, and the monitor's decision on the even sample of line 3, because the odd demux captures on d4if, the even demux on d4qf and the monitor's retimer on d2if. rx_datapath put the even sample first in each pair and counted the monitor against even line 0, and the lane model laid out its words the same way. The lane bench compared rx_data through a table of its own that matched the circuit, and it drove the codes that rx_logic found on the lane model, so neither the bench nor the logic bench saw it. In rx_datapath's order the lane at tt had 27 of 128 bits in error at its best rotation, and 5 of 16 rx_mon bits differed from the data where rx_datapath counts them (``signoff sim signoff/lane.toml lane --corner tt`` before the fix). rx_datapath and the lane model now take the circuit's order, and the same run after the fix, with the same codes from rx_logic, gave 0 of 128 and 0 of 16 at rotation 0. The lane bench reads the order from the RTL on every run, with ``benches/datapath_order.sv``, and ``tests/test_word_order.py`` checks the lane model against it.

DFE and noise benches
---------------------

The DFE bench first started vbn from zero through its bench reference, and vbn sat 660 mV low during the bits, because about 10 pF of tail gates charge slowly from 1 mA. An initial condition on the node lost its charge to the gates at the first step. vbn now sits on a 100 nF hold capacitor that starts at the reference's level and moves less than 0.15 mV.

With 127 bits at a 2 ps step the DFE bench took 212 CPU-s at tt. Steps of 1, 2 and 3 ps give a loop of 32.33, 32.37 and 32.42 ps, so it runs 72 bits at 3 ps.

The sampler's noise deck failed its operating point with the lane's bias block at tap code 40 (a thermal node at NaN, then gmin, source and transient stepping), and again over a ±200 mV sweep. It now takes a ten-unit diode reference and sweeps ±50 mV around the nominal threshold. The operating point then sat with the slave balanced, because the nodesets were lost in gmin stepping, so a 300 uA pull holds the slave latched, which moves the noise by less than 0.1%. Gains read at zero input unbalanced the master at tap code 40 and gave 0.89 instead of 1.04, so gains and noise are read at the threshold.

Lane bench
----------

The whole lane has no DC operating point. Newton from zero drives the npn13G2 thermal nodes to NaN, and without self-heating the clocked latches and the deserialiser's dynamic nodes still defeat gmin and source stepping. Every deck of the lane bench now starts from zero with ``tran ... uic``, the supplies, IREF and the common modes ramped in over 1 ns and the clocks running.

The bench driver parked at the zero level charged its 100 nF couplers to -0.4 V per side, so every bit would have landed 0.4 V off centre. The driver is now DC coupled with its common mode at the corner's vtt and idles at 0 V differential, and the pulse response is half the difference of a positive and a negative pulse (asymmetry 0.4 to 0.5% of the peak).

With Sparse 1.3 the whole lane ran at about 240 s of one core per simulated ns once its clocks ran. KLU and a 1 Tohm shunt on every node, which keeps the matrix regular where the deserialiser's dynamic nodes float, bring that to about 70 s/ns. With a 5 ps maximum step the trapezoidal rule still let an npn13G2 thermal node run to NaN at the same instant of the lane deck (12.16 ns, in the clock's cml2cmos) with either solver, with tighter tolerances and with 50 Newton iterations a step, and Gear failed earlier with a singular matrix at the divider reset. A 3 ps maximum step runs through, so the lane and sampler decks use it.

Trapezoid bench clocks put four source corners into every clock period of each of the four clock pins, and ngspice cuts its step to a tenth of the gap at every corner, so the lane ran at about 1.7 ps a step on average. The clocks are now a fundamental and a third harmonic, with the same crossings and 13 V/ns at the crossing, and the lane deck reaches the 3 ps limit between data edges. Once the clock no longer cut the step, the front-end deck at 5 ps stopped at 3.2 ns with a thermal node at NaN in a select override diode, with ``xmu=0.4`` and with Gear as well. Every deck of the lane bench runs at a 4 ps maximum step, which the decks reach between data edges. At 4 ps the front end cost 20% less than at 3 ps over its first 12 ns.

The first threshold measurement read the sampler's decisions on a slow ramp and expected one turn from 0 to 1. Near the threshold each decision leans on the one before, so the decisions alternate over a band of 7.5 to 11 mV. The threshold is now taken midway between the first one and the last zero, and the band is printed.

The first interpolator's shifters still moved the sampling phase by about half a code step in the second clock period after a code change, so a crossing read in a fixed window sometimes fell outside it. Each code is now read at its last crossing before the next code starts, and the second interpolator has settled within a degree by then.

The first word alignment took the word latency as zero and would have compared each word with bits 64 UI away. The bench now tries every PRBS7 offset and keeps the unique best. The latency at tt is about 124 UI from a bit's launch to the rx_clk edge that reads its word.

The first lane deck waited 11.5 ns for the bias before the first bit and ran 248 bits, 28 ns at every corner. The bits now run from 2 ns, and div_rst is released so that the compared words hold bits sent 1 ns after vbn settled in the corner's front-end deck, which ends the deck 21.5 to 25.9 ns after power-up over the corners. The first try compared the second and third words after the release, and the second word had 4 errors at tt, in its oldest bits, which passed the demux while its dividers were still starting. The word clock's first edge comes 3.0 to 4.14 ns after the release over the corners, and each word holds the bits sent from 4.0 to 4.5 ns before that delay, so the second word's oldest bits always meet that start. The bench now compares the third and fourth words. With a faster bias that was tried, the rule put the release at about 2.7 ns at tt, before the sampler clock had come up, and a fixed floor of 4 ns still fell before full swing at tt and ss_hot, where the lane's check stopped the run. At ss_hot the first word edge also came a whole shift later (4.14 ns) when the release came early, and the deck ended before the fourth word. The release now comes 1.5 ns after the front-end deck's clock reaches full swing (2.5 to 3.8 ns after power-up), the deck runs 4.2 ns past the release before the first word edge is due, and the lane checks its own clock over the nanosecond before the release.

Lane bench within the CI budget
-------------------------------

A clean-clone CI run of the drawn core's landing took 245 CPU-minutes on eight cores, more than a two-core machine finishes in two hours. Half of every deck was the bias start-up, simulated at the data's step, and the model and lane benches shared their decks through a store keyed on the deck text. The store is gone and every bench runs its own decks, so the decks were made cheaper by design.

ngspice has one step bound a transient. A second transient resumed from a snapshot (``snsave`` and ``snload``) continued the first to within 10 nV, but ``snload`` crashed with KLU and with the 1 Tohm shunt, which the lane needs, so a zero-current Verilog-A element (``benches/step_limit.va``, compiled by openvaf into each run folder) bounds the step with ``$bound_step`` from a given time. The bench clocks and data stay idle while the bias settles, ngspice crosses that at 20 ps steps, and the clocks start at 18 ns. The whole lane then costs about 9 CPU-s per simulated ns, against 53 with the clocks running at 3 ps.

With the clocks running, a 5 ps bound sent the clock's cml2cmos thermal node to NaN 0.1 ns after the clock start, an 8 ps bound the monitor's clock pair in the clock deck with the trapezoidal rule and with Gear, and 6 ps the same pair 2.5 ns into the pulse deck, although 6 ps ran through the clock deck. The clocked parts stay at 4 ps. At 20 ps the sampler deck's step collapsed in a select override 1.9 ns after power-up, and at 10 ps the monitor's clock pair in the pulse deck ran to NaN at ff_cold 1.6 ns after power-up, while the bias boost kicks vbn. The first 4 ns run at 5 ps.

The sampler deck stepped the tap code from 0 to 64 between its two threshold ramps. The 64 DAC units that switch on kick vbn, every tail on the deck dipped by about 10% and was still 3% low 6 ns later, while the second ramp was read. The tap code now stays at 64 from power-up, and the deck reads the plus sampler's threshold at +h and the minus sampler's at -h. Their difference gives the tap step and their mean the offset. Note that the lane's logic changes tap codes during training, where the same kick moves every tail.

A select mux's tail is no measure of the bias, because its drain follows the held bits, and its 1 ns average moved by more than 1% wherever the sampler deck held its output for tens of cycles. The decks judge settling on the CTLE's, the clock buffer's, the monitor's and the drawn cores' slave tails.

The clock deck held both streams' DACs and select overrides as well as the cores. At tap and trim code zero the DACs carry no current, and they were 40% of the deck's MOS devices, so the clock deck now leaves the cores' sum nodes open and their override bases tied low, and costs about 20% less.

DFE core layout
---------------

The collector and base pads of the npn13G2 cells were first 0.39 um squares, which came 0.165 um from the emitter's Metal2 against the 0.21 um rule. They are now 0.29 by 0.52 um, long in x, which meets the spacing and the minimum area. Metal3 stubs of 0.2 um between 0.29 um pads left notches of 0.16 to 0.18 um wherever a pin sat close to its track, so stubs and spines are drawn 0.29 um wide. The PCells' own thick-oxide markers left gaps under 0.86 um between neighbouring tails, so one rectangle now covers the whole tail band, trimmed to keep 0.27 um from the middle substrate tie. The substrate ring's pSD came 0.24 and 0.26 um apart at its corners, and its side strips were shortened.

With each differential pair on tracks 0.5 um apart, ap and an coupled 5.3 fF, the clock pair 15.1 fF and the data pair 15.8 fF. The pairs now run on tracks 1 um apart with spines 2 um apart (2.1, 4.1 and 7.1 fF). The crossed pairs first came out 17 to 20% apart in capacitance, and the an track was three times the length of ap. The mux's a and b pass devices were swapped and the shorter net of each pair stretched, which brings each pair within 1%, except yp/yn (5%), dp/dn (4%) and ckp/ckn (6.5%).

The extraction carries more wire on the latch nodes than the schematic estimated: 12.3 fF on each master output against 3 fF, 7.2 fF on each preamplifier output against 3 fF and 8.1 fF on each select follower against 2 fF, and 10.2 fF on each slave output against 15 fF. On the extracted core the sampler's decision instant moved from 11.6 to 19.4 ps ahead of the clock crossing at tt and to 22.5 ps at ss_hot, past the sampler deck's vernier of ±20 ps, where the lane bench stopped. The vernier now reaches 45 ps ahead of the crossing. The DFE loop grew from 32.2 to 39.0 ps at tt and from 41.4 to 49.6 ps at ss_hot.

On the extracted core the selforce bench stopped with a collapsed time step in its demux load pair at ss_hot and ff_cold, with Gear at a 10 ps maximum step. The trapezoidal rule failed there too, a 5 ps step did not finish within the bench's 10 minutes, and a second-order Gear with more iterations failed at the same instant. Gear with a relative tolerance of 1e-4 runs through, at about three times the bench's former CPU time.

The selforce bench ran 160 ns with Gear at a relative tolerance of 1e-4 on the extracted core, about 3 CPU-minutes a corner. A first short timeline forced the override at 20 ns, while the bias was still settling from its power-up overshoot. In that bench vbn reaches 1.25 V at 15 ns at ss_hot and dips by up to 25 mV when the boost ends, at about 19.5 ns at tt and 23 ns at ss_hot, and the leftover read 15.3 mV at ss_hot and 5.0 mV at ss_cold. The sampler clock now starts at 28 ns and the first force comes at 30 ns. At ss_hot the figures moved by at most 0.2 mV and 0.1% for clock starts from 28 to 44 ns. The bench runs 59.5 ns, about 65 CPU-s at tt against 181 CPU-s before (``benches/selforce.py``).

Read twice 2 ns apart, the leftover carried the drift of vbn after the force edge, about 0.5 mV at tt. It is now the reading with the live select on the forced side less the mean of the readings 2 ns before and after, with the select on the other side. The leftover falls after the force edge as the override transistor heats, from 2.47 mV 4 ns after the edge at tt to 1.74 mV after 32 ns. The bench reads it 3 to 7 ns after the edge, where it is largest, which gives 2.31 mV at tt against 1.86 mV from the 160 ns bench, which read it 27 to 31 ns after the edge.

With the clock held, 20 ps steps through the power-up sent the demux load pair's thermal node to NaN at 10.2 ns at ff_cold with the planted one-emitter override, and 40 ps did the same at 11.3 ns at tt, where the samplers' latches resolve from their power-up balance as the bias comes up. The clock's first edge at a 20 ps step did the same at every try. The step is bounded to 10 ps up to 16 ns and again from the clock start, and allowed up to 20 ps in between.

Wake search
-----------

The wake count first ignored the time with rx_clk stopped and took a 40 ns bias settling time. Stopped word periods now count as lost and the settling time is the bias bench's slowest, 14.84 ns at ss_hot, which raised the count from 6 to 13 words. Of these, 2 are lost to the bias settling and 4 to rx_clk stopped under div_rst, and 7 are clean words during the sequencer's 72 ns bias wait.

At ff_cold, the corner of least opening, the search after +0.05 UI of drift first ended 3 codes from the model's best code, where the logic bench allows one. Near code 0 the interpolator's codes there are 1.0 to 1.6 ps apart, so 0.05 UI moves the best code by 3, and E changes by only 1.6 mV over codes 61 to 1. One E measurement repeats only within 2 to 3 mV, so the search can't rank codes 0.4 mV apart. The kept code's E is 0.43 mV below the best and the lane stays error-free. No fix was made, and the check stays a listed miss.

The wake count first looked at the lane model's decisions and not at the words that rx_datapath delivers, and the lane model drew a new line rotation at each divider start, which rx_datapath, resetting its rotation to 0 with dp_enable, kept until the sequencer realigned it. At REFCLK 125 MHz rx_word was right only 36 words after pd release at three divider states of four, against 15 at the fourth (bench ``logic`` with the wake case of each divider state). The lane has no such rotation: each divider state shifts the demuxes', the monitor retimer's and the deserialiser's clocks alike by whole periods of the sampler clock, which moves the word boundary in the data but not the line order. The transistor lane at tt, with div_rst released 0.5, 0.625, 0.75 and 0.875 ns after its clocks started, with them running (``make divider-starts`` on commit f5348a7), put the 2 GHz clock's rising edges at 409, 34, 159 and 284 ps of its 500 ps period, one start in each divider state, and delivered rotation 0 every time, with 0 of 128 bits in error and 0 of 16 rx_mon bits away from their place. The lane model now moves the data, not the lines, with its divider state. The wake test runs every divider state after +0.05 UI and -0.05 UI of drift and counts the words until rx_word is right, 15 at every divider state. With eight wakes a case instead of three, the wake search misses its one-code check in 4 of 16 wakes (DR11).
