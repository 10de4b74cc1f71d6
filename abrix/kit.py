# ---------------------------------------------------------------------------
# kit.py: sky130 process kit files and corners
# ---------------------------------------------------------------------------

import dataclasses
import os
import re
from pathlib import Path

KITS = {"sky130": "sky130A"}


class KitError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vccd: float
    vddio: float
    temp: float
    column: str

    @property
    def extrapolated(self):
        return not -40.0 <= self.temp <= 125.0


# Kit corners, named as the gpiov2 Liberty files name them
CORNERS = {
    "tt": Corner("tt", "tt", 1.80, 3.30, 25.0, "typ"),
    "ss": Corner("ss", "ss", 1.60, 3.00, 100.0, "min"),
    "ff": Corner("ff", "ff", 1.95, 5.50, -40.0, "max"),
}


def corner(name, temp=None):
    if name not in CORNERS:
        raise KitError(f"unknown corner {name!r}; the kit corners are {', '.join(CORNERS)}")
    found = CORNERS[name]
    return found if temp is None else dataclasses.replace(found, temp=float(temp))


def root(kit="sky130"):
    if kit not in KITS:
        raise KitError(f"unknown kit {kit!r}; this characteriser knows {', '.join(KITS)}")
    base = os.environ.get("PDK_ROOT")
    if not base:
        raise KitError("PDK_ROOT is not set, so the kit cannot be found")
    path = Path(base) / KITS[kit]
    if not path.is_dir():
        raise KitError(f"kit {kit} is not installed at {path}")
    return path


def io_spice(kit="sky130"):
    return _existing(root(kit) / "libs.ref/sky130_fd_io/spice/sky130_fd_io.spice")


def verilog(kit="sky130"):
    return _existing(root(kit) / "libs.ref/sky130_fd_io/verilog/sky130_fd_io.v")


def models(kit="sky130"):
    return _existing(root(kit) / "libs.tech/combined/sky130.lib.spice")


def liberty(cell, corner_name, kit="sky130"):
    found = CORNERS[corner_name]
    tag = f"{found.process}_{found.process}_{_temp_tag(found.temp)}_{_volt_tag(found.vccd)}_{_volt_tag(found.vddio)}"
    return _existing(root(kit) / f"libs.ref/sky130_fd_io/lib/{cell}_{tag}.lib")


def cell_liberty(corner_name, kit="sky130", library="sky130_fd_sc_hd"):
    """The standard cell Liberty at a corner's process, temperature and VCCD."""
    found = CORNERS[corner_name]
    return _existing(root(kit) / f"libs.ref/{library}/lib/{library}__{found.process}_{_temp_tag(found.temp)}_"
                                 f"{_volt_tag(found.vccd)}.lib")


def cell_spice(kit="sky130", library="sky130_fd_sc_hd"):
    return _existing(root(kit) / f"libs.ref/{library}/spice/{library}.spice")


def _temp_tag(temp):
    return f"n{-temp:02.0f}C" if temp < 0 else f"{temp:03.0f}C"


def _volt_tag(volts):
    return f"{volts:.2f}".replace(".", "v")


def _existing(path):
    if not path.is_file():
        raise KitError(f"kit file {path} is missing")
    return path
