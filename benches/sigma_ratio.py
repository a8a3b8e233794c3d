"""Gain sigma of both networks and their ratio, with a 95% interval, from the sample folders of one
montecarlo run. Usage: sigma_ratio.py RUN_FOLDER"""
import re
import sys
from pathlib import Path

import numpy as np

FIGURES = ("gain_vv", "gain_series16_vv")
RESAMPLES = 4000
SEED = 1
CONFIDENCE = 0.95
BLOCK = 40  # samples in the locked row


class SampleError(Exception):
    pass


def read_sample(log_text):
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", log_text, re.M)
        if len(found) != 1:
            raise SampleError(f"{name} is printed {len(found)} times")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise SampleError(f"{name} reads {found[0]!r}") from None
        if not np.isfinite(values[name]):
            raise SampleError(f"{name} is {values[name]}")
    return values[FIGURES[0]], values[FIGURES[1]]


def read_run(folder):
    """Both gains of every sample, in sample order."""
    samples = {}
    for path in Path(folder).glob("*_sample_*/run.log"):
        number = int(re.search(r"_sample_(\d+)$", path.parent.name).group(1))
        try:
            samples[number] = read_sample(path.read_text())
        except SampleError as error:
            raise SampleError(f"{path}: {error}") from None
    if len(samples) < 3:
        raise SampleError(f"{folder} holds {len(samples)} samples, too few for a sigma")
    if sorted(samples) != list(range(1, len(samples) + 1)):
        raise SampleError(f"{folder} lacks samples: it holds {len(samples)} up to number {max(samples)}")
    return np.array([samples[number] for number in sorted(samples)])


def ratio_interval(gains):
    """Sigmas, their ratio and its interval by a paired bootstrap with a fixed seed, because both
    amplifiers of a sample share its op-amp draw."""
    equal, series = gains[:, 0], gains[:, 1]
    sigma_equal, sigma_series = np.std(equal, ddof=1), np.std(series, ddof=1)
    generator = np.random.default_rng(SEED)
    picks = generator.integers(0, len(gains), size=(RESAMPLES, len(gains)))
    ratios = np.std(series[picks], axis=1, ddof=1) / np.std(equal[picks], axis=1, ddof=1)
    tail = (1 - CONFIDENCE) / 2
    low, high = np.quantile(ratios, [tail, 1 - tail])
    return sigma_equal, sigma_series, sigma_series / sigma_equal, low, high


def block_ratios(gains, size=BLOCK):
    """The sigma ratio of each run of size consecutive samples, as the locked row would read it
    with other seeds."""
    count = len(gains) // size
    if count < 1:
        raise SampleError(f"{len(gains)} samples make no block of {size}")
    blocks = gains[:count * size].reshape(count, size, 2)
    return np.std(blocks[:, :, 1], axis=1, ddof=1) / np.std(blocks[:, :, 0], axis=1, ddof=1)


def main():
    if len(sys.argv) != 2:
        print("usage: sigma_ratio.py RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        gains = read_run(sys.argv[1])
    except SampleError as error:
        print(f"sigma_ratio: {error}", file=sys.stderr)
        return 1
    sigma_equal, sigma_series, ratio, low, high = ratio_interval(gains)
    blocks = block_ratios(gains) if len(gains) >= BLOCK else np.array([])
    print(f"samples = {len(gains)}")
    print(f"gain_mean_vv = {gains[:, 0].mean():.6f}")
    print(f"gain_series16_mean_vv = {gains[:, 1].mean():.6f}")
    print(f"gain_sigma_equal_vv = {sigma_equal:.6f}")
    print(f"gain_sigma_series16_vv = {sigma_series:.6f}")
    print(f"gain_sigma_ratio = {ratio:.4f}")
    print(f"gain_sigma_ratio_low = {low:.4f}")
    print(f"gain_sigma_ratio_high = {high:.4f}")
    if len(blocks):
        print(f"blocks_of_{BLOCK} = {len(blocks)}")
        print(f"block_ratio_min = {blocks.min():.4f}")
        print(f"block_ratio_max = {blocks.max():.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
