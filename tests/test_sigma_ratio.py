"""The 300-sample record's sigma ratio and interval, on sample folders with known gains."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import sigma_ratio  # noqa: E402
from sigma_ratio import SampleError  # noqa: E402


def write_run(folder, gains, extra=""):
    for number, (equal, series) in enumerate(gains, start=1):
        sample = folder / f"tt_vdd_1.62_sample_{number}"
        sample.mkdir()
        (sample / "run.log").write_text(f"offset_mv = 0.1\ngain_vv = {float(equal)!r}\ngain_series16_vv = {float(series)!r}\n{extra}")
    return folder


def spread(count, seed=3):
    return 16.0 + 0.01 * np.random.default_rng(seed).standard_normal(count)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_scaled_network_gives_its_factor(tmp_path, factor):
    equal = spread(40)
    series = 16.0 + factor * (equal - 16.0)
    gains = sigma_ratio.read_run(write_run(tmp_path, zip(equal, series)))
    sigma_equal, sigma_series, ratio, low, high = sigma_ratio.ratio_interval(gains)
    assert sigma_equal == pytest.approx(np.std(equal, ddof=1), rel=1e-9)
    assert ratio == pytest.approx(factor, rel=1e-9)
    assert low == pytest.approx(factor, rel=1e-9) and high == pytest.approx(factor, rel=1e-9)


def test_interval_holds_the_true_ratio(tmp_path):
    generator = np.random.default_rng(7)
    equal = 16.0 + 0.01 * generator.standard_normal(300)
    series = 16.0 + 0.0212 * generator.standard_normal(300)
    gains = sigma_ratio.read_run(write_run(tmp_path, zip(equal, series)))
    _, _, ratio, low, high = sigma_ratio.ratio_interval(gains)
    assert low < 2.12 < high
    assert low < ratio < high
    assert 0.1 < high - low < 0.6


def test_samples_are_read_in_order(tmp_path):
    equal = spread(12)
    gains = sigma_ratio.read_run(write_run(tmp_path, zip(equal, equal + 1)))
    assert np.array_equal(gains[:, 0], equal)


@pytest.mark.parametrize("extra, message", [("gain_vv = 16.1\n", "printed 2 times"),
                                            ("gain_series16_vv = nan\n", "printed 2 times")])
def test_repeated_figure_fails(tmp_path, extra, message):
    write_run(tmp_path, zip(spread(5), spread(5, 4)), extra)
    with pytest.raises(SampleError, match=message):
        sigma_ratio.read_run(tmp_path)


@pytest.mark.parametrize("text, message", [("gain_vv = 16.0\n", "gain_series16_vv is printed 0 times"),
                                           ("gain_vv = nan\ngain_series16_vv = 16\n", "is nan"),
                                           ("gain_vv = high\ngain_series16_vv = 16\n", "reads 'high'")])
def test_garbled_sample_fails(tmp_path, text, message):
    write_run(tmp_path, zip(spread(5), spread(5, 4)))
    (tmp_path / "tt_vdd_1.62_sample_3" / "run.log").write_text(text)
    with pytest.raises(SampleError, match=message):
        sigma_ratio.read_run(tmp_path)


def test_missing_sample_fails(tmp_path):
    write_run(tmp_path, zip(spread(6), spread(6, 4)))
    (tmp_path / "tt_vdd_1.62_sample_4" / "run.log").unlink()
    with pytest.raises(SampleError, match="lacks samples"):
        sigma_ratio.read_run(tmp_path)


def test_too_few_samples_fail(tmp_path):
    write_run(tmp_path, zip(spread(2), spread(2, 4)))
    with pytest.raises(SampleError, match="too few"):
        sigma_ratio.read_run(tmp_path)


def test_blocks_of_forty_follow_their_own_samples(tmp_path):
    equal = spread(125)
    series = 16.0 + 2.0 * (equal - 16.0)
    series[80:120] = 16.0 + 3.0 * (equal[80:120] - 16.0)
    ratios = sigma_ratio.block_ratios(np.column_stack([equal, series]))
    assert ratios == pytest.approx([2.0, 2.0, 3.0], rel=1e-9)


def test_too_few_samples_for_a_block_fail():
    with pytest.raises(SampleError, match="no block"):
        sigma_ratio.block_ratios(np.column_stack([spread(39), spread(39, 4)]))
