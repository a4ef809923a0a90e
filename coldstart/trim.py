import json
import math
import re
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ColdstartError, balance, cell, reports, ring
from .cell import CellModel
from .kit import CORNERS, DEVICES, POINTS, split_point
from .mismatch import load_mismatch
from .netlist import write as _write
from .sizing import Branch, CellSizing, RingPlan, check_stages, ring_name
from .tables import load_table

SUPPLY = 0.1
LOW_SUPPLY = 0.05
SIZING_FILE = "cells.json"
TRIM_FILE = "trim.json"
RINGS_FILE = "rings.json"
FREQUENCY_FILE = "frequency.json"

# MEMBER CHOICE
STAGES = 5               # the shortest ring of the bank sets the gain each window must meet
MISMATCH_SIGMAS = 3.0
MOST_RATIO = 300.0       # largest pull-down to pull-up width ratio of a member
NARROW_FINGERS = 4       # 0.42 um pull-down fingers per pull-up finger; wider pull-downs take 2 um fingers
UP_FINGERS = (1, 2, 4)   # pull-up fingers, more of them to cut the mismatch

# The layout generator taps the n-well only above the pull-up columns, and LU.3 keeps every p-diff within 15 um
# of an n-tap, so a member's pull-up is 8 um long at most. The study still shows 20 um.
MEMBER_LENGTHS = tuple(length for length in balance.PULL_UP_LENGTHS if length <= 8.0)
MOST_MEMBERS = 8
ENOUGH_SPARE = math.log(2)  # ln k beyond the mismatch margin; past it, fewer fingers count for more
MOST_LABELS = 200_000       # partial paths that the member search may hold at one point
RATIO_FLOOR = 1.05          # the cell over its plain inverter at 50 mV at a corner, with room for the model's 2%


def gain_at(sizing, tables, supply, inverter=False):
    devices = sizing.inverter_devices() if inverter else sizing.delay_devices()
    return CellModel(devices, tables, supply).threshold()


def load_corner(folder, corner):
    return {device: load_table(device, corner, folder) for device in DEVICES}


# CANDIDATES

@dataclass(frozen=True)
class Point:
    """A process point, placed by the p/n current ratio of two unit fingers there."""
    name: str
    ratio: float

    @property
    def position(self):
        return math.log(self.ratio)


@dataclass(frozen=True)
class Candidate:
    """A member that could be built: its family, its pull-down and pull-up finger counts and its mismatch margin in
    ln k. The width ratio k is that of the family's reference cell scaled, so both finger counts can grow together
    to cut the mismatch without moving the window."""
    family: balance.Family
    fingers: int
    margin: float
    up_fingers: int = 1

    @property
    def ratio(self):
        return self.fingers * self.family.pull_down_width / (self.up_fingers * balance.PULL_UP_WIDTH)

    @property
    def label(self):
        return f"{self.family.label}, {self.up_fingers} up and {self.fingers} down fingers, k {self.ratio:.3g}"

    @property
    def cell_fingers(self):
        """Fingers of one delay cell: M1 and M6 have three times those of M3 and M4."""
        return 5 * (self.up_fingers + self.fingers)

    def sizing(self, name):
        family = self.family
        return CellSizing(name, Branch(balance.PULL_UP_WIDTH, self.up_fingers, family.pull_up_length),
                          Branch(family.pull_down_width, self.fingers, balance.PULL_DOWN_LENGTH))


def mismatch_margin(sigma, family, fingers, up_fingers=1):
    """MISMATCH_SIGMAS standard deviations of ln(Ip / In) between the INV2 pull-up and pull-down, whose fingers
    draw independently."""
    pull_up = sigma("pfet", family.pull_up_length, balance.PULL_UP_WIDTH)
    pull_down = sigma("nfet", balance.PULL_DOWN_LENGTH, family.pull_down_width)
    return MISMATCH_SIGMAS * math.sqrt(pull_up ** 2 / up_fingers + pull_down ** 2 / fingers)


def candidates(sigma, lengths=MEMBER_LENGTHS):
    narrow = min(balance.PULL_DOWN_WIDTHS)
    found = []
    for length in lengths:
        for width in balance.PULL_DOWN_WIDTHS:
            family = balance.Family(length, width)
            for up in UP_FINGERS:
                most = NARROW_FINGERS * up if width == narrow else int(MOST_RATIO * up * balance.PULL_UP_WIDTH / width + 1e-9)
                found += [Candidate(family, fingers, mismatch_margin(sigma, family, fingers, up), up)
                          for fingers in range(1, most + 1)]
    return found


# SELECTION

def spare(candidate, window):
    """ln k from the candidate to the nearer window edge, less its mismatch margin; -inf without a window."""
    if window is None:
        return -math.inf
    return window.spare(candidate.ratio) - candidate.margin


def reach(candidate, point, window):
    """The span of ln p/n ratio that the candidate covers, seen from one point, less its margin at each end."""
    if window is None:
        return math.inf, -math.inf
    ratio = candidate.ratio
    return (point.position + math.log(ratio / window.high) + candidate.margin,
            point.position + math.log(ratio / window.low) - candidate.margin)


@dataclass(frozen=True)
class Selection:
    members: tuple      # candidates in order of the points they serve
    path: tuple         # the candidate that serves each point, in point order
    points: tuple       # points in order of their p/n ratio
    worst: float        # least spare or overlap on the path, ln k


def choose(points, candidates, windows, admits=None, most=MOST_MEMBERS):
    """The fewest members that cover every point with their margin, neighbouring windows overlapping.

    windows maps (family, point name) to a balance.Window or None. admits(candidate, point), where given, may
    refuse a candidate at a point for another reason. A member counts once however many points it serves, even
    where another member serves the points between. Among paths of the least member count the one with the
    largest least spare is taken, and past a spare of ENOUGH_SPARE the one with the fewest fingers, each member's
    fingers counted once. Ties go to the first in a fixed order, so the order of the inputs does not matter.
    """
    if not points:
        raise ColdstartError("no process points to cover")
    order = sorted(points, key=lambda point: (point.ratio, point.name))
    pool = sorted(set(candidates), key=lambda item: (item.family.pull_up_length, item.family.pull_down_width,
                                                      item.up_fingers, item.fingers, item.margin))
    if not pool:
        raise ColdstartError("no candidates to choose members from")

    def window(candidate, point):
        key = (candidate.family, point.name)
        if key not in windows:
            raise ColdstartError(f"no window of {candidate.family.label} at {point.name}")
        return windows[key]

    # spare, reach and admission of every candidate at every point
    size = len(pool)
    spares = np.empty((len(order), size))
    low = np.empty((len(order), size))
    high = np.empty((len(order), size))
    for row, point in enumerate(order):
        for column, candidate in enumerate(pool):
            found = window(candidate, point)
            spares[row, column] = spare(candidate, found)
            low[row, column], high[row, column] = reach(candidate, point, found)
        covering = spares[row] >= 0
        usable = covering & np.array([admits is None or not covering[column] or admits(candidate, point)
                                      for column, candidate in enumerate(pool)])
        if not usable.any():
            best = int(np.argmax(spares[row]))
            refused = f", and {int(covering.sum())} that cover it are refused" if covering.any() else ""
            raise ColdstartError(f"no member covers {point.name} with its mismatch margin: the closest is "
                                 f"{pool[best].label} at {spares[row, best]:.3g} in ln k{refused}")
        spares[row, ~usable] = -np.inf
    fingers = np.array([candidate.cell_fingers for candidate in pool], float)

    first = _fewest_changes(order, spares, low, high, fingers)
    found = _fewest_members(spares, low, high, fingers, first)
    count = len(set(found))
    if count > most:
        raise ColdstartError(f"covering the points takes {count} members, more than {most}")
    path = tuple(pool[index] for index in found)
    return Selection(tuple(dict.fromkeys(path)), path, tuple(order), _path_figures(spares, low, high, fingers, found)[1])


def _path_figures(spares, low, high, fingers, path):
    """Member count, least spare or overlap, and fingers of one path of pool indices, each member counted once."""
    least = min(spares[row, column] for row, column in enumerate(path))
    for row in range(1, len(path)):
        least = min(least, high[row - 1, path[row - 1]] - low[row, path[row]])
    members = set(path)
    return len(members), float(least), float(sum(fingers[column] for column in members))


def _fewest_changes(order, spares, low, high, fingers):
    """A path with the fewest changes of member from one point to the next, as pool indices.

    A member that returns after another counts again here, so this is only the starting bound of
    _fewest_members. It also names the first pair of points that no member set bridges.
    """
    size = spares.shape[1]
    count = np.where(spares[0] >= 0, 1.0, np.inf)
    least = spares[0].copy()
    total = fingers.copy()
    links = []
    for row in range(1, len(order)):
        before, after = np.flatnonzero(np.isfinite(count)), np.flatnonzero(spares[row] >= 0)
        link = high[row - 1][before][:, None] - low[row][after][None, :]
        new = before[:, None] != after[None, :]
        counts = np.where(link >= 0, count[before][:, None] + new, np.inf)
        leasts = np.minimum(np.minimum(least[before][:, None], link), spares[row][after][None, :])
        totals = total[before][:, None] + new * fingers[after][None, :]

        fewest = counts.min(axis=0)
        if not np.isfinite(fewest).any():
            raise ColdstartError(f"no member set bridges {order[row - 1].name} and {order[row].name}: the windows of "
                                 f"the members that cover them do not overlap by their mismatch margins")
        capped = np.where(counts == fewest[None, :], np.minimum(leasts, ENOUGH_SPARE), -np.inf)
        best = capped.max(axis=0)
        totals = np.where((capped == best[None, :]) & np.isfinite(counts), totals, np.inf)
        chosen = totals.argmin(axis=0)
        columns = np.arange(after.size)
        reached = np.isfinite(fewest)
        count, least, total = np.full(size, np.inf), np.full(size, -np.inf), np.full(size, np.inf)
        count[after[reached]] = fewest[reached]
        least[after[reached]] = leasts[chosen, columns][reached]
        total[after[reached]] = totals[chosen, columns][reached]
        link_back = np.zeros(size, dtype=int)
        link_back[after] = before[chosen]
        links.append(link_back)

    last = int(np.lexsort((total, -np.minimum(least, ENOUGH_SPARE), count))[0])
    if not np.isfinite(count[last]):
        raise ColdstartError("no member set covers every point")
    path = [last]
    for chosen in reversed(links):
        path.append(int(chosen[path[-1]]))
    return tuple(reversed(path))


def _rank(count, least, total):
    return count, -min(least, ENOUGH_SPARE), total


def _fewest_members(spares, low, high, fingers, bound):
    """The best path by distinct members, least spare capped at ENOUGH_SPARE, then fingers, as pool indices.

    A label is a partial path up to one point. It carries the members used so far that can still serve a later
    point, because returning to one of them costs neither a member nor fingers. Labels are dropped where they can
    no longer beat the path bound, or where the later points need more new members than the bound leaves room
    for. Among labels with the same last member and the same members in hand, only those that no other beats on
    count, capped least and fingers are kept.
    """
    rows, size = spares.shape
    usable = spares >= 0
    capped_spares = np.minimum(spares, ENOUGH_SPARE)
    masks = (usable * (1 << np.arange(rows))[:, None]).sum(axis=0)
    limit = _rank(*_path_figures(spares, low, high, fingers, bound))
    cover = _least_cover(rows, {int(mask) for mask in masks if mask})

    # label: (count, least, fingers, path), keyed by (last member, members in hand)
    labels = {}
    for column in np.flatnonzero(usable[0]):
        column = int(column)
        labels[column, frozenset()] = [(1, float(capped_spares[0, column]), float(fingers[column]), (column,))]
    for row in range(1, rows):
        later = ((1 << rows) - 1) & ~((1 << (row + 1)) - 1)
        after = np.flatnonzero(usable[row])
        grown = {}
        for (last, hand), entries in labels.items():
            link = np.minimum(high[row - 1, last] - low[row, after], ENOUGH_SPARE)
            linked = link >= 0
            targets, link = after[linked], link[linked]
            known = np.isin(targets, list(hand | {last}))
            for count, least, total, path in entries:
                counts = count + ~known
                totals = total + np.where(known, 0.0, fingers[targets])
                leasts = np.minimum(np.minimum(least, link), capped_spares[row, targets])
                for index in np.flatnonzero(counts <= limit[0]):
                    column = int(targets[index])
                    rank = _rank(int(counts[index]), float(leasts[index]), float(totals[index]))
                    if rank > limit:
                        continue
                    kept = frozenset(member for member in hand | {last} if member != column and masks[member] & later)
                    held = int(masks[column])
                    for member in kept:
                        held |= int(masks[member])
                    if rank[0] + cover[later & ~held] > limit[0]:
                        continue
                    grown.setdefault((column, kept), []).append((rank[0], float(leasts[index]), rank[2],
                                                                 path + (column,)))
                    if len(grown) > MOST_LABELS:
                        raise ColdstartError(f"the member search holds more than {MOST_LABELS} partial paths at "
                                             f"point {row + 1} of {rows}")
        labels = {key: _front(entries) for key, entries in grown.items()}

    finals = [entry for entries in labels.values() for entry in entries]
    best = min(finals, key=lambda entry: (_rank(*entry[:3]), entry[3]))
    return best[3]


def _front(entries):
    """Labels that no other beats on count, capped least and fingers; of equal ones the first path in pool order."""
    entries = sorted(entries, key=lambda entry: (_rank(*entry[:3]), entry[3]))
    kept = []
    for entry in entries:
        count, least, total = _rank(*entry[:3])
        if not any(other[0] <= count and other[1] <= least and other[2] <= total
                   for other in (_rank(*item[:3]) for item in kept)):
            kept.append(entry)
    return kept


def _least_cover(rows, masks):
    """For every set of points, the fewest members whose point sets cover it, links aside."""
    cover = [0] + [math.inf] * ((1 << rows) - 1)
    for subset in range(1, 1 << rows):
        lowest = subset & -subset
        cover[subset] = min((cover[subset & ~mask] + 1 for mask in masks if mask & lowest), default=math.inf)
    return cover


# WINDOWS OF EVERY FAMILY AT EVERY POINT

_loaded = {}


def _point_tables(folder, point):
    key = (str(folder), point)
    if key not in _loaded:
        _loaded[key] = load_corner(folder, point)
    return _loaded[key]


def _scan_task(task):
    folder, point, family, supply, requirement, inverter = task
    sweep = balance.Sweep(family.reference(), _point_tables(folder, point), supply, inverter=inverter)
    return balance.scan(sweep, requirement)


def run_all(task, tasks, jobs):
    """task over every item of tasks, jobs processes at a time, results in order."""
    if jobs <= 1:
        return list(map(task, tasks))
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(task, tasks))


def scan_families(folder, points, families, supply, requirement, jobs, inverter=False):
    """balance.Scan of every family at every point, keyed by (family, point name), jobs processes at a time."""
    tasks = [(str(folder), point, family, supply, requirement, inverter) for point in points for family in families]
    return {(task[2], task[1]): result for task, result in zip(tasks, run_all(_scan_task, tasks, jobs))}


# MEMBERS AND THE TRIM TABLE

@dataclass(frozen=True)
class Member:
    name: str
    inverter: str
    candidate: Candidate
    sizing: CellSizing


@dataclass(frozen=True)
class Prediction:
    point: Point
    order: tuple        # members by their spare at the point, largest first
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


def members_of(selection):
    found = []
    for index, candidate in enumerate(selection.members):
        name = f"{CELL_PREFIX}{index}"
        found.append(Member(name, inverter_of(name), candidate, candidate.sizing(name)))
    return found


def _member_task(task):
    folder, point, sizing, supply, requirement = task
    return balance.scan(balance.Sweep(sizing, _point_tables(folder, point), supply), requirement).window


def predict(members, points, folder, supply, requirement, jobs=1):
    """Scan each built member at each point and order the members there by their spare."""
    tasks = [(str(folder), point.name, member.sizing, supply, requirement) for point in points for member in members]
    found = iter(run_all(_member_task, tasks, jobs))
    predictions = []
    for point in points:
        windows = {member.name: next(found) for member in members}
        spares = {member.name: spare(member.candidate, windows[member.name]) for member in members}
        order = tuple(sorted(members, key=lambda member: (-spares[member.name], member.name)))
        if spares[order[0].name] < 0:
            raise ColdstartError(f"at {point.name} no built member keeps its mismatch margin: the best is "
                                 f"{order[0].name} at {spares[order[0].name]:.3g} in ln k")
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


def write_trim(predictions, out):
    entries = [{"point": prediction.point.name, "ratio": prediction.point.ratio,
                "order": [member.name for member in prediction.order],
                "inverters": [member.inverter for member in prediction.order],
                "spares": {name: value for name, value in prediction.spares.items()}}
               for prediction in predictions]
    table = {"stages": STAGES, "requirement": balance.required_gain(STAGES), "supply": SUPPLY, "points": entries}
    _write_json(out, TRIM_FILE, table)


def read_sizing(folder):
    path, entries = _read_json(folder, SIZING_FILE, "sizing file")
    try:
        return [(CellSizing(entry["name"], Branch(**entry["pull_up"]), Branch(**entry["pull_down"])), entry["inverter"])
                for entry in entries]
    except (ValueError, KeyError, TypeError) as error:
        raise ColdstartError(f"sizing file {path} is garbled: {error}") from None


def read_trim(folder):
    """{point: (cell, inverter) of the member predicted there} from the trim table."""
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
        for cell_name, inverter in zip(cells, inverters):
            try:
                expected = inverter_of(cell_name)
            except ColdstartError as error:
                raise ColdstartError(f"{where} ({point}): {error}") from None
            if inverter != expected:
                raise ColdstartError(f"{where} ({point}): {cell_name} is paired with {inverter}, not {expected}")
        found[point] = (cells[0], inverters[0])
    return found


# RINGS

def _stages_task(task):
    folder, member, points = task
    return ring.member_stages(member.sizing, {point: _point_tables(folder, point) for point in points}, SUPPLY,
                              member.candidate.margin)


def ring_stages(members, predictions, folder, jobs=1):
    """The StageCount of each member's ring, from its gains at the points where the trim table predicts it."""
    tasks = []
    for member in members:
        points = [prediction.point.name for prediction in predictions if prediction.member == member]
        if not points:
            raise ColdstartError(f"{member.name} is predicted at no process point, so it has no stage count")
        tasks.append((str(folder), member, points))
    return dict(zip((member.name for member in members), run_all(_stages_task, tasks, jobs)))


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


# FREQUENCY OF THE PREDICTED RING AT EVERY POINT

def _frequency_task(task):
    table_folder, sizing_folder, sizing, stages, point = task
    wiring = ring.stage_wiring(sizing_folder, sizing.name)
    return ring.frequency(sizing, _point_tables(table_folder, point), SUPPLY, stages, wiring, buffered=True)


def predict_frequency(table_folder, sizing_folder, jobs=1):
    """Frequency of the ring that the trim table predicts at every point, with the wiring of the extracted cells."""
    sizings = {sizing.name: sizing for sizing, _ in read_sizing(sizing_folder)}
    stages = read_rings(sizing_folder)
    table = read_trim(sizing_folder)
    tasks = []
    for point, (cell_name, _) in table.items():
        if cell_name not in sizings or cell_name not in stages:
            raise ColdstartError(f"the trim table predicts {cell_name} at {point}, which the sizing or rings file "
                                 f"does not hold")
        tasks.append((str(table_folder), str(sizing_folder), sizings[cell_name], stages[cell_name].stages, point))
    found = run_all(_frequency_task, tasks, jobs)
    points = {task[4]: {"ring": ring_name(task[2].name), "stages": task[3], "hz": hz} for task, hz in zip(tasks, found)}
    data = {"generated_by": "python -m coldstart predict (coldstart/trim.py, coldstart/ring.py)", "supply": SUPPLY,
            "points": points}
    _write_json(sizing_folder, FREQUENCY_FILE, data)
    return points


# SIZING RUN

def low_supply_ratio(candidate, corner, cell_scans, inverter_scans):
    """The cell's gain over its plain inverter's at the low supply, from the scans of its family; None without both."""
    key = (candidate.family, corner)
    cell = balance.gain_between(cell_scans[key], candidate.ratio)
    inverter = balance.gain_between(inverter_scans[key], candidate.ratio)
    if cell is None or inverter is None or not inverter > 0:
        return None
    return cell / inverter


@dataclass(frozen=True)
class CornerFigures:
    member: Member
    cell: tuple          # threshold and gain at LOW_SUPPLY
    inverter: tuple      # the plain inverter's threshold and gain at LOW_SUPPLY
    stage: object        # cell.Stage at SUPPLY, with the threshold and gain there
    alone: object        # cell.InverterImpedance of INV2 alone at SUPPLY


def corner_figures(predictions, folder):
    """The predicted member's gains, output impedance and node capacitance at each corner."""
    found = {}
    for prediction in predictions:
        if prediction.point.name not in CORNERS:
            continue
        member, tables = prediction.member, _point_tables(folder, prediction.point.name)
        found[prediction.point.name] = CornerFigures(
            member, gain_at(member.sizing, tables, LOW_SUPPLY),
            gain_at(member.sizing, tables, LOW_SUPPLY, inverter=True),
            cell.stage(CellModel(member.sizing.delay_devices(), tables, SUPPLY)),
            cell.inverter_impedance(member.sizing, tables, SUPPLY))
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


def size(table_folder, out, report_folder, jobs=2):
    points = [Point(name, balance.unit_ratio(_point_tables(table_folder, name))) for name in POINTS]
    sigma = load_mismatch(table_folder).sigma
    requirement = balance.required_gain(STAGES)
    families = [balance.Family(length, width) for length in balance.PULL_UP_LENGTHS for width in balance.PULL_DOWN_WIDTHS]

    scans = scan_families(table_folder, POINTS, families, SUPPLY, requirement, jobs)
    low_scans = scan_families(table_folder, CORNERS, families, LOW_SUPPLY, math.inf, jobs)
    inverter_scans = scan_families(table_folder, CORNERS, families, LOW_SUPPLY, math.inf, jobs, inverter=True)

    def admits(candidate, point):
        if point.name not in CORNERS:
            return True
        found = low_supply_ratio(candidate, point.name, low_scans, inverter_scans)
        return found is not None and found >= RATIO_FLOOR

    selection = choose(points, candidates(sigma), {key: scan.window for key, scan in scans.items()}, admits)
    members = members_of(selection)
    predictions = predict(members, points, table_folder, SUPPLY, requirement, jobs)
    figures = corner_figures(predictions, table_folder)
    for corner, found in figures.items():
        if found.cell[1] < found.inverter[1]:
            raise ColdstartError(f"at {corner} the predicted member {found.member.name} has a gain of {found.cell[1]:.3g} "
                                 f"at {LOW_SUPPLY * 1000:g} mV, under its plain inverter's {found.inverter[1]:.3g}")

    counts = ring_stages(members, predictions, table_folder, jobs)

    out, report_folder = Path(out), Path(report_folder)
    tables = _point_tables(table_folder, "tt")
    sections = {name: split_point(name) for name in POINTS}
    write_sizing(members, out)
    write_trim(predictions, out)
    write_rings(members, counts, out)
    _write(out / "balance.json", json.dumps(curve_data(points, scans, low_scans, members, predictions)) + "\n")
    _write(report_folder / "balance.md",
           reports.balance_report(tables, points, sections, scans, low_scans, selection, requirement))
    _write(report_folder / "sizing.md",
           reports.sizing_report(tables, members, selection, predictions, figures, sigma, requirement, MOST_RATIO,
                                 RATIO_FLOOR, MEMBER_LENGTHS, counts))
    return members, predictions
