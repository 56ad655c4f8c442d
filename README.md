# tacklane

tacklane is the host-side receive lane of a line-card retimer, at transistor level on IHP SG13G2. It takes 16 Gb/s NRZ (or 8 Gb/s) from a pad pair through a fixed HBT CTLE and a half-rate, loop-unrolled one-tap DFE with advanced sampling, and delivers a 64-bit word at 250 MHz, which the training logic widens to 128 bits at 125 MHz. The fast path is npn13G2 current-mode logic on VCC = 2.5 V. Bias, trim and the deserialiser are CMOS on VDD = 1.2 V.

The sampling instant sits ahead of the pulse peak, so most of the residual ISI falls on the first postcursor, which the unrolled tap removes without adding noise. The interpolator code is chosen to maximise E = r0 − Σ|rn| over the cursors that the tap does not cover (B. L. Kasper, "Equalization of Multimode Optical Fiber Systems", Bell System Technical Journal, 1982, sections 3.1 and 4.4).

## Block diagram

```
 PADP/PADN ─ rx_term ─ ctle ─┬─ dfe_core x2 (samplers at +h and −h, select mux) ─────────── demux14 x2 ─ cml2cmos x8 ─┐
                             └─ sampler (monitor) ─ mon_retime ─ cml2cmos ──────────────────────────────────────────────┤
 CKI/CKQ (8 GHz) ─ interp ─ clkbuf ─┬─ samplers                                                                          │
                                    └─ div2 (4 GHz) ─ div2 (2 GHz) ─ demux14, mon_retime, cml2cmos (clock) ─ tspc_deser ◀┘
                                                                                  rx_data[64], rx_mon[8], rx_clk (250 MHz)
```

Every block is one hand-written SPICE subcircuit in `ip/`, and `ip/lane.sp` joins them with the ports of the architecture. Each stream's dfe_core holds the CML of its two data samplers and its select mux, and is drawn. Its tap and trim DACs (`sampler_dac`) and its select override decoder and level shifter (`sel_force`) stay schematic blocks beside it. The channel in `channel/` is the project's own RLGC ladder of a line-card trace and connector, and is not part of the IP.

## Results

The transistor lane carries PRBS7 from the bench driver through the channel to the 64-bit word without error at all four corners, with the interpolator code, tap codes and offset trims that rx_logic found on each corner's model. The data samplers and select muxes are the extraction of the drawn dfe_core (capacitance only). Every other block is its schematic with estimated wire loads. Model figures are estimates at 1e-12 with 0.5 ps rms random jitter, the 2 mV rms input noise and the sampler's own noise.

The lane, model, DFE loop, select-override and bias figures come from the clean-clone CI run of commit 2d5bc73, at each corner. The sampler figures per corner come from the `sampler` bench in the CI run of commit 5781ed9, the interpolator figures from the `interp` bench on commit d166dfb, and the CTLE figures from the CI run of commit 70d2c33. Those benches and the blocks they test are unchanged, and the CI run of 2d5bc73 gave the same worst values (1.4 mV after trim, 13.4 ps clock to output, 8.69 deg of INL, 0.083 mV under cal_short). CI runs every one of these benches at every corner.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| PRBS7 bits in error at 16 Gb/s, of 128 compared in rx_datapath's word order | 0 | 0 | 0 | 0 | 0, 127 bits or more |
| Errors at the second-best word alignment or rotation | 12 | 12 | 12 | 12 | |
| Rotation of rx_datapath's order that the lane delivers | 0 | 0 | 0 | 0 | |
| rx_mon bits away from rx_datapath's monitor position, of 16 | 0 | 0 | 0 | 0 | 0 (project row) |
| Decision instant of the extracted data sampler ahead of its clock crossing | 19.4 ps | 21.5 ps | 23.5 ps | 17.3 ps | |
| Mean threshold offset of one core's +h and −h samplers at tap code 64, before trim | 2.0 mV | 3.5 mV | 3.6 mV | 0.5 mV | |
| Eye height at the sampler input, trained phase, against ±h | 372 mV | 380 mV | 403 mV | 362 mV | 60 mV at the slow corners |
| Eye width at the sampler input | 0.940 UI | 0.946 UI | 0.947 UI | 0.922 UI | |
| Model against transistors, eye height | 0.3% | 1.1% | 0.3% | 1.2% | 20% |
| Model against transistors, eye width | 0.4% | 0.7% | 0.5% | 0.9% | 20% |
| Energy at 16 Gb/s | 8.25 pJ/bit | 7.60 pJ/bit | 7.68 pJ/bit | 8.85 pJ/bit | 10 pJ/bit at tt |
| VCC and VDD current of the lane | 51.9 and 2.00 mA | 50.3 and 1.82 mA | 50.9 and 1.83 mA | 52.9 and 2.18 mA | |
| DR5 capture margins at the first demux latch, early and late | 43 and 74 ps | 36 and 80 ps | 39 and 77 ps | 48 and 71 ps | |
| Latency from launch to the rx_clk edge that reads the word | 124.5 UI | 130.4 UI | 129.7 UI | 120.3 UI | |
| Every monitored tail's current within 1%, and the first compared bit's sampling instant, in the lane deck | 12.6 and 18.6 ns | 16.1 and 18.6 ns | 9.2 and 18.6 ns | 10.4 and 18.6 ns | tail first |
| Pads' mean differential voltage over one PRBS7 period | 3.0 mV | 3.1 mV | 3.1 mV | 2.9 mV | 5 mV |
| Logic's code against the model's own search | −1 | 0 | −1 | −2 | |
| Offset of the model's sampling instant from the transistors' | 1.4 ps | 0.8 ps | 1.5 ps | 1.6 ps | |
| Horizontal opening at 16 Gb/s (model) | 0.754 UI | 0.761 UI | 0.765 UI | 0.738 UI | 0.25 UI (stretch 0.35) |
| Horizontal opening at 8 Gb/s (model) | 0.860 UI | 0.861 UI | 0.877 UI | 0.850 UI | 0.35 UI |
| Sampler noise, input-referred | 1.72 mV | 1.96 mV | 1.44 mV | 1.50 mV | |
| Sampler offset after trim, worst of 20 mismatch samples | 1.30 mV | 1.35 mV | 1.40 mV | 1.05 mV | 8 mV |
| Sampler offset before trim, worst of 20 samples | 35 mV | 48.75 mV | 25 mV | 25 mV | reported |
| Sampler clock to output | 9.7 ps | 13.4 ps | 9.9 ps | 7.2 ps | 25 ps |
| DFE loop, sampler clock to the other stream's mux output | 39.1 ps | 49.6 ps | 41.2 ps | 30.8 ps | 55 ps (62.5 ps on the core's own configuration) |
| Interpolator INL at 8 GHz, backward steps, with stand-in sampler and divider loads (`benches/interp_tb.sp`) | 4.42 deg, 0 | 2.58 deg, 0 | 3.45 deg, 0 | 8.69 deg, 0 | 15 deg, 0 |
| Interpolator INL at 4 GHz, with the same stand-in loads | 6.90 deg | 5.53 deg | 5.50 deg | 11.22 deg | reported |
| Sampler clock duty-cycle error, with the same stand-in loads | 0.12 ps | 0.08 ps | 0.21 ps | 0.13 ps | 2 ps |
| Every tail within 1% after pd release, bias bench | 11.9 ns | 14.8 ns | 14.0 ns | 9.6 ns | 20 ns |
| Unit tail at 0.3 V and 1.0 V of drain, over the corners | 90.8 to 109.1 uA | | | | 90 to 110 uA |
| CTLE output under cal_short with 800 mVppd PRBS7 at the pads, over the corners | 0.029 to 0.082 mV | | | | 1 mV (project row) |

| Figure | Value | Limit | Run |
|---|---|---|---|
| rx_logic self-checking bench | 4 failures (the wake search ends 2 codes from the model's best in 4 of 16 wakes, listed in `signoff/pending`), exhausted flag raised, 0 unknown bits after reset | 0, 1, 0 | bench `logic`, CI of 2d5bc73 |
| Words from pd release until the lane model's decisions are error-free after idle and ±0.05 UI of drift, at every divider state, at the least opening (ff_cold model) and on the channel pulse | 13, with no retraining (2 words of bias settling, 4 with rx_clk stopped) | 32 | bench `logic`, CI of 2d5bc73 |
| Words from pd release until every 128-bit word on rx_word is right, same wakes, REFCLK 125 MHz | 15 at every divider state and drift sign | 32 (project row) | same run |
| Cursors measured by rx_logic's counters on a known pulse, largest error | 0.094 mV | 2.5 mV (project row) | same run |
| Forced select-mux swing over its own swing, takeover | 1.008 to 1.011, 0.37 to 0.79 ns | 0.95, 3 ns | bench `selforce` on the extracted core at every corner, CI of 2d5bc73 |
| Live select left in the forced output, override base after power-up | 1.85 to 3.63 mV, 1.4 to 32.6 mV | 6 mV, 100 mV | same runs |
| Channel loss at 8 GHz | 14.0 dB | 14 dB | `tests/test_channel.py` |
| E of the Gaussian pulse, centre and 0.5 T early, over r−3 to r7 | 0.0549 and 0.0712 | 0.055 and 0.071 within 0.002 | `tests/test_model.py` |

The planted model slip (`tests/faults/model_eye_off_by_one.patch`, the eye prediction reading each bit's voltage one bit early) is caught by `tests/test_model.py`, which applies it to a copy of the model and checks the eye prediction's known answer. The planted circuit slip that moves a model row, the CTLE's tail arrays netlisted with 3 units instead of 30 (`tests/faults/ctle_tail_tenth.patch`), closes `model.opening_16g_ui` to 0 to 0.086 UI over the corners against 0.738 to 0.765 UI without it, and the select override with one emitter leaves 8.0 to 21.2 mV in the forced output against 6 mV, and the cursor counters paired one bit off read the cursors 66.6 mV wrong against 2.5 mV (faults of the CI run of commit 2d5bc73). Every row that is not met yet is listed in `signoff/pending`, and `doc/corners.rst` gives the block benches at four crossed corners.

![Model eye](doc/img/eye_tt.png) ![Model bathtub](doc/img/bathtub_16g_8g.png)

The eye and the bathtubs at 16 and 8 Gb/s are drawn by `benches/plots.py eye` and `benches/plots.py bathtub` from the `model.npz` that the lane bench writes in its run folder, here from the tt run of the CI of commit 5781ed9, on the schematic samplers. `benches/plots.py training` and `benches/plots.py offset` draw the training trace and the sampler offsets before and after trim (`doc/img/training_trace.png`, `doc/img/offset_trim.png`) from the same run.

## The drawn DFE core

![dfe_core layout](doc/img/dfe_core_layout.png)

`layout/dfe_core.py` draws dfe_core with KLayout's Python module (`make layout` writes `build/gds/dfe_core.gds`, `make layout-image` redraws the picture). It places the kit's fixed npn13G2 cell and the kit's PCells for rppd, cap_cmim and the hv nmos tails, and draws every wire. Sampler a, the mux and sampler b, mirrored, sit side by side over four npn rows, with the loads along the top and the tails along the bottom. Each pair is mirrored about its own axis, and the p and n wires of each pair have equal routed lengths (clock 105 um, slave outputs 80.5 um, mux output 37.6 um). The cell is 120.2 by 58.0 um. `signoff run signoff/dfe_core.toml` checks it with the kit's DRC deck and LVS, extracts it, and runs the DFE bench on it at every corner. The lane's configuration simulates the same extraction.

| Net | Schematic estimate | Extracted |
|---|---|---|
| Slave outputs ap, an (and bp, bn) | 15 fF | 10.2 fF |
| Preamplifier outputs | 3 fF | 7.2 fF |
| Master outputs | 3 fF | 12.3 fF |
| Select followers | 2 fF | 8.1 fF |
| Mux output inside the core | part of 20 fF | 6.1 and 5.8 fF |
| DAC summing nodes | 4 fF | 0.9 fF |
| Sampler clock pair | none | 18.1 and 16.9 fF |
| Data pair | none | 14.5 and 15.0 fF |

The figures are each net's whole capacitance in `build/extracted/dfe_core.spice`. With the extraction the DFE loop at tt grew from 32.2 to 39.0 ps and at ss_hot from 41.4 to 49.6 ps, and the eye height at ss_hot fell from 380 to 371 mV, against the schematic with estimated wire loads (`doc/design_failures.rst`).

## Sign-off

The project needs the `signoff` command, which is installed on the build machine. Only a last line of SIGNOFF PASS is signed off. Until every row is met the run ends SIGNOFF OPEN, and every row that is not met yet, with every part not built yet, is listed with its reason in `signoff/pending`, which CI prints.

`signoff/lane.toml` holds the lane's configuration. It includes `signoff/lane.limits.toml`, an unchanged copy of the locked limits, and adds the project's own rows for the CTLE, bias, interpolator, sampler, select override and the logic's cursor counters. `signoff/dfe_core.toml` holds the drawn core's own configuration, with its DRC, LVS, extraction and DFE loop.

## Getting started

Two commands do all the set-up on a fresh machine with the PDK, ngspice, Yosys, Icarus and signoff installed:

```
make lane    # the transistor lane at the typical corner
make test    # the layout, unit tests, then signoff run on every configuration in signoff/
```

`make lane` installs the Python packages that the benches import, characterises the blocks at tt, trains the model, runs the transistor lane and prints every figure. `make test` is the command that CI runs, with the transistor lane at all four corners. `make crossed` runs the block benches once at each crossed corner of `corners/crossed.toml` (slow and cold at high supply, fast and hot at low supply, and the passives' corners against the transistors'), outside CI.

## Benches

| Bench | What it runs |
|---|---|
| `benches/lane.py` | The `lane` and `model` benches. Every deck starts from zero with `tran ... uic` and the supplies ramped in, because the whole lane has no DC operating point. The bench clocks and data stay idle while the bias settles, which ngspice crosses at 20 ps steps, and the clocks start at 18 ns (22 ns in the sampler deck, 15 ns in the lane deck), where a zero-current step-limit element (`benches/step_limit.va`) bounds the step to 4 ps. Each deck checks that the drain currents of its real tails have settled within 1% before its first measurement. Three small decks characterise the blocks. The pulse deck records a positive and a negative one-UI pulse from the driver through the channel, rx_term and ctle into both DFE cores and the monitor, with their clocks at one phase. The clock deck steps the interpolator through its 64 codes and records the clock at the samplers' pins. The sampler deck finds the decision instant and the thresholds at +h and -h. The model trains on them, rx_logic trains the lane model on Icarus, and the lane deck runs the whole transistor lane with PRBS7 through the channel from 4 ns before the clocks start. div_rst is released while the clocks are still idle, so the dividers start with them, and the bench compares the third and fourth words with the bits sent, at every PRBS7 offset and line rotation, in the word order that rx_datapath assembles. `benches/datapath_order.sv` reads that order from the RTL on Icarus on every run, with the word position against which rx_datapath counts each rx_mon bit, and the bench counts the rx_mon bits that differ from the data there. With `--release-after NS` the lane deck releases div_rst NS after its clocks start, with them running, and prints where the 2 GHz clock's edges fall in its period; `make divider-starts` runs it at tt at four releases one sampler clock period apart, one for each state the dividers can start in, outside CI. The bench clocks are a fundamental and a third harmonic, because the corners of trapezoid clocks set a third of the lane's time steps. No bench reads what another bench or run wrote. |
| `benches/bias.py` | The bias with every vbn gate of the lane as its load, read from the netlists, from power-up and from pd release. Gates whose settings match apart from m are joined into one instance (462 devices in 12 instances). |
| `benches/interp_tb.sp` | 64 codes at 8 GHz and at 4 GHz, each in one transient, with a real divider on the clock across every quadrant boundary. clkbuf drives npn stand-ins for the samplers' and the divider's clock pairs, and vbn comes from an ideal 100 uA into one unit tail, so its INL and duty-cycle figures hold with those loads and not with the lane's. |
| `benches/sampler_tb.sp` | One data sampler over mismatch, with its trim search in the deck. |
| `benches/selforce.py` | The select override against the live select on the extracted core, and its state after power-up, in one 59.5 ns transient. The sampler clock holds until 28 ns, and the step is bounded to 10 ps through the power-up and from the clock start on. |
| `benches/ctle_tb.sp` | CTLE gain, peaking, linearity and the residual under cal_short. |
| `benches/logic.py` | Yosys synthesis of `rtl/` for sg13g2_stdcell, then the cocotb cases on Icarus against the lane model. The wake cases wake the lane at each of the four divider states after +0.05 UI and after -0.05 UI of drift, and count the words from pd release until the lane model's decisions are right and until every 128-bit word on rx_word is a run of PRBS7. |
| `benches/channel.py` | Loss of the channel at 8 GHz, and its pulse response against an FFT of its S21. `--plot` redraws `doc/img/channel_loss.png`. |
| `benches/*_tb.sp` | The other block testbenches, plain ngspice decks. `signoff sim corners/crossed.toml BENCH --corner C` runs them at any locked or crossed corner as benches `term`, `divider`, `cml2cmos` and `deser`. |

### CPU time

CI runs on two cores and must fit every bench of the specification in 180 CPU-minutes, so each deck is kept short. The clean-clone CI run of commit 2d5bc73 took 200.5 CPU-minutes and 2387 s on eight cores, with both configurations ending SIGNOFF OPEN; the same decks took about 28% more CPU time on this machine than in the CI run of commit 0f6cfd2 (156.2 CPU-minutes), the whole lane at tt 878 CPU-s against 686, and the logic bench, which now wakes the lane eight times a case instead of three, took 429 CPU-s, and 677 under its planted fault, with which training and wakes run longer on the wrong cursors. The table gives each deck's CPU time at tt in that run, as the command benches' logs print it. The deck benches (`ctle`, `sampler`, `interp`) print none, and their figures are the user and system time of the whole `signoff sim signoff/lane.toml BENCH --corner tt` outside CI, on the same deck files. Every figure moves by 10 to 20% with the machine's load.

| Bench | Deck | CPU-s at tt |
|---|---|---|
| `model` and `lane` | pulse responses (`pulse`) | 62 |
| `model` and `lane` | sampling instants of 64 codes (`clock`) | 159 |
| `model` and `lane` | decision instant and thresholds (`sampler`) | 62 |
| `model` and `lane` | sampler noise (`sampler_noise`) | 3 |
| `lane` | rx_logic's training on Icarus | 82 |
| `lane` | the whole lane, 31.5 ns (`lane`) | 878 |
| `bias` | power-up, idle and wake (`bias_tran`) | 9 |
| `selforce` | both overrides and the power-up (`selforce_tran`) | 70 |
| `dfe` | the unrolled loop, 72 bits (`dfe_tran`) | 76 |
| `logic` | synthesis and the 12 cocotb cases (`cpu_s`) | 429 |
| `ctle` | `benches/ctle_tb.sp` | 30 |
| `sampler` | `benches/sampler_tb.sp`, 20 mismatch samples | 129 |
| `interp` | `benches/interp_tb.sp` | 149 |

## Training codes

rx_logic (`rtl/`) trains the lane against the model in the logic bench, and it finds the codes for the transistor lane. At each corner the lane bench builds the lane model from that corner's own pulse response, sampling instants, tap DAC step and sampler offset, runs rx_logic's whole training on Icarus against it (0.5 ps rms random jitter, the 2 mV rms input noise with the sampler's own noise from its .noise deck, seed 1, `tacklane/logic_train.py`), and drives the interpolator code, the tap codes and the five offset trims that the logic ends with into the transistor deck. The model bench still runs the model's own phase search in Python (`tacklane/model.py`, `train`), and the lane bench prints how far the logic's code lies from it.

The lane delivers each even-stream sample on rx_data[8l + j] (demux line l, bit j) and the odd sample taken one UI before it on rx_data[32 + 8l + j], and rx_mon bit j is the monitor's decision on the even sample of line 3, bit j. rx_datapath orders the word that way, each pair with its odd sample first, and the lane model (`tacklane/lane_model.py`) lays its words out the same way; `tests/test_word_order.py` checks the model against the order read from the RTL.

The register block of rx_logic sits on a small parallel bus clocked by REFCLK.

| Address | Register | Bits | Access |
|---|---|---|---|
| 0x00 | CONTROL | [0] start (reads 0), [1] idle, [2] rate | rw |
| 0x01 | OVERRIDE | [0] force code, [1] force tap, [13:8] code, [22:16] tap, applied while idle, done or failed | rw |
| 0x02 | SEARCH | [5:0] start code, [9:8] sweep step of 2^n DAC steps, [21:16] span | rw |
| 0x03 | TIMING | [7:0] bias wait, [15:8] div_rst length (REFCLK cycles), [31:16] time-out per state (16 cycles) | rw |
| 0x04 | STATUS | [3:0] state, [5] trained, [6] checker lock, [7] no eye found, [16:12] exhausted per sampler, [31:28] trainings started | ro |
| 0x05 | TIMEOUTS | [8:0] BIAS, DIVRST, CLKCHK, CAL, COARSE, SWEEP, WALK, ALIGN, WAKE | ro |
| 0x06 | RESULT | [5:0] trained code, [14:8] h code, [21:16] coarse code | ro |
| 0x07 | EYE | E of the kept code, signed | ro |
| 0x08 | ERRORS | [15:0] checker errors since lock, saturating | ro |
| 0x09 | CURSOR | the selected cursor of the kept code | ro |
| 0x0A | SELECT | [3:0] lag, 0 for r−3 to 10 for r7 | rw |
| 0x0B | TRIM | [29:0] five 6-bit trims, two's complement, -31 to 31 steps of 2 mV, positive adds to the input (the pins carry magnitude and sign) | ro |
| 0x0C | BUS | [0] bad access, write 1 to clear | rw1c |

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | The lane's subcircuits, one block a file |
| `channel/` | Line-card channel and bench driver |
| `benches/` | Testbenches and the lane bench |
| `rtl/` | rx_logic, one SystemVerilog module a file |
| `tacklane/` | Python model, lane model for cocotb and measurement code |
| `tests/` | Unit tests, the cocotb cases of the logic bench and the planted faults (`tests/faults/`) |
| `signoff/` | Sign-off configuration, locked limits and the pending list |
| `corners/` | The crossed corners, for block benches run outside CI |
| `doc/` | Design review, design failures and plots |
