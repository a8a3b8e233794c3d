"""Runs a plain bench deck on this run's cells, with every device current that the deck names by
its schematic device (@m.PATH.XNAME.MODEL[id]) taken from the devices that stand for it in the run's
netlist. An extracted cell renumbers its devices and splits them into fingers, so each schematic
device is found there by its model and terminal nets, with drain and source in either order.
Usage: deck_currents.py DECK"""
import os
import re
import sys
from pathlib import Path

from spice_session import SimulationError, batch

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design"
PROBE = re.compile(r"@m\.([\w.]+)\.(\w+)\.m(sky130_fd_pr__\w+)\[id\]", re.I)
INCLUDE = re.compile(r"\.include\s+\"?([^\"\s]+)\"?$", re.I)


class DeckError(Exception):
    pass


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [re.split(r"\s\$\s|\s;", line)[0].strip() for line in lines]


def parse(text):
    """Instances of X lines, for each subcircuit and for the top level (key None)."""
    circuits = {None: {}}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            circuits[current] = {}
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("x"):
            fields = [word for word in words[1:] if "=" not in word]
            if len(fields) < 2:
                raise DeckError(f"unreadable instance line: {line!r}")
            circuits[current][keyword] = (fields[:-1], fields[-1].lower())
    return circuits


def leaf(path, circuits):
    """The subcircuit that the instance path (xdut.xcore.xbias) reaches from the top level."""
    instances = circuits[None]
    kind = None
    for name in path.lower().split("."):
        if name not in instances:
            raise DeckError(f"no instance {name} on the path {path}")
        kind = instances[name][1]
        if kind not in circuits:
            raise DeckError(f"no subcircuit {kind} for {name} on the path {path}")
        instances = circuits[kind]
    return kind


def stand_ins(cell, device, model, schematic, netlist):
    """The devices of cell in the run's netlist that carry the schematic device's current."""
    devices = schematic.get(cell, {})
    if device not in devices:
        raise DeckError(f"the schematic of {cell} has no device {device}")
    nodes, kind = devices[device]
    if kind != model.lower() or len(nodes) != 4:
        raise DeckError(f"{device} in {cell} is not a four-terminal {model}")
    drain, gate, source, body = (node.lower() for node in nodes)
    shapes = ([drain, gate, source, body], [source, gate, drain, body])
    twins = [name for name, (other, other_kind) in devices.items()
             if other_kind == kind and [node.lower() for node in other] in shapes]
    if len(twins) > 1:
        raise DeckError(f"{', '.join(sorted(twins))} in {cell} share their terminals, so {device} cannot be told apart")

    # ngspice gives a MOSFET's id in its conducting direction, so a finger drawn with drain and
    # source swapped adds with the same sign.
    found = sorted(name for name, (other, other_kind) in netlist[cell].items()
                   if other_kind == kind and [node.lower() for node in other] in shapes)
    if not found:
        raise DeckError(f"no device in the run's {cell} has the terminals of {device} ({drain} {gate} {source} "
                        f"{body}); the layout must label those nets")
    return found


def expand(deck, circuits, schematic, netlist):
    """The deck with each schematic device current replaced: a list of vectors in .save lines, their
    sum elsewhere."""
    def vectors(match):
        path, device, model = match.group(1), match.group(2).lower(), match.group(3)
        cell = leaf(path, circuits)
        if cell not in netlist:
            raise DeckError(f"{cell} on the path {path} is not a cell of this run")
        return [f"@m.{path}.{name}.m{model}[id]" for name in stand_ins(cell, device, model, schematic, netlist)]

    lines = []
    for line in deck.splitlines():
        if line.lower().startswith(".save"):
            line = PROBE.sub(lambda match: " ".join(vectors(match)), line)
        else:
            line = PROBE.sub(lambda match: "(" + "+".join(vectors(match)) + ")", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def run_deck(deck_path, header, netlist_path, folder):
    deck = Path(deck_path).read_text().replace("$ROOT", str(ROOT))
    title, _, body = deck.partition("\n")
    netlist_text = Path(netlist_path).read_text()
    netlist = parse(netlist_text)

    # The deck's own includes, except copies of the run's cells
    circuits, kept = {}, []
    for line in body.splitlines():
        match = INCLUDE.match(line.strip())
        if match:
            included = parse(Path(match.group(1)).read_text())
            if (set(included) - {None}) & (set(netlist) - {None}):
                continue
            circuits.update({name: value for name, value in included.items() if name is not None})
        kept.append(line)
    body = "\n".join(kept)
    circuits.update(parse(body))
    circuits.update({name: value for name, value in netlist.items() if name is not None})

    schematic = {}
    for cell in set(netlist) - {None}:
        source = DESIGN / f"{cell}.spice"
        if source.is_file():
            schematic.update({name: value for name, value in parse(source.read_text()).items() if name is not None})

    text = f'{title}\n.include "{header}"\n.include "{netlist_path}"\n' + expand(body, circuits, schematic, netlist)
    run = Path(folder) / "run.sp"
    run.write_text(text)
    try:
        return batch(run)
    except SimulationError as error:
        raise DeckError(str(error)) from None


def main():
    if len(sys.argv) != 2:
        print("usage: deck_currents.py DECK", file=sys.stderr)
        return 2
    try:
        output = run_deck(sys.argv[1], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                          os.environ.get("SIGNOFF_DIR", "."))
    except (DeckError, KeyError, OSError) as error:
        print(f"deck_currents: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
