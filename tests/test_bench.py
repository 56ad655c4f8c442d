import types

import numpy as np
import pytest

from tacklane import bench


def corner_in(folder):
    folder.mkdir(parents=True)
    return types.SimpleNamespace(folder=folder)


def rc_deck(extra=(), control=()):
    return [
        "* rc step",
        "v1 in 0 pwl(0 0 1n 1)",
        "r1 in out 1k",
        "c1 out 0 1p",
        *extra,
        ".control",
        *control,
        "tran 1p 10n 0 100p uic",
        "let step = time[1,length(time)-1] - time[0,length(time)-2]",
        "wrdata out.txt step",
        "quit 0",
        ".endc",
        ".end",
    ]


def steps(folder):
    data = np.loadtxt(folder / "out.txt")
    return data[1:, 0], data[1:, 1]


def test_step_limiter_bounds_the_step_from_its_start(tmp_path):
    corner = corner_in(tmp_path / "limited")
    lines = bench.step_limiter(corner, 5e-9, 0.5e-12)
    bench.run_deck(corner, "rc", rc_deck(lines, ["pre_osdi step_limit.osdi"]))
    t, step = steps(corner.folder)
    assert step[t > 5.1e-9].max() <= 0.5e-12 * 1.001
    assert step[t < 4.9e-9].max() > 50e-12


def test_deck_without_the_limiter_keeps_long_steps(tmp_path):
    corner = corner_in(tmp_path / "free")
    bench.run_deck(corner, "rc", rc_deck())
    t, step = steps(corner.folder)
    assert step[t > 5.1e-9].max() > 50e-12


def test_failed_deck_stops_the_bench(tmp_path):
    corner = corner_in(tmp_path / "broken")
    with pytest.raises(SystemExit, match="ngspice"):
        bench.run_deck(corner, "rc", ["* broken", "r1 in", ".control", "tran 1p 1n", "quit 1", ".endc", ".end"])


def test_runs_share_no_files(tmp_path):
    first, second = corner_in(tmp_path / "one"), corner_in(tmp_path / "two")
    bench.run_deck(first, "rc", rc_deck())
    bench.run_deck(second, "rc", rc_deck())
    assert (second.folder / "rc.log").is_file()
    assert not (tmp_path / "decks").exists()
