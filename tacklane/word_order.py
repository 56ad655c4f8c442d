# Word order of rx_datapath, read from the RTL

import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/rx_datapath.sv", "rtl/rx_prbs7.sv", "rtl/rx_sync.sv", "benches/datapath_order.sv"]
WORD_BITS = 64
MONITOR_BITS = 8
ROTATIONS = 4


class OrderError(RuntimeError):
    """The probe could not build, run or be read."""


def rtl_word_order(folder):
    """Where rx_datapath puts each rx_data bit, and each rx_mon bit's word position, for each rotation.

    Returns (data, monitor): data[r][n] is the time position of rx_data bit n in the
    ordered word at rotation r, and monitor[r][j] the word position that rx_mon bit j
    is counted against at lag 0. benches/datapath_order.sv reads both from the RTL on
    Icarus, in folder, every call.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "datapath_order.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(ROOT / path) for path in SOURCES],
                           capture_output=True, text=True)
    if built.returncode != 0 or not image.is_file():
        raise OrderError(f"iverilog could not build the word-order probe: {built.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True, timeout=300)
    if ran.returncode != 0:
        raise OrderError(f"the word-order probe failed (exit {ran.returncode}): {ran.stderr.strip()}")
    return parse(ran.stdout)


def parse(text):
    """The two tables of the probe's printout; anything else in it is an error."""
    data = np.full((ROTATIONS, WORD_BITS), -1, dtype=int)
    monitor = np.full((ROTATIONS, MONITOR_BITS), -1, dtype=int)
    tables = {"data": data, "monitor": monitor}
    done = False
    for line in text.splitlines():
        fields = line.split()
        if fields == ["done"] and not done:
            done = True
        elif len(fields) == 4 and fields[0] in tables and all(field.isdigit() for field in fields[1:]) and not done:
            table = tables[fields[0]]
            rotation, bit, position = (int(field) for field in fields[1:])
            if rotation >= ROTATIONS or bit >= table.shape[1] or position >= WORD_BITS:
                raise OrderError(f"the word-order probe printed a value out of range: {line!r}")
            if table[rotation, bit] != -1:
                raise OrderError(f"the word-order probe gave {fields[0]} bit {bit} two positions "
                                 f"at rotation {rotation}")
            table[rotation, bit] = position
        elif not (done and "$finish" in line):
            raise OrderError(f"the word-order probe printed a line that is not read: {line!r}")
    if not done:
        raise OrderError("the word-order probe did not finish")
    for rotation in range(ROTATIONS):
        if sorted(data[rotation]) != list(range(WORD_BITS)):
            raise OrderError(f"rx_datapath's word order at rotation {rotation} is not a permutation of 64 bits")
        if np.any(monitor[rotation] < 0):
            raise OrderError(f"the word-order probe found no position for an rx_mon bit at rotation {rotation}")
    return data, monitor
