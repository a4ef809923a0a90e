import argparse
import math
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from coldstart import ColdstartError, kit, search  # noqa: E402
from coldstart.block import BLOCK  # noqa: E402

SIZING = ROOT / "build" / "sizing"
SCHEMATICS = (ROOT / "cells", ROOT / "build" / "cells")
LOCAL_SUPPLY = 0.1
DEFAULT_SEED = 1


@dataclass(frozen=True)
class Setting:
    folder: Path
    header: Path
    netlists: tuple      # the block's netlists; empty for its schematic
    schematics: tuple    # folders searched in turn for the schematic block's netlists
    vdd: float
    process: str
    temperature: float   # C
    seed: int
    sample: bool         # a mismatch sample, which has no schematic rerun


# INPUTS

def existing(path, what):
    path = Path(path).resolve()
    if not path.is_file():
        raise ColdstartError(f"{what} not found: {path}")
    return path


def number(text, what, positive=True):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ColdstartError(f"{what} {text!r} is not a number") from None
    if not math.isfinite(value) or (positive and not value > 0):
        raise ColdstartError(f"{what} {text!r} must be a finite number{' above zero' if positive else ''}")
    return value


def seed_of(text):
    """Seed of the kick and whether the run is a mismatch sample. signoff leaves SIGNOFF_SEED empty at a corner."""
    text = (text or "").strip()
    if not text:
        return DEFAULT_SEED, False
    if not text.isdigit() or int(text) < 1:
        raise ColdstartError(f"seed {text!r} is not a whole number above zero")
    return int(text), True


def local_header(folder, corner):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text("\n".join(kit.deck_header(corner)) + "\n")
    return path


def setting_from(arguments):
    schematics = tuple(Path(folder).resolve() for folder in arguments.schematic or SCHEMATICS)
    if "SIGNOFF_HEADER" in os.environ:
        if arguments.corner or arguments.vdd or arguments.netlist or arguments.folder or arguments.seed:
            raise ColdstartError("--corner, --vdd, --netlist, --folder and --seed are for runs outside signoff")
        try:
            seed, sample = seed_of(os.environ.get("SIGNOFF_SEED"))
            return Setting(Path(os.environ["SIGNOFF_DIR"]).resolve(),
                           existing(os.environ["SIGNOFF_HEADER"], "signoff header"),
                           (existing(os.environ["SIGNOFF_NETLIST"], "signoff netlist"),),
                           schematics,
                           number(os.environ["SIGNOFF_VDD"], "supply"),
                           kit.check_corner(os.environ["SIGNOFF_PROCESS"]),
                           number(os.environ.get("SIGNOFF_TEMP", kit.TEMPERATURE), "temperature", positive=False),
                           seed, sample)
        except KeyError as missing:
            raise ColdstartError(f"signoff variable {missing} is not set") from None

    corner = kit.check_corner(arguments.corner or "tt")
    folder = Path(arguments.folder or ROOT / "build" / "clock" / corner).resolve()
    netlists = tuple(existing(path, "netlist") for path in arguments.netlist or ())
    seed, _ = seed_of(arguments.seed or str(DEFAULT_SEED))
    return Setting(folder, local_header(folder, corner), netlists, schematics,
                   number(arguments.vdd or LOCAL_SUPPLY, "supply"), corner, kit.TEMPERATURE, seed, False)


def schematic_netlists(plan, folders):
    """The schematic block: its top, and every member's switch, ring and delay cell, each from the first folder
    that holds it."""
    names = [BLOCK]
    for code in sorted(plan.codes, key=lambda code: code.member):
        names += [f"member_supply_switch_m{code.member}", f"ring_m{code.member}", f"delay_cell_m{code.member}"]
    found = []
    for name in names:
        paths = [Path(folder) / f"{name}.spice" for folder in folders]
        path = next((path for path in paths if path.is_file()), None)
        if path is None:
            raise ColdstartError(f"schematic {name}.spice not found in {', '.join(str(folder) for folder in folders)}")
        found.append(path.resolve())
    return tuple(found)


# FIGURES

def figures(plan, setting):
    """Figures of the block at the code that the search selects, and at a corner its ratio to the schematic."""
    netlists = setting.netlists or schematic_netlists(plan, setting.schematics)
    print(f"clock: the search session holds {search.device_count(netlists)} devices", flush=True)
    trials, selected = search.search(plan, setting.header, netlists, setting.folder, setting.vdd,
                                     setting.temperature, setting.seed)
    if selected is None:
        return {"swing_ratio": trials[0].swing}

    code, found = selected.code, selected.found
    values = {
        "member": code.member,
        "start_ms": found.start * 1e3,
        "hz": found.hz,
        "swing_ratio": found.swing,
    }
    if code.predicted:
        values["predicted_ratio"] = code.hz / found.hz
    else:
        print(f"clock: the tool predicts no oscillation of member {code.member} at {plan.process}, so there is no "
              f"predicted_ratio", flush=True)
    values["trimmed_hz"] = found.hz
    values["supply_na"] = -found.current * 1e9

    if not setting.sample:
        schematic = schematic_netlists(plan, setting.schematics)
        rerun = search.rerun(plan, code, setting.header, schematic, setting.folder, setting.vdd, setting.temperature,
                             setting.seed, selected.stop, "schematic")
        if rerun.hz is None:
            print(f"clock: member {code.member} does not oscillate on the schematic, so there is no extracted_ratio",
                  flush=True)
        else:
            values["extracted_ratio"] = found.hz / rerun.hz
    return values


def parser():
    parser = argparse.ArgumentParser(description="Trim search of the startup_clock block, then start, frequency, "
                                                 "swing and supply current at the selected code.")
    parser.add_argument("--sizing", default=str(SIZING),
                        help="folder of the tool's trim table and frequency file (build/sizing)")
    parser.add_argument("--schematic", action="append",
                        help="folder of the schematic block's netlists, may repeat (cells, then build/cells)")
    parser.add_argument("--corner", help="outside signoff: process corner (tt)")
    parser.add_argument("--vdd", help="outside signoff: supply in V (0.1)")
    parser.add_argument("--netlist", action="append",
                        help="outside signoff: subcircuit file, may repeat (the schematic block)")
    parser.add_argument("--folder", help="outside signoff: work folder (build/clock/CORNER)")
    parser.add_argument("--seed", help="outside signoff: seed of the kick (1)")
    return parser


def main(argv=None):
    arguments = parser().parse_args(argv)

    started = time.monotonic()
    try:
        setting = setting_from(arguments)
        plan = search.read_plan(setting.process, arguments.sizing)
        print(f"clock: {BLOCK} at {setting.process}, codes {search.codes_line(plan)}, window "
              f"{plan.window[0]:.4g} to {plan.window[1]:.4g} Hz, seed {setting.seed}"
              f"{', mismatch sample' if setting.sample else ''}", flush=True)
        values = figures(plan, setting)
    except ColdstartError as error:
        print(f"clock: {error}", file=sys.stderr)
        return 1
    finally:
        print(f"clock: bench {time.monotonic() - started:.1f} s")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
