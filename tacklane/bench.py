# Bench plumbing

import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import numpy as np

NAME = "bench"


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


def deck_store(folder):
    """The deck store of this signoff run: beside spec/ and faults/ in the run's own folder."""
    for parent in folder.resolve().parents:
        if parent.parent.name == "signoff":
            return parent / "decks"
    return None


def deck_key(text):
    """Hash of a deck's text with every included path replaced by its file's content.

    Comment lines of the included files are left out, so that the netlists that signoff
    writes for two benches, which differ only in their title comment, hash alike.
    """
    def content(match):
        lines = Path(match.group(1)).read_text(errors="replace").splitlines()
        kept = "\n".join(line for line in lines if not line.lstrip().startswith("*"))
        return hashlib.sha256(kept.encode()).hexdigest()
    expanded = re.sub(r"(?<=^\.include )(\S+)", content, text, flags=re.MULTILINE)
    return hashlib.sha256(expanded.encode()).hexdigest()[:24]


def run_deck(corner, name, lines, minutes=30):
    """Run one ngspice deck in the corner's folder and return its log.

    A deck whose text and included files match one already run in this signoff run, by
    another bench or by a planted fault that left the deck alone, is not run again: its log
    and the files that its wrdata lines wrote are copied from the run's deck store.
    """
    text = "\n".join(lines) + "\n"
    deck = corner.folder / f"{name}.sp"
    deck.write_text(text)
    logfile = corner.folder / f"{name}.log"
    outputs = re.findall(r"^wrdata\s+(\S+)", text, re.MULTILINE)
    store = deck_store(corner.folder)
    if store is None:
        return simulate(corner, name, deck, logfile, minutes)
    store.mkdir(exist_ok=True)
    key = deck_key(text)
    kept = store / key
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (kept / "done").is_file():
            for output in outputs + ["deck.log"]:
                shutil.copy(kept / output, corner.folder / (f"{name}.log" if output == "deck.log" else output))
            log(f"{name} taken from the deck store ({key}), where an identical deck ran")
            return logfile.read_text(errors="replace")
        result = simulate(corner, name, deck, logfile, minutes)
        kept.mkdir(exist_ok=True)
        for output in outputs:
            shutil.copy(corner.folder / output, kept / output)
        shutil.copy(logfile, kept / "deck.log")
        (kept / "done").write_text(str(corner.folder) + "\n")
        return result


def simulate(corner, name, deck, logfile, minutes):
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
