#!/usr/bin/env python3
# Lane bench

import argparse
import hashlib
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tacklane import bench, measure, model, prbs, sampler_noise  # noqa: E402

bench.NAME = "lane"

UI = 62.5e-12
PERIOD = 2 * UI
EDGE = 20e-12
STEP = 1e-12
# At 5 ps the trapezoidal steps let an npn13G2 thermal node run to NaN ("temperature limiting
# function received NaN" or "timestep too small") in the whole lane and in the front end, with
# either solver, once the smooth clocks no longer cut the step. At 4 ps the front end did the
# same 4.5 ns after power-up, while its samplers sat at zero input, once the DFE cores came
# without their inner wire loads (the extraction carries them). The decks reach this limit
# between data edges, so it sets their cost.
MAX_STEP = 3e-12
SEED = 0x7F
LOGIC_SEED = 1
# input noise of the statistical eye, to which the sampler's own noise is added
INPUT_NOISE = 2e-3
# The monitor's DAC step is 2.5 mV against the tap's 2 mV, set by the two degeneration resistors.
MONITOR_TAP_RATIO = 1.25

# start-up from zero
# The whole lane has no DC operating point, so every deck starts with uic from zero
# and ramps the supplies, IREF and the common modes in over RAMP. The bias brings every
# tail within 1% 10 to 16 ns after power-up, so block measurements begin at SETTLE.
RAMP = 1e-9
IREF = 50e-6
SETTLE = 16e-9
CLOCK_SWING = 0.3
DATA_SWING = 0.4

# pulse record, long enough for the skin-effect tail to fall below TAIL_LIMIT
PULSE_LEAD = 4
PULSE_SPAN = 64
TAIL_LIMIT = 0.1e-3
TAIL_FIT = 16
TAIL_EXTEND = 400

# lane deck timing
# The bits start soon after the ramp and run through the bias start-up. The lane compares the
# first two whole words whose bits were all sent SETTLE_MARGIN after vbn settled in the corner's
# front-end deck, which reads vbn on fewer tails than the lane. div_rst is released so that the
# third word after the release is the first of them. The first word holds bits shifted in before
# the dividers ran, and the oldest bits of the second passed the demux while its dividers were
# starting (4 errors at tt). The k-th word's oldest bit was sent k - 1 word periods less
# WORD_LEAD after the release or later, and the k-th word is read at most RESET_TO_WORD plus
# k - 1 word periods after it. Over the corners the first word comes 3.0 to 4.14 ns after the
# release, one shift later at ss_hot with an early release, and WORD_LEAD, the latency less
# that time, is 4.0 to 4.5 ns. The sampler clock reaches its full swing 2.5 to 3.8 ns after
# power-up in the front-end deck, up to 0.7 ns later in the whole lane, and the release comes
# CLOCK_MARGIN after it does in the front-end deck.
FIRST_BIT = 16 * PERIOD + UI / 2
CLOCK_MARGIN = 1.5e-9
SETTLE_MARGIN = 1e-9
WORD_LEAD = 4.5e-9
RESET_TO_WORD = 4.2e-9
ALIGN_MARGIN = 0.1e-9
READ_MARGIN = 0.25e-9
WORD_BITS = 64
WORD_PERIOD = 32 * PERIOD
MIN_LATENCY_BITS = WORD_BITS

# word mapping of the design
WORD_MAPPING = {"line_order": (0, 1, 2, 3), "oldest_first": True, "odd_first": True, "interleaved": True}


log = bench.log
fail = bench.fail
run_deck = bench.run_deck
read_table = bench.read_table


# Simulation plumbing

class Corner(bench.Corner):
    def __init__(self):
        super().__init__()
        self.vtt = None

    def preamble(self, title):
        return [
            f"* {title}",
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {ROOT / 'ip' / 'lane.sp'}",
            f".include {ROOT / 'channel' / 'line_card.sp'}",
            f".include {ROOT / 'channel' / 'driver.sp'}",
            "",
            "* Loosen the current and voltage tolerances to 100 pA and 10 uV, far below the lane's mA and",
            "* mV signals. KLU runs these uic transients about 1.7 times faster than Sparse 1.3, and no deck",
            "* here asks it for an HBT operating point. A 1 Tohm shunt on every node keeps the matrix regular",
            "* where the deserialiser's dynamic nodes float, which halves the lane's run time.",
            ".option klu rshunt=1e12 abstol=1e-10 vntol=1e-5",
            "",
        ]


def crossings(t, v, direction):
    """Times where v crosses zero upwards (+1) or downwards (-1), linearly interpolated."""
    if direction > 0:
        index = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        index = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    return t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def settle_time(t, v, start, stop, tolerance=0.01):
    """Last time before start at which v lies outside tolerance of its median over start to stop.

    Returns (settle time, largest deviation over start to stop as a fraction).
    """
    window = (t >= start) & (t <= stop)
    if not np.any(window) or not np.any(t < start):
        fail("the settling window holds no samples")
    final = float(np.median(v[window]))
    outside = np.flatnonzero((np.abs(v - final) > tolerance * abs(final)) & (t < start))
    settled = float(t[outside[-1]]) if outside.size else float(t[0])
    return settled, float(np.max(np.abs(v[window] - final)) / abs(final))


def full_swing(t, clock, moment):
    """True if the clock swung CLOCK_SWING and crossed upward seven times over the nanosecond before moment."""
    window = (t > moment - 1e-9) & (t < moment)
    return bool(np.ptp(clock[window]) >= CLOCK_SWING and crossings(t[window], clock[window], +1).size >= 7)


def clock_ready(t, clock, step=0.1e-9):
    """First moment on a step grid from which the clock runs at full swing to the end of the record."""
    moments = np.arange(1e-9, t[-1], step)
    ready = [full_swing(t, clock, moment) for moment in moments]
    if not ready[-1]:
        fail("the sampler clock never ran at full swing")
    last_short = len(ready) - 1 - ready[::-1].index(False) if False in ready else -1
    return float(moments[last_short + 1])


# Stimuli

def ramp(value):
    """A level that rises from zero with the supplies."""
    return f"pwl(0 0 {RAMP:.3e} {value:.6g})"


def interp_code_levels(code, vdd):
    """Weight and sign levels of one interpolator code."""
    if not 0 <= code < 64:
        raise ValueError(f"interpolator code {code} is outside 0 to 63")
    quadrant, weight = divmod(code, 16)
    to_q = weight if quadrant % 2 == 0 else 16 - weight
    sign_i, sign_q = {0: (1, 1), 1: (0, 1), 2: (0, 0), 3: (1, 0)}[quadrant]
    levels = {f"pi_weight{i}": vdd if i < to_q else 0.0 for i in range(16)}
    levels["pi_sign0"] = vdd * sign_i
    levels["pi_sign1"] = vdd * sign_q
    return levels


def code_levels(prefix, value, bits, vdd, sign=None):
    """Magnitude bits, LSB first, and an optional sign bit (high for negative)."""
    levels = {f"{prefix}{i}": vdd * ((abs(value) >> i) & 1) for i in range(bits)}
    if sign is not None:
        levels[sign] = vdd if value < 0 else 0.0
    return levels


def supply_lines(corner):
    return [
        "* supplies and reference, ramped from zero",
        f"vvcc vcc 0 {ramp(corner.vcc)}",
        f"vvdd vdd 0 {ramp(corner.vdd)}",
        f"iiref vdd iref {ramp(IREF)}",
    ]


def clock_pair(name, high, low, delay, period, positive, negative):
    """Complementary clock sources about a ramped common mode, through 50 ohm.

    Each side is a fundamental and a third harmonic of a sixth of its amplitude, which
    flattens the top and gives 13 V/ns at the crossing for 300 mV of swing. ngspice cuts its
    time step at every corner of a PULSE or PWL source, and trapezoid clocks set a third of
    the whole lane's time steps. The rising crossing of the positive side lies at
    delay + EDGE/2, where the trapezoid's did.
    """
    middle, half = (high + low) / 2, (high - low) / 2
    amplitude = half / (np.sqrt(3) / 2)
    frequency = 1 / period
    phase = -360 * frequency * (delay + EDGE / 2)
    lines = [f"v{name}cm {name}cm 0 {ramp(middle)}"]
    for side, sign, node in (("p", 1, positive), ("n", -1, negative)):
        lines += [
            f"v{name}{side}1 src_{name}{side} mid_{name}{side} "
            f"sin(0 {sign * amplitude:.6f} {frequency:.6e} 0 0 {phase:.4f})",
            f"v{name}{side}3 mid_{name}{side} {name}cm "
            f"sin(0 {sign * amplitude / 6:.6f} {3 * frequency:.6e} 0 0 {3 * phase:.4f})",
            f"r{name}{side} src_{name}{side} {node} 50",
        ]
    return lines


def clock_sources(corner, period=PERIOD):
    """Quadrature clocks at collector level through 50 ohm, running from the start, CKQ a quarter period late."""
    lines = ["* quadrature clocks"]
    lines += clock_pair("cki", corner.vcc, corner.vcc - CLOCK_SWING, 0.0, period, "ckip", "ckin")
    lines += clock_pair("ckq", corner.vcc, corner.vcc - CLOCK_SWING, period / 4, period, "ckqp", "ckqn")
    return lines


def pwl_levels(levels, first_bit_time, ui, idle=0.0):
    """PWL points of a symbol sequence whose 50% crossings lie on the UI grid, idle level before it."""
    points = [(0.0, idle)]
    previous = idle
    for k, level in enumerate(levels):
        edge = first_bit_time + k * ui
        if level != previous:
            points.append((edge - EDGE / 2, previous))
            points.append((edge + EDGE / 2, level))
        previous = level
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def driver_lines(corner, levels, first_bit_time, ui):
    """The bench driver at DC about vtt, idle at 0 V differential, +-0.4 V open circuit each side."""
    text_p = pwl_levels(levels, first_bit_time, ui)
    text_n = pwl_levels([-level for level in levels], first_bit_time, ui)
    return [
        "* far-end driver and channel",
        f"vdrvcm drvcm 0 {ramp(corner.vtt)}",
        f"vdatap src_p drvcm pwl({text_p})",
        f"vdatan src_n drvcm pwl({text_n})",
        "xdriver src_p src_n txp txn driver",
        "xchannel txp txn padp padn 0 line_card",
    ]


def bit_levels(bits):
    return [DATA_SWING if bit else -DATA_SWING for bit in bits]


def control_sources(levels):
    lines = ["* control lines"]
    for name, value in sorted(levels.items()):
        text = value if isinstance(value, str) else ramp(value) if value else "0"
        lines.append(f"v_{name} {name} 0 {text}")
    return lines


def stepped_code_levels(corner, begin, dwell, edge=40e-12):
    """Interpolator control lines that step through codes 0 to 63, one code every dwell from begin."""
    codes = [interp_code_levels(code, corner.vdd) for code in range(64)]
    levels = {}
    for name in codes[0]:
        points = [(0.0, 0.0), (RAMP, codes[0][name])]
        for code in range(1, 64):
            if codes[code][name] != codes[code - 1][name]:
                moment = begin + code * dwell
                points += [(moment, codes[code - 1][name]), (moment + edge, codes[code][name])]
        levels[name] = "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"
    return levels


def sampler_line(name, clock, output, code_nets, sign, trim_nets, mon):
    return (f"x{name} dp dn {clock} {output} {output}b {' '.join(code_nets)} {sign} {' '.join(trim_nets)}"
            f" vbn vcc vdd 0 sampler mon={mon}")


def stream_lines(name, clock, select, output, plus, minus, code_nets, trim_nets):
    """One stream's DFE core, its two DACs and its select override, held off."""
    sums = f"sum_{plus} sum_{plus}b sum_{minus} sum_{minus}b"
    codes, trims = " ".join(code_nets), " ".join(trim_nets)
    return [
        f"x{name} dp dn {clock} {select} {select}b {output} {output}b {plus} {plus}b {minus} {minus}b {sums}"
        f" force_{name}_a force_{name}_b vbn vcc 0 dfe_core",
        f"xdac_{name}_plus sum_{plus} sum_{plus}b {codes} 0 {trims} vbn vdd 0 sampler_dac mon=0",
        f"xdac_{name}_minus sum_{minus} sum_{minus}b {codes} vdd {trims} vbn vdd 0 sampler_dac mon=0",
        f"xsel_{name} 0 0 force_{name}_a force_{name}_b vbn vcc vdd 0 sel_force",
    ]


def front_end(corner, levels):
    """Termination, bias, CTLE, interpolated clock, divider, both streams' DFE cores and the monitor."""
    zeros = ["0"] * 6
    tap = ["0"] * 7
    lines = supply_lines(corner) + clock_sources(corner) + control_sources(levels)
    lines += [
        "* front end",
        "xterm padp padn vtt vcc 0 rx_term",
        "xbias iref pd vbn vcc vdd 0 bias",
        "xctle padp padn dp dn cal_short vbn vcc vdd 0 ctle",
        "xinterp ckip ckin ckqp ckqn pick pickb " + " ".join(f"pi_weight{i}" for i in range(16))
        + " pi_sign0 pi_sign1 rate vbn vcc vdd 0 interp",
        "xclkbuf pick pickb cka ckab ckb ckbb ckc ckcb vbn vcc 0 clkbuf",
        "xdiv ckc ckcb d4i d4ib d4q d4qb d4if d4ifb d4qf d4qfb 0 vbn vcc vdd 0 div2",
    ]
    lines += stream_lines("even", "cka ckab", "yo", "ye", "ep", "em", tap, zeros)
    lines += stream_lines("odd", "ckbb ckb", "ye", "yo", "op", "om", tap, zeros)
    lines += [
        sampler_line("smon", "cka ckab", "mon", tap, "0", zeros, 1),
        "* mux outputs to the demux and the other stream's select",
        "cw_ye ye 0 20f",
        "cw_yeb yeb 0 20f",
        "cw_yo yo 0 20f",
        "cw_yob yob 0 20f",
    ]
    return lines


def transient(stop, saved, files, max_step=MAX_STEP):
    """Control block of a uic transient that writes the named vectors."""
    lines = [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"save {' '.join(saved)}",
        f"tran {STEP:.3e} {stop:.6e} 0 {max_step:.3e} uic",
    ]
    for name, vectors in files.items():
        lines.append(f"wrdata {name} {' '.join(vectors)}")
    return lines + ["quit 0", ".endc", ".end"]


# Block characterisation at the corner

def termination_level(corner):
    """vtt of the termination at the corner, where the driver's common mode goes."""
    lines = corner.preamble("termination level")
    lines += [f"vvcc vcc 0 {corner.vcc}", "xterm padp padn vtt vcc 0 rx_term",
              ".control", "set num_threads=1", "op", "print v(vtt)", "quit 0", ".endc", ".end"]
    text = run_deck(corner, "termination", lines)
    for line in text.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[0].lower() == "v(vtt)" and parts[1] == "=":
            return float(parts[2])
    fail("the termination deck printed no vtt")


def tail_fit(times, values, ui):
    """Fit an exponential to the last TAIL_FIT cursors of a pulse and return a function of time."""
    positive = values > 0
    if np.all(positive) or np.all(~positive):
        sign = 1.0 if np.all(positive) else -1.0
        slope, intercept = np.polyfit(times, np.log(sign * values), 1)
        if slope < 0:
            return lambda t: sign * np.exp(intercept + slope * t)
    mean = float(np.mean(values))
    fail(f"the pulse tail does not decay smoothly at the end of its record (mean {mean * 1e3:.3f} mV)")


def front_end_stage(corner):
    """One deck: the bias start-up, a positive and a negative one-UI pulse, and the clock instant of every code."""
    begin = SETTLE
    dwell = 2 * PERIOD
    code_stop = begin + 64 * dwell + PERIOD
    first_pulse = begin + 2 * PERIOD + UI / 2
    second_pulse = first_pulse + PULSE_SPAN * UI
    pulse_stop = second_pulse + (PULSE_SPAN - PULSE_LEAD) * UI
    stop = max(code_stop, pulse_stop)

    # the two pulses about the idle level
    count = int(round((second_pulse - first_pulse) / UI)) + 1
    levels = [0.0] * (count + 1)
    levels[0], levels[count - 1] = DATA_SWING, -DATA_SWING

    controls = stepped_code_levels(corner, begin, dwell)
    controls.update({"rate": 0.0, "cal_short": 0.0, "pd": 0.0})
    lines = corner.preamble("front end: bias start-up, pulse responses and clock instants")
    lines += front_end(corner, controls)
    lines += driver_lines(corner, levels, first_pulse, UI)
    saved = ["v(dp)", "v(dn)", "v(cka)", "v(ckab)", "v(ckb)", "v(ckbb)", "v(vbn)", "v(padp)", "v(padn)"]
    lines += transient(stop, saved, {"front_end.txt": ["v(dp)-v(dn)", "v(cka)-v(ckab)", "v(ckb)-v(ckbb)",
                                                       "v(vbn)", "v(padp)-v(padn)", "v(dp)+v(dn)"]})
    run_deck(corner, "front_end", lines, minutes=40)
    t, data = read_table(corner.folder / "front_end.txt", ["v", "even", "odd", "vbn", "pads", "sum"])

    figures = {"front_end_clock_ready_ns": 1e9 * clock_ready(t, data["even"])}
    settled, ripple = settle_time(t, data["vbn"], begin, stop)
    figures["front_end_bias_settle_ns"] = 1e9 * settled
    figures["front_end_vbn_ripple_pct"] = 100 * ripple
    if settled >= begin:
        fail(f"vbn was not within 1% when the measurements began at {begin * 1e9:.2f} ns")

    # pulse response as half the difference of the two pulses
    grid = np.arange(-PULSE_LEAD * UI, (PULSE_SPAN - PULSE_LEAD) * UI, STEP)
    plus = np.interp(first_pulse + grid, t, data["v"])
    minus = np.interp(second_pulse + grid, t, data["v"])
    before = (t > first_pulse - 6 * UI) & (t < first_pulse - UI)
    baseline = float(np.median(data["v"][before]))
    p = (plus - minus) / 2

    # fit the tail beyond the record and remove the first pulse's tail from the second window
    peak_time = grid[int(np.argmax(p))]
    record_end = grid[-1]
    cursor_times = peak_time + UI * np.arange(1, int((record_end - peak_time) / UI) + 1)
    cursor_values = np.interp(cursor_times, grid, p)
    fit_times, fit_values = cursor_times[-TAIL_FIT:], cursor_values[-TAIL_FIT:]
    last_cursor = abs(float(cursor_values[-1]))
    tail = None
    if last_cursor > TAIL_LIMIT:
        tail = tail_fit(fit_times, fit_values, UI)
        p = p + tail(grid + PULSE_SPAN * UI) / 2
        extension = np.arange(record_end + STEP, record_end + TAIL_EXTEND * UI, STEP)
        grid = np.concatenate([grid, extension])
        p = np.concatenate([p, tail(extension)])
        beyond = cursor_times[-1] + UI * np.arange(1, TAIL_EXTEND + 1)
        figures["pulse_tail_beyond_mv"] = 1e3 * float(np.sum(tail(beyond)))
    else:
        figures["pulse_tail_beyond_mv"] = 0.0
    figures["pulse_last_cursor_mv"] = 1e3 * last_cursor
    figures["pulse_record_ui"] = float((record_end - peak_time) / UI)

    asymmetry = (plus - baseline) + (minus - baseline)
    figures["pulse_peak_mv"] = 1e3 * float(p.max())
    figures["pulse_asymmetry_pct"] = 100 * float(np.max(np.abs(asymmetry))) / float(p.max())
    common = data["sum"] / 2
    figures["ctle_cm_v"] = float(np.median(common[before]))

    # clock instants of every code
    rising = crossings(t, data["even"], +1)
    falling = crossings(t, data["odd"], -1)
    even, odd = np.empty(64), np.empty(64)
    # Each code is read at its last crossing before the next code starts, 145 to 270 ps after its step.
    for code in range(64):
        window_start = begin + code * dwell + PERIOD
        window_stop = begin + (code + 1) * dwell + 20e-12
        inside_even = rising[(rising >= window_start) & (rising < window_stop)]
        inside_odd = falling[(falling >= window_start) & (falling < window_stop)]
        if not inside_even.size or not inside_odd.size:
            fail(f"the sampler clock stops at interpolator code {code}")
        if np.any(np.diff(inside_even) < PERIOD / 2) or np.any(np.diff(inside_odd) < PERIOD / 2):
            fail(f"the sampler clock glitches at interpolator code {code}")
        even[code] = inside_even[-1] % PERIOD
        odd[code] = inside_odd[-1] % PERIOD
    return figures, grid, p, even, odd, first_pulse


def unwrap_codes(instants):
    """Turn per-code instants modulo one period into a rising sequence starting at code 0."""
    steps = np.diff(instants)
    steps = (steps + PERIOD / 2) % PERIOD - PERIOD / 2
    return instants[0] + np.concatenate([[0.0], np.cumsum(steps)])


def sampler_stage(corner):
    """The plus sampler of one DFE core: decision instant against its clock, and its threshold at tap codes 0 and 64.

    The data toggles at a vernier of offsets from the clock edge, then ramps slowly
    through the threshold at code 0 and again at code 64, one clock per step.
    """
    begin = SETTLE
    vernier = list(range(-45, 21))
    high, low = corner.vcc - 0.9, corner.vcc - 0.9 - CLOCK_SWING
    delay = PERIOD / 4

    # vernier of data edges, +-150 mV
    edge_of = {k: begin + delay + EDGE / 2 + (k + 2) * PERIOD for k in range(len(vernier))}
    toggles = [edge_of[k] + offset * 1e-12 for k, offset in enumerate(vernier)]
    points = [(0.0, -0.15)]
    level = -0.15
    for moment in toggles:
        points += [(moment - EDGE / 2, level), (moment + EDGE / 2, -level)]
        level = -level

    # two slow ramps through the threshold
    ramp_cycles = 80
    ramps = {0: (-0.040, 0.040), 64: (0.080, 0.200)}
    ramp_start = {}
    moment = toggles[-1] + 4 * PERIOD
    for code, (low_v, high_v) in ramps.items():
        ramp_start[code] = moment
        points += [(moment, level), (moment + PERIOD, low_v), (moment + 2 * PERIOD, low_v),
                   (moment + (2 + ramp_cycles) * PERIOD, high_v)]
        level = high_v
        moment += (6 + ramp_cycles) * PERIOD
    stop = moment
    switch = ramp_start[64] - 3.5 * PERIOD
    text = " ".join(f"{t:.6e} {v / 2:.5f}" for t, v in points)

    cm = corner.vcc - 0.2
    tap = code_levels("th", 0, 7, corner.vdd)
    tap["th6"] = f"pwl(0 0 {switch:.6e} 0 {switch + 40e-12:.6e} {corner.vdd})"
    lines = corner.preamble("sampler decision instant and threshold")
    lines += supply_lines(corner) + control_sources({**tap, "pd": 0.0})
    lines += ["* sampler clock at follower level"]
    lines += clock_pair("ck", high, low, delay, PERIOD, "ckp", "ckn")
    lines += [
        "* data at collector level through 50 ohm, each side half the differential level",
        f"vdcm dcm 0 {ramp(cm)}",
        f"vdp srcp dcm pwl({text})",
        "edn srcn dcm srcp dcm -1",
        "rdp srcp dp 50",
        "rdn srcn dn 50",
        "xbias iref pd vbn vcc vdd 0 bias",
        "* the plus sampler of one DFE core, its mux select held at mux output levels so that it passes q",
        f"vselp sel 0 {ramp(corner.vcc)}",
        f"vseln selb 0 {ramp(corner.vcc - CLOCK_SWING)}",
    ]
    lines += stream_lines("core", "ckp ckn", "sel", "y", "q", "qm", [f"th{i}" for i in range(7)], ["0"] * 6)
    lines += [
        "cw_y y 0 20f",
        "cw_yb yb 0 20f",
    ]
    lines += transient(stop, ["v(dp)", "v(dn)", "v(ckp)", "v(ckn)", "v(q)", "v(qb)", "v(vbn)"],
                       {"sampler.txt": ["v(dp)-v(dn)", "v(ckp)-v(ckn)", "v(q)-v(qb)", "v(vbn)"]},
                       max_step=MAX_STEP)
    run_deck(corner, "sampler", lines)
    t, data = read_table(corner.folder / "sampler.txt", ["data", "clock", "q", "vbn"])
    if settle_time(t, data["vbn"], begin, stop)[0] >= begin:
        fail("vbn was not within 1% when the sampler measurements began")

    # decision instant from the vernier
    clock_edges = crossings(t, data["clock"], +1)
    data_edges = np.sort(np.concatenate([crossings(t, data["data"], +1), crossings(t, data["data"], -1)]))
    captured = []
    for k, moment in enumerate(toggles):
        edge = clock_edges[np.argmin(np.abs(clock_edges - edge_of[k]))]
        data_edge = data_edges[np.argmin(np.abs(data_edges - moment))]
        new_value = 1 if k % 2 == 0 else 0
        decision = int(np.interp(edge + 0.6 * PERIOD, t, data["q"]) > 0)
        captured.append((data_edge - edge, decision == new_value))
    early = [lead for lead, new in captured if new]
    late = [lead for lead, new in captured if not new]
    if not early or not late:
        fail("the aperture vernier did not find the decision instant")
    if max(early) > min(late):
        log(f"aperture vernier is not clean: new data captured up to {max(early) * 1e12:.1f} ps, "
            f"old data from {min(late) * 1e12:.1f} ps")
    aperture = 0.5 * (max(early) + min(late))

    # threshold midway between the first one and the last zero on each ramp
    # Near the threshold the decision also leans on the one before, so the turn is a band, not a step.
    thresholds, bands = {}, {}
    for code, start in ramp_start.items():
        edges = clock_edges[(clock_edges > start + 6 * PERIOD) & (clock_edges < start + (2 + ramp_cycles) * PERIOD)]
        inputs = np.interp(edges + aperture, t, data["data"])
        decisions = np.interp(edges + 0.6 * PERIOD, t, data["q"]) > 0
        if decisions[0] or not decisions[-1]:
            fail(f"the sampler's decisions do not cross from 0 to 1 on the ramp at tap code {code}")
        first_one = inputs[np.argmax(decisions)]
        last_zero = inputs[len(decisions) - 1 - np.argmax(~decisions[::-1])]
        thresholds[code] = 0.5 * (first_one + last_zero)
        bands[code] = abs(last_zero - first_one)
    step = (thresholds[64] - thresholds[0]) / 64
    if not step > 0:
        fail(f"the tap DAC step is not positive ({step:.4g} V)")
    return aperture, thresholds[0], step, max(bands.values())


# Model

def model_stage(corner):
    corner.vtt = termination_level(corner)
    figures, t16, p16, even, odd, first_pulse = front_end_stage(corner)
    aperture, threshold0, tap_step, band = sampler_stage(corner)

    # 8 Gb/s pulse from two 16 Gb/s pulses one UI apart, by linearity
    t8 = t16
    p8 = p16 + np.interp(t16 - UI, t16, p16, left=0.0)

    # code to instant on the pulse's time axis
    # The pulse's time axis starts at its driver edge, which lies on the lane deck's bit grid modulo a clock period.
    if abs((first_pulse - FIRST_BIT + PERIOD / 2) % PERIOD - PERIOD / 2) > 1e-15:
        fail("the pulse deck's bit grid is not the lane deck's")
    instants = unwrap_codes(even) + aperture - first_pulse
    peak = t16[int(np.argmax(p16))]
    instants += PERIOD * np.ceil((peak - PERIOD - instants[0]) / PERIOD)
    code, _, criterion, table, t_sample = model.train(p16, t16, instants, UI, seed=SEED)
    r = model.conditional_cursors(p16, t16, t_sample, UI, seed=SEED)
    tap_code = int(np.clip(round(r[1] / tap_step), 0, 127))
    h = tap_code * tap_step

    # sampler noise at the trained tap, added to the input noise
    try:
        noise = sampler_noise.parse(run_deck(corner, "sampler_noise", sampler_noise.deck(corner, tap_code=tap_code)))
    except ValueError as error:
        fail(f"sampler noise: {error}")
    sigma_v = float(np.hypot(INPUT_NOISE, noise.noise_rms))
    opening_16g = model.opening_ui(p16, t16, model.phase_grid(t_sample, UI), UI, h, sigma_v=sigma_v)

    # 8 Gb/s: best phase by E over a fine grid, as the 4 GHz search would find it
    ui8 = 2 * UI
    peak8 = t8[int(np.argmax(p8))]
    grid8 = peak8 + np.arange(-ui8, ui8 / 2, 1e-12)
    scores = [model.eye_criterion(model.cursors(p8, t8, s, ui8)) for s in grid8]
    t8_sample = grid8[int(np.argmax(scores))]
    r8 = model.conditional_cursors(p8, t8, t8_sample, ui8, seed=SEED)
    h8 = int(np.clip(round(r8[1] / tap_step), 0, 127)) * tap_step
    opening_8g = model.opening_ui(p8, t8, model.phase_grid(t8_sample, ui8), ui8, h8, sigma_v=sigma_v)

    # keep what the plots need beside the run's own logs
    np.savez(corner.folder / "model.npz", t16=t16, p16=p16, t8=t8, p8=p8, instants=instants, table=table,
             t_sample=t_sample, h=h, t8_sample=t8_sample, h8=h8, ui=UI)

    figures.update({
        "vtt_v": corner.vtt,
        "pulse_peak_ps": 1e12 * peak,
        "aperture_ps": 1e12 * aperture,
        "sampler_offset_mv": 1e3 * threshold0,
        "tap_step_mv": 1e3 * tap_step,
        "threshold_band_mv": 1e3 * band,
        "trained_code": code,
        "trained_tap_code": tap_code,
        "trained_e_mv": 1e3 * criterion,
        "trained_phase_ui": (t_sample - peak) / UI,
        "duty_error_ps": 1e12 * float(np.mean((odd - even) % PERIOD) - UI),
        "sampler_gain": noise.gain,
        "sampler_noise_mv": 1e3 * noise.noise_rms,
        "eye_noise_mv": 1e3 * sigma_v,
        "opening_16g_ui": opening_16g,
        "opening_8g_ui": opening_8g,
        "e_8g_mv": 1e3 * float(max(scores)),
        "eye_cursors": int(model.cursor_indices(t16, t_sample, UI).size - 1),
    })
    return figures, {"p": p16, "t": t16, "code": code, "tap_code": tap_code, "h": h,
                     "t_sample": t_sample, "aperture": aperture, "table": table, "instants": instants,
                     "peak": peak, "tap_step": tap_step, "offset": -threshold0,
                     "settle": 1e-9 * figures["front_end_bias_settle_ns"],
                     "clock_ready": 1e-9 * figures["front_end_clock_ready_ns"], "noise": sigma_v}


# Codes from the logic

def logic_stage(corner, trained):
    """Train this corner's lane model with rx_logic on Icarus and take its codes for the lane deck.

    The training is kept in the run's deck store under a hash of everything it reads, so a
    planted fault that leaves the logic and the model alone does not train again.
    """
    from tacklane import logic_train

    monitor_step = MONITOR_TAP_RATIO * trained["tap_step"]
    digest = hashlib.sha256((corner.folder / "model.npz").read_bytes())
    digest.update(repr((trained["tap_step"], trained["offset"], monitor_step, trained["noise"], LOGIC_SEED)).encode())
    sources = sorted((ROOT / "rtl").glob("*.sv")) + sorted((ROOT / "tests" / "logic").glob("*.*"))
    sources += [ROOT / "tacklane" / name for name in ("lane_model.py", "logic_train.py", "model.py", "measure.py", "prbs.py")]
    for path in sources:
        digest.update(path.name.encode() + path.read_bytes())
    store = bench.deck_store(corner.folder)
    kept = store / f"logic-{digest.hexdigest()[:24]}.json" if store else None
    if kept and kept.is_file():
        result = json.loads(kept.read_text())
        log(f"logic training taken from the deck store ({kept.name}), where the same training ran")
    else:
        try:
            result = logic_train.train_with_logic(corner.folder / "model.npz", corner.folder / "logic",
                                                  trained["tap_step"], offset=trained["offset"], seed=LOGIC_SEED,
                                                  monitor_step=monitor_step, noise=trained["noise"])
        except logic_train.TrainingError as error:
            fail(f"rx_logic did not train the lane: {error}")
        log(f"rx_logic trained the lane model in {result['cpu_s']:.0f} CPU-s")
        if kept:
            store.mkdir(exist_ok=True)
            kept.write_text(json.dumps(result, default=plain_number))

    code, tap_code, trims = int(result["lane_code"]), int(result["tap_code"]), [int(v) for v in result["trims"]]
    if any(abs(trim) > 31 for trim in trims):
        fail(f"a trim of the logic lies beyond the 5-bit magnitude: {trims}")
    instant = trained["instants"][code]
    chosen = {**trained, "code": code, "tap_code": tap_code, "h": tap_code * trained["tap_step"], "trims": trims,
              "t_sample": instant + UI * round((trained["peak"] - instant) / UI)}
    figures = {"logic_code": code, "logic_tap_code": tap_code, "logic_e_mv": 1e3 * result["eye"],
               "logic_code_from_python": (code - trained["code"] + 16) % 32 - 16}
    figures.update({f"logic_trim_{k}": trim for k, trim in enumerate(trims)})
    return figures, chosen


def plain_number(value):
    if isinstance(value, np.integer):
        return int(value)
    if isinstance(value, np.floating):
        return float(value)
    raise TypeError(f"{type(value).__name__} cannot be stored")


# Transistor lane

FAST_NETS = ["padp", "padn", "xlane.dp", "xlane.dn", "xlane.cka", "xlane.ckab", "xlane.ckb", "xlane.ckbb",
             "xlane.vbn", "xlane.d4qf", "xlane.d4qfb", "xlane.d4if", "xlane.d4ifb",
             "xlane.xdemux_even.d2p", "xlane.xdemux_even.d2n", "xlane.xdemux_odd.d2p", "xlane.xdemux_odd.d2n"]
FAST_NAMES = ["padp", "padn", "dp", "dn", "cka", "ckab", "ckb", "ckbb", "vbn", "d4qf", "d4qfb", "d4if", "d4ifb",
              "even_d2p", "even_d2n", "odd_d2p", "odd_d2n"]
OUTPUTS = [f"rx_data{i}" for i in range(64)] + [f"rx_mon{i}" for i in range(8)] + ["rx_clk"]


def lane_instance():
    """The lane subcircuit with every port on a bench net of the same name, in lower case."""
    text = (ROOT / "ip" / "lane.sp").read_text()
    header = []
    for line in text[text.index(".subckt lane"):].splitlines():
        if header and not line.startswith("+"):
            break
        header.append(line.lstrip("+"))
    ports = " ".join(header).split()[2:]
    nets = ["0" if port == "VSS" else port.lower() for port in ports]
    lines, line = [], "xlane"
    for net in nets:
        if len(line) + len(net) > 100:
            lines.append(line)
            line = "+"
        line += " " + net
    lines.append(line + " lane")
    return lines


def lane_levels(corner, code, tap_code, trims):
    levels = interp_code_levels(code, corner.vdd)
    for stream in ("even", "odd"):
        levels.update(code_levels(f"tap_{stream}", tap_code, 7, corner.vdd))

    # A positive trim of the logic adds to the input and lowers the threshold, as the sign pin does when high.
    for sampler, trim in enumerate(trims):
        levels.update(code_levels(f"ofs{sampler}_", -trim, 5, corner.vdd, sign=f"ofs{sampler}_5"))
    levels.update(code_levels("mon_th", 0, 7, corner.vdd, sign="mon_th7"))
    levels.update({"sel_force0": 0.0, "sel_force1": 0.0, "sel_value0": 0.0, "sel_value1": 0.0,
                   "cal_short": 0.0, "pd": 0.0, "rate": 0.0})
    return levels


def lane_timeline(settle, clock_ready):
    """First bit to compare from, div_rst release and stop time of the lane.

    settle is the time at which vbn settled and clock_ready the time at which the sampler
    clock ran at full swing, both in the corner's front-end deck.
    """
    compare_from = settle + SETTLE_MARGIN
    release = compare_from + WORD_LEAD - 2 * WORD_PERIOD + ALIGN_MARGIN
    release = max(release, clock_ready + CLOCK_MARGIN)
    release = PERIOD * np.ceil((release - PERIOD / 4) / PERIOD) + PERIOD / 4
    stop = release + RESET_TO_WORD + 3 * WORD_PERIOD + READ_MARGIN
    return compare_from, release, stop


def lane_deck(corner, bits, code, tap_code, trims, release):
    stop = FIRST_BIT + len(bits) * UI
    lines = corner.preamble("transistor lane, PRBS7 at 16 Gb/s")
    lines += supply_lines(corner) + clock_sources(corner)
    lines += driver_lines(corner, bit_levels(bits), FIRST_BIT, UI)
    lines += control_sources(lane_levels(corner, code, tap_code, trims))
    edge = 25e-12
    lines += [
        "* divider reset, held from power-up and released while ck is low",
        f"v_div_rst div_rst 0 pwl(0 0 {RAMP:.3e} {corner.vdd} {release - edge:.6e} {corner.vdd} "
        f"{release + edge:.6e} 0)",
        "* free-running reference clock",
        f"v_refclk refclk 0 pulse(0 {corner.vdd} 1n 100p 100p 3.9n 8n)",
        "* the lane",
    ]
    lines += lane_instance()
    fast = [f"v({net})" for net in FAST_NETS]
    lines += transient(stop, fast + [f"v({net})" for net in OUTPUTS] + ["vvcc#branch", "vvdd#branch"],
                       {"lane_fast.txt": fast + ["vvcc#branch", "vvdd#branch"],
                        "lane_out.txt": [f"v({net})" for net in OUTPUTS]}, max_step=MAX_STEP)
    return lines, stop


def capture_margins(t, clock, data):
    """Least time from a data crossing to the next capture edge, and from a capture edge to the next crossing."""
    edges = np.sort(np.concatenate([crossings(t, clock, +1), crossings(t, clock, -1)]))
    changes = np.sort(np.concatenate([crossings(t, data, +1), crossings(t, data, -1)]))
    early, late = [], []
    for edge in edges:
        before = changes[changes <= edge]
        after = changes[changes > edge]
        if before.size and after.size:
            early.append(edge - before[-1])
            late.append(after[0] - edge)
    if not early:
        fail("no demux capture edge lies between two data crossings")
    return min(early), min(late)


def lane_stage(corner, trained):
    compare_from, release, stop = lane_timeline(trained["settle"], trained["clock_ready"])
    bits = prbs.prbs7(int(np.ceil((stop - FIRST_BIT) / UI)), seed=SEED)
    code, tap_code, h, trims = trained["code"], trained["tap_code"], trained["h"], trained["trims"]
    lines, stop = lane_deck(corner, bits, code, tap_code, trims, release)
    log(f"lane deck: {len(bits)} bits, code {code}, tap code {tap_code}, trims {trims}, div_rst released at "
        f"{release * 1e9:.2f} ns, bits compared from {compare_from * 1e9:.2f} ns, {stop * 1e9:.1f} ns")
    run_deck(corner, "lane", lines, minutes=75)
    t, fast = read_table(corner.folder / "lane_fast.txt", FAST_NAMES + ["icc", "idd"])
    t_out, out = read_table(corner.folder / "lane_out.txt", OUTPUTS)
    figures = {"bits_simulated": len(bits)}

    # capture words at the middle of each word clock period
    threshold = corner.vdd / 2
    word_edges = crossings(t_out, out["rx_clk"] - threshold, -1)
    word_edges = word_edges[word_edges > release]
    if not full_swing(t, fast["cka"] - fast["ckab"], release):
        fail("the sampler clock did not run at full swing for the nanosecond before div_rst was released")
    if not word_edges.size:
        fail("rx_clk never ran after the divider reset")
    words = [[int(np.interp(edge, t_out, out[f"rx_data{n}"]) > threshold) for n in range(64)]
             for edge in word_edges]

    # align at every PRBS7 offset, using words whose bits were all sent after vbn settled
    positions = measure.word_bit_positions(**WORD_MAPPING)
    first_allowed = int(np.ceil((compare_from - FIRST_BIT) / UI))
    earliest = FIRST_BIT + (first_allowed + MIN_LATENCY_BITS) * UI
    usable = [w for w, edge in enumerate(word_edges) if edge >= earliest]
    if len(usable) < 2:
        fail(f"only {len(usable)} whole words of settled bits were captured")
    for w in usable[1:]:
        if abs(word_edges[w] - word_edges[w - 1] - WORD_PERIOD) > PERIOD:
            fail(f"word clock period before word {w} is {(word_edges[w] - word_edges[w - 1]) * 1e9:.3f} ns")
    # Bit k of the run is bit k + 127 of a PRBS7 stream that starts one period earlier, so
    # every offset can be tried even where it would reach back before the first bit.
    extended = prbs.prbs7(len(bits) + prbs.PERIOD, seed=SEED)
    newest = int((word_edges[usable[0]] - FIRST_BIT) / UI) - MIN_LATENCY_BITS + prbs.PERIOD
    candidates = range(newest - prbs.PERIOD + 1, newest + 1)
    while True:
        chosen = [words[w] for w in usable]
        try:
            first, errors, second, compared = measure.align_words(extended, chosen, candidates,
                                                                  positions=positions)
        except ValueError as tie:
            log(f"word {usable[0]} gives no unique alignment ({tie})")
            first = -prbs.PERIOD
        first -= prbs.PERIOD
        if first >= first_allowed:
            break

        # drop a word that holds bits sent before vbn settled and align again
        usable = usable[1:]
        candidates = range(candidates.start + WORD_BITS, candidates.stop + WORD_BITS)
        if len(usable) < 2:
            fail("fewer than two whole words of settled bits were captured")
    figures["bit_errors"] = errors
    figures["bits_compared"] = compared
    figures["second_best_errors"] = second
    figures["latency_ui"] = (word_edges[usable[0]] - FIRST_BIT) / UI - first
    compare_start = FIRST_BIT + first * UI
    compare_stop = compare_start + compared * UI
    settled, ripple = settle_time(t, fast["vbn"], compare_start, compare_stop)
    figures["bias_settle_ns"] = 1e9 * settled
    figures["compare_start_ns"] = 1e9 * compare_start
    figures["vbn_ripple_pct"] = 100 * ripple

    # settling of the front end over the compared bits
    common = (fast["dp"] + fast["dn"]) / 2
    first_span = (t >= compare_start) & (t < compare_start + WORD_BITS * UI)
    last_span = (t >= compare_stop - WORD_BITS * UI) & (t < compare_stop)
    figures["ctle_cm_drift_mv"] = 1e3 * float(np.mean(common[last_span]) - np.mean(common[first_span]))
    pads = np.interp(np.arange(compare_start, compare_start + prbs.PERIOD * UI, STEP), t, fast["padp"] - fast["padn"])
    figures["pads_mean_mv"] = 1e3 * float(np.mean(pads))

    # eye at the sampler input, at the transistors' own sampling instants
    aperture = trained["aperture"]
    v = fast["dp"] - fast["dn"]
    even_edges = crossings(t, fast["cka"] - fast["ckab"], +1) + aperture
    odd_edges = crossings(t, fast["ckb"] - fast["ckbb"], -1) + aperture
    instants = np.sort(np.concatenate([even_edges, odd_edges]))
    index = np.rint((instants - FIRST_BIT - trained["t_sample"]) / UI).astype(int)
    keep = (instants >= compare_start) & (index < len(bits) - 1) & (instants < stop - UI)
    instants, index = instants[keep], index[keep]
    if index.size < 127:
        fail(f"only {index.size} settled sampling instants in the lane run")
    bits_array = np.asarray(bits)
    sample_bits, previous = bits_array[index], bits_array[index - 1]
    height = measure.eye_height(np.interp(instants, t, v), sample_bits, h, previous)
    width = measure.eye_width(t, v, instants, sample_bits, previous, h, UI)
    model_offset = instants - (FIRST_BIT + index * UI + trained["t_sample"])
    figures["eye_height_mv"] = 1e3 * height
    figures["eye_width_ui"] = width
    figures["sampling_offset_ps"] = 1e12 * float(np.mean(model_offset))

    # the model on the same bits, phase and codes
    model_height, model_width = model.predict_eye(trained["p"], trained["t"], trained["t_sample"], UI,
                                                  bits, h, measured=index)
    figures["model_eye_height_mv"] = 1e3 * model_height
    figures["model_eye_width_ui"] = model_width
    figures["model_height_error_pct"] = 100 * abs(model_height - height) / abs(height) if height else 1e3
    figures["model_width_error_pct"] = 100 * abs(model_width - width) / width if width > 0 else 1e3

    # capture windows at the data inputs of the first demux latches
    settled = t > compare_start
    for stream, clock in (("even", "d4qf"), ("odd", "d4if")):
        early, late = capture_margins(t[settled], fast[clock][settled] - fast[clock + "b"][settled],
                                      fast[stream + "_d2p"][settled] - fast[stream + "_d2n"][settled])
        figures[f"{stream}_margin_early_ps"] = 1e12 * early
        figures[f"{stream}_margin_late_ps"] = 1e12 * late

    # energy over the last two whole word periods
    last = word_edges[-1]
    window = (t >= last - 2 * WORD_PERIOD) & (t < last)
    if not np.any(window):
        fail("no supply samples over the last two word periods")
    span = t[window]
    icc = -float(np.trapezoid(fast["icc"][window], span) / (span[-1] - span[0]))
    idd = -float(np.trapezoid(fast["idd"][window], span) / (span[-1] - span[0]))
    figures["icc_ma"] = 1e3 * icc
    figures["idd_ma"] = 1e3 * idd
    figures["energy_pj_bit"] = measure.energy_pj_per_bit({"vcc": icc, "vdd": idd},
                                                         {"vcc": corner.vcc, "vdd": corner.vdd}, 1 / UI)
    return figures


def main():
    parser = argparse.ArgumentParser(description="characterise the blocks, train the model, run the lane")
    parser.add_argument("--stop-after", choices=["model"], help="stop before the transistor lane")
    args = parser.parse_args()
    corner = Corner()
    log(f"corner {corner.name}: vcc {corner.vcc} V, vdd {corner.vdd} V")
    figures, trained = model_stage(corner)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    if args.stop_after == "model":
        return
    log("the lane deck takes its codes and trims from rx_logic, trained on Icarus against this corner's model")
    figures, chosen = logic_stage(corner, trained)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    for name, value in lane_stage(corner, chosen).items():
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    main()
