#!/usr/bin/env python3
"""Wake case for the logic bench from the lane bench's models."""

import argparse
import hashlib
import json
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import lane  # noqa: E402
from tacklane import model  # noqa: E402
from tacklane.prbs import period_bits  # noqa: E402

# Knots are kept until linear interpolation between them is within this of
# every sample of the lane bench's pulse.
KNOT_TOLERANCE = 1e-6
# limits on what the reduced pulse may change
VOLTAGE_LIMIT = 50e-6
OPENING_LIMIT = 1e-3
# the lane bench's opening is recomputed to within this
FIGURE_LIMIT = 1e-4


def figures(log):
    """The "name = number" lines of a bench's command.log."""
    found = {}
    for line in Path(log).read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found


def need(values, name, log):
    if name not in values:
        raise SystemExit(f"wake case: no {name} in {log}")
    return values[name]


def knots(t, p, tolerance):
    """Indices of the samples kept, splitting each span at its worst sample until all are within tolerance."""
    keep = np.zeros(t.size, dtype=bool)
    keep[[0, -1]] = True
    spans = [(0, t.size - 1)]
    while spans:
        first, last = spans.pop()
        if last - first < 2:
            continue
        inner = slice(first + 1, last)
        chord = p[first] + (p[last] - p[first]) * (t[inner] - t[first]) / (t[last] - t[first])
        worst = int(np.argmax(np.abs(p[inner] - chord)))
        if abs(p[inner][worst] - chord[worst]) > tolerance:
            middle = first + 1 + worst
            keep[middle] = True
            spans += [(first, middle), (middle, last)]
    return np.flatnonzero(keep)


def plain(value):
    return int(value) if float(value).is_integer() else value


def wrapped(name, values, indent=2, width=100):
    """One JSON member with its list wrapped at width."""
    pad = " " * indent
    lines, line = [], pad + " "
    for text in (json.dumps(value) for value in values):
        if len(line) + len(text) + 2 > width:
            lines.append(line.rstrip())
            line = pad + " "
        line += f" {text},"
    lines.append(line.rstrip().rstrip(","))
    return f'{pad}"{name}": [\n' + "\n".join(lines) + f"\n{pad}]"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("lane_run",
                        help="folder of the lane bench's corner folders, each with model.npz and command.log")
    parser.add_argument("--source", required=True, help="the lane run as the case file names it")
    parser.add_argument("--bias", nargs="+", required=True,
                        help="the bias bench's command.log of each corner, of which the slowest settling is kept")
    parser.add_argument("--bias-source", required=True, help="the bias runs as the case file names them")
    parser.add_argument("--out", default=str(ROOT / "tests" / "cases"), help="folder for wake_<corner>.json")
    args = parser.parse_args()
    bits = period_bits()

    # read and recompute every corner's opening
    corners = {}
    for folder in sorted(path for path in Path(args.lane_run).iterdir() if (path / "model.npz").is_file()):
        log = folder / "command.log"
        values = figures(log)
        npz = np.load(folder / "model.npz")
        ui = float(npz["ui"])
        sigma = 1e-3 * need(values, "eye_noise_mv", log)
        opening = model.opening_ui(npz["p16"], npz["t16"], model.phase_grid(float(npz["t_sample"]), ui), ui,
                                   float(npz["h"]), sigma_v=sigma)
        printed = need(values, "opening_16g_ui", log)
        print(f"wake case: {folder.name}: opening {printed:.6f} UI in its log, {opening:.6f} UI recomputed",
              flush=True)
        if abs(opening - printed) > FIGURE_LIMIT:
            raise SystemExit(f"wake case: {folder.name}'s opening does not recompute from its model.npz")
        corners[folder.name] = {"folder": folder, "log": log, "values": values, "npz": npz, "opening": printed}
    if not corners:
        raise SystemExit(f"wake case: no model.npz under {args.lane_run}")
    corner = min(corners, key=lambda name: corners[name]["opening"])
    chosen = corners[corner]
    npz, values, log = chosen["npz"], chosen["values"], chosen["log"]
    print(f"wake case: least opening at {corner}", flush=True)

    # reduce the pulse to knots and check what the lane model reads from it
    t, p, ui, instants = npz["t16"], npz["p16"], float(npz["ui"]), npz["instants"]
    kept = knots(t, p, KNOT_TOLERANCE)
    t_ps = [plain(round(1e12 * value, 3)) for value in t[kept]]
    p_uv = [round(1e6 * value, 2) for value in p[kept]]
    instants_ps = [round(1e12 * value, 4) for value in instants]
    t_knots, p_knots = 1e-12 * np.array(t_ps), 1e-6 * np.array(p_uv)
    t_codes = 1e-12 * np.array(instants_ps)
    full = model.stream_voltages(p, t, instants, ui, bits, periodic=True)
    reduced = model.stream_voltages(p_knots, t_knots, t_codes, ui, bits, periodic=True)
    voltage_error = float(np.max(np.abs(reduced - full)))
    sigma = 1e-3 * need(values, "eye_noise_mv", log)
    opening = model.opening_ui(p_knots, t_knots, model.phase_grid(float(npz["t_sample"]), ui), ui,
                               float(npz["h"]), sigma_v=sigma)
    print(f"wake case: {kept.size} knots of {t.size} samples, stream voltages within "
          f"{1e6 * voltage_error:.1f} uV at every code, opening {opening:.6f} UI", flush=True)
    if voltage_error > VOLTAGE_LIMIT or abs(opening - chosen["opening"]) > OPENING_LIMIT:
        raise SystemExit("wake case: the knots do not hold the lane bench's pulse")

    # slowest bias settling over the corners
    settling = {}
    for path in args.bias:
        text = Path(path).read_text()
        match = re.search(r"^bias: corner (\w+):", text, re.MULTILINE)
        if not match:
            raise SystemExit(f"wake case: no corner line in {path}")
        settling[match.group(1)] = need(figures(path), "bias_settle_ns", path)
    missing = sorted(set(corners) - set(settling))
    if missing:
        raise SystemExit(f"wake case: no bias settling time at {', '.join(missing)}")
    slowest = max(settling, key=settling.get)
    print(f"wake case: bias settles within {settling[slowest]:.2f} ns at {slowest}", flush=True)

    # the lane bench's own sampler figures at that corner
    tap_step = 1e-3 * need(values, "tap_step_mv", log)
    digest = hashlib.sha256((chosen["folder"] / "model.npz").read_bytes()).hexdigest()
    members = [
        f'  "generated_by": {json.dumps("benches/export_wake_case.py")}',
        f'  "source": {json.dumps(args.source)}',
        f'  "corner": {json.dumps(corner)}',
        f'  "model_sha256": {json.dumps(digest)}',
        f'  "opening_16g_ui": {json.dumps({name: corners[name]["opening"] for name in corners})}',
        f'  "bias_source": {json.dumps(args.bias_source)}',
        f'  "bias_settle_ns": {json.dumps(settling)}',
        f'  "bias_settle_corner": {json.dumps(slowest)}',
        f'  "ui_ps": {json.dumps(round(1e12 * ui, 6))}',
        f'  "tap_step_mv": {json.dumps(values["tap_step_mv"])}',
        f'  "monitor_step_mv": {json.dumps(round(1e3 * lane.MONITOR_TAP_RATIO * tap_step, 6))}',
        f'  "offset_mv": {json.dumps(-need(values, "sampler_offset_mv", log))}',
        f'  "noise_mv": {json.dumps(values["eye_noise_mv"])}',
        f'  "knot_tolerance_uv": {json.dumps(1e6 * KNOT_TOLERANCE)}',
        f'  "stream_voltage_error_uv": {json.dumps(round(1e6 * voltage_error, 2))}',
        f'  "opening_16g_ui_from_knots": {json.dumps(round(opening, 6))}',
        wrapped("instants_ps", instants_ps),
        wrapped("t_ps", t_ps),
        wrapped("p_uv", p_uv),
    ]
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"wake_{corner}.json"
    path.write_text("{\n" + ",\n".join(members) + "\n}\n")
    others = sorted(other.name for other in out.glob("wake_*.json") if other != path)
    if others:
        print(f"wake case: {', '.join(others)} also in {out}, and the logic bench takes exactly one", flush=True)
    print(f"wake case: wrote {path} ({path.stat().st_size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
