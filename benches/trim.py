"""Trim testbench: runs the production trim procedure on one mismatch sample in one ngspice
session, with the code found at 27 C and 1.8 V, then holds it at the row's temperature and supply."""
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "design"))

from trim.cocgain_trim import TrimError, find_code  # noqa: E402
from spice_session import Ngspice, SimulationError  # noqa: E402
from family import macro  # noqa: E402

TRIM_TEMP = 27.0
TRIM_VDD = 1.8
BITS = 5
START_CODE = 16
START_TIME = "40u"
TEMP_STEP = 10.0
VDD_STEP = 0.05

# Run indicator: the reference's resistor carries n U_T ln K, 48.9 mV at 27 C. A reading counts
# only with half of that, scaled to absolute temperature.
RUNNING_V = 48.9e-3
RUNNING_FRACTION = 0.5

DECK = """cocgain trim
.include "{header}"
.include "{netlist}"
.include "{root}/{wired}"

VDD vdd 0 {{vdd}}

* The input pin is tied to the vcm pin during trim, and vout is read against that node
VCM vcmsrc 0 0.7
RCM vcmsrc vcm 1k
RPAD vcm vin 100

{trim_pins}
XDUT vin vcm vout trim4 trim3 trim2 trim1 trim0 en vdd 0 {name}
RADC vout adc 500
CADC adc 0 4p
{nodesets}
.end
"""

# The DAC's switch logic and the trim pins change with the code, so they get no nodeset
NODESET_SKIP = re.compile(r"xdut\.xcore\.xdac\..*|t\d|trim\d")


def nodesets(text):
    """The .nodeset lines for the running state that wrnodev wrote as .ic lines."""
    lines = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.ic v\(([^()\s]+)\) = (\S+)", line.strip())
        if not match:
            raise SimulationError(f"unreadable node voltage line: {line!r}")
        node = match.group(1)
        try:
            value = float(match.group(2))
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise SimulationError(f"node {node} is {match.group(2)}")
        if not NODESET_SKIP.fullmatch(node):
            lines.append(f".nodeset v({node})={value:.9g}")
    if not lines:
        raise SimulationError("no node voltage to start from")
    return lines


def running_threshold(temp):
    return RUNNING_FRACTION * RUNNING_V * (temp + 273.15) / (TRIM_TEMP + 273.15)


class Bench:
    def __init__(self, spice, folder, name="cocgain"):
        self.spice = spice
        self.folder = Path(folder)
        self.macro = macro(name)
        pins = []
        for bit in range(BITS - 1, -1, -1):
            pins.append(f"ET{bit} t{bit} 0 vdd 0 0")
            pins.append(f"RT{bit} t{bit} trim{bit} 1k")
        pins.append("REN vdd en 1k")
        self.trim_pins = "\n".join(pins)
        self.load([])

    def load(self, lines):
        deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                           root=ROOT, wired=self.macro.wired, name=self.macro.name,
                           trim_pins=self.trim_pins, nodesets="\n".join(lines))
        path = self.folder / "trim.sp"
        path.write_text(deck)
        self.spice.command(f"source {path}")

    def settle(self, temp, vdd):
        self.spice.command(f"option temp={temp}")
        self.spice.command(f"alter VDD dc={vdd}")

    def set_code(self, code):
        for bit in range(BITS):
            self.spice.command(f"alter @et{bit}[gain]={(code >> bit) & 1}")

    def check_running(self, temp, where):
        level = self.spice.value("v(xdut.xcore.xbias.rtop)")
        if level < running_threshold(temp):
            raise SimulationError(f"{where}: the reference is not running, its resistor holds "
                                  f"{level * 1e3:.2f} mV against {running_threshold(temp) * 1e3:.2f} mV")

    def warm_start(self):
        """Finds the running state at the trim point, then reloads the deck with it as nodesets, so
        that no later operating point needs gmin stepping. An operating point with stepping finds
        it in a fraction of the time of a start-up transient, which stands in when that point is
        not the running one."""
        self.settle(TRIM_TEMP, TRIM_VDD)
        self.set_code(START_CODE)
        stepped = self.spice.stepped_commands
        self.spice.command("op")
        try:
            self.check_running(TRIM_TEMP, "first operating point")
        except SimulationError:
            self.spice.command(f"tran 20n {START_TIME} 0 20n uic")
            self.check_running(TRIM_TEMP, "start-up transient")
        # Stepping on the way to the running state is not counted
        self.spice.stepped_commands = stepped
        started = self.spice.value("v(vout)")
        state = self.folder / "running.ic"
        self.spice.command(f"wrnodev {state}")
        self.load(nodesets(state.read_text()))

        self.settle(TRIM_TEMP, TRIM_VDD)
        self.write_code(START_CODE)
        # The reloaded deck must hold the same sample and the same state as the transient
        if abs(self.spice.value("v(vout)") - started) > 1e-3:
            raise SimulationError(f"vout moved from {started:.6f} V in the running state to "
                                  f"{self.spice.value('v(vout)'):.6f} V at the first operating point")

    def write_code(self, code):
        self.set_code(code)
        self.spice.command("op")
        self.check_running(TRIM_TEMP, f"code {code}")

    def hold(self, temp, vdd):
        """Moves from the trim point to temp and vdd with the code kept, by a DC sweep of the supply
        inside one of the temperature, so that each point starts from the one before."""
        sweeps = []
        if vdd != TRIM_VDD:
            sweeps.append(("vdd", "v-sweep", TRIM_VDD, vdd, VDD_STEP))
        if temp != TRIM_TEMP:
            sweeps.append(("temp", "temp-sweep", TRIM_TEMP, temp, TEMP_STEP))
        if not sweeps:
            self.spice.command("op")
        else:
            words, points = [], 1
            for source, _, start, stop, step in sweeps:
                steps = max(1, math.ceil(abs(stop - start) / step))
                words += [source, repr(start), repr(stop), repr((stop - start) / steps)]
                points *= steps + 1
            self.spice.command("dc " + " ".join(words))
            _, scale, _, stop, _ = sweeps[0]
            values = self.spice.vector(scale)
            if len(values) != points or abs(values[-1] - stop) > 1e-6:
                raise SimulationError(f"the sweep to {temp} C and {vdd} V ended after {len(values)} of "
                                      f"{points} points at {values[-1]:.6g}")
        self.check_running(temp, f"{temp} C, {vdd} V")

    def read(self, code):
        self.write_code(code)
        return self.spice.value("v(vout)")

    def vcm(self):
        return self.spice.value("v(vcm)")

    def offset_mv(self):
        return (self.spice.value("v(xdut.xcore.inp)") - self.spice.value("v(xdut.inn)")) * 1e3


def main():
    if len(sys.argv) != 2:
        print("trim bench: give the macro's name, such as cocgain", file=sys.stderr)
        return 1
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    with open(folder / "ngspice.log", "w") as log:
        try:
            spice = Ngspice(log)
            bench = Bench(spice, folder, sys.argv[1])
            bench.warm_start()
            native = bench.offset_mv()
            vcm = bench.vcm()
            result = find_code(bench.read, vcm=vcm, vdd=TRIM_VDD, bits=BITS)
            bench.write_code(result.code)
            trimmed = bench.offset_mv()
            bench.hold(temp, vdd)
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
    print(f"stepped_ops = {spice.stepped_commands}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
