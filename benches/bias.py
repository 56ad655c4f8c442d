#!/usr/bin/env python3
# Bias bench

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tacklane import bench  # noqa: E402

bench.NAME = "bias"
MOS_MODELS = ("sg13_hv_nmos", "sg13_lv_nmos", "sg13_hv_pmos", "sg13_lv_pmos")

# run timing
# After the 1% settling the tails still carry a 0.1 to 0.2% remainder that decays with a time
# constant of 17 to 20 ns, and the VCC current in power-down keeps falling over the whole idle.
# The drift check, the ripple, the final currents and the power-down currents therefore depend
# on these spans, so shortening them changes the figures.
RAMP = 1e-9
IDLE_START = 150e-9
RELEASE = 250e-9
STOP = 400e-9
SETTLE_BAND = 0.01
FINAL_SPAN = 10e-9
SMOOTH = 0.5e-9

# The tails' drains sit on emitter nodes between about 0.4 V and 1.2 V, so the load's drains are held at 0.6 V.
LOAD_DRAIN = 0.6


log = bench.log
fail = bench.fail
Corner = bench.Corner
run_deck = bench.run_deck
read_table = bench.read_table


# Netlist reading

def logical_lines(text):
    """Lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                fail(f"a continuation line opens the netlist: {raw}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def split_params(tokens):
    """Nodes and model from the tokens before the first name=value, then the parameters."""
    plain = [t for t in tokens if "=" not in t]
    params = {}
    for token in tokens[len(plain):]:
        if "=" not in token:
            fail(f"a bare token follows the parameters: {' '.join(tokens)}")
        key, value = token.split("=", 1)
        params[key] = value
    return plain, params


def read_subckts(text):
    """Every .subckt of a netlist: ports, default parameters and element lines."""
    subckts, current = {}, None
    for line in logical_lines(text):
        tokens = line.split()
        if tokens[0] == ".subckt":
            plain, params = split_params(tokens[2:])
            current = {"ports": plain, "params": params, "lines": []}
            subckts[tokens[1]] = current
        elif tokens[0] == ".ends":
            current = None
        elif current is not None:
            current["lines"].append(tokens)
    return subckts


def substitute(value, params):
    """An instance parameter value with the subcircuit's parameters written in."""
    if not value.startswith("{"):
        return value
    for name, setting in params.items():
        value = re.sub(rf"\b{re.escape(name)}\b", f"({setting.strip('{}')})", value)
    return value


def gate_load(lane, cells):
    """Devices and capacitors of the lane on vbn, outside the bias, as (instance, tokens) pairs."""
    devices, capacitors = [], []
    for tokens in lane["lines"]:
        name = tokens[0]
        if name.startswith("c"):
            if "vbn" in tokens[1:3]:
                other = tokens[2] if tokens[1] == "vbn" else tokens[1]
                if other != "vss":
                    fail(f"{name} ties vbn to {other}, which the bench does not model")
                capacitors.append((name, tokens[3]))
            continue
        if not name.startswith("x"):
            fail(f"lane element {name} is of a kind the bench does not read")
        plain, overrides = split_params(tokens[1:])
        cell, nets = plain[-1], plain[:-1]
        if cell == "bias" or "vbn" not in nets:
            continue
        block_load(name, cell, nets, overrides, cells, devices, capacitors)
    return devices, capacitors


def block_load(name, cell, nets, overrides, cells, devices, capacitors):
    """Add the devices and capacitors on vbn inside one instance, and inside the blocks it holds."""
    if cell not in cells:
        fail(f"the lane's {name} is a {cell}, whose schematic is not in the bench's netlist")
    block = cells[cell]
    if len(nets) != len(block["ports"]):
        fail(f"{name} has {len(nets)} nets for the {len(block['ports'])} ports of {cell}")
    mapping = dict(zip(block["ports"], nets))
    params = {**block["params"], **overrides}
    for element in block["lines"]:
        element_plain, element_params = split_params(element[1:])
        nodes = [mapping.get(node, f"{name}.{node}") for node in element_plain[:-1]]
        model = element_plain[-1]
        if "vbn" not in nodes:
            continue
        if element[0].startswith("c") and not element_params:
            # An extracted coupling capacitor from vbn to another net is taken as load to vss.
            capacitors.append((f"{name}.{element[0]}", element_plain[-1]))
            continue
        settings = {k: substitute(v, params) for k, v in element_params.items()}
        if model in cells and element[0].startswith("x"):
            block_load(f"{name}.{element[0]}", model, nodes, settings, cells, devices, capacitors)
            continue
        if model == "cap_cmim":
            # An extracted coupling capacitor from vbn to another net is taken as load to vss.
            capacitors.append((f"{name}.{element[0]}", "cap_cmim " + " ".join(f"{k}={v}" for k, v in settings.items())))
            continue
        if model not in MOS_MODELS or len(nodes) != 4 or nodes[1] != "vbn" or nodes.count("vbn") != 1:
            fail(f"{name}.{element[0]} ({model}) meets vbn other than at a gate: {' '.join(element)}")
        devices.append({"name": f"{name}.{element[0]}", "model": model, "source": nodes[2],
                        "bulk": nodes[3], "settings": settings})


def number(text):
    """A parameter value, plain or a braced expression with u, n and m suffixes, as a float."""
    text = text.strip("{}")
    scale = {"u": "e-6", "n": "e-9", "m": "e-3"}
    text = re.sub(r"(\d)([unm])\b", lambda m: m.group(1) + scale[m.group(2)], text)
    return float(eval(text, {"__builtins__": {}}))


def gate_area_um2(device):
    """Drawn gate area of one load device, in um2."""
    settings = device["settings"]
    return number(settings["w"]) * number(settings["l"]) * number(settings.get("m", "1")) * 1e12


# Deck

def load_lines(devices, capacitors):
    """The lane's tails as load: drains on one held source per geometry, sources held at vss.

    Devices whose settings match apart from m share all four nodes here and are written as one
    instance with their m summed. The PSP multiplier scales every current and charge, so the
    load stays the same while the deck's cost per time step falls about tenfold.
    """
    groups, joined = {}, {}
    for device in devices:
        if device["bulk"] != "vss":
            fail(f"{device['name']} has its bulk on {device['bulk']}")
        settings = device["settings"]
        key = (device["model"], settings["w"], settings["l"])
        group = groups.setdefault(key, f"load{len(groups)}")
        # A source on an inner node is a DAC switch, held on, which keeps the most gate charge.
        body = " ".join(f"{k}={v}" for k, v in settings.items() if k != "m")
        entry = joined.setdefault((group, device["model"], body), {"count": 0, "m": 0.0})
        entry["count"] += 1
        entry["m"] += number(settings.get("m", "1"))
    lines = ["* lane load on vbn"]
    for index, ((group, model, body), entry) in enumerate(joined.items()):
        if entry["m"] != round(entry["m"]):
            fail(f"the {model} {body} gates on vbn add up to m={entry['m']}, not a whole number")
        lines.append(f"x{group}_{index} d_{group} vbn 0 0 {model} {body} m={round(entry['m'])}"
                     f" ; {entry['count']} devices")
    for (model, width, length), group in groups.items():
        lines.append(f"v{group} d_{group} 0 {LOAD_DRAIN} ; {model} w={width} l={length}")
    for name, value in capacitors:
        lines.append(f"x{name.replace('.', '_')} vbn 0 {value}" if value.startswith("cap_cmim")
                     else f"c{name.replace('.', '_')} vbn 0 {value}")
    return lines, groups, len(joined)


def bench_deck(corner, load, groups):
    vdd, vcc = corner.vdd, corner.vcc
    probes = " ".join(f"v{group}#branch" for group in groups.values())
    lines = [
        "* bias with the lane's tail load, power-up and wake",
        f".include {corner.header}",
        f".include {corner.netlist}",
        "",
        "* supplies and reference ramped in from zero",
        f"vvcc vcc 0 pwl(0 0 {RAMP:.3e} {vcc})",
        f"vvdd vdd 0 pwl(0 0 {RAMP:.3e} {vdd})",
        f"iiref vdd iref pwl(0 0 {RAMP:.3e} 50u)",
        "",
        "* power down between the two settling runs",
        f"vpd pd 0 pwl(0 0 {IDLE_START:.4e} 0 {IDLE_START + 0.1e-9:.4e} {vdd} {RELEASE - 0.1e-9:.4e} {vdd}"
        f" {RELEASE:.4e} 0)",
        "",
        "xbias iref pd vbn vcc vdd 0 bias",
        "",
        "* unit tails at 0.3 V and 1.0 V",
        "vd03 d03 0 0.3",
        "vd10 d10 0 1.0",
        "xunit03 d03 vbn 0 0 sg13_hv_nmos w=10u l=1u ng=1",
        "xunit10 d10 vbn 0 0 sg13_hv_nmos w=10u l=1u ng=1",
        "",
    ]
    lines += load
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"save vbn iref vd03#branch vd10#branch vvcc#branch vvdd#branch {probes}",
        f"tran 10p {STOP:.4e} 0 50p uic",
        "linearize",
        f"wrdata bias_tran.txt v(vbn) v(iref) vd03#branch vd10#branch vvcc#branch vvdd#branch {probes}",
        "quit 0",
        ".endc",
        ".end",
    ]
    return lines


# Figures

def mean_over(t, values, start, stop):
    window = (t >= start) & (t < stop)
    if not np.any(window):
        fail(f"no samples between {start * 1e9:.1f} ns and {stop * 1e9:.1f} ns")
    return float(np.mean(values[window]))


def smooth(t, values):
    """Mean over the last 0.5 ns at every sample, which removes the solver's step-to-step chatter."""
    cumulative = np.concatenate([[0.0], np.cumsum(values[1:] * np.diff(t))])
    earlier = np.interp(t - SMOOTH, t, cumulative)
    span = np.maximum(t - np.maximum(t - SMOOTH, t[0]), 1e-15)
    return np.where(t - t[0] > SMOOTH, (cumulative - earlier) / span, values)


def settle_time(t, currents, start, stop):
    """Time from start until every current stays within the band of its own final value."""
    last_out = start
    for name, current in currents.items():
        current = smooth(t, current)
        span = (t >= start) & (t < stop)
        final = mean_over(t, current, stop - FINAL_SPAN, stop)
        if abs(final) < 1e-6:
            fail(f"{name} carries only {final * 1e6:.3g} uA at the end of the run")
        drift = abs(mean_over(t, current, stop - 5 * FINAL_SPAN, stop - 4 * FINAL_SPAN) - final) / abs(final)
        if drift > SETTLE_BAND / 10:
            fail(f"{name} still moves by {100 * drift:.2f}% over the last 40 ns of a run")
        outside = np.nonzero(span & (np.abs(current - final) > SETTLE_BAND * abs(final)))[0]
        if outside.size:
            index = outside[-1]
            last_out = max(last_out, t[min(index + 1, len(t) - 1)])
    return last_out - start


def vbn_settling(t, vbn, start, stop):
    """Settling time of vbn itself, its largest rise above its final value and its swing over the last 40 ns."""
    final = mean_over(t, vbn, stop - FINAL_SPAN, stop)
    span = (t >= start) & (t < stop)
    outside = np.nonzero(span & (np.abs(vbn - final) > SETTLE_BAND * abs(final)))[0]
    settled = t[min(outside[-1] + 1, len(t) - 1)] - start if outside.size else 0.0
    overshoot = max(0.0, float(np.max(vbn[span])) - final)
    tail = (t >= stop - 4 * FINAL_SPAN) & (t < stop)
    return settled, overshoot, float(np.ptp(vbn[tail]))


def main():
    corner = Corner()
    log(f"corner {corner.name}: vcc {corner.vcc} V, vdd {corner.vdd} V")

    # find every gate on vbn in the lane
    cells = read_subckts(corner.netlist.read_text())
    if "bias" not in cells:
        fail("the bench's netlist holds no bias subcircuit")
    lane = read_subckts((ROOT / "ip" / "lane.sp").read_text()).get("lane")
    if lane is None:
        fail("ip/lane.sp holds no lane subcircuit")
    devices, capacitors = gate_load(lane, cells)
    if not devices:
        fail("no gate on vbn was found in the lane")
    area = sum(gate_area_um2(device) for device in devices)
    log(f"{len(devices)} load devices on vbn, {area:.0f} um2 of gate, {len(capacitors)} capacitors")
    load, groups, instances = load_lines(devices, capacitors)
    log(f"load written as {instances} instances")

    # run power-up, idle and wake in one transient
    run_deck(corner, "bias_tran", bench_deck(corner, load, groups))
    columns = ["vbn", "iref", "i03", "i10", "icc", "idd"] + list(groups.values())
    t, data = read_table(corner.folder / "bias_tran.txt", columns)
    tails = {group: -data[group] for group in groups.values()}
    tails["unit_0v3"] = -data["i03"]
    tails["unit_1v0"] = -data["i10"]

    figures = {
        "load_gate_um2": area,
        "powerup_settle_ns": 1e9 * settle_time(t, tails, 0.0, IDLE_START),
        "bias_settle_ns": 1e9 * settle_time(t, tails, RELEASE, STOP),
        "itail_ua_0v3": 1e6 * mean_over(t, tails["unit_0v3"], STOP - FINAL_SPAN, STOP),
        "itail_ua_1v0": 1e6 * mean_over(t, tails["unit_1v0"], STOP - FINAL_SPAN, STOP),
        "vbn_v": mean_over(t, data["vbn"], STOP - FINAL_SPAN, STOP),
        "iref_pin_v": mean_over(t, data["iref"], STOP - FINAL_SPAN, STOP),
        "icc_ma": -1e3 * mean_over(t, data["icc"], STOP - FINAL_SPAN, STOP),
        "idd_ma": -1e3 * mean_over(t, data["idd"], STOP - FINAL_SPAN, STOP),
        "icc_pd_ua": -1e6 * mean_over(t, data["icc"], RELEASE - 20e-9, RELEASE - 1e-9),
        "idd_pd_ua": -1e6 * mean_over(t, data["idd"], RELEASE - 20e-9, RELEASE - 1e-9),
        "icc_peak_ma": -1e3 * float(np.min(data["icc"])),
    }
    figures["iref_headroom_v"] = corner.vdd - figures["iref_pin_v"]

    # vbn itself, which the lane deck waits for after power-up
    powerup_vbn, powerup_rise, powerup_swing = vbn_settling(t, data["vbn"], 0.0, IDLE_START)
    _, wake_rise, wake_swing = vbn_settling(t, data["vbn"], RELEASE, STOP)
    figures["powerup_vbn_ns"] = 1e9 * powerup_vbn
    figures["vbn_overshoot_mv"] = 1e3 * max(powerup_rise, wake_rise)
    figures["vbn_ripple_uv"] = 1e6 * max(powerup_swing, wake_swing)
    powerup_unit = 1e6 * mean_over(t, tails["unit_0v3"], IDLE_START - FINAL_SPAN, IDLE_START)
    if abs(powerup_unit - figures["itail_ua_0v3"]) > 0.001 * figures["itail_ua_0v3"]:
        fail(f"the unit tail settles to {powerup_unit:.3f} uA after power-up and "
             f"{figures['itail_ua_0v3']:.3f} uA after wake")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    log("done")


if __name__ == "__main__":
    main()
