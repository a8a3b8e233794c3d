import importlib.util
import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("family", ROOT / "design" / "family.py")
family = importlib.util.module_from_spec(spec)
spec.loader.exec_module(family)
MACROS = list(family.MACROS.values())
NAMES = [macro.name for macro in MACROS]


def configuration(name):
    return tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())


@pytest.mark.parametrize("macro", MACROS, ids=NAMES)
def test_configuration_chooses_its_own_macro(macro):
    config = configuration(macro.name)
    assert config["include"] == [f"signoff/{macro.name}.limits.toml", "signoff/family/macro.toml"]
    assert config["vars"] == {"macro": macro.name}
    cells = {cell["name"] for cell in config["cell"]}
    assert macro.network in cells
    assert macro.compensation is None or macro.compensation in cells
    for bench in config["bench"]:
        if "cell" in bench:
            assert macro.network in bench["cell"]
            assert macro.compensation is None or macro.compensation in bench["cell"]


@pytest.mark.parametrize("macro", MACROS, ids=NAMES)
def test_netlists_hold_the_macro_blocks(macro):
    drawn = (ROOT / "design" / f"{macro.name}.spice").read_text()
    wired = (ROOT / macro.wired).read_text()
    for text in (drawn, wired):
        assert re.search(rf"^X\w+ .* {macro.network}$", text, re.M)
        if macro.compensation:
            assert re.search(rf"^XCOMP outb \w+ vss {macro.compensation}$", text, re.M)
    for cell in (macro.name, f"{macro.name}_open", f"{macro.name}_core"):
        assert f".subckt {cell} " in wired


def test_shared_benches_take_the_macro_from_the_configuration():
    shared = tomllib.loads((ROOT / "signoff" / "family" / "macro.toml").read_text())
    decks = [bench["deck"] for bench in shared["bench"]]
    assert decks and all(deck.startswith("build/benches/$macro/") for deck in decks)


def test_unknown_macro_is_refused():
    with pytest.raises(KeyError, match="no macro"):
        family.macro("nokit")
