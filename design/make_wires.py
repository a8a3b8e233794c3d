"""Writes design/MACRO_wired.spice for each macro of the family, the macro as the benches see it:
the blocks of design/MACRO.spice with the wires between them taken from the drawn top level.
Capacitance comes from extraction (the whole macro less its blocks, each extracted alone) and
resistance from the straps that the top-level script records. Run by make wires after make
extract."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "design"))
from deck_currents import logical_lines  # noqa: E402
from family import MACROS  # noqa: E402
DESIGN = ROOT / "design"
LAYOUT = ROOT / "build" / "layout"
EXTRACTED = ROOT / "build" / "extracted"

# Typical sheet resistance per square and resistance per cut, from the kit's Magic technology
# file (extract section), in Ohm
SHEET = {"metal1": 0.125, "metal2": 0.125, "metal3": 0.047, "metal4": 0.047}
CUT = {"metal1-metal2": 4.5, "metal2-metal3": 3.41, "metal3-metal4": 3.41}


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


def top_wiring_capacitance(name):
    """Capacitance that the top level adds to each of its nets: the whole macro extracted, less
    what each block carries on the ports that the net joins when extracted alone."""
    design = subcircuits((DESIGN / f"{name}.spice").read_text())[name]
    _, whole = net_capacitance(EXTRACTED / f"{name}.spice", name)
    added = dict(whole)
    for words in design["lines"]:
        nets, block = words[1:-1], words[-1]
        ports, own = net_capacitance(EXTRACTED / f"{block}.spice", block)
        if len(ports) != len(nets):
            raise WireError(f"{block}: {len(ports)} ports extracted, {len(nets)} connected")
        for port, net in zip(ports, nets):
            added[net] = added.get(net, 0.0) - own.get(port, 0.0)
    return added


def strap_resistance(straps):
    """Series resistance of each recorded branch (NET/BRANCH), summed over its segments and via
    stacks. A branch is drawn as one chain from a pin or block port to another."""
    if not straps.is_file():
        raise WireError(f"{straps}: missing (make layout writes it)")
    paths = {}
    for number, line in enumerate(straps.read_text().splitlines(), start=1):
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
            raise WireError(f"{straps}: line {number} unreadable: {line}") from None
        paths[path] = paths.get(path, 0.0) + ohms
    return paths


# The macro's network with its buses and the wire to inn, which the loop bench opens at ret
NETWORK = """XCORE vin vcm vout trim4 trim3 trim2 trim1 trim0 en vdd vss net_vin inn_tap net_vout inn {name}_core
XNET array_vin inn_tap array_vout vss {network}

* Array buses, from the drawn geometry of the network's layout. Extraction gives capacitance
* only, so their resistance stands here.
RBUSA net_vin array_vin {bus_vin}
RBUSB array_vout net_vout {bus_vout}

* Wire from the array's R_A / R_B junction to the op-amp input. The loop-gain bench breaks
* the loop here, and the Monte Carlo bench swaps the network, so both stay outside the core.
RWINN inn_tap {ret} {inn}
CWTAP inn_tap vss {c_inn}
"""

TEMPLATE = """* Written by design/make_wires.py from the drawn top level (make wires); do not edit
* {name}: x{gain} inverting amplifier as the benches see it, the blocks with the wires between them
.subckt {name} vin vcm vout trim4 trim3 trim2 trim1 trim0 en vdd vss
{closed}.ends {name}

* {name} with the inn wire opened between inn and ret, for the loop-gain bench
.subckt {name}_open vin vcm vout trim4 trim3 trim2 trim1 trim0 en vdd vss inn ret
{opened}.ends {name}_open

.subckt {name}_core vin vcm vout trim4 trim3 trim2 trim1 trim0 en vdd vss net_vin inn_tap net_vout inn
XBIAS pbias en vdd vss cocgain_bias
XAMP inp inn out outa outb pbias vdd vss cocgain_opamp
XDAC trim4 trim3 trim2 trim1 trim0 en outa outb inp pbias vdd vss cocgain_trimdac
{compensation}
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
.ends {name}_core
"""


def ohms(value):
    return f"{value:.2f}"


def femtofarads(value):
    if value < 0:
        raise WireError(f"negative added capacitance {value:g} F")
    return f"{value * 1e15:.1f}f"


def netlist(macro):
    straps = LAYOUT / f"{macro.name}.straps"
    resistance = strap_resistance(straps)
    capacitance = top_wiring_capacitance(macro.name)
    # Each wire of the benches' netlist is the series chain of these branches
    chains = {"vin": ["vin/pin"], "feedback": ["vout/rb"], "output": ["vout/pin"],
              "vcm": ["vcm/pin", "vcm/amp"], "inn": ["inn/-"]}
    missing = [path for chain in chains.values() for path in chain if path not in resistance]
    if missing:
        raise WireError(f"{straps}: no straps recorded for {', '.join(missing)}")
    nets = ["vin", "vcm", "vout", "inn", "outa", "outb", "pbias"]
    absent = [net for net in nets if net not in capacitance]
    if absent:
        raise WireError(f"{EXTRACTED / (macro.name + '.spice')}: no capacitance on {', '.join(absent)}")
    values = {key: ohms(sum(resistance[path] for path in chain)) for key, chain in chains.items()}
    values.update({f"c_{net}": femtofarads(capacitance[net]) for net in nets})
    network = {key: values[key] for key in ("inn", "c_inn")}
    network.update(name=macro.name, network=macro.network, bus_vin=macro.bus_vin, bus_vout=macro.bus_vout)
    compensation = ""
    if macro.compensation:
        compensation = f"XCOMP outb out vss {macro.compensation}\n"
    return TEMPLATE.format(name=macro.name, gain=macro.gain, compensation=compensation,
                           closed=NETWORK.format(ret="inn", **network),
                           opened=NETWORK.format(ret="ret", **network), **values)


def main():
    for macro in MACROS.values():
        try:
            text = netlist(macro)
        except WireError as error:
            print(f"make_wires: {error}", file=sys.stderr)
            return 1
        wired = ROOT / macro.wired
        wired.write_text(text)
        print(f"wrote {wired}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
