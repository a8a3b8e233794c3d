import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("variant", ROOT / "benches" / "variant.py")
variant = importlib.util.module_from_spec(spec)
spec.loader.exec_module(variant)
MACROS = variant.MACROS

DECK = """cocgain case: a deck of the family
.include $ROOT/design/cocgain_wired.spice

.param gain_nominal=16
VSIG pin 0 {0.7-0.4/gain_nominal}
XDUT vin vcm vout trim4 trim3 trim2 trim1 trim0 en vdd 0 cocgain
* ONLY cocgain
XCMP svin svcm svout trim4 trim3 trim2 trim1 trim0 en vdd 0 a b c d cocgain_core
* END ONLY cocgain
.control
print v(xdut.inn)
.endc
.end
"""


def test_x4_deck_takes_its_own_macro_and_gain():
    text = variant.rewrite(DECK, MACROS["cocgain_x4"], "benches/case.sp")
    lines = text.splitlines()
    assert lines[0] == "cocgain case: a deck of the family"
    assert lines[1].startswith("* Written by benches/variant.py from benches/case.sp for cocgain_x4")
    assert ".include $ROOT/design/cocgain_x4_wired.spice" in lines
    assert ".param gain_nominal=4" in lines
    assert "XDUT vin vcm vout trim4 trim3 trim2 trim1 trim0 en vdd 0 cocgain_x4" in lines
    assert "cocgain_core" not in text and "ONLY" not in text
    assert "print v(xdut.inn)" in lines


def test_x16_deck_is_kept_whole():
    text = variant.rewrite(DECK, MACROS["cocgain"], "benches/case.sp")
    lines = text.splitlines()
    assert [lines[0]] + lines[2:] == DECK.splitlines()


def test_network_and_opened_macro_are_renamed():
    deck = DECK.replace("cocgain_wired", "cocgain_rnet").replace("vdd 0 cocgain\n", "vdd 0 cocgain_rnet\n")
    deck += "XOPEN a b c d e f g h i j 0 inn ret cocgain_open\n"
    text = variant.rewrite(deck, MACROS["cocgain_x9"], "benches/case.sp")
    assert ".include $ROOT/design/cocgain_rnet_x9.spice" in text
    assert text.count(" cocgain_rnet_x9\n") == 1 and "cocgain_x9_open" in text


@pytest.mark.parametrize("old, new, message", [
    ("* END ONLY cocgain\n", "", "not closed"),
    (".control\n", "XNET a b c 0 cocgain_rnet_series16\n.control\n", "no counterpart"),
    (".param gain_nominal=16\n", ".param gain_nominal=16\n.param gain_nominal=16\n", "set 2 times"),
])
def test_deck_that_cannot_serve_a_macro_is_refused(old, new, message):
    with pytest.raises(variant.VariantError, match=message):
        variant.rewrite(DECK.replace(old, new, 1), MACROS["cocgain_x4"], "benches/case.sp")


def test_family_decks_are_the_macro_decks():
    served = sorted(path.name for path in (ROOT / "benches").glob("*.sp") if variant.serves_the_family(path.read_text()))
    assert "gain.sp" in served and "rnet_ratio.sp" in served
    assert "opamp_dc_gain.sp" not in served and "rnet_series16_ratio.sp" not in served


def test_every_committed_deck_serves_every_macro():
    for path in (ROOT / "benches").glob("*.sp"):
        if variant.serves_the_family(path.read_text()):
            for macro in MACROS.values():
                variant.rewrite(path.read_text(), macro, path.name)
