"""Device currents named by schematic devices, found again in a netlist whose cell is split into
fingers and renumbered."""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import deck_currents  # noqa: E402
from stub_bench import MODELS, SPICEINIT  # noqa: E402
from deck_currents import DeckError  # noqa: E402

MODEL = "sky130_fd_pr__nfet_01v8"

SCHEMATIC = f""".subckt blk d g vss
XSINK d g vss vss {MODEL} w=2 l=1
XLOAD g g vss vss {MODEL} w=1 l=1
.ends blk
"""

# Two fingers of XSINK, the second with drain and source swapped, and XLOAD renumbered
FINGERS = f""".subckt blk d g vss
X0 g g vss vss {MODEL} w=1 l=1
X1 d g vss vss {MODEL} w=1 l=1
X2 vss g d vss {MODEL} w=1 l=1
.ends blk
"""

TOP = """.subckt wrap d g vss
XCORE d g vss blk
.ends wrap
"""

DECK = f"""finger currents
.include {{top}}
VD d 0 1.2
VG g 0 0.8
XDUT d g 0 wrap
.save i(VD) @m.xdut.xcore.xsink.m{MODEL}[id]
.control
op
let sink = @m.xdut.xcore.xsink.m{MODEL}[id]
let sink_ua = sink*1e6
let source_ua = -i(VD)*1e6
print sink_ua source_ua
.endc
.end
"""

@pytest.fixture
def design(tmp_path, monkeypatch):
    folder = tmp_path / "design"
    folder.mkdir()
    (folder / "blk.spice").write_text(SCHEMATIC)
    monkeypatch.setattr(deck_currents, "DESIGN", folder)
    return folder


def expanded(netlist_text, line):
    circuits = deck_currents.parse(TOP + netlist_text + "XDUT d g 0 wrap\n")
    schematic = deck_currents.parse(SCHEMATIC)
    netlist = deck_currents.parse(netlist_text)
    return deck_currents.expand(line, circuits, schematic, netlist).strip()


# EXPANSION
def test_schematic_device_is_kept():
    line = expanded(SCHEMATIC, f"let sink = @m.xdut.xcore.xsink.m{MODEL}[id]")
    assert line == f"let sink = (@m.xdut.xcore.xsink.m{MODEL}[id])"


def test_fingers_are_summed():
    line = expanded(FINGERS, f"let sink = @m.xdut.xcore.xsink.m{MODEL}[id]")
    assert line == f"let sink = (@m.xdut.xcore.x1.m{MODEL}[id]+@m.xdut.xcore.x2.m{MODEL}[id])"


def test_save_lists_every_finger():
    line = expanded(FINGERS, f".save v(d) @m.xdut.xcore.xsink.m{MODEL}[id]")
    assert line == f".save v(d) @m.xdut.xcore.x1.m{MODEL}[id] @m.xdut.xcore.x2.m{MODEL}[id]"


def test_load_is_not_taken_for_the_sink():
    line = expanded(FINGERS, f"let load = @m.xdut.xcore.xload.m{MODEL}[id]")
    assert line == f"let load = (@m.xdut.xcore.x0.m{MODEL}[id])"


# FAILURES
@pytest.mark.parametrize("probe, message", [
    (f"@m.xdut.xcore.xnone.m{MODEL}[id]", "has no device xnone"),
    (f"@m.xdut.xother.xsink.m{MODEL}[id]", "no instance xother"),
    ("@m.xdut.xcore.xsink.msky130_fd_pr__pfet_01v8[id]", "is not a four-terminal"),
])
def test_unknown_probe_fails(probe, message):
    with pytest.raises(DeckError, match=message):
        expanded(FINGERS, f"let x = {probe}")


def test_unlabelled_net_fails():
    renamed = FINGERS.replace("X1 d g", "X1 net_12 g").replace("X2 vss g d", "X2 vss g net_12")
    with pytest.raises(DeckError, match="must label"):
        expanded(renamed, f"let x = @m.xdut.xcore.xsink.m{MODEL}[id]")


def test_devices_with_equal_terminals_fail():
    twins = SCHEMATIC.replace("XLOAD g g vss vss", "XTWIN vss g d vss")
    circuits = deck_currents.parse(TOP + FINGERS + "XDUT d g 0 wrap\n")
    with pytest.raises(DeckError, match="cannot be told apart"):
        deck_currents.expand(f"let x = @m.xdut.xcore.xsink.m{MODEL}[id]", circuits,
                             deck_currents.parse(twins), deck_currents.parse(FINGERS))


def test_unreadable_instance_fails():
    with pytest.raises(DeckError, match="unreadable"):
        deck_currents.parse("XLONELY blk\n")


# SIMULATION
def run(tmp_path, netlist_text):
    (tmp_path / "header.spice").write_text(MODELS + ".temp 27\n")
    (tmp_path / "cells.spice").write_text(netlist_text)
    (tmp_path / "top.spice").write_text(TOP)
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK.format(top=tmp_path / "top.spice"))
    output = deck_currents.run_deck(deck, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)", output, re.M)}


def test_fingers_carry_the_schematic_current(tmp_path, design):
    whole = run(tmp_path, SCHEMATIC)
    split = run(tmp_path, FINGERS)
    assert whole["sink_ua"] == pytest.approx(whole["source_ua"], rel=1e-6)
    assert whole["sink_ua"] > 1
    # the drain source feeds the two fingers alone, so a missing finger or a wrong sign shows
    assert split["sink_ua"] == pytest.approx(split["source_ua"], rel=1e-6)


def test_failed_simulation_fails(tmp_path, design):
    with pytest.raises(DeckError):
        run(tmp_path, FINGERS.replace(MODEL, "sky130_fd_pr__nofet", 1))
