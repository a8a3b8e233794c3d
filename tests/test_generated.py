import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def generator(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "design" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_trimdac_netlist_matches_its_generator():
    assert generator("make_trimdac").netlist() == (ROOT / "design/cocgain_trimdac.spice").read_text()


def test_series_network_matches_its_generator():
    assert generator("make_rnet_series16").netlist() == (ROOT / "design/cocgain_rnet_series16.spice").read_text()


def test_pad_segment_is_the_same_in_both_networks():
    equal = (ROOT / "design/cocgain_rnet.spice").read_text()
    assert f"XRC b4 vout vss sky130_fd_pr__res_high_po_2p85 l={generator('make_rnet_series16').COMPENSATION}" in equal


def test_trimdac_weights_are_binary():
    text = (ROOT / "design/cocgain_trimdac.spice").read_text()
    for bit in range(5):
        sinks = [line for line in text.splitlines() if line.startswith(f"XSINK{bit}")]
        assert len(sinks) == 2 ** bit


@pytest.mark.parametrize("name", ["cocgain", "cocgain_x4", "cocgain_x9"])
def test_opened_macro_differs_from_the_macro_only_at_ret(name):
    # The loop bench breaks the loop in the _open copy, so it must hold the same network and wires
    text = (ROOT / f"design/{name}_wired.spice").read_text()

    def body(cell):
        inside = text.split(f".subckt {cell} ")[1].split(f".ends {cell}\n")[0]
        return [line for line in inside.splitlines()[1:] if line and not line.startswith("*")]
    closed, opened = body(name), body(f"{name}_open")
    assert [line.replace("inn_tap ret ", "inn_tap inn ") for line in opened] == closed
    assert sum(line.startswith("RWINN inn_tap ret ") for line in opened) == 1
