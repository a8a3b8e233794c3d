"""Writes the decks of every macro of the family into build/benches/MACRO/, from the decks in
benches/, which are written for cocgain. For another macro a deck changes in three ways: its
includes and cell names become the macro's own, its gain_nominal parameter takes the macro's gain,
and the lines between "* ONLY cocgain" and "* END ONLY cocgain" are left out."""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))
from family import MACROS  # noqa: E402

BUILD = ROOT / "build" / "benches"
GAIN = re.compile(r"^\.param gain_nominal\s*=\s*16\s*$", re.M)
ONLY = re.compile(r"^\* ONLY cocgain\n.*?^\* END ONLY cocgain\n", re.M | re.S)
INCLUDE = re.compile(r"^\.include \$ROOT/design/(\S+)\.spice$", re.I)


class VariantError(Exception):
    pass


def names(macro):
    """The x16 cells and files that a deck may name, and what each becomes in the macro."""
    base = MACROS["cocgain"]
    return {
        base.name: macro.name,
        f"{base.name}_open": f"{macro.name}_open",
        f"{base.name}_wired": f"{macro.name}_wired",
        base.network: macro.network,
    }


def serves_the_family(text):
    """A deck serves the family when it holds the macro or its network alone."""
    included = {match.group(1) for line in text.splitlines() if (match := INCLUDE.match(line))}
    return bool(included) and included <= {"cocgain_wired", "cocgain_rnet"}


def rewrite(text, macro, source):
    mapping = names(macro)
    left = ONLY.sub("", text)
    if "ONLY cocgain" in left:
        raise VariantError(f"{source}: an ONLY cocgain section is not closed")
    lines = text.splitlines()
    notice = f"* Written by benches/variant.py from {source} for {macro.name}; do not edit"
    if macro.name == "cocgain":
        return "\n".join([lines[0], notice] + lines[1:]) + "\n"

    text, count = GAIN.subn(f".param gain_nominal={macro.gain}", left)
    if count > 1:
        raise VariantError(f"{source}: gain_nominal is set {count} times")
    lines = text.splitlines()
    out = [lines[0], notice]
    for line in lines[1:]:
        words = line.split()
        include = INCLUDE.match(line)
        if include:
            line = f".include $ROOT/design/{mapping[include.group(1)]}.spice"
        elif words and words[0][0] in "xX":
            cell = words[-1]
            if cell.startswith("cocgain"):
                if cell not in mapping:
                    raise VariantError(f"{source}: {cell} has no counterpart in {macro.name}")
                line = " ".join(words[:-1] + [mapping[cell]])
        out.append(line)
    return "\n".join(out) + "\n"


def main():
    decks = sorted(path for path in (ROOT / "benches").glob("*.sp") if serves_the_family(path.read_text()))
    if not decks:
        print("variant: no deck serves the family", file=sys.stderr)
        return 1
    for macro in MACROS.values():
        folder = BUILD / macro.name
        folder.mkdir(parents=True, exist_ok=True)
        for deck in decks:
            source = deck.relative_to(ROOT).as_posix()
            try:
                text = rewrite(deck.read_text(), macro, source)
            except VariantError as error:
                print(f"variant: {error}", file=sys.stderr)
                return 1
            (folder / deck.name).write_text(text)
        print(f"variant: {len(decks)} decks for {macro.name} in {folder.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
