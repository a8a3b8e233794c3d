"""Trim testbench: runs the production trim procedure on one mismatch sample in one ngspice
session, with the code found at 27 C and 1.8 V, then holds it at the row's temperature and supply."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from trim.cocgain_trim import TrimError, find_code  # noqa: E402
from spice_session import Ngspice, SimulationError  # noqa: E402

TRIM_TEMP = 27.0
TRIM_VDD = 1.8
BITS = 5

DECK = """cocgain trim
.include "{header}"
.include "{netlist}"
.include "{root}/design/cocgain.spice"

VDD vdd 0 {{vdd}}

* The input pin is tied to the vcm pin during trim, and vout is read against that node
VCM vcmsrc 0 0.7
RCM vcmsrc vcm 1k
RPAD vcm vin 100

{trim_pins}
XDUT vin vcm vout trim4 trim3 trim2 trim1 trim0 vdd 0 cocgain
RADC vout adc 500
CADC adc 0 4p
.end
"""


class Bench:
    def __init__(self, spice, folder):
        self.spice = spice
        pins = []
        for bit in range(BITS - 1, -1, -1):
            pins.append(f"ET{bit} t{bit} 0 vdd 0 0")
            pins.append(f"RT{bit} t{bit} trim{bit} 1k")
        deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                           root=ROOT, trim_pins="\n".join(pins))
        path = Path(folder) / "trim.sp"
        path.write_text(deck)
        spice.command(f"source {path}")

    def settle(self, temp, vdd):
        self.spice.command(f"option temp={temp}")
        self.spice.command(f"alter VDD dc={vdd}")

    def write_code(self, code):
        for bit in range(BITS):
            self.spice.command(f"alter @et{bit}[gain]={(code >> bit) & 1}")
        self.spice.command("op")

    def read(self, code):
        self.write_code(code)
        return self.spice.value("v(vout)")

    def vcm(self):
        return self.spice.value("v(vcm)")

    def offset_mv(self):
        return (self.spice.value("v(xdut.xcore.inp)") - self.spice.value("v(xdut.inn)")) * 1e3


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    with open(folder / "ngspice.log", "w") as log:
        try:
            bench = Bench(Ngspice(log), folder)
            bench.settle(TRIM_TEMP, TRIM_VDD)
            bench.write_code(16)
            native = bench.offset_mv()
            vcm = bench.vcm()
            result = find_code(bench.read, vcm=vcm, vdd=TRIM_VDD, bits=BITS)
            bench.write_code(result.code)
            trimmed = bench.offset_mv()
            bench.settle(temp, vdd)
            bench.write_code(result.code)
            held = bench.offset_mv()
        except (SimulationError, TrimError, KeyError) as error:
            print(f"trim bench: {type(error).__name__}: {error}", file=sys.stderr)
            return 1
    print(f"native_offset_mv = {native:.6g}")
    print(f"code = {result.code}")
    print(f"reads = {len(result.readings)}")
    print(f"offset_at_trim_mv = {trimmed:.6g}")
    print(f"offset_mv = {held:.6g}")
    print(f"offset_abs_mv = {abs(held):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
