import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from coldstart import ColdstartError, kit, spice, trim, vtc  # noqa: E402

STEPS = 1000

# Until the clock bench's trim search exists, the member is the one that the tool's trim table predicts for
# the corner. It must still meet equation 1 at 100 mV for the shortest ring of the bank, A cos(pi/n) >= 1,
# or the search would pass it by.
SEARCH_SUPPLY = 0.1
LEAST_STAGES = 5
TRIM_TABLE = ROOT / "build" / "sizing"


@dataclass(frozen=True)
class Setting:
    folder: Path
    header: Path
    netlists: tuple
    vdd: float
    process: str


def local_header(folder, corner):
    """Header for runs outside signoff: kit models at the corner and the nominal temperature."""
    kit.check_corner(corner)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text(f".lib {kit.model_library()} {corner}\n.temp {kit.TEMPERATURE:g}\n.option {kit.SIMULATOR_OPTIONS}\n")
    return path


def existing(path, what):
    path = Path(path).resolve()
    if not path.is_file():
        raise ColdstartError(f"{what} not found: {path}")
    return path


def supply(text):
    try:
        vdd = float(text)
    except (TypeError, ValueError):
        raise ColdstartError(f"supply {text!r} is not a number") from None
    if not vdd > 0:
        raise ColdstartError(f"supply {text!r} must be above zero")
    return vdd


def sweep_deck(cell, inverter, setting):
    includes = [setting.header, *setting.netlists]
    lines = [f"* gain bench: transfer curves of {cell} and {inverter}"]
    lines += [f".include {path}" for path in includes]
    lines += [
        "vin in 0 0",
        "vsearch search_in 0 0",
        f"vcell cell_vdd 0 {setting.vdd!r}",
        f"vinverter inverter_vdd 0 {setting.vdd!r}",
        f"vsearch_supply search_vdd 0 {SEARCH_SUPPLY!r}",
        f"xcell in cell_out cell_vdd 0 {cell}",
        f"xinverter in inverter_out inverter_vdd 0 {inverter}",
        f"xsearch search_in search_out search_vdd 0 {cell}",
        ".control",
        f"dc vsearch 0 {SEARCH_SUPPLY!r} {SEARCH_SUPPLY / STEPS!r}",
        "wrdata search.txt v(search_out)",
        f"dc vin 0 {setting.vdd!r} {setting.vdd / STEPS!r}",
        "wrdata cell.txt v(cell_out)",
        "wrdata inverter.txt v(inverter_out)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def curves(cell, inverter, setting):
    """Sweep the named delay cell at the search supply, then it and its plain inverter at the bench supply."""
    for name in ("search.txt", "cell.txt", "inverter.txt"):
        (setting.folder / name).unlink(missing_ok=True)
    spice.run(sweep_deck(cell, inverter, setting), setting.folder, f"gain_{cell}")
    span = (0.0, setting.vdd)
    return (vtc.read_curve(setting.folder / "search.txt", (0.0, SEARCH_SUPPLY)),
            vtc.read_curve(setting.folder / "cell.txt", span),
            vtc.read_curve(setting.folder / "inverter.txt", span))


def selectable(search_crossing):
    return search_crossing.gain * math.cos(math.pi / LEAST_STAGES) >= 1.0


def figures(cell, inverter, setting):
    """Figures of the member's cell and plain inverter, which must be selectable at 100 mV."""
    search_curve, cell_curve, inverter_curve = curves(cell, inverter, setting)
    search_crossing = vtc.measure(*search_curve, what=f"{cell} at {SEARCH_SUPPLY:g} V")
    if not selectable(search_crossing):
        least = 1 / math.cos(math.pi / LEAST_STAGES)
        raise ColdstartError(f"{cell}, the member that the trim table predicts at {setting.process}, has a gain of "
                             f"{search_crossing.gain:.3g} at {SEARCH_SUPPLY * 1e3:g} mV, under the {least:.3g} that a "
                             f"{LEAST_STAGES}-stage ring needs")
    cell_crossing = vtc.measure(*cell_curve, what=cell)
    inverter_crossing = vtc.measure(*inverter_curve, what=inverter)
    return {
        "member": member_index(cell),
        "search_gain": search_crossing.gain,
        "cell_threshold_mv": cell_crossing.threshold * 1e3,
        "cell_gain": cell_crossing.gain,
        "inverter_threshold_mv": inverter_crossing.threshold * 1e3,
        "inverter_gain": inverter_crossing.gain,
        "cell_over_inverter": vtc.gain_ratio(cell_crossing.gain, inverter_crossing.gain),
    }


def member_index(cell):
    prefix, _, index = cell.rpartition("_m")
    if not prefix or not index.isdigit():
        raise ColdstartError(f"member name {cell!r} does not end in _m and its index")
    return int(index)


def predicted(process, folder=TRIM_TABLE):
    table = trim.read_trim(folder)
    if process not in table:
        raise ColdstartError(f"the trim table in {folder} predicts no member for {process}")
    return table[process]


def setting_from(arguments):
    overrides = arguments.corner or arguments.vdd or arguments.netlist or arguments.folder
    if "SIGNOFF_HEADER" in os.environ:
        if overrides:
            raise ColdstartError("--corner, --vdd, --netlist and --folder are for runs outside signoff")
        try:
            return Setting(Path(os.environ["SIGNOFF_DIR"]).resolve(),
                           existing(os.environ["SIGNOFF_HEADER"], "signoff header"),
                           (existing(os.environ["SIGNOFF_NETLIST"], "signoff netlist"),),
                           supply(os.environ["SIGNOFF_VDD"]),
                           kit.check_corner(os.environ["SIGNOFF_PROCESS"]))
        except KeyError as missing:
            raise ColdstartError(f"signoff variable {missing} is not set") from None

    vdd = supply(arguments.vdd or "0.05")
    corner = kit.check_corner(arguments.corner or "tt")
    netlists = arguments.netlist or sorted((ROOT / "cells").glob("*.spice"))
    netlists = tuple(existing(path, "netlist") for path in netlists)
    folder = Path(arguments.folder or ROOT / "build" / "gain" / corner).resolve()
    return Setting(folder, local_header(folder, corner), netlists, vdd, corner)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gain of the predicted member's delay cell over its plain inverter "
                                                 "at the switching threshold.")
    parser.add_argument("--trim", default=str(TRIM_TABLE), help="folder of the tool's trim table (build/sizing)")
    parser.add_argument("--corner", help="outside signoff: process corner (tt)")
    parser.add_argument("--vdd", help="outside signoff: supply in V (0.05)")
    parser.add_argument("--netlist", action="append", help="outside signoff: subcircuit file, may repeat (cells/*.spice)")
    parser.add_argument("--folder", help="outside signoff: work folder (build/gain/CORNER)")
    arguments = parser.parse_args(argv)

    try:
        setting = setting_from(arguments)
        values = figures(*predicted(setting.process, arguments.trim), setting)
    except ColdstartError as error:
        print(f"gain: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
