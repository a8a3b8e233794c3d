"""The loop bench's double injection, on a linear loop whose gain is known in closed form."""
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent

A0 = 1000.0
P1 = 1e3
P2 = 3e6
R_SOURCE = 4.7e3
C_INPUT = 5e-12

# inn carries C_INPUT and the return side drives it through R_SOURCE, as the network does
LOOP = f"""
GFWD n1 0 inn 0 1m
R1 n1 0 {A0 / 1e-3}
C1 n1 0 {1 / (2 * np.pi * P1 * A0 / 1e-3)}
EBUF x 0 n1 0 1
R2 x n2 1k
C2 n2 0 {1 / (2 * np.pi * P2 * 1e3)}
EOUT y 0 n2 0 1
RSRC y ret {R_SOURCE}
CIN inn 0 {C_INPUT}
"""


def true_loop(frequency):
    s = 2j * np.pi * frequency
    return A0 / ((1 + s / (2 * np.pi * P1)) * (1 + s / (2 * np.pi * P2)) * (1 + s * R_SOURCE * C_INPUT))


def expected():
    frequency = np.logspace(3, 9, 600001)
    loop = true_loop(frequency)
    phase = np.unwrap(np.angle(loop)) * 180 / np.pi
    crossover = np.argmax(np.abs(loop) < 1)
    turn = np.argmax(phase < -180)
    return 180 + phase[crossover], frequency[crossover], -20 * np.log10(abs(loop[turn]))


def run_bench(folder, circuit):
    deck = (ROOT / "benches/loop.sp").read_text()
    title, rest = deck.split("\n", 1)
    body = rest[rest.index("* LOOP BREAK"):]
    (folder / "loop.sp").write_text(f"{title}\n{circuit}\n{body}")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    done = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    figures = dict(re.findall(r"^(\w+) = (\S+)", done.stdout, re.M))
    return {name: float(value) for name, value in figures.items()}


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("loop"), LOOP)


def test_phase_margin_is_the_loaded_loop(figures):
    margin, crossover, _ = expected()
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.3)
    assert figures["fc_mhz"] == pytest.approx(crossover / 1e6, rel=0.01)


def test_voltage_injection_alone_would_read_high(figures):
    # The input pole of R_SOURCE and C_INPUT is what a voltage-only break misses
    margin, crossover, _ = expected()
    missed = np.degrees(np.arctan(2 * np.pi * crossover * R_SOURCE * C_INPUT))
    assert missed > 5
    assert figures["pm_deg"] < margin + missed / 2


def test_gain_margin(figures):
    _, _, margin = expected()
    assert figures["gm_db"] == pytest.approx(margin, abs=0.1)
    assert figures["crossings"] == 1
    assert figures["loop_1k_db"] == pytest.approx(20 * np.log10(abs(true_loop(1e3))), abs=0.01)


def test_no_crossover_fails(tmp_path):
    flat = LOOP.replace("GFWD n1 0 inn 0 1m", "GFWD n1 0 inn 0 1n")
    with pytest.raises(AssertionError):
        figures = run_bench(tmp_path, flat)
        assert "pm_deg" in figures
