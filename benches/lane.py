#!/usr/bin/env python3
# Lane bench

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tacklane import bench, measure, model, prbs, sampler_noise, word_order  # noqa: E402

bench.NAME = "lane"

UI = 62.5e-12
PERIOD = 2 * UI
EDGE = 20e-12
STEP = 1e-12
SEED = 0x7F
LOGIC_SEED = 1
# input noise of the statistical eye, to which the sampler's own noise is added
INPUT_NOISE = 2e-3
# The monitor's DAC step is 2.5 mV against the tap's 2 mV, set by the two degeneration resistors.
MONITOR_TAP_RATIO = 1.25

# start-up from zero
# The whole lane has no DC operating point, so every deck starts with uic from zero and ramps
# the supplies, IREF and the common modes in over RAMP. The bench clocks and data stay idle
# while the bias settles, and ngspice crosses that time at IDLE_STEP. A step_limit element
# bounds the step to CLOCKED_STEP from just before START, where the clocks start, and to
# RAMP_STEP over the supply ramp and the first bias boost. At 50 ps an npn13G2 thermal node
# ran to NaN during the bias start-up, at 20 ps the sampler deck's step collapsed in a select
# override 1.9 ns after power-up, and at 10 ps the monitor's clock pair in the pulse deck ran
# to NaN at ff_cold 1.6 ns after power-up, while the bias boost kicks vbn. With the clocks
# running, 5 ps sent the clock's cml2cmos thermal node to NaN within 0.1 ns of the clock
# start in the whole lane at tt, 8 ps the monitor's clock pair in the clock deck with either
# integration method, and 6 ps the same pair 2.5 ns into the pulse deck. 4 ps ran at about
# 41 CPU-s per simulated ns of the whole lane against 53 at 3 ps. Every tail is within 1%
# 10 to 16 ns after power-up over the corners, and each deck checks its own tails against its
# first measured moment.
RAMP = 1e-9
IREF = 50e-6
IDLE_STEP = 20e-12
CLOCKED_STEP = 4e-12
RAMP_STEP = 5e-12
RAMP_SPAN = 4e-9
START = 144 * PERIOD
LIMIT_LEAD = 0.1e-9
# The sampler deck loads the bias with one core's tails alone, and there its tails settle
# within 1% only about 19 ns after power-up at ss_hot, so its clocks start later.
SAMPLER_START = 176 * PERIOD
CLOCK_SWING = 0.3
DATA_SWING = 0.4
TAIL_SPAN = 1e-9
TAIL_BAND = 0.01
# Each deck measures from TAIL_SPAN after its clocks start at the earliest, so the average of
# a tail's current no longer holds the idle state, whose mean differs from the clocked one by
# 0.1 to 1% at tt.

# pulse record, long enough for the skin-effect tail to fall below TAIL_LIMIT or to be fitted
PULSE_DELAY = 12 * PERIOD
PULSE_LEAD = 4
PULSE_SPAN = 64
TAIL_LIMIT = 0.1e-3
TAIL_FIT = 16
TAIL_EXTEND = 400

# interpolator code sweep, one code every CODE_DWELL from CODE_DELAY after START
CODE_DELAY = 8 * PERIOD
CODE_DWELL = 2 * PERIOD

# lane deck timing
# A compared word must hold only bits that the samplers took with their clock running for
# CLOCK_RUN and that the demux took with its dividers running. Each word holds the bits sampled
# from about 7.6 ns to 3.6 ns before the rx_clk edge that reads it. With div_rst released
# 0.5 ns after the clocks started, the earliest bits of the second word came 0.2 ns after the
# start and 3 of them were wrong at tt, and with the release 1.5 ns after the start, 4 bits of
# the second word passed the demux before its dividers ran. So div_rst is released while the
# clocks are still idle, the dividers start with them, and the lane compares the third and
# fourth words. Over the corners the first word edge comes 3.0 to 4.14 ns after the dividers
# start, and the deck ends READ_MARGIN after the fourth. The lane's clocks start at
# LANE_START, earlier than in the block decks, because its first compared bit comes 3.6 ns
# after the start and every tail has settled by then. The bits start DATA_LEAD before the
# clocks, so every compared bit has a full channel history.
LANE_START = 120 * PERIOD
DATA_LEAD = 64 * UI
FIRST_BIT = LANE_START - DATA_LEAD + UI / 2
CLOCK_RUN = 1e-9
RELEASE_LEAD = 0.5e-9
RESET_TO_WORD = 4.2e-9
READ_MARGIN = 0.25e-9
WORD_BITS = 64
WORD_PERIOD = 32 * PERIOD
MIN_LATENCY_BITS = WORD_BITS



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


def settle_time(t, v, start, stop, tolerance=TAIL_BAND):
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


def tail_settle(t, currents, start, stop):
    """Time from which every tail's current, averaged over TAIL_SPAN, stays within TAIL_BAND of its mean from start to stop.

    currents maps a tail's name to its drain current. The average trails each moment, so
    the clock and data ripple of a tail's drain averages out, and a settling time is never
    earlier than the moment the last window outside the band ended.
    """
    grid = np.arange(RAMP, stop, 10e-12)
    width = int(round(TAIL_SPAN / 10e-12))
    worst = {}
    for name, current in currents.items():
        sampled = np.interp(grid, t, current)
        if not np.all(np.isfinite(sampled)) or np.max(np.abs(sampled)) <= 0:
            fail(f"the tail current {name} is not a finite current")
        average = np.convolve(sampled, np.ones(width) / width, mode="full")[:grid.size]
        average[:width] = np.inf
        window = (grid >= start) & (grid <= stop)
        if not np.any(window):
            fail("the tail settling window holds no samples")
        final = float(np.mean(sampled[window]))
        outside = np.flatnonzero(np.abs(average - final) > TAIL_BAND * abs(final))
        worst[name] = float(grid[outside[-1]]) if outside.size else float(grid[width])
    name = max(worst, key=worst.get)
    return worst[name], name


def full_swing(t, clock, moment):
    """True if the clock swung CLOCK_SWING and crossed upward seven times over the nanosecond before moment."""
    window = (t > moment - 1e-9) & (t < moment)
    return bool(np.ptp(clock[window]) >= CLOCK_SWING and crossings(t[window], clock[window], +1).size >= 7)


def tail_vectors(corner, paths):
    """Drain-current vectors of real tails: a slave tail of the drawn core, and schematic tails.

    Each tail chosen here has a drain that the clock or the data moves about a fixed mean, so
    its averaged current settles to one value. A select mux's tail is left out, because its
    drain follows the held bits.

    paths maps a name to an instance path in the deck. A DFE core path (ending in a core
    instance) is resolved in the netlist that signoff wrote, whose tail devices the
    extraction names. Returns {name: vector}.
    """
    text = corner.netlist.read_text().lower()
    core = text[text.index(".subckt dfe_core"):]
    core = core[:core.index(".ends")]
    vectors = {}
    for name, (path, drain) in paths.items():
        device = None
        if drain is None:
            device = path
        else:
            for line in core.splitlines():
                tokens = line.split()
                if len(tokens) > 5 and tokens[5] == "sg13_hv_nmos" and tokens[1] == drain and tokens[2] == "vbn":
                    device = f"{path}.{tokens[0]}"
                    break
            if device is None:
                fail(f"no tail on vbn drains {drain} in the netlist's dfe_core")
        vectors[name] = f"@n.{device}.nsg13_hv_nmos[ids]"
    return vectors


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


def clock_pair(name, high, low, delay, period, positive, negative, start=START):
    """Complementary clock sources about a ramped common mode, through 50 ohm, idle until start.

    Each side is a fundamental and a third harmonic of a sixth of its amplitude, which
    flattens the top and gives 13 V/ns at the crossing for 300 mV of swing. ngspice cuts its
    time step at every corner of a PULSE or PWL source, and trapezoid clocks set a third of
    the whole lane's time steps. The rising crossing of the positive side lies at
    delay + EDGE/2 modulo the period, where the trapezoid's did. start is a whole number of
    periods, and each source holds the level of its phase until then.
    """
    if abs(start / period - round(start / period)) > 1e-6:
        raise ValueError(f"the clock start {start:.4e} s is not a whole number of periods")
    middle, half = (high + low) / 2, (high - low) / 2
    amplitude = half / (np.sqrt(3) / 2)
    frequency = 1 / period
    phase = -360 * frequency * (delay + EDGE / 2)
    lines = [f"v{name}cm {name}cm 0 {ramp(middle)}"]
    for side, sign, node in (("p", 1, positive), ("n", -1, negative)):
        lines += [
            f"v{name}{side}1 src_{name}{side} mid_{name}{side} "
            f"sin(0 {sign * amplitude:.6f} {frequency:.6e} {start:.6e} 0 {phase:.4f})",
            f"v{name}{side}3 mid_{name}{side} {name}cm "
            f"sin(0 {sign * amplitude / 6:.6f} {3 * frequency:.6e} {start:.6e} 0 {3 * phase:.4f})",
            f"r{name}{side} src_{name}{side} {node} 50",
        ]
    return lines


def clock_sources(corner, period=PERIOD, start=START):
    """Quadrature clocks at collector level through 50 ohm, running from start, CKQ a quarter period late."""
    lines = ["* quadrature clocks"]
    lines += clock_pair("cki", corner.vcc, corner.vcc - CLOCK_SWING, 0.0, period, "ckip", "ckin", start)
    lines += clock_pair("ckq", corner.vcc, corner.vcc - CLOCK_SWING, period / 4, period, "ckqp", "ckqn", start)
    return lines


def follower_clocks(corner, pairs, delay=0.0):
    """Sampler clocks at the clock buffer's output level through 50 ohm, one source pair a load group."""
    high = corner.vcc - 0.9
    lines = ["* sampler clocks at follower level"]
    for name, positive, negative in pairs:
        lines += clock_pair(name, high, high - CLOCK_SWING, delay, PERIOD, positive, negative)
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


def cores_and_monitor():
    """Both DFE cores and the monitor, the cores' DAC and override pins idle.

    At tap and trim code zero the DACs carry no current, and the cascodes between them and
    the preamplifiers are off, and the overrides hold their bases low. So the cores' sum
    nodes are left open and their override bases tied low here.
    """
    lines = ["* both DFE cores, the DACs at code zero and the overrides off"]
    for name, clock, select, output in (("even", "cka ckab", "yo", "ye"), ("odd", "ckbb ckb", "ye", "yo")):
        lines.append(f"x{name} dp dn {clock} {select} {select}b {output} {output}b {name}_ap {name}_an {name}_bp "
                     f"{name}_bn {name}_sap {name}_san {name}_sbp {name}_sbn 0 0 vbn vcc 0 dfe_core")
    lines += [
        sampler_line("smon", "cka ckab", "mon", ["0"] * 7, "0", ["0"] * 6, 1),
        "* mux outputs to the demux and the other stream's select",
        "cw_ye ye 0 20f",
        "cw_yeb yeb 0 20f",
        "cw_yo yo 0 20f",
        "cw_yob yob 0 20f",
    ]
    return lines


def stream_tails(corner):
    return tail_vectors(corner, {"even_slave_tail": ("xeven", "a_tail_s"), "monitor_tail": ("xsmon.xmts", None)})


def transient(corner, stop, saved, files, start=START):
    """Step bound and control block of a uic transient that writes the named vectors.

    The deck runs at RAMP_STEP over the supply ramp, at IDLE_STEP up to LIMIT_LEAD before start,
    where its clocks start, and at CLOCKED_STEP from there.
    """
    lines = bench.step_limiter(corner, start - LIMIT_LEAD, CLOCKED_STEP, RAMP_SPAN, RAMP_STEP)
    lines += [
        ".control",
        "pre_osdi step_limit.osdi",
        "set num_threads=1",
        "set wr_singlescale",
        f"save {' '.join(saved)}",
        f"tran {STEP:.3e} {stop:.6e} 0 {IDLE_STEP:.3e} uic",
    ]
    for name, vectors in files.items():
        lines.append(f"wrdata {name} {' '.join(vectors)}")
    return lines + ["quit 0", ".endc", ".end"]


def check_tails(t, data, names, first, stop, what):
    """Tail settling time of a deck, which fails when its first measured moment comes earlier."""
    settled, name = tail_settle(t, {n: data[n] for n in names}, first, stop)
    if settled >= first:
        fail(f"{what}: the tail {name} was not within 1% until {settled * 1e9:.2f} ns, "
             f"after the first measured moment at {first * 1e9:.2f} ns")
    return settled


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


def pulse_stage(corner):
    """Deck of the data path: a positive and a negative one-UI pulse through the channel into both DFE cores and the monitor.

    The samplers' clocks run at one phase from START, so both pulse windows, a whole number
    of periods apart, see the same clock kickback at the sampler input.
    """
    first_pulse = START + PULSE_DELAY + UI / 2
    second_pulse = first_pulse + PULSE_SPAN * UI
    stop = second_pulse + (PULSE_SPAN - PULSE_LEAD) * UI
    if abs((first_pulse - FIRST_BIT + PERIOD / 2) % PERIOD - PERIOD / 2) > 1e-15:
        fail("the pulse deck's bit grid is not the lane deck's")

    # the two pulses about the idle level
    count = int(round((second_pulse - first_pulse) / UI)) + 1
    levels = [0.0] * (count + 1)
    levels[0], levels[count - 1] = DATA_SWING, -DATA_SWING

    tails = stream_tails(corner)
    tails["ctle_tail"] = "@n.xctle.xt1.nsg13_hv_nmos[ids]"
    lines = corner.preamble("data path: pulse responses at the sampler input")
    lines += supply_lines(corner) + control_sources({"cal_short": 0.0, "pd": 0.0})
    lines += follower_clocks(corner, [("cka", "cka", "ckab"), ("ckb", "ckb", "ckbb")])
    lines += [
        "* termination, bias and CTLE",
        "xterm padp padn vtt vcc 0 rx_term",
        "xbias iref pd vbn vcc vdd 0 bias",
        "xctle padp padn dp dn cal_short vbn vcc vdd 0 ctle",
    ]
    lines += cores_and_monitor()
    lines += driver_lines(corner, levels, first_pulse, UI)
    names = ["v", "sum", "vbn"] + list(tails)
    saved = ["v(dp)", "v(dn)", "v(vbn)"] + list(tails.values())
    lines += transient(corner, stop, saved, {"pulse.txt": ["v(dp)-v(dn)", "v(dp)+v(dn)", "v(vbn)"]
                                             + list(tails.values())})
    run_deck(corner, "pulse", lines)
    t, data = read_table(corner.folder / "pulse.txt", names)

    # tails settled before the first baseline sample
    baseline_start = first_pulse - 6 * UI
    figures = {"pulse_tail_settle_ns": 1e9 * check_tails(t, data, list(tails), baseline_start, stop, "pulse deck")}

    # pulse response as half the difference of the two pulses
    grid = np.arange(-PULSE_LEAD * UI, (PULSE_SPAN - PULSE_LEAD) * UI, STEP)
    plus = np.interp(first_pulse + grid, t, data["v"])
    minus = np.interp(second_pulse + grid, t, data["v"])
    before = (t > baseline_start) & (t < first_pulse - UI)
    baseline = float(np.median(data["v"][before]))
    p = (plus - minus) / 2

    # fit the tail beyond the record and remove the first pulse's tail from the second window
    try:
        tail = model.fit_tail(p, grid, UI, limit=TAIL_LIMIT, count=TAIL_FIT)
    except model.TailError as error:
        fail(f"the pulse cannot be extended beyond its record: {error}")
    if tail is not None:
        p = p + tail(grid + PULSE_SPAN * UI) / 2
    peak_time = grid[int(np.argmax(p))]
    figures["pulse_last_cursor_mv"] = 1e3 * abs(float(np.interp(peak_time + UI * int((grid[-1] - peak_time) / UI),
                                                                grid, p)))
    figures["pulse_record_ui"] = float((grid[-1] - peak_time) / UI)
    p, grid, beyond = model.extend_pulse(p, grid, tail, UI, TAIL_EXTEND)
    figures["pulse_tail_beyond_mv"] = 1e3 * beyond

    asymmetry = (plus - baseline) + (minus - baseline)
    figures["pulse_peak_mv"] = 1e3 * float(p.max())
    figures["pulse_asymmetry_pct"] = 100 * float(np.max(np.abs(asymmetry))) / float(p.max())
    figures["ctle_cm_v"] = float(np.median(data["sum"][before] / 2))
    return figures, grid, p, first_pulse


def clock_stage(corner):
    """Deck of the clock path: the sampling clock of every interpolator code at the samplers' clock pins.

    The bench clocks drive interp, clkbuf loads both DFE cores, the monitor and the divider,
    and the code steps once every CODE_DWELL from CODE_DELAY after START. The data inputs
    sit at the CTLE's output level through its 67 ohm loads.
    """
    begin = START + CODE_DELAY
    stop = begin + 64 * CODE_DWELL + PERIOD
    tails = stream_tails(corner)
    tails["clkbuf_tail"] = "@n.xclkbuf.xt2.nsg13_hv_nmos[ids]"
    controls = stepped_code_levels(corner, begin, CODE_DWELL)
    controls.update({"rate": 0.0, "pd": 0.0})
    lines = corner.preamble("clock path: sampling instants of every interpolator code")
    lines += supply_lines(corner) + clock_sources(corner) + control_sources(controls)
    lines += [
        "* interpolator, clock buffer and divider",
        "xbias iref pd vbn vcc vdd 0 bias",
        "xinterp ckip ckin ckqp ckqn pick pickb " + " ".join(f"pi_weight{i}" for i in range(16))
        + " pi_sign0 pi_sign1 rate vbn vcc vdd 0 interp",
        "xclkbuf pick pickb cka ckab ckb ckbb ckc ckcb vbn vcc 0 clkbuf",
        "xdiv ckc ckcb d4i d4ib d4q d4qb d4if d4ifb d4qf d4qfb 0 vbn vcc vdd 0 div2",
        "* data inputs at the CTLE's output level",
        f"vdcm dcm 0 {ramp(corner.vcc - 0.2)}",
        "rdp dcm dp 67",
        "rdn dcm dn 67",
    ]
    lines += cores_and_monitor()
    names = ["even", "odd"] + list(tails)
    saved = ["v(cka)", "v(ckab)", "v(ckb)", "v(ckbb)"] + list(tails.values())
    lines += transient(corner, stop, saved, {"clock.txt": ["v(cka)-v(ckab)", "v(ckb)-v(ckbb)"] + list(tails.values())})
    run_deck(corner, "clock", lines)
    t, data = read_table(corner.folder / "clock.txt", names)
    figures = {"clock_tail_settle_ns": 1e9 * check_tails(t, data, list(tails), begin, stop, "clock deck")}

    # clock instants of every code
    rising = crossings(t, data["even"], +1)
    falling = crossings(t, data["odd"], -1)
    even, odd = np.empty(64), np.empty(64)
    # Each code is read at its last crossing before the next code starts, 145 to 270 ps after its step.
    for code in range(64):
        window_start = begin + code * CODE_DWELL + PERIOD
        window_stop = begin + (code + 1) * CODE_DWELL + 20e-12
        inside_even = rising[(rising >= window_start) & (rising < window_stop)]
        inside_odd = falling[(falling >= window_start) & (falling < window_stop)]
        if not inside_even.size or not inside_odd.size:
            fail(f"the sampler clock stops at interpolator code {code}")
        if np.any(np.diff(inside_even) < PERIOD / 2) or np.any(np.diff(inside_odd) < PERIOD / 2):
            fail(f"the sampler clock glitches at interpolator code {code}")
        even[code] = inside_even[-1] % PERIOD
        odd[code] = inside_odd[-1] % PERIOD
    figures["duty_error_ps"] = 1e12 * float(np.mean((odd - even) % PERIOD) - UI)
    return figures, even


def unwrap_codes(instants):
    """Turn per-code instants modulo one period into a rising sequence starting at code 0."""
    steps = np.diff(instants)
    steps = (steps + PERIOD / 2) % PERIOD - PERIOD / 2
    return instants[0] + np.concatenate([[0.0], np.cumsum(steps)])


SAMPLER_TAP_CODE = 64


def sampler_stage(corner):
    """One DFE core's samplers: the plus sampler's decision instant, and both thresholds at one tap code.

    The tap code stays at SAMPLER_TAP_CODE from power-up, because a tap DAC that switches
    64 units kicks vbn and every tail dips by about 10% for several nanoseconds. The data
    toggles about +h at a vernier of offsets from the clock edge, then ramps slowly through
    +h, where the plus sampler turns, and through -h, where the minus sampler turns, one clock
    a step. The tap step is the thresholds' difference over twice the code, and their mean
    is the samplers' offset.
    """
    begin = SAMPLER_START + TAIL_SPAN
    vernier = list(range(-40, 1))
    nominal = SAMPLER_TAP_CODE * model.TAP_STEP
    high, low = corner.vcc - 0.9, corner.vcc - 0.9 - CLOCK_SWING
    delay = PERIOD / 4

    # vernier of data edges, 150 mV either side of +h
    edge_of = {k: begin + delay + EDGE / 2 + (k + 2) * PERIOD for k in range(len(vernier))}
    toggles = [edge_of[k] + offset * 1e-12 for k, offset in enumerate(vernier)]
    level = nominal - 0.15
    points = [(0.0, 0.0), (RAMP, level)]
    for moment in toggles:
        other = 2 * nominal - level
        points += [(moment - EDGE / 2, level), (moment + EDGE / 2, other)]
        level = other

    # two slow ramps, through +h and through -h
    ramp_cycles = 48
    ramps = {"plus": (nominal - 0.024, nominal + 0.048), "minus": (-nominal - 0.048, -nominal + 0.024)}
    ramp_start = {}
    moment = toggles[-1] + 4 * PERIOD
    for name, (low_v, high_v) in ramps.items():
        ramp_start[name] = moment
        points += [(moment, level), (moment + PERIOD, low_v), (moment + 2 * PERIOD, low_v),
                   (moment + (2 + ramp_cycles) * PERIOD, high_v)]
        level = high_v
        moment += (6 + ramp_cycles) * PERIOD
    stop = moment
    text = " ".join(f"{t:.6e} {v / 2:.5f}" for t, v in points)

    cm = corner.vcc - 0.2
    tap = code_levels("th", SAMPLER_TAP_CODE, 7, corner.vdd)
    lines = corner.preamble("sampler decision instant and thresholds")
    lines += supply_lines(corner) + control_sources({**tap, "pd": 0.0})
    lines += ["* sampler clock at follower level"]
    lines += clock_pair("ck", high, low, delay, PERIOD, "ckp", "ckn", start=SAMPLER_START)
    tails = tail_vectors(corner, {"slave_tail": ("xcore", "a_tail_s")})
    lines += [
        "* data at collector level through 50 ohm, each side half the differential level",
        f"vdcm dcm 0 {ramp(cm)}",
        f"vdp srcp dcm pwl({text})",
        "edn srcn dcm srcp dcm -1",
        "rdp srcp dp 50",
        "rdn srcn dn 50",
        "xbias iref pd vbn vcc vdd 0 bias",
        "* one DFE core, its mux select held at mux output levels so that it passes the plus sampler",
        f"vselp sel 0 {ramp(corner.vcc)}",
        f"vseln selb 0 {ramp(corner.vcc - CLOCK_SWING)}",
    ]
    lines += stream_lines("core", "ckp ckn", "sel", "y", "q", "qm", [f"th{i}" for i in range(7)], ["0"] * 6)
    lines += [
        "cw_y y 0 20f",
        "cw_yb yb 0 20f",
    ]
    saved = ["v(dp)", "v(dn)", "v(ckp)", "v(ckn)", "v(q)", "v(qb)", "v(qm)", "v(qmb)"] + list(tails.values())
    lines += transient(corner, stop, saved, {"sampler.txt": ["v(dp)-v(dn)", "v(ckp)-v(ckn)", "v(q)-v(qb)",
                                                             "v(qm)-v(qmb)"] + list(tails.values())},
                       start=SAMPLER_START)
    run_deck(corner, "sampler", lines)
    t, data = read_table(corner.folder / "sampler.txt", ["data", "clock", "plus", "minus"] + list(tails))
    settled = check_tails(t, data, list(tails), toggles[0] - PERIOD, stop, "sampler deck")

    # decision instant from the vernier
    clock_edges = crossings(t, data["clock"], +1)
    above = data["data"] - nominal
    data_edges = np.sort(np.concatenate([crossings(t, above, +1), crossings(t, above, -1)]))
    captured = []
    for k, moment in enumerate(toggles):
        edge = clock_edges[np.argmin(np.abs(clock_edges - edge_of[k]))]
        data_edge = data_edges[np.argmin(np.abs(data_edges - moment))]
        new_value = 1 if k % 2 == 0 else 0
        decision = int(np.interp(edge + 0.6 * PERIOD, t, data["plus"]) > 0)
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
    for name, start in ramp_start.items():
        edges = clock_edges[(clock_edges > start + 6 * PERIOD) & (clock_edges < start + (2 + ramp_cycles) * PERIOD)]
        inputs = np.interp(edges + aperture, t, data["data"])
        decisions = np.interp(edges + 0.6 * PERIOD, t, data[name]) > 0
        if decisions[0] or not decisions[-1]:
            fail(f"the {name} sampler's decisions do not cross from 0 to 1 on its ramp")
        first_one = inputs[np.argmax(decisions)]
        last_zero = inputs[len(decisions) - 1 - np.argmax(~decisions[::-1])]
        thresholds[name] = 0.5 * (first_one + last_zero)
        bands[name] = abs(last_zero - first_one)
    step = (thresholds["plus"] - thresholds["minus"]) / (2 * SAMPLER_TAP_CODE)
    if not step > 0:
        fail(f"the tap DAC step is not positive ({step:.4g} V)")
    offset = 0.5 * (thresholds["plus"] + thresholds["minus"])
    return aperture, offset, step, max(bands.values()), settled


# Model

def model_stage(corner):
    corner.vtt = termination_level(corner)
    figures, t16, p16, first_pulse = pulse_stage(corner)
    clock_figures, even = clock_stage(corner)
    figures.update(clock_figures)
    aperture, threshold0, tap_step, band, sampler_settle = sampler_stage(corner)
    figures["sampler_tail_settle_ns"] = 1e9 * sampler_settle

    # 8 Gb/s pulse from two 16 Gb/s pulses one UI apart, by linearity
    t8 = t16
    p8 = p16 + np.interp(t16 - UI, t16, p16, left=0.0)

    # code to instant on the pulse's time axis
    # The pulse's time axis starts at its driver edge, which lies on the lane deck's bit grid
    # modulo a clock period, and the clock deck's clocks run at the lane deck's phase.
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
                     "peak": peak, "tap_step": tap_step, "offset": -threshold0, "noise": sigma_v}


# Codes from the logic

def logic_stage(corner, trained):
    """Train this corner's lane model with rx_logic on Icarus and take its codes for the lane deck."""
    from tacklane import logic_train

    monitor_step = MONITOR_TAP_RATIO * trained["tap_step"]
    try:
        result = logic_train.train_with_logic(corner.folder / "model.npz", corner.folder / "logic",
                                              trained["tap_step"], offset=trained["offset"], seed=LOGIC_SEED,
                                              monitor_step=monitor_step, noise=trained["noise"])
    except logic_train.TrainingError as error:
        fail(f"rx_logic did not train the lane: {error}")
    log(f"rx_logic trained the lane model in {result['cpu_s']:.0f} CPU-s")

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


# Word order of the logic

def rtl_word_order(corner):
    try:
        return word_order.rtl_word_order(corner.folder / "word_order")
    except word_order.OrderError as error:
        fail(str(error))


# Transistor lane

FAST_NETS = ["padp", "padn", "xlane.dp", "xlane.dn", "xlane.cka", "xlane.ckab", "xlane.ckb", "xlane.ckbb",
             "xlane.vbn", "xlane.d4qf", "xlane.d4qfb", "xlane.d4if", "xlane.d4ifb",
             "xlane.xdemux_even.d2p", "xlane.xdemux_even.d2n", "xlane.xdemux_odd.d2p", "xlane.xdemux_odd.d2n",
             "xlane.d2qf", "xlane.d2qfb"]
FAST_NAMES = ["padp", "padn", "dp", "dn", "cka", "ckab", "ckb", "ckbb", "vbn", "d4qf", "d4qfb", "d4if", "d4ifb",
              "even_d2p", "even_d2n", "odd_d2p", "odd_d2n", "d2qf", "d2qfb"]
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


def lane_timeline(t_sample, release_after=None):
    """div_rst release and stop time of the lane deck, and the first bit that may be compared.

    t_sample is the sampling instant after a bit's launch. With release_after (s) the
    release comes that long after the clocks start, with them running, and the deck
    runs that much longer.
    """
    if release_after is None:
        release = LANE_START - RELEASE_LEAD
        dividers = LANE_START
    else:
        release = dividers = LANE_START + release_after
    stop = dividers + RESET_TO_WORD + 3 * WORD_PERIOD + READ_MARGIN
    first_allowed = int(np.ceil((dividers + CLOCK_RUN - t_sample - FIRST_BIT) / UI))
    return release, stop, first_allowed


# The CTLE's tail is left out here, because its drain follows the data, whose pattern moves
# its 1 ns mean by up to 1% at ss_cold.
LANE_TAILS = {"clkbuf_tail": ("xlane.xclkbuf.xt2", None),
              "monitor_tail": ("xlane.xmonitor.xmts", None), "even_slave_tail": ("xlane.xeven", "a_tail_s"),
              "odd_slave_tail": ("xlane.xodd", "a_tail_s")}


def lane_deck(corner, bits, code, tap_code, trims, release, tails):
    stop = FIRST_BIT + len(bits) * UI
    lines = corner.preamble("transistor lane, PRBS7 at 16 Gb/s")
    lines += supply_lines(corner) + clock_sources(corner, start=LANE_START)
    lines += driver_lines(corner, bit_levels(bits), FIRST_BIT, UI)
    lines += control_sources(lane_levels(corner, code, tap_code, trims))
    edge = 25e-12
    lines += [
        "* divider reset, held from power-up and released "
        + ("while the clocks are still idle" if release < LANE_START else "with the clocks running"),
        f"v_div_rst div_rst 0 pwl(0 0 {RAMP:.3e} {corner.vdd} {release - edge:.6e} {corner.vdd} "
        f"{release + edge:.6e} 0)",
        "* free-running reference clock",
        f"v_refclk refclk 0 pulse(0 {corner.vdd} 1n 100p 100p 3.9n 8n)",
        "* the lane",
    ]
    lines += lane_instance()
    fast = [f"v({net})" for net in FAST_NETS]
    supplies = ["vvcc#branch", "vvdd#branch"]
    lines += transient(corner, stop, fast + [f"v({net})" for net in OUTPUTS] + supplies + list(tails.values()),
                       {"lane_fast.txt": fast + supplies + list(tails.values()),
                        "lane_out.txt": [f"v({net})" for net in OUTPUTS]}, start=LANE_START)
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


def lane_stage(corner, trained, release_after=None):
    release, stop, first_allowed = lane_timeline(trained["t_sample"], release_after)
    bits = prbs.prbs7(int(np.ceil((stop - FIRST_BIT) / UI)), seed=SEED)
    code, tap_code, h, trims = trained["code"], trained["tap_code"], trained["h"], trained["trims"]
    tails = tail_vectors(corner, LANE_TAILS)
    lines, stop = lane_deck(corner, bits, code, tap_code, trims, release, tails)
    log(f"lane deck: {len(bits)} bits from {FIRST_BIT * 1e9:.2f} ns, clocks from {LANE_START * 1e9:.2f} ns, code {code}, "
        f"tap code {tap_code}, trims {trims}, div_rst released at {release * 1e9:.2f} ns, {stop * 1e9:.2f} ns")
    run_deck(corner, "lane", lines, minutes=40)
    t, fast = read_table(corner.folder / "lane_fast.txt", FAST_NAMES + ["icc", "idd"] + list(tails))
    t_out, out = read_table(corner.folder / "lane_out.txt", OUTPUTS)
    figures = {"bits_simulated": len(bits)}

    # capture words at the middle of each word clock period
    threshold = corner.vdd / 2
    word_edges = crossings(t_out, out["rx_clk"] - threshold, -1)
    word_edges = word_edges[word_edges > release]
    if not word_edges.size:
        fail("rx_clk never ran after the divider reset")
    words = [[int(np.interp(edge, t_out, out[f"rx_data{n}"]) > threshold) for n in range(64)]
             for edge in word_edges]
    monitors = [[int(np.interp(edge, t_out, out[f"rx_mon{j}"]) > threshold) for j in range(8)]
                for edge in word_edges]

    # align at every PRBS7 offset and rotation of rx_datapath's own word order, using words
    # whose bits were all sampled CLOCK_RUN after the clocks started
    order, monitor_order = rtl_word_order(corner)
    earliest = FIRST_BIT + (first_allowed + MIN_LATENCY_BITS) * UI
    usable = [w for w, edge in enumerate(word_edges) if edge >= earliest]
    if len(usable) < 2:
        fail(f"only {len(usable)} whole words of bits sampled after the clocks ran were captured")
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
            rotation, first, errors, second, compared = measure.align_orders(extended, chosen, candidates, order)
        except ValueError as tie:
            log(f"word {usable[0]} gives no unique alignment ({tie})")
            first = -prbs.PERIOD
        first -= prbs.PERIOD
        if first >= first_allowed:
            break

        # drop a word that holds bits sampled before the clocks ran and align again
        usable = usable[1:]
        candidates = range(candidates.start + WORD_BITS, candidates.stop + WORD_BITS)
        if len(usable) < 2:
            fail("fewer than two whole words of bits sampled after the clocks ran were captured")
    # bit errors in the order that rx_datapath assembles, which the rows judge
    figures["bit_errors"] = errors
    figures["bits_compared"] = compared
    figures["second_best_errors"] = second
    figures["rotation"] = rotation

    # where the 2 GHz clock's rising edges sit in its period, counted from the clock start
    d2_edges = crossings(t, fast["d2qf"] - fast["d2qfb"], +1)
    d2_edges = d2_edges[d2_edges > release + 1e-9]
    if not d2_edges.size:
        fail("the 2 GHz clock never ran")
    figures["divider_phase_ps"] = 1e12 * float(np.median((d2_edges - LANE_START) % (4 * PERIOD)))

    # Each rx_mon bit against the delivered data bit at rx_datapath's monitor position in the
    # same word. With the monitor level at 0 the monitor decides the same bit as the data sampler.
    mismatches = 0
    for w in usable:
        ordered = np.empty(WORD_BITS, dtype=int)
        ordered[order[rotation]] = words[w]
        mismatches += int(np.count_nonzero(np.asarray(monitors[w]) != ordered[monitor_order[rotation]]))
    figures["monitor_mismatches"] = mismatches
    figures["monitor_bits_compared"] = 8 * len(usable)
    figures["latency_ui"] = (word_edges[usable[0]] - FIRST_BIT) / UI - first
    compare_launch = FIRST_BIT + first * UI
    compare_start = compare_launch + trained["t_sample"]
    compare_stop = compare_start + compared * UI
    figures["compare_start_ns"] = 1e9 * compare_start
    if not full_swing(t, fast["cka"] - fast["ckab"], compare_start):
        fail("the sampler clock did not run at full swing for the nanosecond before the first compared bit")

    # every tail within 1% before the first compared bit
    tail_settled, tail = tail_settle(t, {name: fast[name] for name in tails}, compare_start, compare_stop)
    figures["tail_settle_ns"] = 1e9 * tail_settled
    if tail_settled >= compare_start:
        fail(f"the tail {tail} was not within 1% until {tail_settled * 1e9:.2f} ns, after the first compared bit "
             f"at {compare_start * 1e9:.2f} ns")
    settled, ripple = settle_time(t, fast["vbn"], compare_start, compare_stop)
    figures["bias_settle_ns"] = 1e9 * settled
    figures["vbn_ripple_pct"] = 100 * ripple

    # settling of the front end over the compared bits
    common = (fast["dp"] + fast["dn"]) / 2
    first_span = (t >= compare_start) & (t < compare_start + WORD_BITS * UI)
    last_span = (t >= compare_stop - WORD_BITS * UI) & (t < compare_stop)
    figures["ctle_cm_drift_mv"] = 1e3 * float(np.mean(common[last_span]) - np.mean(common[first_span]))
    pads = np.interp(np.arange(compare_launch, compare_launch + prbs.PERIOD * UI, STEP), t, fast["padp"] - fast["padn"])
    figures["pads_mean_mv"] = 1e3 * float(np.mean(pads))

    # eye at the sampler input, at the transistors' own sampling instants
    aperture = trained["aperture"]
    v = fast["dp"] - fast["dn"]
    even_edges = crossings(t, fast["cka"] - fast["ckab"], +1) + aperture
    odd_edges = crossings(t, fast["ckb"] - fast["ckbb"], -1) + aperture
    instants = np.sort(np.concatenate([even_edges, odd_edges]))
    index = np.rint((instants - FIRST_BIT - trained["t_sample"]) / UI).astype(int)
    keep = (index >= first) & (index < len(bits) - 1) & (instants < stop - UI)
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
    parser.add_argument("--release-after", type=float, metavar="NS",
                        help="release div_rst NS after the clocks start, with them running")
    args = parser.parse_args()
    corner = Corner()
    log(f"corner {corner.name}: vcc {corner.vcc} V, vdd {corner.vdd} V")
    figures, trained = model_stage(corner)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    log(f"block decks and the model took {bench.child_cpu():.0f} CPU-s")
    if args.stop_after == "model":
        return
    log("the lane deck takes its codes and trims from rx_logic, trained on Icarus against this corner's model")
    figures, chosen = logic_stage(corner, trained)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    release_after = None if args.release_after is None else 1e-9 * args.release_after
    for name, value in lane_stage(corner, chosen, release_after).items():
        print(f"{name} = {value:.6g}", flush=True)
    log(f"the lane bench took {bench.child_cpu():.0f} CPU-s in its decks and the logic")


if __name__ == "__main__":
    main()
