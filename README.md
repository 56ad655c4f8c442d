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

The figures below are the first cut's. Every transistor figure is from the schematic with estimated wire loads (no block is drawn yet) and names the run that made it. The whole transistor lane does not run yet. The lane bench measures the pulse responses at every corner and then stops, because ngspice finds no operating point for its clock-instant deck or for the whole lane, so the lane's PRBS, eye, energy, agreement and model-opening rows are still open and listed in `signoff/pending`.

| Figure | Value | Limit | Source | Run |
|---|---|---|---|---|
| PRBS7 errors, 16 Gb/s at tt | not run yet | 0 | transistors | `signoff run signoff/lane.toml`, bench `lane` (pending) |
| Interpolator, backward steps over 64 codes | 0 at every corner | 0 | transistors | `signoff run signoff/lane.toml`, bench `interp`, CI run of commit 8b7110a |
| Interpolator INL at 8 GHz | 2.98 to 9.10 deg over corners (worst ff_cold) | 15 deg | transistors | `signoff run signoff/lane.toml`, bench `interp`, CI run of commit 8b7110a |
| CTLE output under cal_short, 800 mVppd PRBS7 at the pads | 0.027 to 0.085 mV over corners (worst ss_hot) | 1 mV (project row) | transistors | `signoff run signoff/lane.toml`, bench `ctle`, CI run of commit 8b7110a |
| CTLE peaking at 8 GHz | 7.9 dB at tt | 6 to 9 dB (budget) | transistors | `signoff sim signoff/lane.toml ctle --corner tt` |
| Channel loss at 8 GHz | 14.0 dB | 14 dB | channel model | `python3 benches/channel.py` (run by `tests/test_channel.py`) |
| Channel pulse against FFT of S21 | 0.004% of peak | | channel model | `python3 benches/channel.py` |
| E of the Gaussian pulse, centre and 0.5 T early | 0.0549 and 0.0712 | 0.055 and 0.071 within 0.002 | model | `python3 -m pytest tests/test_model.py` |
| BER at Q = 5.99781 | 9.99982e-10 | 1e-9 | model | `python3 -m pytest tests/test_model.py` |
| 6 dB bandwidth of a Gaussian of sigma alpha T | 0.18739/(alpha T) | 0.1874/(alpha T) | model | `python3 -m pytest tests/test_model.py` |

## Sign-off

The project needs the `signoff` command, which is installed on the build machine. Only a last line of SIGNOFF PASS is signed off. Until every row is met the run ends SIGNOFF OPEN, and every row that is not met yet, with every part not built yet, is listed with its reason in `signoff/pending`, which CI prints.

`signoff/lane.toml` holds the lane's configuration. It includes `signoff/lane.limits.toml`, an unchanged copy of the locked limits.

## Getting started

Two commands do all the set-up on a fresh machine with the PDK, ngspice and signoff installed:

```
make lane    # the transistor lane at the typical corner
make test    # unit tests, then signoff run on signoff/lane.toml
```

`make lane` installs the Python packages that the benches import, characterises the blocks at tt, trains the model, runs the transistor lane and prints every figure. `make test` is the command that CI runs.

## Benches

| Bench | What it runs |
|---|---|
| `benches/lane.py` | The `lane` and `model` benches of the configuration. It measures the pulse response from pad to sampler input, the sampling instant of every interpolator code, the sampler aperture and the tap DAC step at the corner, trains the model, and then runs the whole transistor deck with PRBS7 through the channel. |
| `benches/channel.py` | Loss of the channel at 8 GHz, and its pulse response against an FFT of its S21. `--plot` redraws `doc/img/channel_loss.png`. |
| `benches/*_tb.sp` | Block testbenches, plain ngspice decks at tt. |

## Training codes

The logic that trains the lane (rx_logic) is not built yet. Until it lands, the interpolator code and tap threshold that the transistor lane uses come from the model's search in Python (`tacklane/model.py`, `train`), which follows the architecture's training method on the pulse response and sampling instants measured at the same corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | The lane's subcircuits, one block a file |
| `channel/` | Line-card channel and bench driver |
| `benches/` | Testbenches and the lane bench |
| `tacklane/` | Python model and measurement code |
| `tests/` | Unit tests (`tests/cases/` for inputs the project writes) |
| `signoff/` | Sign-off configuration, locked limits and the pending list |
| `doc/` | Design review, design failures and plots |
