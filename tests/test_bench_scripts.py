import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NOISE_CASE = CASES / "noise_10k_raw.txt"
sys.path.insert(0, str(ROOT / "benches"))

import network_area  # noqa: E402
import noise_contributors  # noqa: E402


# NOISE CONTRIBUTORS
def test_noise_known_densities():
    blocks, devices = noise_contributors.contributors(noise_contributors.read_raw(NOISE_CASE))
    assert devices[("xamp", "xm1")] == pytest.approx(3e-9, rel=1e-9)
    assert devices[("xnet", "xra1")] == pytest.approx(4e-9, rel=1e-9)
    assert devices[("bench", "rpad")] == pytest.approx(1.2e-9, rel=1e-9)
    assert set(blocks) == {"xamp", "xnet", "bench"}


def test_noise_generators_are_not_counted_twice():
    vectors = noise_contributors.read_raw(NOISE_CASE)
    totals = noise_contributors.device_totals(vectors)
    assert not any(name.endswith(("1overf", "thermal")) for name in totals)
    assert len(totals) == 3


def test_noise_listing_is_largest_first(capsys, monkeypatch):
    vectors = noise_contributors.read_raw(NOISE_CASE)
    monkeypatch.setattr(noise_contributors, "read_raw", lambda path: vectors)
    assert noise_contributors.main() == 0
    printed = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert printed[:3] == ["en_xnet_nv", "en_xamp_nv", "en_bench_nv"]


@pytest.mark.parametrize("order", [(1e-9, 2e-9), (2e-9, 1e-9)])
def test_noise_ranking_either_order(order, capsys, monkeypatch):
    vectors = {"frequency": [1e4], "inoise_spectrum": [(order[0] ** 2 + order[1] ** 2) ** 0.5],
               "onoise_m.xdut.xcore.xamp.xm1.m": [order[0] * 10], "onoise_m.xdut.xcore.xamp.xm2.m": [order[1] * 10]}
    vectors["onoise_spectrum"] = [vectors["inoise_spectrum"][0] * 10]
    monkeypatch.setattr(noise_contributors, "read_raw", lambda path: vectors)
    assert noise_contributors.main() == 0
    device_lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("en_xamp_xm")]
    expected = "en_xamp_xm2_nv" if order[1] > order[0] else "en_xamp_xm1_nv"
    assert device_lines[0].startswith(expected)


def test_noise_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise_contributors.main() == 1


@pytest.mark.parametrize("drop", ["frequency", "onoise_spectrum", "inoise_spectrum"])
def test_noise_missing_vector_fails(drop):
    vectors = noise_contributors.read_raw(NOISE_CASE)
    del vectors[drop]
    with pytest.raises(noise_contributors.RawError):
        noise_contributors.contributors(vectors)


def test_noise_no_point_at_10k_fails():
    vectors = noise_contributors.read_raw(NOISE_CASE)
    vectors["frequency"] = [1e3, 1.2e4, 1e5]
    with pytest.raises(noise_contributors.RawError):
        noise_contributors.contributors(vectors)


def test_noise_contributions_that_do_not_add_up_fail():
    vectors = noise_contributors.read_raw(NOISE_CASE)
    vectors["onoise_rpad"] = [value * 3 for value in vectors["onoise_rpad"]]
    with pytest.raises(noise_contributors.RawError):
        noise_contributors.contributors(vectors)


def test_noise_truncated_file_fails(tmp_path):
    text = (NOISE_CASE).read_text().splitlines()
    (tmp_path / "noise.raw").write_text("\n".join(text[:-3]) + "\n")
    with pytest.raises(noise_contributors.RawError):
        noise_contributors.read_raw(tmp_path / "noise.raw")


# NETWORK AREA
NETWORK = """
.subckt cocgain_rnet vin vsum vout vss
XRA1 vin vsum vss sky130_fd_pr__res_high_po_2p85 l=100
XRB1 vsum b1 vss sky130_fd_pr__res_high_po_2p85
+ l=60
XRC b1 vout vss sky130_fd_pr__res_high_po_2p85 l=10
XRD1 vss vss vss sky130_fd_pr__res_high_po_2p85 l=100
.ends cocgain_rnet
"""


def test_area_known_netlist():
    lines = network_area.subcircuits(NETWORK)["cocgain_rnet"]
    units, compensation, dummies = network_area.unit_area(lines)
    assert units == pytest.approx(2.85 * 160)
    assert compensation == pytest.approx(2.85 * 10)
    assert dummies == pytest.approx(2.85 * 100)


def test_area_finds_the_segment_by_its_net():
    extracted = NETWORK.replace("XRC b1 vout", "X2 vout b1").replace("XRA1", "X0").replace("XRB1", "X1")
    units, compensation, _ = network_area.unit_area(network_area.subcircuits(extracted)["cocgain_rnet"])
    assert units == pytest.approx(2.85 * 160)
    assert compensation == pytest.approx(2.85 * 10)


def test_area_of_the_design_networks_is_equal():
    found = network_area.subcircuits(
        (ROOT / "design/cocgain_rnet.spice").read_text() + (ROOT / "design/cocgain_rnet_series16.spice").read_text())
    equal = network_area.unit_area(found["cocgain_rnet"])[0]
    series = network_area.unit_area(found["cocgain_rnet_series16"])[0]
    assert equal == pytest.approx(series, rel=0.01)


def test_area_missing_length_fails():
    lines = network_area.subcircuits(NETWORK.replace("l=100", "w=1", 1))["cocgain_rnet"]
    with pytest.raises(network_area.NetlistError):
        network_area.unit_area(lines)


def test_area_missing_network_fails(tmp_path, monkeypatch):
    (tmp_path / "cells.spice").write_text(NETWORK)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert network_area.main() == 1


def test_area_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert network_area.main() == 1
