"""Drawn resistor area of the two gain networks, from the cell netlists of a run."""
import os
import re
import sys
from pathlib import Path

NETWORKS = {"cocgain_rnet": "area_um2", "cocgain_rnet_series16": "area_series16_um2"}
WIDTHS = {"sky130_fd_pr__res_high_po_2p85": 2.85}
OUTPUT = "vout"


class NetlistError(Exception):
    pass


def subcircuits(text):
    """Lines of each subcircuit, by lower-case name, with continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    found, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1].lower()
            found[name] = []
        elif keyword == ".ends":
            name = None
        elif name:
            found[name].append(words)
    return found


def unit_area(lines, ground="vss", output=OUTPUT):
    """Area in um2 of the network's active units: dummies (all terminals on ground) and the
    pad compensation segment (the one on the output port) are left out, and are returned apart.
    An extracted netlist renames the instances, so the segment is known by its net, not its name."""
    units = compensation = dummies = 0.0
    for words in lines:
        model = next((word for word in words[1:] if word.lower() in WIDTHS), None)
        if not words[0].upper().startswith("X") or model is None:
            continue
        length = [float(word.split("=")[1]) for word in words if word.lower().startswith("l=")]
        if len(length) != 1:
            raise NetlistError(f"{words[0]}: no single l=")
        area = WIDTHS[model.lower()] * length[0]
        terminals = words[1:4]
        if all(node.lower() == ground for node in terminals):
            dummies += area
        elif any(node.lower() == output for node in terminals[:2]):
            compensation += area
        else:
            units += area
    if units == 0:
        raise NetlistError("no resistor units")
    return units, compensation, dummies


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "cells.spice"
    try:
        found = subcircuits(path.read_text())
        for cell, figure in NETWORKS.items():
            if cell not in found:
                raise NetlistError(f"{path} has no subcircuit {cell}")
            units, compensation, _ = unit_area(found[cell])
            print(f"{figure} = {units:.6g}")
            print(f"{figure.replace('area', 'compensation_area')} = {compensation:.6g}")
    except (OSError, NetlistError, ValueError) as error:
        print(f"network_area: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
