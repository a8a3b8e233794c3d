"""Writes design/cocgain_wired.spice, the macro as the benches see it: the blocks of
design/cocgain.spice with the wires between them taken from the drawn top level. Capacitance
comes from extraction (the whole macro less its blocks, each extracted alone) and resistance
from the straps that layout/cocgain.tcl records. Run by make wires after make layout."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from deck_currents import logical_lines  # noqa: E402
TOP = ROOT / "design" / "cocgain.spice"
WIRED = ROOT / "design" / "cocgain_wired.spice"
STRAPS = ROOT / "build" / "layout" / "cocgain.straps"
EXTRACTED = ROOT / "build" / "extracted"

# Typical sheet resistance per square and resistance per cut, from the kit's Magic technology
# file (extract section), in Ohm
SHEET = {"metal1": 0.125, "metal2": 0.125, "metal3": 0.047, "metal4": 0.047}
CUT = {"metal1-metal2": 4.5, "metal2-metal3": 3.41, "metal3-metal4": 3.41}

# Buses inside the drawn array, computed from its own script's geometry (design notes, Array
# layout). Extraction gives capacitance only, so they stand beside the array.
ARRAY_BUS_VIN = 0.62
ARRAY_BUS_VOUT = 5.6


class WireError(Exception):
    pass


def subcircuits(text):
    """Each subcircuit's ports and its instance lines, by name."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            found[current] = {"ports": words[2:], "lines": []}
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current]["lines"].append(words)
    return found


def net_capacitance(path, cell):
    """Total capacitance on each net of an extracted cell, coupling counted on both of its nets."""
    if not path.is_file():
        raise WireError(f"{path}: missing (signoff extract writes it)")
    cells = subcircuits(path.read_text())
    if cell not in cells:
        raise WireError(f"{path}: no subcircuit {cell}")
    total = {}
    for words in cells[cell]["lines"]:
        if words[0][0].upper() != "C":
            continue
        try:
            if len(words) != 4:
                raise ValueError
            value = float(words[3])
        except ValueError:
            raise WireError(f"{path}: unreadable capacitor {' '.join(words)}") from None
        for net in words[1:3]:
            total[net] = total.get(net, 0.0) + value
    return cells[cell]["ports"], total


def top_wiring_capacitance():
    """Capacitance that the top level adds to each of its nets: the whole macro extracted, less
    what each block carries on the ports that the net joins when extracted alone."""
    design = subcircuits(TOP.read_text())["cocgain"]
    _, whole = net_capacitance(EXTRACTED / "cocgain.spice", "cocgain")
    added = dict(whole)
    for words in design["lines"]:
        nets, block = words[1:-1], words[-1]
        ports, own = net_capacitance(EXTRACTED / f"{block}.spice", block)
        if len(ports) != len(nets):
            raise WireError(f"{block}: {len(ports)} ports extracted, {len(nets)} connected")
        for port, net in zip(ports, nets):
            added[net] = added.get(net, 0.0) - own.get(port, 0.0)
    return added


def strap_resistance():
    """Series resistance of each recorded branch (NET/BRANCH), summed over its segments and via
    stacks. A branch is drawn as one chain from a pin or block port to another."""
    if not STRAPS.is_file():
        raise WireError(f"{STRAPS}: missing (make layout writes it)")
    paths = {}
    for number, line in enumerate(STRAPS.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if words[0] == "segment" and len(words) == 6:
                _, net, branch, layer, length, width = words
                ohms = SHEET[layer] * float(length) / float(width)
            elif words[0] == "via" and len(words) == 5:
                _, net, branch, layers, cuts = words
                ohms = CUT[layers] / int(cuts)
            else:
                raise ValueError
            path = f"{net}/{branch}"
        except (KeyError, ValueError, ZeroDivisionError):
            raise WireError(f"{STRAPS}: line {number} unreadable: {line}") from None
        paths[path] = paths.get(path, 0.0) + ohms
    return paths


TEMPLATE = """* Written by design/make_wires.py from the drawn top level (make wires); do not edit
* cocgain: x16 inverting amplifier as the benches see it, the blocks with the wires between them
.subckt cocgain vin vcm vout trim4 trim3 trim2 trim1 trim0 en vdd vss
XCORE vin vcm vout trim4 trim3 trim2 trim1 trim0 en vdd vss net_vin inn_tap net_vout inn cocgain_core
XNET array_vin inn_tap array_vout vss cocgain_rnet

* Array buses, from the drawn geometry of the network's layout. Extraction gives capacitance
* only, so their resistance stands here.
RBUSA net_vin array_vin {bus_vin}
RBUSB array_vout net_vout {bus_vout}

* Wire from the array's R_A / R_B junction to the op-amp input. The loop-gain bench breaks
* the loop here, and the Monte Carlo bench swaps the network, so both stay outside the core.
RWINN inn_tap inn {inn}
CWTAP inn_tap vss {c_inn}
.ends cocgain

.subckt cocgain_core vin vcm vout trim4 trim3 trim2 trim1 trim0 en vdd vss net_vin inn_tap net_vout inn
XBIAS pbias en vdd vss cocgain_bias
XAMP inp inn out outa outb pbias vdd vss cocgain_opamp
XDAC trim4 trim3 trim2 trim1 trim0 en outa outb inp pbias vdd vss cocgain_trimdac

* WIRE LOADS
* Strap resistance from the top level's geometry and capacitance from its extraction. R_B's end
* meets the op-amp's out at the output device, so RWOUT lies outside the loop.
RWVIN vin net_vin {vin}
RWFB out net_vout {feedback}
RWOUT out vout {output}
RWCM vcm inp {vcm}
CWVIN vin vss {c_vin}
CWINP inp vss {c_vcm}
CWOUT out vss {c_vout}
CWOUTA outa vss {c_outa}
CWOUTB outb vss {c_outb}
CWPB pbias vss {c_pbias}
.ends cocgain_core
"""


def ohms(value):
    return f"{value:.2f}"


def femtofarads(value):
    if value < 0:
        raise WireError(f"negative added capacitance {value:g} F")
    return f"{value * 1e15:.1f}f"


def netlist():
    resistance = strap_resistance()
    capacitance = top_wiring_capacitance()
    # Each wire of the benches' netlist is the series chain of these branches
    chains = {"vin": ["vin/pin"], "feedback": ["vout/rb"], "output": ["vout/pin"],
              "vcm": ["vcm/pin", "vcm/amp"], "inn": ["inn/-"]}
    missing = [path for chain in chains.values() for path in chain if path not in resistance]
    if missing:
        raise WireError(f"{STRAPS}: no straps recorded for {', '.join(missing)}")
    nets = ["vin", "vcm", "vout", "inn", "outa", "outb", "pbias"]
    absent = [net for net in nets if net not in capacitance]
    if absent:
        raise WireError(f"{EXTRACTED / 'cocgain.spice'}: no capacitance on {', '.join(absent)}")
    values = {key: ohms(sum(resistance[path] for path in chain)) for key, chain in chains.items()}
    values.update({f"c_{net}": femtofarads(capacitance[net]) for net in nets})
    return TEMPLATE.format(bus_vin=ARRAY_BUS_VIN, bus_vout=ARRAY_BUS_VOUT, **values)


def main():
    try:
        text = netlist()
    except WireError as error:
        print(f"make_wires: {error}", file=sys.stderr)
        return 1
    WIRED.write_text(text)
    print(f"wrote {WIRED}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
