import dataclasses
import json
import math
import multiprocessing
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import ColdstartError, balance, block, cell, members as choice, reports, ring, select, wiring
from .cell import CellModel
from .kit import CORNERS, DEVICES, POINTS, split_point
from .members import Point, spare
from .mismatch import load_mismatch
from .netlist import write as _write
from .layout.ring import draw_ring
from .sizing import LOAD_LENGTHS, Branch, CellSizing, RingPlan, check_stages, load_branch, ring_name
from .tables import load_table

SUPPLY = 0.1
LOW_SUPPLY = 0.05
SIZING_FILE = "cells.json"
TRIM_FILE = "trim.json"
RINGS_FILE = "rings.json"
FREQUENCY_FILE = "frequency.json"
WIRING_ESTIMATE = Path("cells/wiring_references.json")  # committed wiring of the drawn cells, for the estimate

STAGES = 5                # the shortest ring of the bank sets the gain each window must meet
RATIO_FLOOR = 1.05        # the cell over its plain inverter at 50 mV at a corner, with room for the model's 2%
# A member near the strong edge of its window still oscillates but leaves its stage nodes short of the rails. The
# ff and fs member of a trial run swung n1 by 0.61 of the supply at fs in the model and 0.60 in ngspice, and a 1.5
# times stronger pull-up took its clock under half the supply, so a candidate counts only above this swing.
LEAST_RING_SWING = 0.7


def gain_at(sizing, tables, supply, inverter=False):
    devices = sizing.inverter_devices() if inverter else sizing.delay_devices()
    return CellModel(devices, tables, supply).threshold()


def load_corner(folder, corner):
    return {device: load_table(device, corner, folder) for device in DEVICES}


# TABLES, ONCE PER SIZING RUN
# The device tables of every process point are loaded once at the top of the run and handed to each step. Worker
# processes are forked after that, so they share the loaded tables instead of reading them again.
_shared = {}


def load_points(folder, points=POINTS):
    return {point: load_corner(folder, point) for point in points}


def _share(tables):
    _shared.clear()
    _shared.update(tables)


def _tables(point):
    if point not in _shared:
        raise ColdstartError(f"no device tables of {point} in this sizing run")
    return _shared[point]


def run_all(task, tasks, jobs, tables=None):
    """task over every item of tasks, jobs processes at a time, results in order. tables, where given, are the
    device tables by point that task reads through _tables."""
    if tables is not None:
        _share(tables)
    if jobs <= 1 or len(tasks) <= 1:
        return list(map(task, tasks))
    context = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(max_workers=jobs, mp_context=context, initializer=_share, initargs=(dict(_shared),)) as pool:
        return list(pool.map(task, tasks))


# WINDOWS OF EVERY FAMILY AT EVERY POINT

def _scan_task(task):
    point, family, supply, requirement, inverter = task
    sweep = balance.Sweep(family.reference(), _tables(point), supply, inverter=inverter)
    return balance.scan(sweep, requirement)


def scan_families(tables, points, families, supply, requirement, jobs, inverter=False):
    """balance.Scan of every family at every point, keyed by (family, point name), jobs processes at a time."""
    tasks = [(point, family, supply, requirement, inverter) for point in points for family in families]
    return {(task[1], task[0]): result for task, result in zip(tasks, run_all(_scan_task, tasks, jobs, tables))}


# MEMBERS AND THE TRIM TABLE

@dataclass(frozen=True)
class Member:
    name: str
    inverter: str
    candidate: choice.Candidate
    sizing: CellSizing


@dataclass(frozen=True)
class Prediction:
    point: Point
    order: tuple        # the member that serves the point, then the others by their spare there
    spares: dict        # member name -> spare of the built member's own window, ln k
    windows: dict       # member name -> balance.Window of the built member, or None

    @property
    def member(self):
        return self.order[0]


CELL_PREFIX = "delay_cell_m"
INVERTER_PREFIX = "plain_inverter_m"


def inverter_of(cell):
    """The plain inverter that goes with a member's delay cell."""
    if not isinstance(cell, str) or not re.fullmatch(rf"{CELL_PREFIX}\d+", cell):
        raise ColdstartError(f"{cell!r} is not the name of a member's delay cell")
    return INVERTER_PREFIX + cell.removeprefix(CELL_PREFIX)


def members_of(chosen):
    """Members in the order of the points they serve, named from m0."""
    found = []
    for index, candidate in enumerate(chosen):
        name = f"{CELL_PREFIX}{index}"
        found.append(Member(name, inverter_of(name), candidate, candidate.sizing(name)))
    return found


def _member_task(task):
    point, sizing, supply, requirement = task
    return balance.scan(balance.Sweep(sizing, _tables(point), supply), requirement).window


def predict(members, points, tables, supply, requirement, jobs=1, serving=None):
    """Scan each built member at each point and order the members there: the one that serves the point first,
    where serving ({point name: Member}) names one, then the others by their spare."""
    serving = serving or {}
    tasks = [(point.name, member.sizing, supply, requirement) for point in points for member in members]
    found = iter(run_all(_member_task, tasks, jobs, tables))
    predictions = []
    for point in points:
        windows = {member.name: next(found) for member in members}
        spares = {member.name: spare(member.candidate, windows[member.name]) for member in members}
        first = serving.get(point.name)
        order = tuple(sorted(members, key=lambda member: (member != first, -spares[member.name], member.name)))
        if spares[order[0].name] < 0:
            raise ColdstartError(f"at {point.name} the member {order[0].name} does not keep its mismatch margin in "
                                 f"its built window: its spare is {spares[order[0].name]:.3g} in ln k")
        predictions.append(Prediction(point, order, spares, windows))
    return predictions


def _write_json(out, name, table):
    _write(Path(out) / name, json.dumps(table, indent=2) + "\n")


def _read_json(folder, name, what):
    """The path and parsed content of one file of the sizing run."""
    path = Path(folder) / name
    if not path.is_file():
        raise ColdstartError(f"{what} {path} is missing: run python -m coldstart size first")
    try:
        return path, json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise ColdstartError(f"{what} {path} is garbled: {error}") from None


def write_sizing(members, out):
    entries = [{"name": member.name, "inverter": member.inverter,
                "pull_up": vars(member.sizing.pull_up), "pull_down": vars(member.sizing.pull_down),
                "margin": member.candidate.margin}
               for member in members]
    _write_json(out, SIZING_FILE, entries)


def read_sizing(folder):
    path, entries = _read_json(folder, SIZING_FILE, "sizing file")
    try:
        return [(CellSizing(entry["name"], Branch(**entry["pull_up"]), Branch(**entry["pull_down"])), entry["inverter"])
                for entry in entries]
    except (ValueError, KeyError, TypeError) as error:
        raise ColdstartError(f"sizing file {path} is garbled: {error}") from None


def read_orders(folder):
    """{point: [cells of the members in the order that the trim table tries them there]}."""
    path, table = _read_json(folder, TRIM_FILE, "trim table")
    try:
        entries = table["points"]
    except (KeyError, TypeError) as error:
        raise ColdstartError(f"trim table {path} is garbled: {error}") from None
    if not isinstance(entries, list) or not entries:
        raise ColdstartError(f"trim table {path} is garbled: 'points' is not a list of points")

    found = {}
    for index, entry in enumerate(entries):
        where = f"trim table {path} is garbled: point entry {index}"
        if not isinstance(entry, dict):
            raise ColdstartError(f"{where} is not an object")
        point, cells, inverters = entry.get("point"), entry.get("order"), entry.get("inverters")
        if point not in POINTS:
            raise ColdstartError(f"{where} names the point {point!r}, not one of {', '.join(POINTS)}")
        if point in found:
            raise ColdstartError(f"{where} repeats the point {point}")
        for name, names in (("order", cells), ("inverters", inverters)):
            if not isinstance(names, list) or not names or not all(isinstance(item, str) for item in names):
                raise ColdstartError(f"{where} ({point}): '{name}' is not a non-empty list of cell names")
        if len(cells) != len(inverters):
            raise ColdstartError(f"{where} ({point}): {len(cells)} cells in 'order' but {len(inverters)} inverters")
        if len(set(cells)) != len(cells):
            raise ColdstartError(f"{where} ({point}): 'order' names a cell twice")
        for cell_name, inverter in zip(cells, inverters):
            try:
                expected = inverter_of(cell_name)
            except ColdstartError as error:
                raise ColdstartError(f"{where} ({point}): {error}") from None
            if inverter != expected:
                raise ColdstartError(f"{where} ({point}): {cell_name} is paired with {inverter}, not {expected}")
        found[point] = list(cells)
    return found


def read_trim(folder):
    """{point: (cell, inverter) of the member predicted there} from the trim table."""
    return {point: (cells[0], inverter_of(cells[0])) for point, cells in read_orders(folder).items()}


def _positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or not value > 0:
        raise ColdstartError(f"{what} {value!r} is not a number above zero")
    return float(value)


def read_window(folder):
    """f0 and the trim window (low, high), Hz, from the trim table."""
    path, table = _read_json(folder, TRIM_FILE, "trim table")
    try:
        f0 = _positive(table["f0"], "f0")
        low, high = (_positive(value, "window edge") for value in table["window"])
    except (KeyError, TypeError, ValueError, ColdstartError) as error:
        raise ColdstartError(f"trim table {path} is garbled: no f0 and window: {error}") from None
    if not low < f0 < high:
        raise ColdstartError(f"trim table {path} is garbled: f0 {f0:g} Hz is not inside the window {low:g} to "
                             f"{high:g} Hz")
    return f0, (low, high)


def read_target(folder):
    """f0, the prediction margin, window, band, member share, ceilings and every point's member and predicted Hz
    from the trim table, each checked."""
    path, table = _read_json(folder, TRIM_FILE, "trim table")
    members = read_trim(folder)
    where = f"trim table {path} is garbled"
    try:
        found = {"f0": _positive(table["f0"], "f0"), "margin": _positive(table["margin"], "margin"),
                 "share": int(_positive(table["share"], "share"))}
        for name in ("window", "band"):
            low, high = (_positive(value, f"{name} edge") for value in table[name])
            if not low < high:
                raise ColdstartError(f"{name} {low:g} to {high:g} Hz is empty")
            found[name] = (low, high)
        found["ceilings"] = {}
        for corner in CORNERS:
            entry = table["ceilings"][corner]
            found["ceilings"][corner] = {"hz": _positive(entry["hz"], f"ceiling at {corner}"),
                                         "candidate": str(entry["candidate"]),
                                         "devices": int(_positive(entry["devices"], f"devices at {corner}"))}
        found["points"] = [{"point": entry["point"], "member": members[entry["point"]][0],
                            "hz": None if entry["hz"] is None and entry["point"] not in CORNERS
                            else _positive(entry["hz"], f"Hz at {entry['point']}")}
                           for entry in table["points"]]
        found["outside"] = [corner for corner in table["outside"] if corner in CORNERS]
        if len(found["outside"]) != len(table["outside"]):
            raise ColdstartError(f"outside names {table['outside']!r}, not corners")
    except (KeyError, TypeError, ValueError, ColdstartError) as error:
        raise ColdstartError(f"{where}: {error}") from None
    return found


def read_trimmed(folder):
    """{corner: trimmed Hz} of the clock bench from signoff's values.csv in the run folder."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise ColdstartError(f"signoff values {path} are missing: run signoff run first")
    found = {}
    lines = path.read_text().splitlines()
    if not lines or lines[0].split(",")[:3] != ["row", "where", "value"]:
        raise ColdstartError(f"signoff values {path} are garbled: no row,where,value header")
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        if len(fields) < 3:
            raise ColdstartError(f"signoff values {path}:{number} is garbled: {line!r}")
        if fields[0] != "trim_fastest":
            continue
        if fields[1] not in CORNERS or fields[1] in found:
            raise ColdstartError(f"signoff values {path}:{number}: trim_fastest at {fields[1]!r} is not a new corner")
        try:
            found[fields[1]] = _positive(float(fields[2]), f"trim_fastest at {fields[1]}")
        except ValueError:
            raise ColdstartError(f"signoff values {path}:{number}: {fields[2]!r} is not a number") from None
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise ColdstartError(f"signoff values {path} have no trim_fastest at {', '.join(missing)}")
    return found


def trim_report(sizing_folder, signoff_folder, runs):
    target = read_target(sizing_folder)
    plans = read_rings(sizing_folder)
    cells = {sizing.name: sum(device.fingers for device in sizing.delay_devices())
             for sizing, _ in read_sizing(sizing_folder)}
    path, data = _read_json(sizing_folder, FREQUENCY_FILE, "frequency file")
    try:
        extracted = {point: _positive(entry["hz"], f"Hz at {point}") for point, entry in data["points"].items()}
    except (KeyError, TypeError, AttributeError, ColdstartError) as error:
        raise ColdstartError(f"frequency file {path} is garbled: {error}") from None
    missing = [entry["point"] for entry in target["points"] if entry["point"] not in extracted]
    if missing:
        raise ColdstartError(f"frequency file {path} has no prediction at {', '.join(missing)}")
    return reports.trim_report(target, plans, cells, extracted, read_trimmed(signoff_folder), runs)


# RINGS

def _stages_task(task):
    member, points = task
    return ring.member_stages(member.sizing, {point: _tables(point) for point in points}, SUPPLY,
                              member.candidate.margin)


def ring_stages(members, predictions, tables, jobs=1):
    """The least StageCount of each member's ring, from its gains at the points that it serves."""
    tasks = []
    for member in members:
        points = [prediction.point.name for prediction in predictions if prediction.member == member]
        if not points:
            raise ColdstartError(f"{member.name} is predicted at no process point, so it has no stage count")
        tasks.append((member, points))
    return dict(zip((member.name for member in members), run_all(_stages_task, tasks, jobs, tables)))


def write_rings(members, counts, out, loads=None):
    """counts maps each member to its StageCount, and loads, where given, to its stage load Branch or None."""
    loads = loads or {}
    entries = []
    for member in members:
        load = loads.get(member.name)
        entries.append({"name": ring_name(member.name), "cell": member.name, "stages": counts[member.name].stages,
                        "load": None if load is None else vars(load),
                        "points": list(counts[member.name].gains), "gains": counts[member.name].gains,
                        "margin": counts[member.name].margin})
    table = {"generated_by": "python -m coldstart size (coldstart/trim.py)", "supply": SUPPLY, "rings": entries}
    _write_json(out, RINGS_FILE, table)


def read_rings(folder):
    """{delay cell: RingPlan of its ring} from the rings file."""
    path, table = _read_json(folder, RINGS_FILE, "rings file")
    try:
        entries = table["rings"]
        found = {}
        for entry in entries:
            if entry["name"] != ring_name(entry["cell"]):
                raise ColdstartError(f"ring {entry['name']!r} is not the ring of {entry['cell']!r}")
            check_stages(f"ring {entry['name']}", entry["stages"])
            load = entry["load"]
            if load is not None and (not isinstance(load, dict) or load.keys() != {"finger_width", "fingers", "length"}):
                raise ColdstartError(f"ring {entry['name']}: load {load!r} is not a finger width, count and length")
            found[entry["cell"]] = RingPlan(entry["stages"], None if load is None else Branch(**load))
    except (ValueError, KeyError, TypeError, AttributeError, ColdstartError) as error:
        raise ColdstartError(f"rings file {path} is garbled: {error}") from None
    if not found or len(found) != len(entries):
        raise ColdstartError(f"rings file {path} is garbled: it names no ring or one cell twice")
    return found


# RING FREQUENCY

def _ring_task(task):
    """Hz, or the ColdstartError of the ring model, of (sizing, point, stages, load, wiring) rings."""
    found = [None] * len(task)
    for stages in sorted({case[2] for case in task}):
        indices = [index for index, case in enumerate(task) if case[2] == stages]
        cases = [(task[index][0], _tables(task[index][1]), task[index][4], task[index][3]) for index in indices]
        for index, result in zip(indices, ring.oscillations(cases, SUPPLY, stages)):
            found[index] = result
    return found


def ring_oscillations(cases, tables, jobs=1):
    """ring.Oscillation or ColdstartError of every (sizing, point, stages, load Branch or None, wiring) ring, jobs
    processes at a time."""
    cases = list(cases)
    size = max(1, -(-len(cases) // (4 * max(jobs, 1))))
    chunks = [cases[start:start + size] for start in range(0, len(cases), size)]
    return [result for chunk in run_all(_ring_task, chunks, jobs, tables) for result in chunk]


def ring_frequencies(cases, tables, jobs=1):
    """Hz or ColdstartError of every ring, as ring_oscillations takes them."""
    return [result.frequency if isinstance(result, ring.Oscillation) else result
            for result in ring_oscillations(cases, tables, jobs)]


def predict_frequency(table_folder, sizing_folder, jobs=1):
    """Frequency of the ring that the trim table predicts at every point, and of every member's ring at every
    corner, with the wiring of the extracted cells. A ring that the model finds not oscillating has no frequency."""
    sizings = {sizing.name: sizing for sizing, _ in read_sizing(sizing_folder)}
    plans = read_rings(sizing_folder)
    table = read_trim(sizing_folder)
    for point, (cell_name, _) in table.items():
        if cell_name not in sizings or cell_name not in plans:
            raise ColdstartError(f"the trim table predicts {cell_name} at {point}, which the sizing or rings file "
                                 f"does not hold")
    missing = [name for name in plans if name not in sizings]
    if missing:
        raise ColdstartError(f"the rings file holds {', '.join(missing)}, which the sizing file does not")

    def case(cell_name, point):
        plan = plans[cell_name]
        return sizings[cell_name], point, plan.stages, plan.load, ring.stage_wiring(sizing_folder, cell_name)

    # SERVING MEMBER AT EVERY POINT, THEN EVERY MEMBER AT EVERY CORNER
    cases = [case(cell_name, point) for point, (cell_name, _) in table.items()]
    codes = [case(cell_name, corner) for corner in CORNERS for cell_name in sorted(plans)]
    found = ring_frequencies(cases + codes, load_points(table_folder, sorted(set(table) | set(CORNERS))), jobs)

    points = {}
    for entry, hz in zip(cases, found):
        if isinstance(hz, ColdstartError):
            raise ColdstartError(f"{ring_name(entry[0].name)} at {entry[1]}: {hz}")
        points[entry[1]] = {"ring": ring_name(entry[0].name), "stages": entry[2], "hz": hz}
    by_corner = {corner: {} for corner in CORNERS}
    for entry, hz in zip(codes, found[len(cases):]):
        by_corner[entry[1]][ring_name(entry[0].name)] = None if isinstance(hz, ColdstartError) else hz
    for corner, (cell_name, _) in table.items():
        if corner in CORNERS and by_corner[corner][ring_name(cell_name)] != points[corner]["hz"]:
            raise ColdstartError(f"{ring_name(cell_name)} at {corner}: the ring model gave two frequencies")

    data = {"generated_by": "python -m coldstart predict (coldstart/trim.py, coldstart/ring.py)", "supply": SUPPLY,
            "points": points, "codes": by_corner}
    _write_json(sizing_folder, FREQUENCY_FILE, data)
    return points


def read_code_frequencies(folder):
    """{corner: {ring: predicted Hz or None}} of every member's ring at every corner, from the frequency file."""
    path, data = _read_json(folder, FREQUENCY_FILE, "frequency file")
    where = f"frequency file {path} is garbled"
    codes = data.get("codes") if isinstance(data, dict) else None
    if not isinstance(codes, dict):
        raise ColdstartError(f"{where}: no 'codes' table of every member's ring at every corner")
    if set(codes) != set(CORNERS):
        raise ColdstartError(f"{where}: 'codes' holds {', '.join(sorted(codes)) or 'no corner'}, not the corners "
                             f"{', '.join(CORNERS)}")
    found = {}
    rings = None
    for corner in CORNERS:
        entries = codes[corner]
        if not isinstance(entries, dict) or not entries:
            raise ColdstartError(f"{where}: 'codes' at {corner} is not a table of rings")
        if rings is None:
            rings = set(entries)
        elif set(entries) != rings:
            raise ColdstartError(f"{where}: 'codes' at {corner} names other rings than at {CORNERS[0]}")
        found[corner] = {}
        for name, hz in entries.items():
            if not re.fullmatch(r"ring_m\d+", name):
                raise ColdstartError(f"{where}: {name!r} at {corner} is not the name of a member's ring")
            try:
                found[corner][name] = None if hz is None else _positive(hz, f"predicted Hz of {name} at {corner}")
            except ColdstartError as error:
                raise ColdstartError(f"{where}: {error}") from None
    return found


# SPEED OF EVERY CANDIDATE

@dataclass(frozen=True)
class Speeds:
    choice: object       # members.Choice
    ceilings: dict       # corner -> members.Ceiling
    f0: float
    share: int           # devices of one member's ring


def _estimate(candidate, coefficients):
    return wiring.estimate(candidate.sizing(CELL_PREFIX + "x"), coefficients)


def candidate_speeds(pairs, coefficients, tables, jobs):
    """Hz at the least stage count with no load of every (candidate, corner), on the wiring estimate. A ring that
    the model finds dying away or unsettled, or whose stage nodes swing less than LEAST_RING_SWING of the supply,
    gets no speed, so its candidate does not count there."""
    cases = [(candidate.sizing(CELL_PREFIX + "x"), corner, ring.LEAST_STAGES, None, _estimate(candidate, coefficients))
             for candidate, corner in pairs]
    found = ring_oscillations(cases, tables, jobs)
    return {pair: result.frequency for pair, result in zip(pairs, found)
            if isinstance(result, ring.Oscillation) and result.swing >= LEAST_RING_SWING * SUPPLY}


def speed_pairs(pool, spares, devices, limit, admits):
    """(candidate, corner) pairs that can count: inside the window with the margin, within limit devices and
    admitted by admits(candidate, corner)."""
    return [(candidate, corner) for corner in CORNERS for candidate in pool
            if spares[candidate, corner] >= 0 and devices[candidate] <= limit and admits(candidate, Point(corner, 0))]


def choose_for_speed(points, pool, windows, admits, least_members, coefficients, tables, jobs):
    """Members for balance and speed, with the fewest members whose equal device share still serves every corner."""
    order = sorted(points, key=lambda point: (point.ratio, point.name))
    spares, reaches = {}, {}
    for point in order:
        for candidate in pool:
            found = windows[candidate.family, point.name]
            spares[candidate, point.name] = spare(candidate, found)
            reaches[candidate, point.name] = choice.reach(candidate, point, found)
    devices = {candidate: choice.ring_devices(candidate.cell_fingers, ring.LEAST_STAGES) for candidate in pool}
    speeds = candidate_speeds(speed_pairs(pool, spares, devices, choice.share(least_members), admits), coefficients,
                              tables, jobs)

    best = None
    for count in range(least_members, choice.MOST_MEMBERS + 1):
        limit = choice.share(count)
        counted = {pair: hz for pair, hz in speeds.items() if devices[pair[0]] <= limit}
        try:
            ceilings = choice.ceilings(CORNERS, counted)
        except ColdstartError:
            break
        f0, _ = choice.target(ceilings)
        problem = choice.Problem(tuple(order), CORNERS, spares, reaches, counted, devices)
        try:
            chosen = choice.choose(problem, f0, most=count)
        except ColdstartError:
            continue
        found = Speeds(chosen, ceilings, f0, limit)
        if best is None or len(chosen.misses) < len(best.choice.misses):
            best = found
        if not chosen.misses:
            break
    if best is None:
        raise ColdstartError(f"no set of up to {choice.MOST_MEMBERS} members serves every corner within its share of "
                             f"{choice.BLOCK_DEVICES} devices")
    return best


# SIZING RUN

def low_supply_ratio(candidate, corner, cell_scans, inverter_scans):
    """The cell's gain over its plain inverter's at the low supply, from the scans of its family; None without both."""
    key = (candidate.family, corner)
    cell = balance.gain_between(cell_scans[key], candidate.ratio)
    inverter = balance.gain_between(inverter_scans[key], candidate.ratio)
    if cell is None or inverter is None or not inverter > 0:
        return None
    return cell / inverter


def admitted(candidate, point, cell_scans, inverter_scans):
    """Whether a candidate meets the low-supply admission at a point: at a corner its gain at LOW_SUPPLY is at
    least RATIO_FLOOR times its plain inverter's. The halfway points have no admission."""
    if point not in CORNERS:
        return True
    found = low_supply_ratio(candidate, point, cell_scans, inverter_scans)
    return found is not None and found >= RATIO_FLOOR


@dataclass(frozen=True)
class CornerFigures:
    member: Member
    cell: tuple          # threshold and gain at LOW_SUPPLY
    inverter: tuple      # the plain inverter's threshold and gain at LOW_SUPPLY
    stage: object        # cell.Stage at SUPPLY, with the threshold and gain there
    alone: object        # cell.InverterImpedance of INV2 alone at SUPPLY


def corner_figures(predictions, tables):
    """The predicted member's gains, output impedance and node capacitance at each corner."""
    found = {}
    for prediction in predictions:
        if prediction.point.name not in CORNERS:
            continue
        member, point_tables = prediction.member, tables[prediction.point.name]
        found[prediction.point.name] = CornerFigures(
            member, gain_at(member.sizing, point_tables, LOW_SUPPLY),
            gain_at(member.sizing, point_tables, LOW_SUPPLY, inverter=True),
            cell.stage(CellModel(member.sizing.delay_devices(), point_tables, SUPPLY)),
            cell.inverter_impedance(member.sizing, point_tables, SUPPLY))
    return found


def curve_data(points, scans, low_scans, members, predictions):
    """The scans behind the balance plot, for doc/balance_plot.py."""
    def curves(found):
        return [{"point": name, "pull_up_length": family.pull_up_length, "pull_down_width": family.pull_down_width,
                 "ratios": list(scan.ratios), "gains": list(scan.gains)}
                for (family, name), scan in found.items() if family.pull_down_width == min(balance.PULL_DOWN_WIDTHS)]
    return {"generated_by": "python -m coldstart size (coldstart/trim.py)",
            "supply": SUPPLY, "low_supply": LOW_SUPPLY, "requirement": balance.required_gain(STAGES),
            "points": [{"name": point.name, "ratio": point.ratio} for point in points],
            "curves": curves(scans), "low_curves": curves(low_scans),
            "members": [{"name": member.name, "pull_up_length": member.sizing.pull_up.length,
                         "ratio": member.sizing.ratio,
                         "points": [prediction.point.name for prediction in predictions if prediction.member == member]}
                        for member in members]}


def load_room(sizing, stages=ring.LEAST_STAGES):
    """The longest load finger that the member's drawn ring has room for, and the most fingers of it on a node, or
    (None, 0). The layout generator refuses a finger longer than the cell's supply rail and a load that reaches past
    LU.3 from the rail's tap, so it is asked directly."""
    def fits(fingers, length):
        try:
            draw_ring(sizing, RingPlan(stages, load_branch(fingers, length)))
        except ColdstartError:
            return False
        return True

    for length in LOAD_LENGTHS:
        if not fits(1, length):
            continue
        low, high = 1, choice.MOST_LOAD_FINGERS
        if fits(high, length):
            return length, high
        while high - low > 1:
            middle = (low + high) // 2
            low, high = (middle, high) if fits(middle, length) else (low, middle)
        return length, low
    return None, 0


def place_members(members, predictions, counts, f0, tables, coefficients, jobs):
    """members.Placement and load finger length of every member's ring, over the corners it serves."""
    placements, lengths = {}, {}
    for member in members:
        corners = [prediction.point.name for prediction in predictions
                   if prediction.member == member and prediction.point.name in CORNERS]
        wiring_estimate = _estimate(member.candidate, coefficients)
        length, most = load_room(member.sizing, counts[member.name].stages)
        lengths[member.name] = length

        def frequency(stages, load, member=member, corners=corners, wiring_estimate=wiring_estimate, length=length):
            branch = load_branch(load, length) if load else None
            found = ring_frequencies([(member.sizing, corner, stages, branch, wiring_estimate) for corner in corners],
                                     tables, jobs)
            for corner, hz in zip(corners, found):
                if isinstance(hz, ColdstartError):
                    raise ColdstartError(f"{ring_name(member.name)} of {stages} stages and {load} load fingers at "
                                         f"{corner}: {hz}")
            return dict(zip(corners, found))

        if not corners:
            placements[member.name] = choice.Placement(counts[member.name].stages, 0, {}, choice.ring_devices(
                member.candidate.cell_fingers, counts[member.name].stages), ())
            continue
        placements[member.name] = choice.place(frequency, counts[member.name].stages, member.candidate.cell_fingers,
                                               f0, most_load=most)
    return placements, lengths


def point_frequencies(predictions, placements, lengths, tables, coefficients, jobs):
    """The sizing run's predicted Hz of the serving member's placed ring at every point."""
    cases = []
    for prediction in predictions:
        member = prediction.member
        placement = placements[member.name]
        load = load_branch(placement.load, lengths[member.name]) if placement.load else None
        cases.append((member.sizing, prediction.point.name, placement.stages, load,
                      _estimate(member.candidate, coefficients)))
    found = ring_frequencies(cases, tables, jobs)
    return {prediction.point.name: (None if isinstance(hz, ColdstartError) else hz)
            for prediction, hz in zip(predictions, found)}


def _switch_task(task):
    member, sizing, stages, serving = task
    return select.size_switch(member, sizing, stages, {point: _tables(point) for point in POINTS}, serving, SUPPLY)


def _swing_task(task):
    members, trial, levels, serving, sizings = task
    return select._worst_swing(members, trial, levels, serving, sizings, {point: _tables(point) for point in serving},
                               SUPPLY)


def plan_switches(members, predictions, placements, hz, tables, jobs):
    """Each member's supply switch and select path, sized with its placed ring as load, and the select plan."""
    serving = {prediction.point.name: prediction.member.name for prediction in predictions}
    tasks = [(member.name, member.sizing, placements[member.name].stages,
              {point for point, name in serving.items() if name == member.name}) for member in members]
    sized = dict(zip((member.name for member in members), run_all(_switch_task, tasks, jobs, tables)))
    ratios = {member.name: min(prediction.point.ratio for prediction in predictions if prediction.member == member)
              for member in members}
    order = sorted(ratios, key=lambda name: (ratios[name], name))
    sizings = {member.name: member.sizing for member in members}
    names = sorted(sizings, key=block.member_index)
    levels = {name: found[1] for name, found in sized.items()}

    def worst(trials):
        return run_all(_swing_task, [(names, trial, levels, serving, sizings) for trial in trials], jobs, tables)

    return select.plan_block(sizings, sized, serving, tables, SUPPLY, order, hz, worst)


def write_trim(predictions, out, speeds=None, placements=None, hz=None):
    hz = hz or {}
    entries = []
    for prediction in predictions:
        entry = {"point": prediction.point.name, "ratio": prediction.point.ratio,
                 "order": [member.name for member in prediction.order],
                 "inverters": [member.inverter for member in prediction.order],
                 "spares": {name: value for name, value in prediction.spares.items()}}
        if prediction.point.name in hz:
            entry["hz"] = None if hz[prediction.point.name] is None else float(hz[prediction.point.name])
            entry["in_window"] = bool(speeds is not None and hz[prediction.point.name] is not None and (
                speeds.f0 / choice.WINDOW <= hz[prediction.point.name] <= speeds.f0 * choice.WINDOW))
        entries.append(entry)
    table = {"stages": STAGES, "requirement": balance.required_gain(STAGES), "supply": SUPPLY, "points": entries}
    if speeds is not None:
        low, high = choice.band(speeds.f0, choice.PREDICTION_MARGIN)
        table.update({
            "f0": speeds.f0, "margin": choice.PREDICTION_MARGIN, "window": [speeds.f0 / choice.WINDOW,
                                                                             speeds.f0 * choice.WINDOW],
            "band": [low, high], "share": speeds.share,
            "ceilings": {corner: {"hz": found.hz, "candidate": found.candidate.label,
                                  "devices": choice.ring_devices(found.candidate.cell_fingers, ring.LEAST_STAGES)}
                         for corner, found in speeds.ceilings.items()},
            "outside": sorted({corner for placement in (placements or {}).values() for corner in placement.outside}
                              | set(speeds.choice.misses)),
        })
    _write_json(out, TRIM_FILE, table)


def size(table_folder, out, report_folder, jobs=2, wiring_file=WIRING_ESTIMATE):
    tables = load_points(table_folder)
    points = [Point(name, balance.unit_ratio(tables[name])) for name in POINTS]
    sigma = load_mismatch(table_folder).sigma
    requirement = balance.required_gain(STAGES)
    families = [balance.Family(length, width) for length in balance.PULL_UP_LENGTHS for width in balance.PULL_DOWN_WIDTHS]
    coefficients = wiring.coefficients(wiring_file)

    scans = scan_families(tables, POINTS, families, SUPPLY, requirement, jobs)
    low_scans = scan_families(tables, CORNERS, families, LOW_SUPPLY, math.inf, jobs)
    inverter_scans = scan_families(tables, CORNERS, families, LOW_SUPPLY, math.inf, jobs, inverter=True)
    windows = {key: scan.window for key, scan in scans.items()}

    def admits(candidate, point):
        return admitted(candidate, point.name, low_scans, inverter_scans)

    # BALANCE ALONE, THEN BALANCE AND SPEED
    pool = choice.candidates(sigma)
    balanced = choice.cover(points, pool, windows, admits)
    speeds = choose_for_speed(points, pool, windows, admits, len(balanced.members), coefficients, tables, jobs)
    members = members_of(speeds.choice.members)
    named = dict(zip(speeds.choice.members, members))
    order = sorted(points, key=lambda point: (point.ratio, point.name))
    serving = {point.name: named[candidate] for point, candidate in zip(order, speeds.choice.path)}
    predictions = predict(members, points, tables, SUPPLY, requirement, jobs, serving)
    figures = corner_figures(predictions, tables)
    for corner, found in figures.items():
        if found.cell[1] < found.inverter[1]:
            raise ColdstartError(f"at {corner} the predicted member {found.member.name} has a gain of {found.cell[1]:.3g} "
                                 f"at {LOW_SUPPLY * 1000:g} mV, under its plain inverter's {found.inverter[1]:.3g}")

    # STAGE COUNTS AND LOADS
    counts = ring_stages(members, predictions, tables, jobs)
    placements, lengths = place_members(members, predictions, counts, speeds.f0, tables, coefficients, jobs)
    hz = point_frequencies(predictions, placements, lengths, tables, coefficients, jobs)
    for corner in sorted({corner for placement in placements.values() for corner in placement.outside}):
        print("coldstart: " + choice.outside_message(corner, hz[corner], speeds.ceilings[corner].hz, speeds.f0),
              file=sys.stderr)
    placed = {name: dataclasses.replace(count, stages=placements[name].stages) for name, count in counts.items()}

    # SUPPLY SWITCHES AND SELECT
    edge_hz = {point: found or speeds.f0 * choice.WINDOW for point, found in hz.items()}
    bank, bank_figures = plan_switches(members, predictions, placements, edge_hz, tables, jobs)
    if bank_figures["select_miss"]:
        print(f"coldstart: select: {bank_figures['select_miss']}; the select is built with one node and the clock "
              f"benches measure its swing", file=sys.stderr)
    loads = {name: load_branch(placement.load, lengths[name]) if placement.load else None
             for name, placement in placements.items()}

    out, report_folder = Path(out), Path(report_folder)
    sections = {name: split_point(name) for name in POINTS}
    write_sizing(members, out)
    write_trim(predictions, out, speeds, placements, hz)
    write_rings(members, placed, out, loads)
    block.write_block(bank, out, bank_figures)
    _write(out / "balance.json", json.dumps(curve_data(points, scans, low_scans, members, predictions)) + "\n")
    _write(report_folder / "balance.md",
           reports.balance_report(tables["tt"], points, sections, scans, low_scans, balanced, requirement))
    _write(report_folder / "sizing.md",
           reports.sizing_report(tables["tt"], members, speeds.choice, predictions, figures, sigma, requirement,
                                 choice.MOST_RATIO, RATIO_FLOOR, choice.MEMBER_LENGTHS, counts))
    return members, predictions
