import os
from pathlib import Path

from . import ColdstartError

KIT = "sky130"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
DEVICES = {
    "nfet": "sky130_fd_pr__nfet_01v8_lvt",
    "pfet": "sky130_fd_pr__pfet_01v8_lvt",
}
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
    """Model, temperature and option lines of every deck we run, for a corner or its _mm section."""
    if section.removesuffix("_mm") not in CORNERS:
        raise ColdstartError(f"unknown model section '{section}': expected a corner or a corner with _mm")
    return [f".lib {model_library(kit)} {section}", f".temp {TEMPERATURE:g}", f".option {SIMULATOR_OPTIONS}"]


def check_corner(corner):
    if corner not in CORNERS:
        raise ColdstartError(f"unknown corner '{corner}': expected one of {', '.join(CORNERS)}")
    return corner


def device_model(device):
    if device not in DEVICES:
        raise ColdstartError(f"unknown device '{device}': expected one of {', '.join(DEVICES)}")
    return DEVICES[device]
