#!/usr/bin/env python3
"""Channel loss and pulse response through the line card model."""

import argparse
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
DECK = BENCHES / "channel_tb.sp"
PLOT = ROOT / "doc" / "img" / "channel_loss.png"

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    text = text.lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if text.endswith(suffix):
            return float(text[:-len(suffix)]) * SUFFIXES[suffix]
    return float(text)


def pulse_params():
    # Read the pulse from the deck's own .param line so that the two never disagree
    for line in DECK.read_text().splitlines():
        if line.lower().startswith(".param") and "swing=" in line:
            pairs = dict(item.split("=") for item in line.split()[1:])
            return {name: spice_number(pairs[name])
                    for name in ("start", "ui", "edge", "swing")}
    raise RuntimeError(f"no pulse .param line in {DECK.name}")


def run_deck(workdir):
    print(f"channel: running {DECK.name} in {workdir}", flush=True)
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=workdir,
                            capture_output=True, text=True)
    (Path(workdir) / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}")
    text = result.stdout + result.stderr
    if "error" in text.lower():
        raise RuntimeError("ngspice reported an error, see ngspice.log")


def load(path, columns):
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != columns or len(data) < 10:
        raise RuntimeError(f"{path.name} is incomplete")
    if not np.all(np.isfinite(data)):
        raise RuntimeError(f"{path.name} holds non-finite values")
    return data


def pulse_spectrum(freq, pulse, amplitude):
    # Take the trapezoid as a one-UI rectangle convolved with a unit-area edge rectangle
    ui, edge = pulse["ui"], pulse["edge"]
    centre = pulse["start"] + edge / 2 + ui / 2
    return (amplitude * ui * np.sinc(freq * ui) * np.sinc(freq * edge)
            * np.exp(-2j * np.pi * freq * centre))


def fft_pulse(freq, sdd21, pulse, step):
    # Extend the 10 MHz grid to DC and zero-fill up to half the sample rate
    spacing = freq[1] - freq[0]
    if not np.allclose(np.diff(freq), spacing, rtol=1e-6):
        raise RuntimeError("the AC sweep is not on a uniform grid")
    if abs(freq[0] - spacing) > 1e-3 * spacing:
        raise RuntimeError("the AC sweep must start one step above DC")
    points = int(round(1 / (step * spacing)))
    bins = points // 2 + 1
    if bins <= len(freq):
        raise RuntimeError("time step too coarse for the sweep")
    grid = np.arange(bins) * spacing
    response = np.zeros(bins, dtype=complex)
    response[0] = sdd21[0].real
    response[1:len(freq) + 1] = sdd21

    # The differential source is twice the swing open circuit, and S21 = 2 Vout / Vsource
    spectrum = pulse_spectrum(grid, pulse, 2 * pulse["swing"]) * response / 2
    wave = np.fft.irfft(spectrum / step, n=points)
    return np.arange(points) * step, wave


def best_shift(time, wave, fft_time, fft_wave, limit=5e-12, step=0.05e-12):
    # Search a small residual delay, so that the error reflects shape and not alignment
    best = (np.inf, 0.0)
    for shift in np.arange(-limit, limit + step / 2, step):
        moved = np.interp(time, fft_time + shift, fft_wave)
        error = np.max(np.abs(moved - wave))
        if error < best[0]:
            best = (error, shift)
    return best


def plot_loss(freq, loss_db, loss_8g):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(freq / 1e9, -loss_db, color="tab:blue", linewidth=1.5)
    axes.axvline(8, color="tab:red", linestyle="--", linewidth=1)
    axes.plot([8], [-loss_8g], "o", color="tab:red")
    axes.annotate(f"{-loss_8g:.1f} dB at 8 GHz", (8, -loss_8g),
                  xytext=(10, 8), textcoords="offset points", color="tab:red")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Sdd21 (dB)")
    axes.set_xlim(0, 40)
    axes.set_ylim(max(-80, -loss_db.max() - 5), 2)
    axes.grid(True, alpha=0.4)
    axes.set_title("Line card channel, differential insertion loss")
    figure.tight_layout()
    figure.savefig(PLOT)
    plt.close(figure)
    print(f"channel: wrote {PLOT.relative_to(ROOT)}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", action="store_true", help="write the loss plot")
    parser.add_argument("--workdir", help="keep the simulation files in this folder")
    args = parser.parse_args()

    if shutil.which("ngspice") is None:
        print("channel: ngspice not found", file=sys.stderr)
        return 1

    if args.workdir:
        workdir = Path(args.workdir)
        workdir.mkdir(parents=True, exist_ok=True)
        scratch = None
    else:
        scratch = tempfile.TemporaryDirectory(prefix="channel_")
        workdir = Path(scratch.name)

    try:
        # simulate
        pulse = pulse_params()
        for name in ("channel_ac.txt", "channel_tran.txt"):
            (workdir / name).unlink(missing_ok=True)
        run_deck(workdir)
        ac = load(workdir / "channel_ac.txt", 3)
        tran = load(workdir / "channel_tran.txt", 3)

        # read the loss at 8 GHz
        freq = ac[:, 0]
        sdd21 = ac[:, 1] + 1j * ac[:, 2]
        loss_db = -20 * np.log10(np.abs(sdd21))
        loss_8g = float(np.interp(8e9, freq, loss_db))
        loss_16g = float(np.interp(16e9, freq, loss_db))

        # rebuild the pulse from S21
        print("channel: comparing the transient pulse with S21 x pulse spectrum", flush=True)
        time, wave = tran[:, 0], tran[:, 1]
        uniform = np.arange(0, time[-1], 0.25e-12)
        wave = np.interp(uniform, time, wave)
        fft_time, fft_wave = fft_pulse(freq, sdd21, pulse, 0.25e-12)
        error, shift = best_shift(uniform, wave, fft_time, fft_wave)
        peak = np.max(np.abs(wave))
        if not np.isfinite(error) or peak <= 0:
            raise RuntimeError("pulse comparison failed")
        peak_time = uniform[np.argmax(wave)]

        print(f"loss_8g_db = {loss_8g:.3f}")
        print(f"loss_16g_db = {loss_16g:.3f}")
        print(f"pulse_peak_mv = {1e3 * peak:.2f}")
        print(f"pulse_peak_delay_ps = {1e12 * (peak_time - pulse['start']):.1f}")
        print(f"pulse_fft_shift_ps = {1e12 * shift:.2f}")
        print(f"pulse_fft_error_pct = {100 * error / peak:.3f}")

        if args.plot:
            plot_loss(freq, loss_db, loss_8g)
    except (RuntimeError, OSError, ValueError) as failure:
        print(f"channel: {failure}", file=sys.stderr)
        return 1
    finally:
        if scratch is not None:
            scratch.cleanup()
    return 0


if __name__ == "__main__":
    sys.exit(main())
