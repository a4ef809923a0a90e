import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from coldstart import ColdstartError, kit, search, spice, trim, vtc  # noqa: E402
from coldstart.block import BLOCK, member_index  # noqa: E402

STEPS = 1000
SEARCH_SUPPLY = 0.1          # V, the clock bench's supply, where the trim search runs
SIZING = ROOT / "build" / "sizing"
DEFAULT_SEED = 1


@dataclass(frozen=True)
class Setting:
    folder: Path
    header: Path
    netlists: tuple
    vdd: float
    process: str
    temperature: float = kit.TEMPERATURE   # C
    seed: int = DEFAULT_SEED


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


def temperature(text):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ColdstartError(f"temperature {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ColdstartError(f"temperature {text!r} is not finite")
    return value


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
        f"vcell cell_vdd 0 {setting.vdd!r}",
        f"vinverter inverter_vdd 0 {setting.vdd!r}",
        f"xcell in cell_out cell_vdd 0 {cell}",
        f"xinverter in inverter_out inverter_vdd 0 {inverter}",
        ".control",
        "set num_threads=1",
        f"dc vin 0 {setting.vdd!r} {setting.vdd / STEPS!r}",
        "wrdata cell.txt v(cell_out)",
        "wrdata inverter.txt v(inverter_out)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def curves(cell, inverter, setting):
    """Sweep the delay cell and its plain inverter at the bench supply."""
    for name in ("cell.txt", "inverter.txt"):
        (setting.folder / name).unlink(missing_ok=True)
    spice.run(sweep_deck(cell, inverter, setting), setting.folder, f"gain_{cell}")
    span = (0.0, setting.vdd)
    return (vtc.read_curve(setting.folder / "cell.txt", span),
            vtc.read_curve(setting.folder / "inverter.txt", span))


def figures(cell, inverter, setting):
    """Figures of the selected member's delay cell and plain inverter."""
    cell_curve, inverter_curve = curves(cell, inverter, setting)
    cell_crossing = vtc.measure(*cell_curve, what=cell)
    inverter_crossing = vtc.measure(*inverter_curve, what=inverter)
    return {
        "member": member_index(cell),
        "cell_threshold_mv": cell_crossing.threshold * 1e3,
        "cell_gain": cell_crossing.gain,
        "inverter_threshold_mv": inverter_crossing.threshold * 1e3,
        "inverter_gain": inverter_crossing.gain,
        "cell_over_inverter": vtc.gain_ratio(cell_crossing.gain, inverter_crossing.gain),
    }


def selected(setting, sizing):
    """Delay cell and plain inverter of the member that the trim search selects at the search supply."""
    plan = search.read_plan(setting.process, sizing)
    print(f"gain: trim search of {BLOCK} at {setting.process} and {SEARCH_SUPPLY * 1e3:g} mV, codes "
          f"{search.codes_line(plan)}", flush=True)
    _, chosen = search.search(plan, setting.header, setting.netlists, setting.folder, SEARCH_SUPPLY,
                              setting.temperature, setting.seed)
    if chosen is None:
        raise ColdstartError(f"no code of {BLOCK} oscillates at {setting.process}, so no delay cell is selected")
    cell = f"{trim.CELL_PREFIX}{chosen.code.member}"
    return cell, trim.inverter_of(cell)


def seed_of(text):
    text = (text or "").strip()
    if not text:
        return DEFAULT_SEED
    if not text.isdigit() or int(text) < 1:
        raise ColdstartError(f"seed {text!r} is not a whole number above zero")
    return int(text)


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
                           kit.check_corner(os.environ["SIGNOFF_PROCESS"]),
                           temperature(os.environ.get("SIGNOFF_TEMP", kit.TEMPERATURE)),
                           seed_of(os.environ.get("SIGNOFF_SEED")))
        except KeyError as missing:
            raise ColdstartError(f"signoff variable {missing} is not set") from None

    vdd = supply(arguments.vdd or "0.05")
    corner = kit.check_corner(arguments.corner or "tt")
    netlists = arguments.netlist or schematic_block()
    netlists = tuple(existing(path, "netlist") for path in netlists)
    folder = Path(arguments.folder or ROOT / "build" / "gain" / corner).resolve()
    return Setting(folder, local_header(folder, corner), netlists, vdd, corner)


def schematic_block():
    """Every schematic netlist of the block, the committed ones ahead of those only built."""
    found = {}
    for folder in (ROOT / "build" / "cells", ROOT / "cells"):
        found.update({path.name: path for path in folder.glob("*.spice")})
    return sorted(found.values())


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gain of the selected member's delay cell over its plain inverter "
                                                 "at the switching threshold, after the trim search of the block.")
    parser.add_argument("--sizing", default=str(SIZING),
                        help="folder of the tool's trim table and frequency file (build/sizing)")
    parser.add_argument("--corner", help="outside signoff: process corner (tt)")
    parser.add_argument("--vdd", help="outside signoff: supply in V (0.05)")
    parser.add_argument("--netlist", action="append",
                        help="outside signoff: subcircuit file, may repeat (the schematic block and plain inverters)")
    parser.add_argument("--folder", help="outside signoff: work folder (build/gain/CORNER)")
    arguments = parser.parse_args(argv)

    try:
        setting = setting_from(arguments)
        values = figures(*selected(setting, arguments.sizing), setting)
    except ColdstartError as error:
        print(f"gain: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
