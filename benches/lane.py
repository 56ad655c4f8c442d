#!/usr/bin/env python3
# Lane bench

import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tacklane import measure, model, prbs  # noqa: E402

UI = 62.5e-12
PERIOD = 2 * UI
EDGE = 20e-12
CLOCK_START = 20e-12
STEP = 1e-12
MAX_STEP = 5e-12
SEED = 0x7F

# lane deck timing
RESET_RELEASE = CLOCK_START + 8 * PERIOD + PERIOD / 4
FIRST_BIT = CLOCK_START + 16 * PERIOD
LANE_BITS = 256
SETTLE_BITS = 32
WORD_BITS = 64

# word alignment of the design
WORD_MAPPING = {"line_order": (0, 1, 2, 3), "oldest_first": True, "odd_first": True, "interleaved": True}
# Time from the odd sampling edge of a word's oldest bit to the rx_clk falling edge
# at which the bench reads that word, set by the dividers, demux and deserialiser.
WORD_LATENCY = 0.0


def log(message):
    print(f"lane: {message}", flush=True)


def fail(message):
    raise SystemExit(f"lane: {message}")


# Simulation plumbing

class Corner:
    def __init__(self):
        try:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.vcc = float(os.environ["SIGNOFF_VCC"])
        except KeyError as missing:
            fail(f"{missing} is not set; run this bench through signoff sim or signoff run")
        pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
        self.models = pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice"
        for path in (self.header, self.netlist, self.models / ".spiceinit"):
            if not path.is_file():
                fail(f"{path} is missing")
        shutil.copy(self.models / ".spiceinit", self.folder / ".spiceinit")
        os.environ["PDK_ROOT"] = str(pdk_root)
        os.environ["PDK"] = "ihp-sg13g2"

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
            "* mV signals, because a lone monitor sampler has no operating point at the defaults.",
            ".option abstol=1e-10 vntol=1e-5",
            "",
        ]


def run_deck(corner, name, lines, minutes=30):
    """Run one ngspice deck in the corner's folder and return its log."""
    deck = corner.folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    logfile = corner.folder / f"{name}.log"
    started = time.monotonic()
    with open(logfile, "w") as out:
        try:
            result = subprocess.run(["ngspice", "-b", str(deck)], cwd=corner.folder, stdout=out,
                                    stderr=subprocess.STDOUT, timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            fail(f"ngspice timed out on {name} after {minutes} min")
    text = logfile.read_text(errors="replace")
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-15:])
        fail(f"ngspice failed on {name} (exit {result.returncode})\n{tail}")
    for line in text.splitlines():
        lower = line.strip().lower()
        if lower.startswith("error") or "simulation interrupted" in lower or "timestep too small" in lower:
            fail(f"ngspice reported a failure in {name}: {line.strip()}")
    log(f"{name} ran in {time.monotonic() - started:.0f} s")
    return text


def read_table(path, columns):
    """Read a wrdata file of one scale column and the named vectors."""
    if not path.is_file():
        fail(f"{path.name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != len(columns) + 1:
        fail(f"{path.name} has {data.shape[1]} columns, expected {len(columns) + 1}")
    if not np.all(np.isfinite(data)):
        fail(f"{path.name} holds a value that is not finite")
    return data[:, 0], {name: data[:, i + 1] for i, name in enumerate(columns)}


def crossings(t, v, direction):
    """Times where v crosses zero upwards (+1) or downwards (-1), linearly interpolated."""
    if direction > 0:
        index = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        index = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    return t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


# Stimuli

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


def clock_sources(corner):
    """Quadrature 8 GHz clocks at collector level through 50 ohm, CKQ a quarter period late.

    Each clock starts from its common mode, because a clock parked at a rail while the
    operating point is found heats one side of every pair and leaves a thermal offset
    that lasts for nanoseconds.
    """
    lines = ["* quadrature clocks through 50 ohm"]
    high, low = corner.vcc, corner.vcc - 0.3
    middle = (high + low) / 2
    for name, delay in (("i", 0.0), ("q", PERIOD / 4)):
        start = CLOCK_START + delay
        for side, (up, down) in (("p", (high, low)), ("n", (low, high))):
            points = [(0.0, middle), (start, middle), (start + EDGE / 2, up), (start + UI - EDGE / 2, up),
                      (start + UI + EDGE / 2, down), (start + PERIOD - EDGE / 2, down),
                      (start + PERIOD + EDGE / 2, up)]
            text = " ".join(f"{t:.6e} {v:.4f}" for t, v in points)
            lines.append(f"vck{name}{side} src_ck{name}{side} 0 pwl({text}) r={start + EDGE / 2:.6e}")
            lines.append(f"rck{name}{side} src_ck{name}{side} ck{name}{side} 50")
    return lines


def pwl(bits, first_bit_time, ui, level_one, level_zero, idle=0):
    """PWL points of NRZ bits whose 50% crossings lie on the UI grid, idle level before the first bit."""
    level = {1: level_one, 0: level_zero}
    points = [(0.0, level[idle])]
    previous = idle
    for k, bit in enumerate(bits):
        edge = first_bit_time + k * ui
        if bit != previous:
            points.append((edge - EDGE / 2, level[previous]))
            points.append((edge + EDGE / 2, level[bit]))
        previous = bit
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def driver_lines(bits, first_bit_time, ui):
    """The bench driver: +-0.4 V open circuit each side through 50 ohm, AC coupled into the channel."""
    return [
        "* far-end driver and channel",
        f"vdatap src_p 0 pwl({pwl(bits, first_bit_time, ui, 0.4, -0.4)})",
        f"vdatan src_n 0 pwl({pwl(bits, first_bit_time, ui, -0.4, 0.4)})",
        "xdriver src_p src_n txp txn driver",
        "xchannel txp txn padp padn 0 line_card",
    ]


def supply_lines(corner):
    return [
        "* supplies and reference",
        f"vvcc vcc 0 {corner.vcc}",
        f"vvdd vdd 0 {corner.vdd}",
        "iiref vdd iref 50u",
    ]


def control_sources(levels):
    return ["* control lines"] + [f"v_{name} {name} 0 {value}" for name, value in sorted(levels.items())]


def sampler_line(name, clock, output, code_nets, sign, trim_nets, mon):
    return (f"x{name} dp dn {clock} {output} {output}b {' '.join(code_nets)} {sign} {' '.join(trim_nets)}"
            f" vbn vcc vdd 0 sampler mon={mon}")


def front_end(corner, levels):
    """Termination, bias, CTLE, interpolated clock and the five samplers with their muxes."""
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
        sampler_line("sep", "cka ckab", "ep", tap, "0", zeros, 0),
        sampler_line("sem", "cka ckab", "em", tap, "vdd", zeros, 0),
        sampler_line("sop", "ckbb ckb", "op", tap, "0", zeros, 0),
        sampler_line("som", "ckbb ckb", "om", tap, "vdd", zeros, 0),
        sampler_line("smon", "cka ckab", "mon", tap, "0", zeros, 1),
        "xmuxe ep epb em emb yo yob ye yeb 0 0 vbn vcc vdd 0 sel_mux",
        "xmuxo op opb om omb ye yeb yo yob 0 0 vbn vcc vdd 0 sel_mux",
    ]
    return lines


def idle_levels(corner, code=0):
    levels = interp_code_levels(code, corner.vdd)
    levels.update({"rate": 0.0, "cal_short": 0.0, "pd": 0.0})
    return levels


# Block characterisation at the corner

def pulse_response(corner, ui, label):
    """p(t) at the sampler input for one UI pulse of the driver, t from the pulse's 50% rising edge."""
    lead, tail = 12, 28
    bits = [0] * lead + [1] + [0] * tail
    first = CLOCK_START + 8 * PERIOD
    stop = first + len(bits) * ui
    lines = corner.preamble(f"pulse response at {label}")
    lines += front_end(corner, idle_levels(corner))
    lines += driver_lines(bits, first, ui)
    lines += [
        ".control",
        "set num_threads=1",
        "optran 1 1 1 1n 1u 0",
        "set wr_singlescale",
        f"tran {STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}",
        "linearize v(dp) v(dn)",
        f"wrdata pulse_{label}.txt v(dp)-v(dn)",
        "quit 0",
        ".endc",
        ".end",
    ]
    run_deck(corner, f"pulse_{label}", lines)
    t, data = read_table(corner.folder / f"pulse_{label}.txt", ["v"])
    v = data["v"]
    edge = first + lead * ui
    before = (t > edge - 6 * ui) & (t < edge - ui)
    if not np.any(before):
        fail(f"pulse_{label} holds no baseline")
    baseline = np.median(v[before])
    keep = t >= edge - 4 * ui
    return t[keep] - edge, (v[keep] - baseline) / 2


def clock_instants(corner, periods_per_code=2):
    """Absolute crossing times of the even (cka rising) and odd (ckb falling) sampler clocks for every code.

    The code steps once every two clock periods in one run, and each code is read in its last period.
    """
    dwell = periods_per_code * PERIOD
    begin = CLOCK_START + 4 * PERIOD
    stop = begin + 64 * dwell + PERIOD
    ramp = 40e-12
    levels = idle_levels(corner)
    codes = [idle_levels(corner, code) for code in range(64)]
    for name in [n for n in levels if n.startswith("pi_")]:
        points = [(0.0, codes[0][name])]
        for code in range(1, 64):
            if codes[code][name] != codes[code - 1][name]:
                moment = begin + code * dwell
                points += [(moment, codes[code - 1][name]), (moment + ramp, codes[code][name])]
        levels[name] = "pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"
    lines = corner.preamble("sampler clock instant for every interpolator code")
    lines += front_end(corner, levels)
    lines = [line for line in lines if not line.startswith(("xctle", "xterm"))]
    lines += [
        "* quiet data at the sampler inputs",
        f"vdp dp 0 {corner.vcc - 0.15}",
        f"vdn dn 0 {corner.vcc - 0.25}",
        ".control",
        "set num_threads=1",
        "optran 1 1 1 1n 1u 0",
        "set wr_singlescale",
        f"tran {STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}",
        "linearize v(cka) v(ckab) v(ckb) v(ckbb)",
        "wrdata clock_instants.txt v(cka)-v(ckab) v(ckb)-v(ckbb)",
        "quit 0",
        ".endc",
        ".end",
    ]
    run_deck(corner, "clock_instants", lines)

    t, data = read_table(corner.folder / "clock_instants.txt", ["even", "odd"])
    rising = crossings(t, data["even"], +1)
    falling = crossings(t, data["odd"], -1)
    even, odd = np.empty(64), np.empty(64)
    for code in range(64):
        window_start = begin + code * dwell + ramp + (periods_per_code - 1) * PERIOD
        window_stop = window_start + PERIOD
        inside_even = rising[(rising >= window_start) & (rising < window_stop)]
        inside_odd = falling[(falling >= window_start) & (falling < window_stop)]
        if inside_even.size != 1 or inside_odd.size != 1:
            fail(f"the sampler clock does not run cleanly at interpolator code {code}")
        even[code] = inside_even[0] % PERIOD
        odd[code] = inside_odd[0] % PERIOD
    return even, odd


def unwrap_codes(instants):
    """Turn per-code instants modulo one period into a rising sequence starting at code 0."""
    steps = np.diff(instants)
    steps = (steps + PERIOD / 2) % PERIOD - PERIOD / 2
    return instants[0] + np.concatenate([[0.0], np.cumsum(steps)])


def threshold_step(corner):
    """Input-referred threshold of a data sampler at tap codes 0 and 64, from its tracking master."""
    levels = {"ckp": corner.vcc - 1.2, "ckn": corner.vcc - 0.9, "pd": 0.0}
    thresholds = {}
    for code in (0, 64):
        tap = code_levels("th", code, 7, corner.vdd)
        lines = corner.preamble(f"sampler threshold at tap code {code}")
        lines += supply_lines(corner) + control_sources({**levels, **tap})
        lines += [
            "* one data sampler with its master tracking",
            "xbias iref pd vbn vcc vdd 0 bias",
            f"vcm cm 0 {corner.vcc - 0.2}",
            "vdp dp 0 0",
            "bdn dn 0 v = 2 * v(cm) - v(dp)",
            sampler_line("s", "ckp ckn", "q", [f"th{i}" for i in range(7)], "0", ["0"] * 6, 0),
            ".control",
            "set num_threads=1",
        "optran 1 1 1 1n 1u 0",
        "set wr_singlescale",
            f"dc vdp {corner.vcc - 0.6} {corner.vcc + 0.2} 0.5m",
            "let vin = v(dp) - v(dn)",
            "let vout = v(xs.mp) - v(xs.mn)",
            f"wrdata threshold_{code}.txt vin vout",
            "quit 0",
            ".endc",
            ".end",
        ]
        run_deck(corner, f"threshold_{code}", lines)
        _, data = read_table(corner.folder / f"threshold_{code}.txt", ["vin", "vout"])
        vin, vout = data["vin"], data["vout"]
        rising = crossings(vin, vout, +1)
        if rising.size != 1:
            fail(f"the sampler's master does not cross once at tap code {code}")
        thresholds[code] = float(rising[0])
    step = (thresholds[64] - thresholds[0]) / 64
    if not step > 0:
        fail(f"the tap DAC step is not positive ({step:.4g} V)")
    return thresholds[0], step


def sampler_aperture(corner, even_instant):
    """Decision instant of a data sampler against its clock crossing, from a vernier of data edges."""
    cycles = range(10, 71)
    offsets = {n: (n - 40) * 1e-12 for n in cycles}
    toggles = [even_instant + n * PERIOD + offsets[n] for n in cycles]
    high, low = corner.vcc - 0.05, corner.vcc - 0.35
    points = [(0.0, low)]
    level = 0
    for moment in toggles:
        points.append((moment - EDGE / 2, high if level else low))
        level ^= 1
        points.append((moment + EDGE / 2, high if level else low))
    text_p = " ".join(f"{t:.6e} {v:.4f}" for t, v in points)
    text_n = " ".join(f"{t:.6e} {2 * corner.vcc - 0.4 - v:.4f}" for t, v in points)
    stop = toggles[-1] + 2 * PERIOD
    lines = corner.preamble("sampler aperture")
    lines += [line for line in front_end(corner, idle_levels(corner)) if not line.startswith(("xctle", "xterm"))]
    lines += [
        "* data edges straight into the samplers through 50 ohm",
        f"vsp srcp 0 pwl({text_p})",
        f"vsn srcn 0 pwl({text_n})",
        "rsp srcp dp 50",
        "rsn srcn dn 50",
        ".control",
        "set num_threads=1",
        "optran 1 1 1 1n 1u 0",
        "set wr_singlescale",
        f"tran {STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}",
        "linearize v(dp) v(dn) v(cka) v(ckab) v(ep) v(epb)",
        "wrdata aperture.txt v(dp)-v(dn) v(cka)-v(ckab) v(ep)-v(epb)",
        "quit 0",
        ".endc",
        ".end",
    ]
    run_deck(corner, "aperture", lines)
    t, data = read_table(corner.folder / "aperture.txt", ["data", "clock", "q"])
    clock_edges = crossings(t, data["clock"], +1)
    data_edges = np.sort(np.concatenate([crossings(t, data["data"], +1), crossings(t, data["data"], -1)]))
    captured = []
    for n, moment in zip(cycles, toggles):
        edge = clock_edges[np.argmin(np.abs(clock_edges - (even_instant + n * PERIOD)))]
        data_edge = data_edges[np.argmin(np.abs(data_edges - moment))]
        new_value = (cycles.index(n) + 1) % 2
        decision = int(np.interp(edge + 0.6 * PERIOD, t, data["q"]) > 0)
        captured.append((data_edge - edge, decision == new_value))
    early = [lead for lead, new in captured if new]
    late = [lead for lead, new in captured if not new]
    if not early or not late:
        fail("the aperture vernier did not find the decision instant")
    flip = 0.5 * (max(early) + min(late))
    if max(early) > min(late):
        log(f"aperture vernier is not clean: new data captured up to {max(early) * 1e12:.1f} ps, "
            f"old data from {min(late) * 1e12:.1f} ps")
    return flip


# Model

def model_stage(corner):
    t16, p16 = pulse_response(corner, UI, "16g")
    t8, p8 = pulse_response(corner, 2 * UI, "8g")
    even, odd = clock_instants(corner)
    aperture = sampler_aperture(corner, even[0])
    threshold0, tap_step = threshold_step(corner)

    # code to instant on the pulse's time axis
    instants = unwrap_codes(even) + aperture - FIRST_BIT
    peak = t16[int(np.argmax(p16))]
    instants += PERIOD * np.ceil((peak - PERIOD - instants[0]) / PERIOD)
    code, _, criterion, table, t_sample = model.train(p16, t16, instants, UI, seed=SEED)
    r = model.conditional_cursors(p16, t16, t_sample, UI, seed=SEED)
    tap_code = int(np.clip(round(r[1] / tap_step), 0, 127))
    h = tap_code * tap_step
    opening_16g = model.opening_ui(p16, t16, model.phase_grid(t_sample, UI), UI, h, seed=SEED)

    # 8 Gb/s: best phase by E over a fine grid, as the 4 GHz search would find it
    ui8 = 2 * UI
    peak8 = t8[int(np.argmax(p8))]
    grid8 = peak8 + np.arange(-ui8, ui8 / 2, 1e-12)
    scores = [model.eye_criterion(model.conditional_cursors(p8, t8, s, ui8, seed=SEED)) for s in grid8]
    t8_sample = grid8[int(np.argmax(scores))]
    r8 = model.conditional_cursors(p8, t8, t8_sample, ui8, seed=SEED)
    h8 = int(np.clip(round(r8[1] / tap_step), 0, 127)) * tap_step
    opening_8g = model.opening_ui(p8, t8, model.phase_grid(t8_sample, ui8), ui8, h8, seed=SEED)

    figures = {
        "pulse_peak_mv": 1e3 * float(p16.max()),
        "pulse_peak_ps": 1e12 * peak,
        "aperture_ps": 1e12 * aperture,
        "sampler_offset_mv": 1e3 * threshold0,
        "tap_step_mv": 1e3 * tap_step,
        "trained_code": code,
        "trained_tap_code": tap_code,
        "trained_e_mv": 1e3 * criterion,
        "trained_phase_ui": (t_sample - peak) / UI,
        "duty_error_ps": 1e12 * float(np.mean((odd - even) % PERIOD) - UI),
        "opening_16g_ui": opening_16g,
        "opening_8g_ui": opening_8g,
        "e_8g_mv": 1e3 * float(max(scores)),
    }
    return figures, {"p": p16, "t": t16, "code": code, "tap_code": tap_code, "h": h,
                     "t_sample": t_sample, "aperture": aperture, "table": table}


# Transistor lane

FAST_NETS = ["xlane.dp", "xlane.dn", "xlane.cka", "xlane.ckab", "xlane.ckb", "xlane.ckbb",
             "xlane.ye", "xlane.yeb", "xlane.yo", "xlane.yob",
             "xlane.d4qf", "xlane.d4qfb", "xlane.d4if", "xlane.d4ifb"]
OUTPUTS = [f"rx_data{i}" for i in range(64)] + [f"rx_mon{i}" for i in range(8)] + ["rx_clk"]


def lane_subset(corner, keep, name):
    """A copy of the lane subcircuit holding only the named instances, in the run folder."""
    out, skip = [], False
    for line in (ROOT / "ip" / "lane.sp").read_text().splitlines():
        if line.startswith("+"):
            if not skip:
                out.append(line)
            continue
        skip = (line.startswith("x") and line.split()[0] not in keep) or line.startswith("cw_")
        if not skip:
            out.append(line)
    path = corner.folder / f"{name}.sp"
    path.write_text("\n".join(out) + "\n")
    return path


def front_end_state(corner, lines):
    """Operating point of termination, bias and CTLE with the channel, as .nodeset lines for the whole lane."""
    subset = lane_subset(corner, {"xterm", "xbias", "xctle"}, "lane_front_end")
    deck = [line.replace(str(ROOT / "ip" / "lane.sp"), str(subset)) for line in lines]
    deck += [".control", "set num_threads=1", "op", "print all", "quit 0", ".endc", ".end"]
    text = run_deck(corner, "front_end_state", deck)
    kept = []
    for line in text.splitlines():
        parts = line.split()
        if len(parts) != 3 or parts[1] != "=" or "#" in parts[0]:
            continue
        node = parts[0].lower()
        if node.startswith(("xlane.", "xchannel.", "xdriver.", "txp", "txn", "padp", "padn")):
            kept.append(f".nodeset v({node})={float(parts[2]):.6g}")
    if not any(line.startswith(".nodeset v(xlane.vbn)=") for line in kept):
        fail("the front end's operating point holds no vbn")
    return kept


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


def lane_levels(corner, code, tap_code):
    levels = interp_code_levels(code, corner.vdd)
    for stream in ("even", "odd"):
        levels.update(code_levels(f"tap_{stream}", tap_code, 7, corner.vdd))
    for sampler in range(5):
        levels.update({f"ofs{sampler}_{bit}": 0.0 for bit in range(6)})
    levels.update(code_levels("mon_th", 0, 7, corner.vdd, sign="mon_th7"))
    levels.update({"sel_force0": 0.0, "sel_force1": 0.0, "sel_value0": 0.0, "sel_value1": 0.0,
                   "cal_short": 0.0, "pd": 0.0, "rate": 0.0})
    return levels


def lane_deck(corner, bits, code, tap_code):
    stop = FIRST_BIT + len(bits) * UI
    lines = corner.preamble("transistor lane, PRBS7 at 16 Gb/s")
    lines += supply_lines(corner) + clock_sources(corner)
    lines += driver_lines(bits, FIRST_BIT, UI)
    lines += control_sources(lane_levels(corner, code, tap_code))
    ramp = 25e-12
    lines += [
        "* divider reset, released a fixed number of clocks before the first bit",
        f"v_div_rst div_rst 0 pwl(0 {corner.vdd} {RESET_RELEASE - ramp:.6e} {corner.vdd} {RESET_RELEASE + ramp:.6e} 0)",
        "* free-running reference clock",
        f"v_refclk refclk 0 pulse(0 {corner.vdd} 1n 100p 100p 3.9n 8n)",
        "* the lane",
    ]
    lines += lane_instance()
    lines += front_end_state(corner, lines)
    saved = " ".join(FAST_NETS + OUTPUTS)
    lines += [
        ".control",
        "set num_threads=1",
        "optran 1 1 1 1n 1u 0",
        "set wr_singlescale",
        f"save {saved} vvcc#branch vvdd#branch",
        f"tran {STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}",
        "linearize",
        "wrdata lane_fast.txt " + " ".join(f"v({net})" for net in FAST_NETS) + " vvcc#branch vvdd#branch",
        "wrdata lane_out.txt " + " ".join(f"v({net})" for net in OUTPUTS),
        "quit 0",
        ".endc",
        ".end",
    ]
    return lines, stop


def capture_margins(t, clock, output):
    """Least time from a mux output crossing to the next capture edge, and from a capture edge to the next crossing."""
    edges = np.sort(np.concatenate([crossings(t, clock, +1), crossings(t, clock, -1)]))
    changes = np.sort(np.concatenate([crossings(t, output, +1), crossings(t, output, -1)]))
    early, late = [], []
    for edge in edges:
        before = changes[changes <= edge]
        after = changes[changes > edge]
        if before.size and after.size:
            early.append(edge - before[-1])
            late.append(after[0] - edge)
    if not early:
        fail("no demux capture edge lies between two mux output changes")
    return min(early), min(late)


def first_bit_index(trained, word_edge):
    """Sent bit at offset 0 of the word read at word_edge, from the design's fixed latency."""
    return int(round((word_edge - WORD_LATENCY - FIRST_BIT - trained["t_sample"] - UI) / UI))


def best_alignment(bits, words, positions):
    """Alignment with the fewest errors, printed only as a diagnostic of the latency."""
    best = None
    for first in range(0, len(bits) - WORD_BITS * len(words)):
        errors, _ = measure.compare_words(bits, words, first, positions=positions)
        if best is None or errors < best[1]:
            best = (first, errors)
    return best


def lane_stage(corner, trained):
    bits = prbs.prbs7(LANE_BITS, seed=SEED)
    code, tap_code, h = trained["code"], trained["tap_code"], trained["h"]
    lines, stop = lane_deck(corner, bits, code, tap_code)
    log(f"lane deck: {LANE_BITS} bits, code {code}, tap code {tap_code}, {stop * 1e9:.1f} ns")
    run_deck(corner, "lane", lines, minutes=35)
    fast_names = [net.split(".")[1] for net in FAST_NETS] + ["icc", "idd"]
    t, fast = read_table(corner.folder / "lane_fast.txt", fast_names)
    t_out, out = read_table(corner.folder / "lane_out.txt", OUTPUTS)
    figures = {"bits_simulated": LANE_BITS}

    # capture words at the middle of each word clock period
    threshold = corner.vdd / 2
    word_edges = crossings(t_out, out["rx_clk"] - threshold, -1)
    word_edges = word_edges[word_edges > RESET_RELEASE]
    words = [[int(np.interp(edge, t_out, out[f"rx_data{n}"]) > threshold) for n in range(64)]
             for edge in word_edges]
    if not word_edges.size:
        fail("rx_clk never ran after the divider reset")
    positions = measure.word_bit_positions(**WORD_MAPPING)
    firsts = [first_bit_index(trained, edge) for edge in word_edges]
    usable = [w for w, first in enumerate(firsts) if first >= SETTLE_BITS and first + WORD_BITS <= len(bits)]
    if not usable:
        fail("no whole word of settled bits was captured")
    for w in usable[1:]:
        if firsts[w] != firsts[usable[0]] + WORD_BITS * (w - usable[0]):
            fail(f"word {w} does not follow word {usable[0]} by {WORD_BITS} bits")
    chosen = [words[w] for w in usable]
    errors, compared = measure.compare_words(bits, chosen, firsts[usable[0]], positions=positions)
    figures["bit_errors"] = errors
    figures["bits_compared"] = compared
    figures["first_word_bit"] = firsts[usable[0]]
    search = best_alignment(bits, chosen, positions)
    figures["diagnostic_best_first_bit"] = search[0]
    figures["diagnostic_best_errors"] = search[1]

    # eye at the sampler input, at the transistors' own sampling instants
    aperture = trained["aperture"]
    v = fast["dp"] - fast["dn"]
    even_edges = crossings(t, fast["cka"] - fast["ckab"], +1) + aperture
    odd_edges = crossings(t, fast["ckb"] - fast["ckbb"], -1) + aperture
    instants = np.sort(np.concatenate([even_edges, odd_edges]))
    index = np.rint((instants - FIRST_BIT - trained["t_sample"]) / UI).astype(int)
    keep = (index >= SETTLE_BITS) & (index < len(bits) - 1)
    instants, index = instants[keep], index[keep]
    if index.size < 100:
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

    # capture windows of the first demux stages
    settled = t > FIRST_BIT + SETTLE_BITS * UI
    for stream, clock, output in (("even", "d4qf", "ye"), ("odd", "d4if", "yo")):
        early, late = capture_margins(t[settled], fast[clock][settled] - fast[clock + "b"][settled],
                                      fast[output][settled] - fast[output + "b"][settled])
        figures[f"{stream}_margin_early_ps"] = 1e12 * early
        figures[f"{stream}_margin_late_ps"] = 1e12 * late

    # energy over whole word periods at the end of the run
    window = t > stop - 8e-9
    icc = -float(np.mean(fast["icc"][window]))
    idd = -float(np.mean(fast["idd"][window]))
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
    for name, value in lane_stage(corner, trained).items():
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    main()
