#!/usr/bin/env python3
# DFE loop bench

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tacklane import bench, prbs  # noqa: E402

bench.NAME = "dfe"

UI = 62.5e-12
PERIOD = 2 * UI
EDGE = 20e-12
STEP = 1e-12
# At 4 ps the loop read 39.10 ps at tt on the extracted core, against 39.0 ps at 3 ps, in half the CPU time.
MAX_STEP = 4e-12
RAMP = 0.5e-9

# data at collector level, each side about vcc - 0.2 V
# Every bit is a main cursor of 100 mV a side and a post-cursor of 40% of it, with 20 ps edges.
# A bit that changes sign and is repeated by the next bit carries a main cursor of 30%: it is then
# closer to zero than the tap, so only the sampler picked by the previous decision gets it right,
# and the next bit moves that pick while the bit is still held.
DATA_LOW = 0.2
CURSOR = 0.1
POST = 0.4
WEAK = 0.3
SEED = 0x7F
BITS = 72
FIRST_BIT = 1.0e-9
SETTLE_BITS = 2

# clock at the interpolator's output level, through its 190 ohm load
CLOCK_SWING = 0.3
CLOCK_SOURCE_OHMS = 190

# The samplers decide about 15 ps ahead of their clock crossing, so the crossing is put 15 ps
# after the middle of each bit. CLOCK_DELAY is clkbuf's delay to the sampler pins at tt.
SAMPLE_LAG = 15e-12
CLOCK_DELAY = 17e-12
LAG_LIMITS = (0.0, 30e-12)

# tap of about 80 mV, 40 LSB
TAP_CODE = 40

# bench tail reference, ten unit tails at 100 uA each
REFERENCE_CURRENT = 1e-3
REFERENCE_UNITS = 10
VBN_HOLD = 100e-9
VBN_DRIFT = 2e-3

# reading the decisions
READ_DELAY = 50e-12
DECIDED = 0.1

NETS = ["v(cka)-v(ckab)", "v(ckbb)-v(ckb)", "v(ep)-v(epb)", "v(em)-v(emb)", "v(op)-v(opb)",
        "v(om)-v(omb)", "v(ye)-v(yeb)", "v(yo)-v(yob)", "v(vbn)"]
COLUMNS = ["clock_even", "clock_odd", "even_plus", "even_minus", "odd_plus", "odd_minus",
           "mux_even", "mux_odd", "vbn"]


log = bench.log
fail = bench.fail
Corner = bench.Corner
run_deck = bench.run_deck
read_table = bench.read_table


# Stimulus

def pattern(count=BITS, seed=SEED):
    """PRBS7 signs and main-cursor weights, the weak bits at WEAK."""
    signs = 2 * prbs.prbs7(count, seed) - 1
    weights = np.ones(count)
    for k in range(1, count - 1):
        if signs[k] != signs[k - 1] and signs[k + 1] == signs[k]:
            weights[k] = WEAK
    return signs, weights


def levels(signs, weights):
    """Level of each side about its common mode in every bit, main cursor plus post-cursor."""
    main = CURSOR * signs * weights
    return main + POST * np.concatenate([[main[0]], main[:-1]])


def pwl_text(values, first_bit):
    """PWL points of one side, flat through each bit, with EDGE-long ramps centred on the bit boundaries."""
    points = [(0.0, values[0])]
    for k in range(1, len(values)):
        boundary = first_bit + (k - 0.5) * UI
        if values[k] != values[k - 1]:
            points += [(boundary - EDGE / 2, values[k - 1]), (boundary + EDGE / 2, values[k])]
    return " ".join(f"{t:.6e} {v:.5f}" for t, v in points)


def ramp(value):
    return f"pwl(0 0 {RAMP:.3e} {value:.6g})"


def clock_lines(corner, first_edge):
    """Clock pair through the interpolator's load: a fundamental and a sixth of its third harmonic a side.

    The third harmonic flattens the top, and a smooth source costs far fewer time steps than a
    trapezoid. The positive side crosses the negative one upwards at first_edge, every PERIOD.
    """
    high, low = corner.vcc, corner.vcc - CLOCK_SWING
    middle, half = (high + low) / 2, (high - low) / 2
    amplitude = half / (np.sqrt(3) / 2)
    frequency = 1 / PERIOD
    phase = -360 * frequency * first_edge
    lines = [f"vckcm ckcm 0 {ramp(middle)}"]
    for side, sign, node in (("p", 1, "pick"), ("n", -1, "pickb")):
        lines += [
            f"vck{side}1 src_{side} mid_{side} sin(0 {sign * amplitude:.6f} {frequency:.6e} 0 0 {phase:.4f})",
            f"vck{side}3 mid_{side} ckcm sin(0 {sign * amplitude / 6:.6f} {3 * frequency:.6e} 0 0 {3 * phase:.4f})",
            f"rck{side} src_{side} {node} {CLOCK_SOURCE_OHMS}",
        ]
    return lines


def code_nets(code, bits=7):
    return ["vdd" if (code >> i) & 1 else "0" for i in range(bits)]


def deck(corner, vbn, signs, weights):
    """Both streams' DFE cores with their DACs, the monitor, clkbuf, the dividers and the demultiplexers."""
    side = levels(signs, weights)
    tap = " ".join(code_nets(TAP_CODE))
    trim = " ".join(["0"] * 6)
    first_edge = (FIRST_BIT + SAMPLE_LAG - CLOCK_DELAY) % PERIOD
    lines = [
        "* DFE loop, PRBS7 at 16 Gb/s",
        f".include {corner.header}",
        f".include {corner.netlist}",
        "",
        "* Loosen the current and voltage tolerances to 100 pA and 10 uV, far below these mA and mV signals.",
        ".option klu rshunt=1e12 abstol=1e-10 vntol=1e-5",
        "",
        "* supplies ramped from zero",
        f"vvcc vcc 0 {ramp(corner.vcc)}",
        f"vvdd vdd 0 {ramp(corner.vdd)}",
        "",
        "* tail reference",
        "* The tails' gates would take tens of ns to charge through the reference from zero, so a large",
        "* bench capacitor starts vbn at the reference's own level, found by a separate operating point.",
        f"iref vcc vbn {REFERENCE_CURRENT:.4g}",
        f"xmref vbn vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2 m={REFERENCE_UNITS}",
        f"cvbn vbn 0 {VBN_HOLD:.3g}",
        f".ic v(vbn)={vbn:.6f}",
        "",
        "* clock from the interpolator",
    ]
    lines += clock_lines(corner, first_edge)
    lines += [
        "xclkbuf pick pickb cka ckab ckb ckbb ckc ckcb vbn vcc 0 clkbuf",
        "",
        "* data at the CTLE's output level through 50 ohm",
        f"vdcm dcm 0 {ramp(corner.vcc - DATA_LOW)}",
        f"vdp srcp dcm pwl({pwl_text(side, FIRST_BIT)})",
        f"vdn srcn dcm pwl({pwl_text(-side, FIRST_BIT)})",
        "rdp srcp dp 50",
        "rdn srcn dn 50",
        "",
        "* sample each stream at +h and -h and unroll the tap, as in the lane",
        "xeven dp dn cka ckab yo yob ye yeb ep epb em emb sum_ep sum_epb sum_em sum_emb force_ea force_eb"
        " vbn vcc 0 dfe_core",
        f"xdac_even_plus sum_ep sum_epb {tap} 0 {trim} vbn vdd 0 sampler_dac mon=0",
        f"xdac_even_minus sum_em sum_emb {tap} vdd {trim} vbn vdd 0 sampler_dac mon=0",
        "xsel_even 0 0 force_ea force_eb vbn vcc vdd 0 sel_force",
        "xodd dp dn ckbb ckb ye yeb yo yob op opb om omb sum_op sum_opb sum_om sum_omb force_oa force_ob"
        " vbn vcc 0 dfe_core",
        f"xdac_odd_plus sum_op sum_opb {tap} 0 {trim} vbn vdd 0 sampler_dac mon=0",
        f"xdac_odd_minus sum_om sum_omb {tap} vdd {trim} vbn vdd 0 sampler_dac mon=0",
        "xsel_odd 0 0 force_oa force_ob vbn vcc vdd 0 sel_force",
        "cw_ye ye 0 20f",
        "cw_yeb yeb 0 20f",
        "cw_yo yo 0 20f",
        "cw_yob yob 0 20f",
        "",
        "* the monitor",
        f"xmonitor dp dn cka ckab mon monb {' '.join(['0'] * 8)} {trim} vbn vcc vdd 0 sampler mon=1",
        "",
        "* divide, demultiplex and retime as in the lane",
        "xdiv4 ckc ckcb d4i d4ib d4q d4qb d4if d4ifb d4qf d4qfb 0 vbn vcc vdd 0 div2",
        "xdiv2 d4if d4ifb d2i d2ib d2q d2qb d2if d2ifb d2qf d2qfb 0 vbn vcc vdd 0 div2",
        "xdemux_even ye yeb d4qf d4qfb d2qf d2qfb e0 e0b e1 e1b e2 e2b e3 e3b vbn vcc 0 demux14",
        "xdemux_odd yo yob d4if d4ifb d2qf d2qfb o0 o0b o1 o1b o2 o2b o3 o3b vbn vcc 0 demux14",
        "xmon_retime mon monb d2if d2ifb mr mrb vbn vcc 0 mon_retime",
        "",
    ]
    stop = FIRST_BIT + (len(signs) + 1) * UI
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "save " + " ".join(sorted({net for text in NETS for net in text.replace("-", " ").split()})),
        f"tran {STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e} uic",
        f"wrdata dfe_tran.txt {' '.join(NETS)}",
        "quit 0",
        ".endc",
        ".end",
    ]
    return lines


def reference_deck(corner):
    return [
        "* tail reference level",
        f".include {corner.header}",
        f"vvcc vcc 0 {corner.vcc}",
        f"iref vcc vbn {REFERENCE_CURRENT:.4g}",
        f"xmref vbn vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2 m={REFERENCE_UNITS}",
        ".control",
        "set num_threads=1",
        "op",
        "print v(vbn)",
        "quit 0",
        ".endc",
        ".end",
    ]


def reference_level(corner):
    text = run_deck(corner, "dfe_reference", reference_deck(corner))
    for line in text.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[0].lower() == "v(vbn)" and parts[1] == "=":
            return float(parts[2])
    fail("the reference deck printed no v(vbn)")


# Figures

def crossings(t, v, direction):
    """Times where v crosses zero upwards (+1), downwards (-1) or either way (0), linearly interpolated."""
    up = (v[:-1] < 0) & (v[1:] >= 0)
    down = (v[:-1] > 0) & (v[1:] <= 0)
    index = np.nonzero(up if direction > 0 else down if direction < 0 else up | down)[0]
    return t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def at(t, v, moment):
    return float(np.interp(moment, t, v))


def sampling_edges(t, clock, count):
    """The sampler clock edge of every bit, the even stream's for even bits, checked against the bit grid."""
    even = crossings(t, clock["even"], +1)
    odd = crossings(t, clock["odd"], +1)
    edges = np.empty(count)
    for k in range(count):
        middle = FIRST_BIT + k * UI
        stream = even if k % 2 == 0 else odd
        ahead = stream[stream > middle - UI / 2]
        if ahead.size == 0 or ahead[0] > middle + UI / 2 + LAG_LIMITS[1]:
            fail(f"no sampler clock edge was found for bit {k}")
        edges[k] = ahead[0]
    lag = edges - (FIRST_BIT + np.arange(count) * UI)
    if lag.min() < LAG_LIMITS[0] or lag.max() > LAG_LIMITS[1]:
        fail(f"the sampler clock edges lie {1e12 * lag.min():.1f} to {1e12 * lag.max():.1f} ps after the "
             f"middle of their bits, outside {1e12 * LAG_LIMITS[0]:.0f} to {1e12 * LAG_LIMITS[1]:.0f} ps")
    return edges, lag


def figures(t, data, signs):
    count = len(signs)
    edges, lag = sampling_edges(t, {"even": data["clock_even"], "odd": data["clock_odd"]}, count)
    mux = {0: data["mux_even"], 1: data["mux_odd"]}
    plus = {0: data["even_plus"], 1: data["odd_plus"]}
    minus = {0: data["even_minus"], 1: data["odd_minus"]}

    # read every decision READ_DELAY after its clock edge
    checked = range(SETTLE_BITS, count)
    decided, decisive, errors = {}, [], 0
    for k in checked:
        moment = edges[k] + READ_DELAY
        output = at(t, mux[k % 2], moment)
        decided[k] = 1 if output > 0 else -1
        if signs[k] * output < DECIDED:
            errors += 1
            log(f"bit {k} read {1e3 * output:.0f} mV, sent {'1' if signs[k] > 0 else '0'}")
        if at(t, plus[k % 2], moment) * at(t, minus[k % 2], moment) < 0:
            decisive.append(k)

    # time the loop where the next bit turns the select while a decisive bit is held
    # The other stream's mux output is this mux's select, so this mux output flips once the next
    # decision has crossed the other sampler and both muxes.
    loops, selects = [], []
    for k in decisive:
        if k - 1 not in decided or k + 1 not in decided or decided[k - 1] == decided[k + 1]:
            continue
        edge = edges[k + 1]
        own = crossings(t, mux[k % 2], 0)
        own = own[(own > edge) & (own < edge + PERIOD)]
        other = crossings(t, mux[(k + 1) % 2], 0)
        other = other[(other > edge) & (other < edge + PERIOD)]
        if own.size == 0 or other.size == 0:
            fail(f"the select decided bit {k}, but no mux output crossed within a clock period of bit {k + 1}'s edge")
        loops.append(own[0] - edge)
        selects.append(other[0] - edge)
        log(f"bit {k}: select after {1e12 * selects[-1]:.1f} ps, held mux output after {1e12 * loops[-1]:.1f} ps")
    if not loops:
        fail("no bit timed the loop")
    worst = int(np.argmax(loops))
    return {
        "loop_delay_ps": 1e12 * loops[worst],
        "loop_select_ps": 1e12 * selects[worst],
        "loop_select_to_output_ps": 1e12 * (loops[worst] - selects[worst]),
        "loop_bits": len(loops),
        "bit_errors": errors,
        "bits_checked": len(checked),
        "select_decisive_bits": len(decisive),
        "clock_lag_min_ps": 1e12 * float(lag.min()),
        "clock_lag_max_ps": 1e12 * float(lag.max()),
    }


def main():
    corner = Corner()
    log(f"corner {corner.name}: vcc {corner.vcc} V, vdd {corner.vdd} V")
    signs, weights = pattern()
    log(f"{len(signs)} bits of PRBS7, {int(np.sum(weights < 1))} of them weak")

    vbn = reference_level(corner)
    log(f"tail reference at {vbn:.4f} V")
    run_deck(corner, "dfe_tran", deck(corner, vbn, signs, weights))
    t, data = read_table(corner.folder / "dfe_tran.txt", COLUMNS)

    # the tails must hold their level through the bits
    window = t >= FIRST_BIT
    drift = float(np.max(np.abs(data["vbn"][window] - vbn)))
    log(f"vbn within {1e3 * drift:.2f} mV of the reference through the bits")
    if drift > VBN_DRIFT:
        fail(f"vbn moved by {1e3 * drift:.1f} mV during the bits")

    for name, value in figures(t, data, signs).items():
        print(f"{name} = {value:.6g}", flush=True)
    log("done")


if __name__ == "__main__":
    main()
