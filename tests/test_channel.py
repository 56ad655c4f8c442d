# Channel bench

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "channel.py"), "--workdir", str(folder)],
                            capture_output=True, text=True, timeout=600)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    from tacklane.measure import parse_figures
    return parse_figures(result.stdout, ["loss_8g_db", "pulse_fft_error_pct"])


def test_loss_at_8ghz(figures):
    assert figures["loss_8g_db"] == pytest.approx(14.0, abs=0.3)


def test_pulse_matches_fft_of_s21(figures):
    assert 0 <= figures["pulse_fft_error_pct"] < 2.0
