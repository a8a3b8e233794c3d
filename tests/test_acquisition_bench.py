import math
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

from stub_bench import run_stubbed  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "acquisition.sp"
INCLUDE = ".include $ROOT/design/cocgain_wired.spice"

BAND = 1.8 / 8192
C_SAMPLE = 4e-12
R_SAMPLE = 500 + 0.1  # bench resistor and the switch's on resistance


def run_bench(folder, case, params="", deck=None):
    return run_stubbed(folder, deck or DECK.read_text(), INCLUDE, case, params, timeout=120)


def settled(done, figures):
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert "failed" not in done.stdout, done.stdout[-2000:]
    return figures


def unsettled(done, figures):
    assert re.search(r"^\s*meas tran \w+ .* failed!", done.stdout, re.M), done.stdout[-2000:]
    assert "time_ns" not in figures
    assert "error_250ns_mv" not in figures


# EXPONENTIAL SETTLING
@pytest.mark.parametrize("level, resistance", [(1.1, 50e3), (0.6, 2e3)])
def test_time_to_half_lsb(tmp_path, level, resistance):
    done, figures = run_bench(tmp_path, "acquisition_source.sp", f".param level={level} resistance={resistance}\n")
    figures = settled(done, figures)
    tau = (resistance + R_SAMPLE) * C_SAMPLE
    assert figures["target_v"] == pytest.approx(level, abs=1e-6)
    assert figures["time_ns"] == pytest.approx(tau * math.log(level / BAND) * 1e9, abs=1.0)
    assert figures["error_250ns_mv"] == pytest.approx(level * math.exp(-250e-9 / tau) * 1e3, rel=0.01, abs=1e-3)


# RETURN TO THE BAND
def test_last_entry_into_the_band_counts(tmp_path):
    # The sample settles within 85 ns, then follows the source 5 mV away between 3.0005 us and
    # 3.1015 us (middles of the edges), so only the return after that ends the acquisition.
    done, figures = run_bench(tmp_path, "acquisition_late_step.sp")
    figures = settled(done, figures)
    tau = (2e3 + R_SAMPLE) * C_SAMPLE
    excursion = 5e-3 * (1 - math.exp(-101e-9 / tau))
    back = 3.1015e-6 + tau * math.log(excursion / BAND)
    assert figures["time_ns"] == pytest.approx((back - figures["t_close"]) * 1e9, abs=1.0)


# NO SETTLED SAMPLE
def test_moving_source_fails(tmp_path):
    unsettled(*run_bench(tmp_path, "acquisition_moving.sp"))


def test_switch_that_never_closes_fails(tmp_path):
    deck = DECK.read_text()
    sample = re.search(r"(?m)^VSAMPLE sample 0 .*$", deck)
    assert sample
    deck = deck.replace(sample[0], "VSAMPLE sample 0 0")
    unsettled(*run_bench(tmp_path, "acquisition_source.sp", ".param level=1.1 resistance=2k\n", deck))
