"""The offset read as v(inp) - v(inn) in a copy of the macro with a known source in series with inp."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

from stub_bench import MODELS, SPICEINIT  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["cocgain_bias", "cocgain_opamp", "cocgain_trimdac", "cocgain_rnet"]

# Same fixture as the benches: 100 Ohm pad, vcm through 1 kOhm, code 16, ADC load
DECK = """offset readout
{models}
.temp 27
{blocks}
.include {top}
VDD vdd 0 1.8
VSIG pin 0 0.7
RPAD pin vin 100
VCM vcmsrc 0 0.7
RCM vcmsrc vcm 1k
RT4 vdd trim4 1k
RT3 0 trim3 1k
RT2 0 trim2 1k
RT1 0 trim1 1k
RT0 0 trim0 1k

* ENABLE, high through 1 kOhm
REN vdd en 1k
XDUT vin vcm vout trim4 trim3 trim2 trim1 trim0 en vdd 0 cocgain
RADC vout adc 500
CADC adc 0 4p
.control
op
let offset_mv = (v(xdut.xcore.inp)-v(xdut.inn))*1e3
print offset_mv
.endc
.end
"""


def read_offset(folder, source_mv):
    top = (ROOT / "design/cocgain_wired.spice").read_text()
    amplifier = re.compile(r"(?m)^XAMP inp ")
    assert len(amplifier.findall(top)) == 1, "the op-amp instance is not where the test expects it"
    top = amplifier.sub("XAMP inp_amp ", top)
    top = top.replace(".ends cocgain_core", f"VOS inp inp_amp {source_mv}m\n.ends cocgain_core")
    (folder / "cocgain.spice").write_text(top)
    (folder / ".spiceinit").write_text(SPICEINIT)
    blocks = "\n".join(f".include {ROOT}/design/{block}.spice" for block in BLOCKS)
    deck = folder / "offset.sp"
    deck.write_text(DECK.format(models=MODELS, blocks=blocks, top=folder / "cocgain.spice"))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    found = re.findall(r"^offset_mv = (\S+)", done.stdout, re.M)
    assert len(found) == 1, done.stdout[-2000:]
    return float(found[0])


def test_known_offset_reads_back(tmp_path):
    (tmp_path / "zero").mkdir()
    (tmp_path / "one").mkdir()
    native = read_offset(tmp_path / "zero", 0)
    shifted = read_offset(tmp_path / "one", 1.000)
    assert shifted - native == pytest.approx(1.00, abs=0.03)
