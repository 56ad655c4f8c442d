# Bench plumbing

import os
import resource
import shutil
import subprocess
import time
from pathlib import Path

import numpy as np

NAME = "bench"
ROOT = Path(__file__).resolve().parent.parent


def log(message):
    print(f"{NAME}: {message}", flush=True)


def fail(message):
    raise SystemExit(f"{NAME}: {message}")


class Corner:
    """The corner that signoff hands a command bench, and its run folder."""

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
        spiceinit = pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
        for path in (self.header, self.netlist, spiceinit):
            if not path.is_file():
                fail(f"{path} is missing")
        self.folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(spiceinit, self.folder / ".spiceinit")
        os.environ["PDK_ROOT"] = str(pdk_root)
        os.environ["PDK"] = "ihp-sg13g2"


def run_deck(corner, name, lines, minutes=30):
    """Run one ngspice deck in the corner's folder and return its log."""
    deck = corner.folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return simulate(corner, name, deck, corner.folder / f"{name}.log", minutes)


def step_limiter(corner, start, limit, early_stop=0.0, early_limit=1.0):
    """Deck lines of a bench element that bounds the time step to limit from start on.

    The element carries no current. It lets a deck cross the bias start-up, with the bench
    clocks and data idle, at long steps and take the clocked part at the step it needs, in
    one transient. Before early_stop it bounds the step to early_limit. The Verilog-A source
    is compiled into the corner's folder on every run.
    """
    source = ROOT / "benches" / "step_limit.va"
    target = corner.folder / "step_limit.osdi"
    result = subprocess.run(["openvaf", str(source), "-o", str(target)], capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        fail(f"openvaf could not compile {source.name}: {result.stdout}{result.stderr}")
    return ["* time step bound over the start-up and the clocked part",
            "nstep_limit 0 step_limit_model",
            f".model step_limit_model step_limit early_stop={early_stop:.6e} early_limit={early_limit:.4e}",
            f"+ start={start:.6e} limit={limit:.4e}"]


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(corner, name, deck, logfile, minutes):
    started, cpu = time.monotonic(), child_cpu()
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
    log(f"{name} ran in {time.monotonic() - started:.0f} s, {child_cpu() - cpu:.0f} CPU-s")
    return text


def read_table(path, columns):
    """Read a wrdata file of one scale column and the named vectors, dropping repeated time points."""
    if not path.is_file():
        fail(f"{path.name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != len(columns) + 1:
        fail(f"{path.name} has {data.shape[1]} columns, expected {len(columns) + 1}")
    if not np.all(np.isfinite(data)):
        fail(f"{path.name} holds a value that is not finite")
    t = data[:, 0]
    keep = np.concatenate([[True], np.diff(t) > 0])
    return t[keep], {name: data[keep, i + 1] for i, name in enumerate(columns)}
