# tacklane

tacklane is the host-side receive lane of a line-card retimer, at transistor level on IHP SG13G2. It takes 16 Gb/s NRZ (or 8 Gb/s) from a pad pair through a fixed HBT CTLE and a half-rate, loop-unrolled one-tap DFE with advanced sampling, and delivers a 64-bit word at 250 MHz, which the training logic widens to 128 bits at 125 MHz. The fast path is npn13G2 current-mode logic on VCC = 2.5 V. Bias, trim and the deserialiser are CMOS on VDD = 1.2 V.

The sampling instant sits ahead of the pulse peak, so most of the residual ISI falls on the first postcursor, which the unrolled tap removes without adding noise. The interpolator code is chosen to maximise E = r0 − Σ|rn| over the cursors that the tap does not cover (B. L. Kasper, "Equalization of Multimode Optical Fiber Systems", Bell System Technical Journal, 1982, sections 3.1 and 4.4).

## Block diagram

```
 PADP/PADN ─ rx_term ─ ctle ─┬─ sampler x4 (even +h, even −h, odd +h, odd −h) ─ sel_mux x2 ─ demux14 x2 ─ cml2cmos x8 ─┐
                             └─ sampler (monitor) ─ mon_retime ─ cml2cmos ──────────────────────────────────────────────┤
 CKI/CKQ (8 GHz) ─ interp ─ clkbuf ─┬─ samplers                                                                          │
                                    └─ div2 (4 GHz) ─ div2 (2 GHz) ─ demux14, mon_retime, cml2cmos (clock) ─ tspc_deser ◀┘
                                                                                  rx_data[64], rx_mon[8], rx_clk (250 MHz)
```

Every block is one hand-written SPICE subcircuit in `ip/`, and `ip/lane.sp` joins them with the ports of the architecture. The channel in `channel/` is the project's own RLGC ladder of a line-card trace and connector, and is not part of the IP.

## Results

The transistor lane carries PRBS7 from the bench driver through the channel to the 64-bit word without error at the typical corner. Every transistor figure below is from the schematic with estimated wire loads, because no block is drawn yet. Model figures are estimates at 1e-12 with 0.5 ps rms random jitter and 2 mV rms input noise. Every figure with a bench name comes from `signoff run signoff/lane.toml` in `.ci/run` on a clean clone of commit b1464cc (SIGNOFF OPEN, 48 minutes on 8 cores, 235 CPU-minutes). The ff_cold lane figures come from the same lane bench run outside CI with every corner allowed, as `make lane-corners` does.

| Figure | Value | Limit | Source | Run |
|---|---|---|---|---|
| PRBS7 bits in error at 16 Gb/s, tt, codes and trims from rx_logic | 0 of 128 compared | 0, 127 bits or more | transistors | bench `lane` at tt, `signoff sim` on this tree (232 bits) |
| Errors at the second-best word alignment, tt | 64 | | transistors | same run |
| Eye height at the sampler input, trained phase, against ±h, tt | 361 mV | 60 mV at the slow corners (after extraction) | transistors | same run |
| Eye width at the sampler input, tt | 0.924 UI | | transistors | same run |
| Model against transistors, eye height and width, tt | 1.1% and 1.0% | 20% | model and transistors | same run |
| Energy at 16 Gb/s, tt | 8.18 pJ/bit (VCC 51.5 mA, VDD 1.88 mA) | 10 pJ/bit | transistors | same run |
| DR5 capture margins at the first demux latch, tt | 49 ps early, 73 ps late | | transistors | same run |
| Offset of the model's sampling instant from the transistors', tt | 3.5 ps | | model and transistors | same run |
| Bias settled (vbn within 1%) before the first compared bit, tt | 11.7 ns against 15.0 ns | | transistors | same run |
| Pads' mean differential voltage over one PRBS7 period, tt | 2.1 mV | 5 mV | transistors | same run |
| Horizontal opening at 16 Gb/s | 0.736 to 0.774 UI over the corners | 0.25 UI (stretch 0.35) | model | bench `model` at each corner, CI |
| Horizontal opening at 8 Gb/s | 0.850 to 0.880 UI over the corners | 0.35 UI | model | same runs |
| Trained phase ahead of the pulse peak | 0.04 to 0.10 UI | | model | same runs |
| Sampler offset after trim, 20 mismatch samples | 0.5 to 1.25 mV, but 11.0 mV on 1 sample at ss_hot | 8 mV | transistors | bench `sampler` at each corner, CI |
| Sampler offset before trim, worst of 20 samples | 23.75 to 38.75 mV | reported | transistors | same runs |
| Sampler clock to output | 7.1 to 15.5 ps | 25 ps | transistors | same runs |
| DFE loop, sampler clock to the other stream's mux output | 25.5 to 41.4 ps (ss_hot), 0 errors in 70 bits | 55 ps | transistors | bench `dfe` at each corner, CI |
| Interpolator, backward steps over 64 codes | 0 at every corner | 0 | transistors | bench `interp` at each corner, CI |
| Interpolator INL at 8 GHz | 3.85 to 8.71 deg (worst ff_cold) | 15 deg | transistors | same runs |
| Interpolator INL at 4 GHz | 4.43 to 11.17 deg | reported | transistors | same runs |
| Sampler clock duty-cycle error | 0.09 to 0.91 ps | 2 ps | transistors | same runs |
| Every tail within 1% after pd release | 9.6 to 14.9 ns | 20 ns | transistors | bench `bias` at each corner, CI |
| Unit tail at 0.3 V and 1.0 V of drain | 90.8 to 109.1 uA | 90 to 110 uA | transistors | same runs |
| CTLE output under cal_short with 800 mVppd PRBS7 at the pads | 0.029 to 0.082 mV (worst ss_hot) | 1 mV (project row) | transistors | bench `ctle` at each corner, CI |
| CTLE peaking at 8 GHz | 7.2 to 8.3 dB | 6 to 9 dB (budget) | transistors | same runs |
| Forced select-mux swing over its own swing | 1.004 to 1.007 | 0.95 | transistors | bench `selforce` at each corner, CI |
| Select override takeover | 0.36 to 0.77 ns | 3 ns | transistors | same runs |
| rx_logic self-checking bench | 0 failures, exhausted flag raised, 0 unknown bits after reset | 0, 1, 0 | logic and model | bench `logic`, CI |
| Words after wake until error-free, after a 0.05 UI drift | 6, with no retraining | 32 | logic and model | same run |
| Channel loss at 8 GHz | 14.0 dB | 14 dB | channel model | `tests/test_channel.py`, CI |
| E of the Gaussian pulse, centre and 0.5 T early, over r−3 to r7 | 0.0549 and 0.0712 | 0.055 and 0.071 within 0.002 | model | `tests/test_model.py`, CI |

The other corners of the transistor lane run under `make lane-corners`, because each takes about 40 CPU-minutes and CI cannot hold four of them. At ss_hot and ss_cold the word clock did not run until the clock's cml2cmos got a stronger output stage. With it, 232-bit runs at both slow corners captured three words, and the last was error-free at the alignment that the earlier words gave, but only one word of settled bits fell inside the deck. The bench now runs 248 bits, which reaches the slow corners' later last word, and its first complete run at those corners is still to come. Every row that the other corners bind is listed in `signoff/pending`.

![Model eye](doc/img/eye_tt.png) ![Model bathtub](doc/img/bathtub_tt.png)

The eye and bathtub are drawn by `benches/plots.py` from the `model.npz` that the lane bench writes in its run folder, here from the tt lane bench run outside CI on this tree, whose model figures equal the CI run's.

## Sign-off

The project needs the `signoff` command, which is installed on the build machine. Only a last line of SIGNOFF PASS is signed off. Until every row is met the run ends SIGNOFF OPEN, and every row that is not met yet, with every part not built yet, is listed with its reason in `signoff/pending`, which CI prints.

`signoff/lane.toml` holds the lane's configuration. It includes `signoff/lane.limits.toml`, an unchanged copy of the locked limits, and adds the project's own rows for the CTLE, bias, interpolator, sampler and select override.

## Getting started

Two commands do all the set-up on a fresh machine with the PDK, ngspice, Yosys, Icarus and signoff installed:

```
make lane    # the transistor lane at the typical corner
make test    # unit tests, then signoff run on signoff/lane.toml
```

`make lane` installs the Python packages that the benches import, characterises the blocks at tt, trains the model, runs the transistor lane and prints every figure. `make test` is the command that CI runs. `make lane-corners` runs the transistor lane at all four corners, one ngspice thread each.

## Benches

| Bench | What it runs |
|---|---|
| `benches/lane.py` | The `lane` and `model` benches. Every deck starts from zero with `tran ... uic` and the supplies ramped in, because the whole lane has no DC operating point. One front-end deck records a positive and a negative one-UI pulse at the sampler input and steps the interpolator through its 64 codes. A sampler deck finds the decision instant against the clock and the tap DAC step. The model then trains on them, and the lane bench runs the whole transistor deck with PRBS7 through the channel, aligns the words at every PRBS7 offset and compares them with the bits sent. The bench clocks are a fundamental and a third harmonic, because the corners of trapezoid clocks set a third of the lane's time steps. A deck whose text and included netlists match one already run in the same signoff run is taken from that run's deck store (`build/signoff/lane/decks`) and not simulated again, so the `model` and `lane` benches share their front-end and sampler decks, and a planted fault that leaves a deck alone reuses it. |
| `benches/bias.py` | The bias with every vbn gate of the lane as its load, read from the netlists, from power-up and from pd release. |
| `benches/interp_tb.sp` | 64 codes at 8 GHz and at 4 GHz, each in one transient, with a real divider on the clock across every quadrant boundary. |
| `benches/sampler_tb.sp` | One data sampler over mismatch, with its trim search in the deck. |
| `benches/selforce_tb.sp` | The select override against the live select, and its state after power-up. |
| `benches/ctle_tb.sp` | CTLE gain, peaking, linearity and the residual under cal_short. |
| `benches/logic.py` | Yosys synthesis of `rtl/` for sg13g2_stdcell, then the cocotb cases on Icarus against the lane model. |
| `benches/channel.py` | Loss of the channel at 8 GHz, and its pulse response against an FFT of its S21. `--plot` redraws `doc/img/channel_loss.png`. |
| `benches/*_tb.sp` | The other block testbenches, plain ngspice decks. |

## Training codes

rx_logic (`rtl/`) trains the lane against the model in the logic bench, and it finds the codes for the transistor lane. At each corner the lane bench builds the lane model from that corner's own pulse response, sampling instants, tap DAC step and sampler offset, runs rx_logic's whole training on Icarus against it (0.5 ps rms random jitter, 2 mV rms input noise, seed 1, `tacklane/logic_train.py`), and drives the interpolator code, the tap codes and the five offset trims that the logic ends with into the transistor deck. The model bench still runs the model's own phase search in Python (`tacklane/model.py`, `train`), and the lane bench prints how far the logic's code lies from it.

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
| 0x0B | TRIM | [29:0] five 6-bit trims, two's complement, -31 to 31 mV, positive adds to the input (the pins carry magnitude and sign) | ro |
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
| `doc/` | Design review, design failures and plots |
