import types

from tacklane import bench


def corner_in(folder):
    folder.mkdir(parents=True)
    return types.SimpleNamespace(folder=folder)


def rc_deck(include, resistance="1k"):
    return [
        "* rc step",
        f".include {include}",
        f"r1 in out {resistance}",
        ".control",
        "tran 1n 1u",
        "wrdata out.txt v(out)",
        "quit 0",
        ".endc",
        ".end",
    ]


def test_identical_deck_is_taken_from_the_store(tmp_path, capsys):
    run = tmp_path / "build" / "signoff" / "lane"
    source = tmp_path / "source.spice"
    source.write_text("* first title\nv1 in 0 pwl(0 0 1n 1)\nc1 out 0 1p\n")
    other = tmp_path / "other.spice"
    other.write_text("* another title\nv1 in 0 pwl(0 0 1n 1)\nc1 out 0 1p\n")

    first = corner_in(run / "spec" / "model" / "tt")
    bench.run_deck(first, "rc", rc_deck(source))
    second = corner_in(run / "spec" / "lane" / "tt")
    bench.run_deck(second, "rc", rc_deck(other))
    printed = capsys.readouterr().out
    assert "taken from the deck store" in printed
    assert (second.folder / "out.txt").read_text() == (first.folder / "out.txt").read_text()


def test_changed_include_runs_again(tmp_path, capsys):
    run = tmp_path / "build" / "signoff" / "lane"
    source = tmp_path / "source.spice"
    source.write_text("v1 in 0 pwl(0 0 1n 1)\nc1 out 0 1p\n")
    changed = tmp_path / "changed.spice"
    changed.write_text("v1 in 0 pwl(0 0 1n 1)\nc1 out 0 2p\n")

    bench.run_deck(corner_in(run / "spec" / "model" / "tt"), "rc", rc_deck(source))
    bench.run_deck(corner_in(run / "faults" / "slip" / "run" / "spec" / "model" / "tt"), "rc", rc_deck(changed))
    printed = capsys.readouterr().out
    assert "taken from the deck store" not in printed
    assert printed.count("rc ran in") == 2


def test_no_store_outside_a_signoff_run(tmp_path):
    assert bench.deck_store(tmp_path / "somewhere" / "tt") is None
