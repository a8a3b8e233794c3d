"""The distortion bench's harmonic read-out on amplifiers with known harmonics."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

from stub_bench import run_stubbed  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "distortion.sp"
INCLUDE = ".include $ROOT/design/cocgain_wired.spice"
AMPLITUDE = 0.025
GAIN = 16.0


def run_bench(folder, case, params=""):
    return run_stubbed(folder, DECK.read_text(), INCLUDE, case, params)


def harmonics(square, cube):
    """Second and third harmonic against the fundamental for -16 x + a x^2 + b x^3."""
    first = GAIN * AMPLITUDE - 0.75 * cube * AMPLITUDE ** 3
    return abs(0.5 * square * AMPLITUDE ** 2 / first), abs(0.25 * cube * AMPLITUDE ** 3 / first)


@pytest.mark.parametrize("square, cube", [(0.128, 3.24), (0.0128, 32.4), (-0.128, -3.24)])
def test_known_harmonics(tmp_path, square, cube):
    done, figures = run_bench(tmp_path, "distortion_polynomial.sp", f".param square={square} cube={cube}\n")
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    second, third = harmonics(square, cube)
    assert figures["h2_db"] == pytest.approx(20 * math.log10(second), abs=0.01)
    assert figures["h3_db"] == pytest.approx(20 * math.log10(third), abs=0.01)
    assert figures["thd_db"] == pytest.approx(10 * math.log10(second ** 2 + third ** 2), abs=0.01)
    assert figures["fundamental_vpp"] == pytest.approx(2 * GAIN * AMPLITUDE, rel=0.01)
    assert figures["floor_db"] < -150


def test_pure_gain_reads_below_the_limit_by_far(tmp_path):
    done, figures = run_bench(tmp_path, "distortion_polynomial.sp", ".param square=0 cube=0\n")
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert figures["thd_db"] < -150


def test_output_off_its_level_gives_no_figure(tmp_path):
    done, figures = run_bench(tmp_path, "distortion_flat.sp")
    assert figures["fundamental_vpp"] < 1e-6
    assert "thd_db" not in figures
