import importlib.util
from pathlib import Path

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


def test_loop_bench_wires_the_array_as_the_top_level_does():
    # The loop bench copies the top level's network instance so that it can break the loop
    def wiring(text):
        return sorted(line for line in text.splitlines() if line.startswith(("XNET ", "RBUS", "RWINN ", "CWTAP ")))
    top = (ROOT / "design/cocgain_wired.spice").read_text().split(".ends cocgain\n")[0]
    bench = (ROOT / "benches/loop.sp").read_text()
    normalise = [line.replace(" vss ", " 0 ").replace("inn_tap inn ", "inn_tap ret ") for line in wiring(top)]
    assert wiring(bench) == sorted(normalise)
    assert len(normalise) == 5
