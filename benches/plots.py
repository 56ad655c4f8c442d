#!/usr/bin/env python3
# Datasheet plots

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tacklane import measure, model, prbs  # noqa: E402

SEED = 0x7F
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
SAMPLER_FIGURES = ["offset_raw_mv", "trim_code", "offset_trimmed_mv"]
OFFSET_LIMIT_MV = 8
OPENING_TOLERANCE_UI = 0.01


def fail(message):
    raise SystemExit(f"plots: {message}")


def log(message):
    print(f"plots: {message}", flush=True)


# Run folders

def printed_figures(path):
    """Every 'name = value' line of a bench log, as floats."""
    if not path.is_file():
        fail(f"{path} is missing")
    figures = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"([a-z0-9_]+) = (\S+)", line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                fail(f"{path}: cannot read '{line.strip()}'")
    return figures


def load_model(run):
    path = run / "model.npz"
    if not path.is_file():
        fail(f"{path} is missing")
    data = np.load(path)
    missing = [key for key in ("t16", "p16", "t8", "p8", "instants", "table", "t_sample", "h", "t8_sample", "h8", "ui")
               if key not in data.files]
    if missing:
        fail(f"{path} holds no {', '.join(missing)}")
    return data


def figure(rows=1, columns=1, size=(5, 3.2)):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt.subplots(rows, columns, figsize=size, dpi=100, sharex=rows > 1)


def save(fig, out):
    fig.tight_layout()
    fig.savefig(out)
    log(f"wrote {out} ({out.stat().st_size // 1024} kB)")


# Eye

def draw_eye(args):
    data = load_model(args.run)
    ui = float(data["ui"])
    h = float(data["h"])
    t_sample = float(data["t_sample"])

    # fold one PRBS7 period over two UI around the model's sampling instant
    log(f"eye from {args.run / 'model.npz'}")
    times = np.linspace(-ui, ui, 201)
    v = model.stream_voltages(data["p16"], data["t16"], t_sample + times, ui, prbs.period_bits(), periodic=True)
    fig, ax = figure()
    for row in v:
        ax.plot(1e12 * times, 1e3 * row, color="tab:blue", linewidth=0.4, alpha=0.4)
    ax.axvline(0, color="black", linewidth=0.8)
    for level in (h, -h):
        ax.axhline(1e3 * level, color="tab:red", linewidth=0.8, linestyle="--")
    ax.set_xlabel("time from the trained sampling instant (ps)")
    ax.set_ylabel("sampler input (mV)")
    ax.set_title(f"Model eye at 16 Gb/s, thresholds at ±h\n{args.label}", fontsize=9)
    save(fig, args.out)


# Bathtub

def draw_bathtub(args):
    data = load_model(args.run)
    printed = printed_figures(args.run / "command.log")
    if "eye_noise_mv" not in printed:
        fail(f"{args.run / 'command.log'} gives no eye_noise_mv")
    sigma_v = 1e-3 * printed["eye_noise_mv"]
    ui = float(data["ui"])

    # take the bench's own noise, so the curve crosses 1e-12 at the opening it printed
    fig, ax = figure()
    for rate, scale, centre, h in (("16", 1, data["t_sample"], data["h"]), ("8", 2, data["t8_sample"], data["h8"])):
        log(f"bathtub at {rate} Gb/s, {1e3 * sigma_v:.2f} mV rms noise")
        t, p = data[f"t{rate}"], data[f"p{rate}"]
        centre, h, period = float(centre), float(h), scale * ui
        phases = model.phase_grid(centre, period)
        rates = model.ber_by_phase(p, t, phases, period, h, sigma_v=sigma_v)
        margin = -12 - np.log10(np.maximum(rates, 1e-300))
        opening = measure.positive_span(phases - phases[int(np.argmin(rates))], margin) / period
        printed_opening = printed.get(f"opening_{rate}g_ui")
        if printed_opening is None or abs(opening - printed_opening) > OPENING_TOLERANCE_UI:
            fail(f"the {rate} Gb/s curve opens {opening:.3f} UI at 1e-12, the bench printed {printed_opening}")
        log(f"{rate} Gb/s opens {opening:.4f} UI at 1e-12, the bench printed {printed_opening:.4f} UI")
        ax.semilogy((phases - centre) / period, np.maximum(rates, 1e-30), label=f"{rate} Gb/s, {opening:.3f} UI")
    ax.axhline(1e-12, color="black", linewidth=0.8, linestyle="--")
    ax.set_ylim(1e-30, 1)
    ax.set_xlabel("sampling phase from the trained instant (UI)")
    ax.set_ylabel("estimated BER")
    ax.legend(fontsize=8, title="opening at 1e-12", title_fontsize=8)
    ax.set_title(f"Model bathtub, {args.label}\n0.5 ps rms jitter, {1e3 * sigma_v:.2f} mV rms noise "
                 "(2 mV at the input and the sampler's own)", fontsize=9)
    save(fig, args.out)


# Training trace

def draw_training(args):
    data = load_model(args.run)
    printed = printed_figures(args.run / "command.log")
    ui = float(data["ui"])
    p, t, instants = data["p16"], data["t16"], data["instants"]

    # train again on the stored pulse and check that the table is the run's own
    log(f"training the model on {args.run / 'model.npz'}")
    code, _, best, table, t_sample = model.train(p, t, instants, ui, seed=SEED)
    if not np.allclose(table, data["table"], rtol=0, atol=1e-9) or abs(t_sample - float(data["t_sample"])) > 1e-15:
        fail("a training on the stored pulse does not give the run's table, so the model changed since the run")
    coarse, _ = model._coarse_scan(p, t, instants, ui, 0.0, 0, SEED)

    # step the codes in the order of the sweep, so each instant is the one the training used
    steps = np.arange(-model.CODES // 2, model.CODES // 2)
    swept = coarse + steps
    codes = swept % model.CODES
    moments = instants[codes] + 2 * ui * (swept // model.CODES)
    first = np.array([model.conditional_cursors(p, t, moment, ui, seed=SEED)[1] for moment in moments])
    criterion = table[codes]

    fig, (top, bottom) = figure(2, 1, size=(5, 4.2))
    top.plot(swept, 1e3 * criterion, color="tab:blue", marker=".", markersize=3, linewidth=0.8)
    bottom.plot(swept, 1e3 * first, color="tab:green", marker=".", markersize=3, linewidth=0.8)
    kept = int(swept[codes == code][0])
    for ax in (top, bottom):
        ax.axvline(kept, color="tab:red", linewidth=0.8, linestyle="--", label=f"model's code {code}")
    if "logic_code" in printed:
        # A code and the one 32 later sample one UI apart, so the logic's code is drawn at the
        # code of the same phase nearest the model's.
        logic_code = int(printed["logic_code"])
        near = swept[(codes - logic_code) % (model.CODES // 2) == 0]
        shown = int(near[np.argmin(np.abs(near - kept))])
        label = f"rx_logic's code {logic_code}" + ("" if shown % model.CODES == logic_code
                                                   else f", drawn at code {shown % model.CODES} one UI away")
        for ax in (top, bottom):
            ax.axvline(shown, color="tab:orange", linewidth=0.8, linestyle=":", label=label)
    top.set_ylabel("E (mV)")
    bottom.set_ylabel("h = r1 (mV)")
    bottom.set_xlabel(f"interpolator code, swept from the coarse code {coarse}\n"
                      "(a code below 0 is code + 64 a clock period earlier)")
    top.legend(fontsize=7, loc="lower center")
    top.set_title(f"Phase search on the model\n{args.label}", fontsize=9)
    log(f"coarse code {coarse}, kept code {code}, E {1e3 * best:.1f} mV")
    save(fig, args.out)


# Offset trim

def sampler_samples(run, corner):
    """Offsets before and after trim of every mismatch sample of one corner, in sample order."""
    folders = {}
    for folder in run.glob(f"{corner}_sample_*"):
        match = re.fullmatch(rf"{corner}_sample_(\d+)", folder.name)
        if match:
            folders[int(match.group(1))] = folder
    if not folders or sorted(folders) != list(range(1, len(folders) + 1)):
        fail(f"{run} holds no whole set of {corner}_sample_N folders")
    before, after = [], []
    for number in sorted(folders):
        figures = printed_figures(folders[number] / "run.log")
        missing = [name for name in SAMPLER_FIGURES if name not in figures]
        if missing:
            fail(f"{folders[number] / 'run.log'} gives no {', '.join(missing)}")

        # The deck prints the magnitude, and the trim code has the sign that cancels the offset.
        # A code of 0 leaves the sign open, but such an offset is under half a trim step.
        sign = -np.sign(figures["trim_code"]) if figures["trim_code"] else 1.0
        before.append(sign * figures["offset_raw_mv"])
        after.append(figures["offset_trimmed_mv"])
    return np.array(before), np.array(after)


def draw_offset(args):
    fig, axes = figure(1, len(CORNERS), size=(7, 2.8))
    for ax, corner in zip(axes, CORNERS):
        before, after = sampler_samples(args.run, corner)
        log(f"{corner}: {before.size} samples, worst {np.max(np.abs(before)):.2f} mV before trim, "
            f"{np.max(after):.2f} mV after")
        samples = np.arange(1, before.size + 1)
        ax.plot(samples, before, linestyle="none", marker="o", markersize=3, color="tab:gray", label="before trim")
        ax.plot(samples, after, linestyle="none", marker="o", markersize=3, color="tab:blue", label="after trim")
        for level in (OFFSET_LIMIT_MV, -OFFSET_LIMIT_MV):
            ax.axhline(level, color="tab:red", linewidth=0.8, linestyle="--")
        ax.set_title(corner, fontsize=9)
        ax.set_xlabel("mismatch sample", fontsize=8)
        ax.tick_params(labelsize=7)
    axes[0].set_ylabel("input-referred offset (mV)", fontsize=8)
    axes[0].legend(fontsize=7, loc="lower left")
    fig.suptitle(f"Sampler offset, signed before trim and magnitude after, against ±8 mV\n{args.label}", fontsize=9)
    save(fig, args.out)


def main():
    parser = argparse.ArgumentParser(description="draw the datasheet plots from a bench's run folder")
    parser.add_argument("plot", choices=["eye", "bathtub", "training", "offset"])
    parser.add_argument("run", type=Path, help="a corner's lane or model run folder (model.npz, command.log), "
                                               "or for offset the sampler bench's folder of *_sample_N runs")
    parser.add_argument("--label", required=True, help="run named in the title")
    parser.add_argument("--out", type=Path, required=True, help="PNG to write")
    args = parser.parse_args()
    if not args.run.is_dir():
        fail(f"{args.run} is not a folder")
    {"eye": draw_eye, "bathtub": draw_bathtub, "training": draw_training, "offset": draw_offset}[args.plot](args)


if __name__ == "__main__":
    main()
