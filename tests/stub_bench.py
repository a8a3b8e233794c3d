"""Runs a bench deck with its cell include replaced by a stub circuit, and the kit's typical
models for tests that need real devices."""
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

MODELS = f""".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include {KIT}/continuous/parameters_fet_tt.spice
.include {KIT}/continuous/parameters_res_nom.spice
.include {KIT}/continuous/parameters_cap_nom.spice
.include {KIT}/continuous/models_global.spice
.include {KIT}/continuous/models_fet.spice
.include {KIT}/continuous/models_bjt.spice
.include {KIT}/continuous/models_diodes.spice
.include {KIT}/continuous/models_resistors.spice
.include {KIT}/continuous/models_capacitors.spice
.include {KIT}/corners/tt.spice
.include {KIT}/corners/tt/specialized_cells.spice
.include {KIT}/rescap/res_typical__cap_typical.spice
.include {KIT}/rescap/res_typical__cap_typical__lin.spice
"""


def figures(text):
    found = {}
    for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)", text, re.M):
        try:
            found[name] = float(value)
        except ValueError:
            pass
    return found


def run_stubbed(folder, deck_text, include, case, params="", timeout=300):
    """The deck at 1.8 V with its one include line replaced by the stub in tests/cases."""
    assert deck_text.count(include) == 1 and "{vdd}" in deck_text
    circuit = params + (CASES / case).read_text()
    (folder / "bench.sp").write_text(deck_text.replace(include, circuit).replace("{vdd}", "1.8"))
    (folder / ".spiceinit").write_text(SPICEINIT)
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout)
    return done, figures(done.stdout)
