#!/usr/bin/env python3
# Model plots

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tacklane import model, prbs  # noqa: E402


def eye(ax, t, p, t_sample, ui, h):
    """PRBS7 waveform from the pulse, folded over two UI around the sampling instant."""
    bits = prbs.period_bits()
    times = np.linspace(-ui, ui, 201)
    v = model.stream_voltages(p, t, t_sample + times, ui, bits, periodic=True)
    for row in v:
        ax.plot(1e12 * times, 1e3 * row, color="tab:blue", linewidth=0.4, alpha=0.4)
    ax.axvline(0, color="black", linewidth=0.8)
    for level in (h, -h):
        ax.axhline(1e3 * level, color="tab:red", linewidth=0.8, linestyle="--")
    ax.set_xlabel("time from the trained sampling instant (ps)")
    ax.set_ylabel("sampler input (mV)")


def main():
    parser = argparse.ArgumentParser(description="draw the eye and bathtub from a model or lane bench run")
    parser.add_argument("run", type=Path, help="run folder holding model.npz")
    parser.add_argument("--label", required=True, help="run named in the titles")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "img")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    path = args.run / "model.npz"
    if not path.is_file():
        raise SystemExit(f"plots: {path} is missing")
    data = np.load(path)
    ui = float(data["ui"])

    # draw the eye at the sampler input
    print("plots: eye", flush=True)
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    eye(ax, data["t16"], data["p16"], float(data["t_sample"]), ui, float(data["h"]))
    ax.set_title(f"Model eye at 16 Gb/s, {args.label}", fontsize=9)
    fig.tight_layout()
    fig.savefig(args.out / "eye_tt.png")

    # draw the bathtubs
    print("plots: bathtub", flush=True)
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    for key, scale, label in (("16", 1, "16 Gb/s"), ("8", 2, "8 Gb/s")):
        t, p = data[f"t{key}"], data[f"p{key}"]
        centre = float(data["t_sample"] if key == "16" else data["t8_sample"])
        h = float(data["h"] if key == "16" else data["h8"])
        phases = model.phase_grid(centre, scale * ui, 201)
        rates = model.ber_by_phase(p, t, phases, scale * ui, h)
        ax.semilogy((phases - centre) / (scale * ui), np.maximum(rates, 1e-30), label=label)
    ax.axhline(1e-12, color="black", linewidth=0.8, linestyle="--")
    ax.set_ylim(1e-30, 1)
    ax.set_xlabel("sampling phase from the trained instant (UI)")
    ax.set_ylabel("estimated BER")
    ax.legend(fontsize=8)
    ax.set_title(f"Model bathtub, 0.5 ps rms jitter, 2 mV rms noise, {args.label}", fontsize=9)
    fig.tight_layout()
    fig.savefig(args.out / "bathtub_tt.png")
    print("plots: done", flush=True)


if __name__ == "__main__":
    main()
