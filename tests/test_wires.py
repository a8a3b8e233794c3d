import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("make_wires", ROOT / "design" / "make_wires.py")
make_wires = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_wires)
WireError = make_wires.WireError
MACROS = list(make_wires.MACROS.values())
NAMES = [macro.name for macro in MACROS]


@pytest.mark.parametrize("macro", MACROS, ids=NAMES)
def test_wired_netlist_matches_the_drawn_top_level(macro):
    assert make_wires.netlist(macro) == (ROOT / macro.wired).read_text()


@pytest.mark.parametrize("macro", MACROS, ids=NAMES)
def test_vin_path_within_its_budget(macro):
    # 9 Ohm from the vin pin to the R_A units, the array's own bus included
    vin = make_wires.strap_resistance(make_wires.LAYOUT / f"{macro.name}.straps")["vin/pin"] + macro.bus_vin
    assert 0 < vin <= 9.0


@pytest.mark.parametrize("name", NAMES)
def test_added_wiring_on_inn_within_its_budget(name):
    assert 0 < make_wires.top_wiring_capacitance(name)["inn"] <= 50e-15


# STRAPS
def test_strap_resistance_of_known_segments():
    paths = make_wires.strap_resistance(CASES / "wires_straps.txt")
    assert paths["vin/pin"] == pytest.approx(0.047 * 10 + 3.41 / 10 + 0.125 * 10)
    assert paths["vout/rb"] == pytest.approx(0.047 * 50 + 3.41 / 4)
    assert set(paths) == {"vin/pin", "vout/rb"}


@pytest.mark.parametrize("line", [
    "segment vin pin metal5 20 2",
    "segment vin pin metal3 20",
    "segment vin pin metal3 20 0",
    "via vin pin metal1-metal3 4",
    "via vin pin metal2-metal3 two",
    "wire vin pin metal3 20 2",
])
def test_garbled_strap_is_rejected(tmp_path, line):
    straps = tmp_path / "cocgain.straps"
    straps.write_text((CASES / "wires_straps.txt").read_text() + line + "\n")
    with pytest.raises(WireError, match="unreadable"):
        make_wires.strap_resistance(straps)


def test_missing_straps_are_rejected(tmp_path):
    with pytest.raises(WireError, match="missing"):
        make_wires.strap_resistance(tmp_path / "cocgain.straps")


# CAPACITANCE
def test_capacitance_counts_coupling_on_both_nets():
    ports, total = make_wires.net_capacitance(CASES / "wires_whole.spice", "top")
    assert ports == ["a", "b", "vss"]
    assert total["a"] == pytest.approx(7e-15)
    assert total["b"] == pytest.approx(3e-15)
    assert total["vss"] == pytest.approx(6e-15)


def test_added_capacitance_is_the_whole_less_the_block(tmp_path, monkeypatch):
    (tmp_path / "cocgain.spice").write_text((CASES / "wires_whole.spice").read_text().replace("top", "cocgain"))
    (tmp_path / "inner.spice").write_text((CASES / "wires_block.spice").read_text())
    design = tmp_path / "design"
    design.mkdir()
    (design / "cocgain.spice").write_text(".subckt cocgain a b vss\nX0 a b vss inner\n.ends cocgain\n")
    monkeypatch.setattr(make_wires, "EXTRACTED", tmp_path)
    monkeypatch.setattr(make_wires, "DESIGN", design)
    added = make_wires.top_wiring_capacitance("cocgain")
    assert added["a"] == pytest.approx(3e-15)
    assert added["b"] == pytest.approx(2e-15)


@pytest.mark.parametrize("line", ["C9 a vss", "C9 a vss 1e-15 extra", "C9 a vss one"])
def test_garbled_capacitor_is_rejected(tmp_path, line):
    path = tmp_path / "whole.spice"
    path.write_text((CASES / "wires_whole.spice").read_text().replace(".ends top", f"{line}\n.ends top"))
    with pytest.raises(WireError, match="unreadable capacitor"):
        make_wires.net_capacitance(path, "top")


def test_missing_extraction_is_rejected(tmp_path):
    with pytest.raises(WireError, match="missing"):
        make_wires.net_capacitance(tmp_path / "cocgain.spice", "cocgain")


def test_negative_added_capacitance_is_rejected():
    with pytest.raises(WireError, match="negative"):
        make_wires.femtofarads(-1e-15)
