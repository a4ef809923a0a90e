import argparse
import json
import math
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from coldstart import ColdstartError, kit, spice, trim, waveform  # noqa: E402
from coldstart.sizing import ring_name  # noqa: E402

SIZING = ROOT / "build" / "sizing"
SCHEMATICS = ROOT / "cells"
LOCAL_SUPPLY = 0.1
DEFAULT_SEED = 1

# DECK
RAMP = 1e-3                  # s, supply from 0 to vdd
CLOCK_LOAD = 100e-15         # F on out, the charge pump's clock input
POINTS_PER_PERIOD = 25
BOLTZMANN = 1.380649e-23

# The kick is a Gaussian current that takes a new value once per predicted period. Each value alone would move a
# node of KICK_CAPACITANCE by one kT/C standard deviation in that time. A shorter step adds a breakpoint per step,
# and at 25 steps per period the transient took four times as long.
KICK_CAPACITANCE = 10e-15    # F, about one cell input

# RUN LENGTH
START_TIME = 20e-3           # s after the ramp, beyond the 2 to 13 ms that the member rings took
# A ring that meets the prediction row may run 1.5 times slower than predicted, so every run lasts that much longer.
# A run that still falls short is repeated once, which loads the whole block again.
PERIOD_MARGIN = 1.5
TRANSIENT_BUDGET = 25.0      # s of one transient on one core

SESSION_TIMES = {
    "loading": re.compile(r"Netlist loading time\s*=\s*(\S+)"),
    "expansion": re.compile(r"Subckt and Param expansion time\s*=\s*(\S+)"),
    "transient": re.compile(r"Transient analysis time\s*=\s*(\S+)"),
    "points": re.compile(r"Transient timepoints\s*=\s*(\S+)"),
}


@dataclass(frozen=True)
class Setting:
    folder: Path
    header: Path
    netlists: tuple      # the block's netlists; empty for the member's schematic
    schematics: Path     # folder of the schematic ring_mK.spice and delay_cell_mK.spice
    vdd: float
    process: str
    temperature: float   # C
    seed: int
    sample: bool         # a mismatch sample, which has no schematic rerun


@dataclass(frozen=True)
class Member:
    cell: str
    ring: str
    stages: int
    hz: float            # the tool's prediction at the point


@dataclass(frozen=True)
class Session:
    name: str
    stop: float          # s of simulated time
    wall: float          # s
    load: float          # s to read, expand and parse the netlist; nan where ngspice did not say
    transient: float     # s; nan where ngspice did not say
    points: float        # time points of the transient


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


def read_json(path, what):
    path = Path(path)
    if not path.is_file():
        raise ColdstartError(f"{what} {path} is missing")
    try:
        return json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise ColdstartError(f"{what} {path} is garbled: {error}") from None


def member_index(ring):
    return int(ring.removeprefix("ring_m"))


def predicted(process, trim_folder, rings_path, frequency_path):
    """The member ring that the trim table predicts at the point, its stage count and its predicted frequency."""
    table = trim.read_trim(trim_folder)
    if process not in table:
        raise ColdstartError(f"the trim table in {trim_folder} predicts no member for {process}")
    cell = table[process][0]
    ring = ring_name(cell)

    rings = read_json(rings_path, "ring file")
    try:
        entries = {entry["name"]: entry for entry in rings["rings"]}
    except (KeyError, TypeError) as error:
        raise ColdstartError(f"ring file {rings_path} is garbled: {error!r}") from None
    if ring not in entries:
        raise ColdstartError(f"ring file {rings_path} has no {ring}, which the trim table predicts at {process}")
    stages = entries[ring].get("stages") if isinstance(entries[ring], dict) else None
    if not isinstance(stages, int) or isinstance(stages, bool) or stages < 1:
        raise ColdstartError(f"ring file {rings_path} is garbled: {ring} has {stages!r} stages")

    frequency = read_json(frequency_path, "frequency file")
    try:
        point = frequency["points"][process]
        named, counted, hz = point["ring"], point["stages"], point["hz"]
    except (KeyError, TypeError) as error:
        raise ColdstartError(f"frequency file {frequency_path} has no prediction at {process}: {error!r}") from None
    if named != ring or counted != stages:
        raise ColdstartError(f"frequency file {frequency_path} predicts {named} of {counted} stages at {process}, "
                             f"but the trim table and ring file give {ring} of {stages}")
    hz = number(hz, f"predicted frequency of {ring} at {process}")
    return Member(cell, ring, stages, hz)


def local_header(folder, corner):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text("\n".join(kit.deck_header(corner)) + "\n")
    return path


def setting_from(arguments):
    schematics = Path(arguments.schematic or SCHEMATICS).resolve()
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


def schematic_netlists(member, setting):
    return (existing(setting.schematics / f"{member.ring}.spice", "schematic ring"),
            existing(setting.schematics / f"{member.cell}.spice", "schematic delay cell"))


# DECK

def vectors(member):
    return ["v(out)", *(f"v(xring.n{stage})" for stage in range(1, member.stages + 1)), "i(vdd)"]


def run_length(member):
    periods = math.ceil((waveform.LEAST_PERIODS + 1) * PERIOD_MARGIN)
    return RAMP + START_TIME + periods / member.hz


def kick_current(member, setting):
    """Standard deviation of the kick, A."""
    kelvin = setting.temperature + 273.15
    return math.sqrt(BOLTZMANN * kelvin * KICK_CAPACITANCE) * member.hz


def deck(member, setting, netlists, stop, name):
    """One transient of the member ring from a supply ramp, with the kick on n1 and no forced node."""
    period = 1 / member.hz
    step = period / POINTS_PER_PERIOD
    saved = " ".join(vectors(member))
    # The first seed option of a deck counts, so this one comes ahead of the header's. In a mismatch sample it
    # equals the header's.
    lines = [f"* clock bench: {member.ring} at {setting.process} from a supply ramp, kicked on n1",
             f".option seed={setting.seed}"]
    lines += [f".include {path}" for path in (setting.header, *netlists)]
    lines += [
        f"vdd vdd 0 pwl(0 0 {RAMP!r} {setting.vdd!r})",
        f"xring vdd 0 out {member.ring}",
        f"cload out 0 {CLOCK_LOAD!r}",
        f"ikick 0 xring.n1 dc 0 trrandom(1 {period!r} 0 {kick_current(member, setting)!r} 0)",
        ".control",
        "set num_threads=1",
        f"save {saved}",
        f"tran {step!r} {stop!r} 0 {step!r}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        f"wrdata {name}.txt {saved}",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# RUNS

def session_times(text):
    found = {}
    for key, pattern in SESSION_TIMES.items():
        match = pattern.search(text)
        try:
            found[key] = float(match.group(1)) if match else math.nan
        except ValueError:
            found[key] = math.nan
    # ngspice's "Netlist parsing time" lies inside its expansion time, so it is not added again
    return found["loading"] + found["expansion"], found["transient"], found["points"]


def simulate(member, setting, netlists, stop, name):
    path = setting.folder / f"{name}.txt"
    path.unlink(missing_ok=True)
    started = time.monotonic()
    text = spice.run(deck(member, setting, netlists, stop, name), setting.folder, name)
    wall = time.monotonic() - started
    report(Session(name, stop, wall, *session_times(text)))
    wave = waveform.read_waveform(path, vectors(member))
    if wave.time[-1] < stop * (1 - 1e-9):
        raise ColdstartError(f"{path}: the waveform ends at {wave.time[-1] * 1e3:.6g} ms, before the "
                             f"{stop * 1e3:.6g} ms of the run")
    return wave


def measured(member, setting, wave, name):
    return waveform.measure(wave.time, wave["v(out)"], setting.vdd, after=RAMP, current=wave["i(vdd)"],
                            what=f"{member.ring} out ({name})")


def oscillation(member, setting, netlists, name, stop):
    """Run the ring to stop and measure it; where it runs too few periods, run it once more for longer."""
    wave = simulate(member, setting, netlists, stop, name)
    try:
        return measured(member, setting, wave, name), stop
    except waveform.TooFewPeriods as short:
        if short.period is None:
            longer = 2 * stop
        else:
            periods = (waveform.LEAST_PERIODS + 1) * PERIOD_MARGIN
            longer = max(short.start + periods * short.period, stop * PERIOD_MARGIN)
        print(f"clock: {short}, so the {name} run is repeated up to {longer * 1e3:.4g} ms")
        wave = simulate(member, setting, netlists, longer, f"{name}_longer")
        return measured(member, setting, wave, f"{name}_longer"), longer


def report(session):
    line = (f"clock: {session.name} session {session.wall:.1f} s, load {session.load:.1f} s, transient "
            f"{session.transient:.1f} s over {session.points:.0f} time points to {session.stop * 1e3:.4g} ms")
    if session.transient > TRANSIENT_BUDGET:
        line += f", {session.transient - TRANSIENT_BUDGET:.1f} s over the {TRANSIENT_BUDGET:g} s budget"
    print(line, flush=True)


def figures(member, setting):
    """Figures of the member ring at the point, on the block's netlists and at a corner also on its schematic."""
    netlists = setting.netlists or schematic_netlists(member, setting)
    found, stop = oscillation(member, setting, netlists, "block", run_length(member))
    values = {
        "member": member_index(member.ring),
        "start_ms": found.start * 1e3,
        "hz": found.hz,
        "swing_ratio": found.swing,
        "predicted_ratio": member.hz / found.hz,
        "trimmed_hz": found.hz,
        "supply_na": -found.current * 1e9,
    }
    if not setting.sample:
        schematic, _ = oscillation(member, setting, schematic_netlists(member, setting), "schematic", stop)
        values["extracted_ratio"] = found.hz / schematic.hz
    return values


def parser():
    parser = argparse.ArgumentParser(description="Start-up, frequency, swing and supply current of the member ring "
                                                 "that the trim table predicts at the point.")
    parser.add_argument("--trim", default=str(SIZING), help="folder of the tool's trim table (build/sizing)")
    parser.add_argument("--rings", default=str(SIZING / trim.RINGS_FILE), help="stage counts (build/sizing/rings.json)")
    parser.add_argument("--frequency", default=str(SIZING / trim.FREQUENCY_FILE),
                        help="predicted frequencies (build/sizing/frequency.json)")
    parser.add_argument("--schematic", help="folder of the schematic rings and delay cells for the rerun (cells)")
    parser.add_argument("--corner", help="outside signoff: process corner (tt)")
    parser.add_argument("--vdd", help="outside signoff: supply in V (0.1)")
    parser.add_argument("--netlist", action="append",
                        help="outside signoff: subcircuit file, may repeat (the member's schematic)")
    parser.add_argument("--folder", help="outside signoff: work folder (build/clock/CORNER)")
    parser.add_argument("--seed", help="outside signoff: seed of the kick (1)")
    return parser


def main(argv=None):
    arguments = parser().parse_args(argv)

    started = time.monotonic()
    try:
        setting = setting_from(arguments)
        member = predicted(setting.process, arguments.trim, arguments.rings, arguments.frequency)
        print(f"clock: {member.ring} of {member.stages} stages at {setting.process}, predicted {member.hz:.4g} Hz, "
              f"seed {setting.seed}{', mismatch sample' if setting.sample else ''}", flush=True)
        values = figures(member, setting)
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
