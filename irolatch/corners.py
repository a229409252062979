"""Corners of the sizing and the studies."""

import os
from dataclasses import dataclass

VIN = 0.40      # input of every corner, V


@dataclass(frozen=True)
class Corner:
    """One corner of the specification, with the kit sections that it loads."""

    name: str
    process: str    # tt, ss or ff
    temp: float     # C
    cap: str        # MIM corner: typ, bcs or wcs

    def header(self):
        """Model and temperature lines for a deck, in the sections that signoff loads."""
        folder = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "models")
        diode = self.process if self.process in ("ss", "ff") else "tt"
        sections = (("MOSlv", f"mos_{self.process}"), ("CAP", f"cap_{self.cap}"), ("DIO", f"dio_{diode}"))
        lines = [f".lib {folder}/corner{name}.lib {section}" for name, section in sections]
        lines.append(f".temp {self.temp:g}")
        return "\n".join(lines) + "\n"


# Pair slow transistors with low MIM and fast with high, as the specification does
CORNERS = {
    "tt_27": Corner("tt_27", "tt", 27, "typ"),
    "tt_0": Corner("tt_0", "tt", 0, "typ"),
    "tt_75": Corner("tt_75", "tt", 75, "typ"),
    "ss_0": Corner("ss_0", "ss", 0, "bcs"),
    "ss_75": Corner("ss_75", "ss", 75, "bcs"),
    "ff_0": Corner("ff_0", "ff", 0, "wcs"),
    "ff_75": Corner("ff_75", "ff", 75, "wcs"),
}

# Corners that the sizing works at
SIZING = ("ss_0", "tt_27", "ff_75")


def corner(name):
    """The corner of that name, or a clear error."""
    if name not in CORNERS:
        raise KeyError(f"unknown corner {name!r}, expected one of {', '.join(CORNERS)}")
    return CORNERS[name]
