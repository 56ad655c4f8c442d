#!/usr/bin/env python3
# Select override bench

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tacklane import bench  # noqa: E402

bench.NAME = "selforce"

# Times are in ns.
NS = 1e-9

# power-up
SUPPLY_RAMP = 10.0
VDD_START = 2.0
VDD_END = 12.0
VALUE_HIGH = 12.5

# sampler clock and step bound
# The step is bounded to 10 ps through the power-up, because the samplers' latches resolve from
# their power-up balance as the bias comes up, and steps of 20 to 40 ps there sent the demux load
# pair's thermal node to NaN at some corners. The deck then steps at up to 20 ps while the bias
# settles and the clock holds. The clock starts on a whole period, and the bound returns with it,
# because its first edge at 20 ps did the same. At 28 ns vbn is still about 8 mV high at ss_hot,
# but the figures there moved by at most 0.2 mV and 0.1% for clock starts from 28 to 44 ns.
POWERUP_BOUND_END = 16.0
CLOCK_START = 28.0
CLOCK_GHZ = 1.0
IDLE_STEP = 20e-12
CLOCKED_STEP = 10e-12

# override steps from each force edge
# The live select toggles to the forced side and back, the forced sampler's data flips and
# returns, and the force releases. The first level under the force is read 3 ns after its edge,
# the takeover's limit. Each level is read on a whole or half ns, a quarter period from the
# nearest clock edge, and each data step comes while the masters track.
FORCE_DELAY = 2.0
STEPS = {"first": 3.0, "toggle": 3.5, "middle": 5.0, "back": 5.5, "last": 7.0, "flip": 7.5,
         "flipped": 9.0, "restore": 9.5, "release": 11.0, "returned": 13.5, "switch": 14.0,
         "normal": 15.5, "next": 16.0}
DATA_FLIP = 0.1

LIVE_LEVEL = 0.1
EDGE = 20e-12
CONTROL_EDGE = 100e-12

NETS = ["v(yp)-v(yn)", "v(force)", "v(vdd)", "v(vbn)", "v(force_a)", "v(force_b)",
        "v(xdut.follow_p)", "v(xdut.follow_n)", "v(xdut.pass_a)", "v(xdut.pass_b)",
        "v(xforce.shift_a_n)", "v(xforce.shift_b_n)"]
COLUMNS = ["out", "force", "vdd", "vbn", "force_a", "force_b", "follow_p", "follow_n", "pass_a", "pass_b",
           "shift_a_n", "shift_b_n"]


log = bench.log
fail = bench.fail


# Stimulus

def schedule():
    """Edges and read times of both overrides, in ns."""
    plan = {"a": {}, "b": {}, "select": [], "data": []}
    edge = CLOCK_START + FORCE_DELAY
    for side in "ab":
        plan[side] = {name: edge + offset for name, offset in STEPS.items()}
        plan[side]["force"] = edge
        plan["select"] += [(plan[side]["toggle"], side == "a"), (plan[side]["back"], side == "b")]
        plan["data"] += [(plan[side]["flip"], -DATA_FLIP if side == "a" else DATA_FLIP),
                         (plan[side]["restore"], 0.0)]
        edge += STEPS["next"]
    plan["select"].insert(2, (plan["a"]["switch"], True))
    plan["normal"] = {"b": plan["a"]["force"] - 0.5, "a": plan["a"]["normal"]}
    plan["value_low"] = plan["a"]["release"] + 1.0
    plan["stop"] = plan["b"]["returned"]
    return plan


def pwl(points):
    return "pwl(" + " ".join(f"{time * NS:.5e} {value}" for time, value in points) + ")"


def stepped(points, steps, edge):
    """PWL of a level that starts with points and then steps to each (time, level), each step edge seconds long."""
    points = list(points)
    for time, level in steps:
        points += [(time, points[-1][1]), (time + edge / NS, level)]
    return pwl(points)


def deck(corner, plan, limiter):
    if abs(CLOCK_START * CLOCK_GHZ - round(CLOCK_START * CLOCK_GHZ)) > 1e-9:
        fail("the clock must start on a whole number of periods")
    high, low = "{vcc}", "{vcc-0.3}"
    select = [(time, high if picks_a else low) for time, picks_a in plan["select"]]
    inverse = [(time, low if picks_a else high) for time, picks_a in plan["select"]]
    a, b = plan["a"], plan["b"]
    force = [(a["force"], "{vdd}"), (a["release"], 0), (b["force"], "{vdd}"), (b["release"], 0)]
    value = [(VALUE_HIGH, "{vdd}"), (plan["value_low"], 0)]
    delay = f"{CLOCK_START * NS:.5e}"
    hz = f"{CLOCK_GHZ * 1e9:.4g}"
    triple = f"{3 * CLOCK_GHZ * 1e9:.4g}"
    return [
        "* select override against the live select, and its state after power-up",
        f".include {corner.header}",
        f".include {corner.netlist}",
        "",
        "* CML stage with the 260 ohm loads of a mux output",
        ".subckt cml_source inp inn outp outn vbn vcc vss",
        "xq1 outn inp tail vss npn13G2 Nx=1",
        "xq2 outp inn tail vss npn13G2 Nx=1",
        "xr1 vcc outp vss rppd w=2u l=1.736u",
        "xr2 vcc outn vss rppd w=2u l=1.736u",
        "xmt tail vbn vss vss sg13_hv_nmos w=10u l=1u ng=2 m=10",
        "cw_p outp vss 20f",
        "cw_n outn vss 20f",
        ".ends cml_source",
        "",
        "* CMOS buffer that drives a VDD-level control pin",
        ".subckt control_buffer in out vdd vss",
        "xm1p mid in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1",
        "xm1n mid in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1",
        "xm2p out mid vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1",
        "xm2n out mid vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1",
        "cw out vss 10f",
        ".ends control_buffer",
        "",
        "* supplies ramped from zero, VDD after vcc",
        f"vcc vcc 0 {pwl([(0, 0), (SUPPLY_RAMP, '{vcc}')])}",
        f"vdd vdd 0 {pwl([(0, 0), (VDD_START, 0), (VDD_END, '{vdd}')])}",
        "vpd pd 0 0",
        f"iref vcc iref {pwl([(0, 0), (SUPPLY_RAMP, '50u')])}",
        "xbias iref pd vbn vcc vdd 0 bias",
        "",
        "* sampler clock at follower level through 50 ohm",
        "* Each side is a sine and a sixth of its third harmonic. Linear edges of 20 and 40 ps, and an",
        "* 8 GHz clock of this shape at a 10 ps step, sent the demux load's npn thermal node to NaN at a",
        "* clock edge. Each side holds its starting level, ckp low, until the delay and then runs on",
        "* without a step. ckp rises a quarter period into every period.",
        f"vckcm ckcm 0 {pwl([(0, 0), (SUPPLY_RAMP, '{vcc-1.05}')])}",
        f"vckp1 cksp mid_p sin(0 0.173205 {hz} {delay} 0 -90)",
        f"vckp3 mid_p ckcm sin(0 0.028868 {triple} {delay} 0 -270)",
        f"vckn1 cksn mid_n sin(0 -0.173205 {hz} {delay} 0 -90)",
        f"vckn3 mid_n ckcm sin(0 -0.028868 {triple} {delay} 0 -270)",
        "rckp cksp ckp 50",
        "rckn cksn ckn 50",
        "",
        "* data at the CTLE's output level through 50 ohm",
        "* Sampler a decides against -80 mV and b against +80 mV, so a holds 1 and b holds 0 at zero input.",
        f"vdcm dcm 0 {pwl([(0, 0), (SUPPLY_RAMP, '{vcc-0.2}')])}",
        f"vdp dsp dcm {stepped([(0, 0)], plan['data'], EDGE)}",
        "edn dsn dcm dsp dcm -1",
        "rdp dsp dp 50",
        "rdn dsn dn 50",
        "",
        "* tap code 40 on both DACs, lowering a's threshold and raising b's",
        "xdac_a sum_ap sum_an 0 0 0 vdd 0 vdd 0 vdd 0 0 0 0 0 0 vbn vdd 0 sampler_dac mon=0",
        "xdac_b sum_bp sum_bn 0 0 0 vdd 0 vdd 0 0 0 0 0 0 0 0 vbn vdd 0 sampler_dac mon=0",
        "",
        "* live select at mux output level, high sp picks a",
        f"vsp ssp 0 {stepped([(0, 0), (SUPPLY_RAMP, low)], select, EDGE)}",
        f"vsn ssn 0 {stepped([(0, 0), (SUPPLY_RAMP, high)], inverse, EDGE)}",
        "rsp ssp drv_sp 50",
        "rsn ssn drv_sn 50",
        "xsource_s drv_sp drv_sn sp sn vbn vcc 0 cml_source",
        "",
        "* force a, then b",
        f"vforce force_in 0 {stepped([(0, 0)], force, CONTROL_EDGE)}",
        f"vvalue value_in 0 {stepped([(0, 0)], value, CONTROL_EDGE)}",
        "xbuf_force force_in force vdd 0 control_buffer",
        "xbuf_value value_in value vdd 0 control_buffer",
        "",
        "xdut dp dn ckp ckn sp sn yp yn ap an bp bn sum_ap sum_an sum_bp sum_bn force_a force_b vbn vcc 0 dfe_core",
        "xforce force value force_a force_b vbn vcc vdd 0 sel_force",
        "",
        "* wire to the demux and the other mux, 200 um",
        "cw_yp yp 0 20f",
        "cw_yn yn 0 20f",
        "",
        "* the other mux's select followers and select pair",
        "xqlp vcc yp lfp 0 npn13G2 Nx=1",
        "xqln vcc yn lfn 0 npn13G2 Nx=1",
        "xmlp lfp vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=2",
        "xmln lfn vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=2",
        "xqlsa lsa lfp lst 0 npn13G2 Nx=1",
        "xqlsb lsb lfn lst 0 npn13G2 Nx=1",
        "xmlst lst vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=10",
        "xrlsa vcc lsa 0 rppd w=2u l=1.736u",
        "xrlsb vcc lsb 0 rppd w=2u l=1.736u",
        "",
        "* a demux14 input pair",
        "xqdp ddn yp dt 0 npn13G2 Nx=1",
        "xqdn ddp yn dt 0 npn13G2 Nx=1",
        "xrdp vcc ddp 0 rppd w=2u l=2.045u",
        "xrdn vcc ddn 0 rppd w=2u l=2.045u",
        "xmdt dt vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=10",
        "",
        *limiter,
        "",
        ".control",
        "pre_osdi step_limit.osdi",
        "set num_threads=1",
        "set wr_singlescale",
        "save " + " ".join(sorted({net for text in NETS for net in text.replace("-", " ").split()})),
        "",
        "* Gear at a tight relative tolerance",
        "* On the extracted core Gear at the default tolerance collapsed its step in the demux load pair",
        "* at ss_hot and ff_cold, and so did the trapezoidal rule.",
        "option method=gear",
        "option reltol=1e-4",
        f"tran 5p {plan['stop'] * NS:.5e} 0 {IDLE_STEP:.3e} uic",
        f"wrdata selforce_tran.txt {' '.join(NETS)}",
        "quit 0",
        ".endc",
        ".end",
    ]


# Measures

def at(t, v, time):
    return float(np.interp(time * NS, t, v))


def crossing(t, v, level, direction, after):
    """First time after `after` where v crosses level upwards (+1) or downwards (-1), in s."""
    shifted = v - level
    if direction > 0:
        found = (shifted[:-1] < 0) & (shifted[1:] >= 0)
    else:
        found = (shifted[:-1] > 0) & (shifted[1:] <= 0)
    index = np.nonzero(found & (t[1:] > after * NS))[0]
    if index.size == 0:
        return None
    i = index[0]
    return float(t[i] - shifted[i] * (t[i + 1] - t[i]) / (shifted[i + 1] - shifted[i]))


def override(t, data, plan, side, normal):
    """Takeover, swing, leftover and release of one override, against the live select's levels."""
    other = "b" if side == "a" else "a"
    times = plan[side]
    out = data["out"]
    half = at(t, data["vdd"], plan["stop"]) / 2
    sign = 1 if side == "a" else -1

    # take over from the live select on the other side
    held = at(t, out, times["last"])
    flipped = at(t, out, times["flipped"])
    if sign * held < LIVE_LEVEL or sign * flipped > -LIVE_LEVEL:
        fail(f"the force of {side} did not take the output ({1e3 * held:.1f} and {1e3 * flipped:.1f} mV)")
    edge = crossing(t, data["force"], half, +1, times["force"] - 0.5)
    taken = crossing(t, out, 0.9 * held, sign, times["force"] - 0.5)
    if edge is None or taken is None or taken > times["release"] * NS:
        fail(f"the output did not reach 90% of the force of {side} before its release")
    follower = data["follow_n" if side == "a" else "follow_p"]
    margin = at(t, data[f"force_{side}"] - follower, times["last"])
    vbc = at(t, data[f"force_{side}"] - data[f"pass_{side}"], times["last"])
    shift = at(t, data[f"shift_{side}_n"], times["last"])
    if margin < 0:
        fail(f"the forced base of {side} sits {-1e3 * margin:.1f} mV below the live select")

    # toggle the live select to the forced side and back
    # The readings on the other side come 2 ns before and after the one on the forced side, so a
    # steady drift of vbn drops out of the leftover and out of its peak.
    away = (at(t, out, times["first"]) + at(t, out, times["last"])) / 2
    toward = at(t, out, times["middle"])
    keep = (t >= times["first"] * NS) & (t <= times["last"] * NS)
    slope = (at(t, out, times["last"]) - at(t, out, times["first"])) / ((times["last"] - times["first"]) * NS)
    residue = out[keep] - slope * (t[keep] - times["first"] * NS)

    # release to the live select
    back = crossing(t, data["force"], half, -1, times["release"] - 0.5)
    returned = crossing(t, out, 0.9 * normal[other], -sign, times["release"] - 0.5)
    if back is None or returned is None or returned > times["returned"] * NS:
        fail(f"the output did not return from the force of {side} by {times['returned']:.1f} ns")
    level = at(t, out, times["returned"])
    if -sign * level < LIVE_LEVEL:
        fail(f"the output did not return to the live select after the force of {side} ({1e3 * level:.1f} mV)")

    log(f"force {side}: {1e3 * held:.1f} and {1e3 * flipped:.1f} mV, taken in {1e9 * (taken - edge):.3f} ns, "
        f"{1e3 * abs(toward - away):.3f} mV left of the live select, released in {1e9 * (returned - back):.3f} ns")
    return {
        "swing": min(abs(held), abs(flipped)),
        "takeover": taken - edge,
        "release": returned - back,
        "leftover": abs(toward - away),
        "leftover_peak": float(np.ptp(residue)),
        "margin": margin,
        "vbc": vbc,
        "shift": shift,
    }


def figures(t, data, plan):
    out = data["out"]

    # power-up with force low
    base = np.maximum(np.abs(data["force_a"]), np.abs(data["force_b"]))
    powerup = at(t, base, VDD_END)
    powerup_peak = float(base[t < plan["a"]["force"] * NS].max())
    log(f"power-up: override bases at {1e3 * powerup:.2f} mV after the ramp, {1e3 * powerup_peak:.1f} mV at most")

    # the live select steers the output before each force
    normal = {side: at(t, out, plan["normal"][side]) for side in "ab"}
    if normal["a"] < LIVE_LEVEL or normal["b"] > -LIVE_LEVEL:
        fail(f"the live select does not steer the output ({1e3 * normal['a']:.1f} and {1e3 * normal['b']:.1f} mV)")
    vbn = [at(t, data["vbn"], plan["normal"][side]) for side in "ba"]
    log(f"live select: {1e3 * normal['a']:.1f} and {1e3 * normal['b']:.1f} mV, vbn {vbn[0]:.4f} V before the "
        f"first force and {vbn[1]:.4f} V before the second")

    cases = [override(t, data, plan, side, normal) for side in "ab"]
    worst = {key: max(case[key] for case in cases)
             for key in ("takeover", "release", "leftover", "leftover_peak", "vbc", "shift")}
    forced = min(case["swing"] for case in cases)
    swing = min(abs(normal["a"]), abs(normal["b"]))
    return {
        "forced_swing_mv": 1e3 * forced,
        "normal_swing_mv": 1e3 * swing,
        "forced_to_normal": forced / swing,
        "takeover_ns": 1e9 * worst["takeover"],
        "release_ns": 1e9 * worst["release"],
        "leftover_mv": 1e3 * worst["leftover"],
        "leftover_peak_mv": 1e3 * worst["leftover_peak"],
        "force_margin_mv": 1e3 * min(case["margin"] for case in cases),
        "override_vbc_mv": 1e3 * worst["vbc"],
        "shifter_low_mv": 1e3 * worst["shift"],
        "powerup_force_mv": 1e3 * powerup,
        "powerup_force_peak_mv": 1e3 * powerup_peak,
    }


def main():
    corner = bench.Corner()
    plan = schedule()
    log(f"corner {corner.name}: vcc {corner.vcc} V, vdd {corner.vdd} V, {plan['stop']:.1f} ns, "
        f"clock from {CLOCK_START:.1f} ns")
    limiter = bench.step_limiter(corner, CLOCK_START * NS, CLOCKED_STEP,
                                 early_stop=POWERUP_BOUND_END * NS, early_limit=CLOCKED_STEP)
    bench.run_deck(corner, "selforce_tran", deck(corner, plan, limiter), minutes=8)
    t, data = bench.read_table(corner.folder / "selforce_tran.txt", COLUMNS)
    if t[-1] < plan["stop"] * NS * (1 - 1e-6):
        fail(f"the transient stopped at {t[-1] / NS:.3f} ns")
    for name, value in figures(t, data, plan).items():
        print(f"{name} = {value:.6g}", flush=True)
    log("done")


if __name__ == "__main__":
    main()
