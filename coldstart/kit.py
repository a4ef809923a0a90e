import os
from pathlib import Path

from . import ColdstartError

KIT = "sky130"
CORNERS = ("tt", "ss", "ff", "sf", "fs")

# PROCESS POINTS
# The kit's corner_factor moves a corner's parameter shifts linearly from tt (0) to the corner (1). A .param after
# the .lib line overrides the section's own value.
NOMINAL = "tt"
BETWEEN_FACTORS = (0.5,)
BETWEEN = {f"{corner}_{factor:g}": (corner, factor)
           for factor in BETWEEN_FACTORS for corner in CORNERS if corner != NOMINAL}
POINTS = CORNERS + tuple(BETWEEN)
DEVICES = {
    "nfet": "sky130_fd_pr__nfet_01v8_lvt",
    "pfet": "sky130_fd_pr__pfet_01v8_lvt",
}
POLARITY = {"nfet": 1.0, "pfet": -1.0}
TEMPERATURE = 27.0

# ngspice puts gmin (1e-12 S by default) across every junction, which is as large as the conductance of
# one lvt finger at 100 mV. Our decks and signoff's use 1e-15 S so that the circuit, not gmin, sets the gain.
SIMULATOR_OPTIONS = "gmin=1e-15"

# the lvt models have no bin under these sizes
MIN_LENGTH = 0.35
MIN_FINGER_WIDTH = 0.42


def pdk_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root)


def check_kit(kit):
    if kit != KIT:
        raise ColdstartError(f"unknown kit '{kit}': only {KIT} is supported")
    return kit


def model_library(kit=KIT):
    check_kit(kit)
    path = pdk_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise ColdstartError(f"kit model library not found: {path}")
    return path


def deck_header(section, kit=KIT):
    """Model, temperature and option lines of every deck we run, for a process point or a corner's _mm section."""
    if section in POINTS:
        corner, factor = split_point(section)
    elif section.removesuffix("_mm") in CORNERS:
        corner, factor = section, None
    else:
        raise ColdstartError(f"unknown model section '{section}': expected a process point ({', '.join(POINTS)}) "
                             "or a corner with _mm")
    lines = [f".lib {model_library(kit)} {corner}"]
    if factor is not None:
        lines.append(f".param corner_factor={factor:g}")
    return lines + [f".temp {TEMPERATURE:g}", f".option {SIMULATOR_OPTIONS}"]


def check_corner(corner):
    if corner not in CORNERS:
        raise ColdstartError(f"unknown corner '{corner}': expected one of {', '.join(CORNERS)}")
    return corner


def check_point(point):
    if point not in POINTS:
        raise ColdstartError(f"unknown process point '{point}': expected one of {', '.join(POINTS)}")
    return point


def split_point(point):
    """Kit section and corner_factor of a process point. The factor is None at a corner, which keeps the kit's own."""
    check_point(point)
    return BETWEEN.get(point, (point, None))


def device_model(device):
    if device not in DEVICES:
        raise ColdstartError(f"unknown device '{device}': expected one of {', '.join(DEVICES)}")
    return DEVICES[device]
