"""The trim DAC bench's step read-out on a DAC of known weights."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

from stub_bench import run_stubbed  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "trimdac_steps.sp"
INCLUDE = ".include $ROOT/design/cocgain_trimdac.spice"
UNIT = 50e-9


def run_bench(folder, weights):
    params = " ".join(f"weight{bit}={weight * UNIT!r}" for bit, weight in enumerate(weights))
    done, figures = run_stubbed(folder, DECK.read_text(), INCLUDE, "trimdac_weights.sp", f".param {params}\n", 120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return figures


def expected(weights):
    """Smallest and largest step over the mean, and the mean step, with each bit steering its
    weight from outa to outb."""
    def correction(code):
        return sum(weight if code >> bit & 1 else -weight for bit, weight in enumerate(weights))
    steps = [correction(code + 1) - correction(code) for code in range(31)]
    mean = (correction(31) - correction(0)) / 31
    return min(steps) / mean, max(steps) / mean, mean * UNIT * 1e9


@pytest.mark.parametrize("weights", [(1, 2, 4, 8, 16), (1, 2, 4, 8, 17), (1, 2, 4, 8, 15), (1, 2.2, 4, 7.6, 16)])
def test_known_weights(tmp_path, weights):
    figures = run_bench(tmp_path, weights)
    low, high, mean_na = expected(weights)
    assert figures["step_min_lsb"] == pytest.approx(low, abs=1e-6)
    assert figures["step_max_lsb"] == pytest.approx(high, abs=1e-6)
    assert figures["step_na"] == pytest.approx(mean_na, rel=1e-6)


def test_binary_dac_steps_by_twice_the_unit(tmp_path):
    figures = run_bench(tmp_path, (1, 2, 4, 8, 16))
    assert figures["step_na"] == pytest.approx(2 * UNIT * 1e9, rel=1e-6)
    assert figures["step_min_lsb"] == pytest.approx(1.0, abs=1e-6)


def test_short_msb_reads_a_flat_step(tmp_path):
    # 15 units against the 15 below: the step from code 15 to 16 is zero
    assert run_bench(tmp_path, (1, 2, 4, 8, 15))["step_min_lsb"] == pytest.approx(0.0, abs=1e-6)
