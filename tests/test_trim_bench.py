"""The trim bench's warm start: nodesets from a written running state, the run indicator, and the
count of operating points that needed gmin stepping."""
import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from spice_session import SimulationError  # noqa: E402

spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
trim_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_bench)

STATE = """* Intermediate Transient Solution
* Circuit: cocgain trim
* Recorded at simulation time: 4e-05
.ic v(vdd) = 1.8
.ic v(t4) = 1.8
.ic v(trim4) = 1.79999
.ic v(xdut.xcore.pbias) = 0.714128
.ic v(xdut.xcore.xbias.rtop) = 0.046957
.ic v(xdut.xcore.xdac.trim4_n) = 1.43e-08
.ic v(xdut.xcore.xdac.sinkgate) = 0.466823
.ic v(xdut.xcore.out) = 0.578505
.ic v(xdut.xnet.net_10_515_n87_08) = 0.636569
.ic v(xdut.xcore.xamp.start1) = 0.1
"""


# NODESETS
def test_running_state_becomes_nodesets():
    assert trim_bench.nodesets(STATE) == [
        ".nodeset v(vdd)=1.8",
        ".nodeset v(xdut.xcore.pbias)=0.714128",
        ".nodeset v(xdut.xcore.xbias.rtop)=0.046957",
        ".nodeset v(xdut.xcore.out)=0.578505",
        ".nodeset v(xdut.xnet.net_10_515_n87_08)=0.636569",
        ".nodeset v(xdut.xcore.xamp.start1)=0.1",
    ]


@pytest.mark.parametrize("text", [
    "",
    "* only comments\n",
    STATE + ".ic v(xdut.inn) 0.69\n",
    STATE + ".ic v(xdut.inn) = nan\n",
    STATE + ".ic v(xdut.inn) = high\n",
])
def test_unreadable_state_fails(text):
    with pytest.raises(SimulationError):
        trim_bench.nodesets(text)


# RUN INDICATOR
@pytest.mark.parametrize("temp, expected_mv", [(27.0, 24.45), (-40.0, 18.99), (85.0, 29.17)])
def test_running_threshold_follows_absolute_temperature(temp, expected_mv):
    assert trim_bench.running_threshold(temp) * 1e3 == pytest.approx(expected_mv, abs=0.01)


# STEPPING COUNT
SESSION = """
import sys
sys.path.insert(0, {benches!r})
from spice_session import Ngspice
log = open({log!r}, "w")
spice = Ngspice(log)
spice.command("source {deck}")
spice.command("op")
first = spice.stepped_commands
spice.command("option noopiter")
spice.command("op")
spice.command("op")
print(first, spice.stepped_commands)
"""


def test_stepped_operating_points_are_counted(tmp_path):
    deck = tmp_path / "diode.sp"
    deck.write_text("diode\nV1 a 0 1\nR1 a b 1k\nD1 b 0 dmod\n.model dmod d\n.end\n")
    script = SESSION.format(benches=str(ROOT / "benches"), log=str(tmp_path / "ngspice.log"), deck=deck)
    done = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    # noopiter skips the direct solution, so each later op starts with gmin stepping
    assert done.stdout.split() == ["0", "2"]
