"""The cocgain family: what sets each macro apart. The decks are written for cocgain (x16);
benches/variant.py writes each macro's decks from them, and the command benches take the macro's
name."""
from dataclasses import dataclass
from typing import Optional


@dataclass(frozen=True)
class Macro:
    name: str
    gain: int
    network: str
    compensation: Optional[str]
    bus_vin: float               # Ohm, the array's vin bus, from its layout script's geometry
    bus_vout: float              # Ohm, the array's vout bus

    @property
    def wired(self):
        return f"design/{self.name}_wired.spice"


MACROS = {macro.name: macro for macro in (
    Macro("cocgain", 16, "cocgain_rnet", None, 0.62, 5.6),
    Macro("cocgain_x4", 4, "cocgain_rnet_x4", "cocgain_comp_x4", 0.75, 3.3),
    Macro("cocgain_x9", 9, "cocgain_rnet_x9", "cocgain_comp_x9", 0.65, 12.6),
)}


def macro(name):
    if name not in MACROS:
        raise KeyError(f"no macro {name!r} in the family: {', '.join(MACROS)}")
    return MACROS[name]
