import itertools
import math
from dataclasses import dataclass

import numpy as np

from . import ColdstartError, balance
from .sizing import Branch, CellSizing

# MEMBER CHOICE
MISMATCH_SIGMAS = 3.0
MOST_RATIO = 300.0       # largest pull-down to pull-up width ratio of a member
NARROW_FINGERS = 4       # 0.42 um pull-down fingers per pull-up finger; wider pull-downs take 2 um fingers
MIDDLE_FINGERS = 5       # 2 um pull-down fingers per pull-up finger; wider pull-downs take 5 um fingers
UP_FINGERS = (1, 2, 4)   # pull-up fingers, more of them to cut the mismatch

# The layout generator taps the n-well only above the pull-up columns, and LU.3 keeps every p-diff within 15 um
# of an n-tap, so a member's pull-up is 8 um long at most. The study still shows 20 um.
MEMBER_LENGTHS = tuple(length for length in balance.PULL_UP_LENGTHS if length <= 8.0)
MOST_MEMBERS = 8
ENOUGH_SPARE = math.log(2)  # ln k beyond the mismatch margin; past it, fewer fingers count for more
MOST_LABELS = 200_000       # partial paths that the member search may hold at one point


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
    narrow, middle, _ = balance.PULL_DOWN_WIDTHS
    found = []
    for length in lengths:
        for width in balance.PULL_DOWN_WIDTHS:
            family = balance.Family(length, width)
            for up in UP_FINGERS:
                most = {narrow: NARROW_FINGERS * up, middle: MIDDLE_FINGERS * up}.get(
                    width, int(MOST_RATIO * up * balance.PULL_UP_WIDTH / width + 1e-9))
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


def cover(points, candidates, windows, admits=None, most=MOST_MEMBERS):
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


# SPEED
# Members are chosen for balance and speed together. A member serves a run of neighbouring corners, in the order of
# the p/n ratio, and its ring is slowed by its stage count and a fixed load on every stage node until every corner
# of the run lies in the trim window f0 / sqrt(2) to f0 sqrt(2).

WINDOW = math.sqrt(2)    # trim window about f0, either way

# The frequency model is within 1% of ngspice on the member rings with their extracted wiring (doc/ring.md), and
# the wiring estimate of an undrawn cell moves a ring by a few percent more, so the placement allows 10% either way.
PREDICTION_MARGIN = 1.1

# DEVICE BUDGET
BLOCK_DEVICES = 2000     # extracted devices of the whole block
# Header, clamp, two path pfets and a share of a group switch per member, in fingers. The bank is not drawn yet,
# so this is the plan's count and not a drawn one.
SWITCH_DEVICES = 24

# PLACEMENT
MOST_PLACED_STAGES = 15  # longest ring the placement tries
MOST_LOAD_FINGERS = 32   # per stage node, the most the placement tries


def share(members):
    """Devices of one member's ring, buffer included, once the switches have theirs."""
    if isinstance(members, bool) or not isinstance(members, int) or members < 1:
        raise ColdstartError(f"member count {members!r} is not a whole number of one or more")
    found = (BLOCK_DEVICES - members * SWITCH_DEVICES) // members
    if found < 1:
        raise ColdstartError(f"{members} members leave no devices for a ring in a block of {BLOCK_DEVICES}")
    return found


def ring_devices(cell_fingers, stages, load_fingers=0):
    """Extracted devices of a ring: its stages and the buffer cell, each finger one device, and the loads."""
    return (stages + 1) * cell_fingers + stages * load_fingers


def span_limit(margin):
    """The widest ratio of predicted frequencies that one member may serve, so that the whole run still lands in
    the window when every prediction is off by the margin either way."""
    return WINDOW ** 2 / margin ** 2


def band(f0, margin):
    """Predicted frequencies that land in the trim window whatever the prediction error."""
    return margin * f0 / WINDOW, WINDOW * f0 / margin


# CEILINGS AND F0

@dataclass(frozen=True)
class Ceiling:
    corner: str
    hz: float
    candidate: object


def ceilings(corners, speeds):
    """The fastest candidate at each corner.

    speeds maps (candidate, corner) to the predicted frequency at the least stage count with no load, for the
    candidates that count there. A corner where none counts is an error.
    """
    found = {}
    for corner in corners:
        best = None
        for (candidate, where), hz in speeds.items():
            if where != corner:
                continue
            if best is None or hz > best.hz or (hz == best.hz and _order(candidate) < _order(best.candidate)):
                best = Ceiling(corner, hz, candidate)
        if best is None:
            raise ColdstartError(f"no candidate counts at {corner}: none is inside its window with its margin, meets "
                                 f"the low-supply admission and fits a member's share of the devices")
        found[corner] = best
    return found


def target(found, margin=PREDICTION_MARGIN):
    """f0 from the lowest ceiling, so that every corner can still reach the bottom of the window with the margin."""
    if not found:
        raise ColdstartError("no ceilings to set f0 from")
    lowest = min(found.values(), key=lambda ceiling: (ceiling.hz, ceiling.corner))
    if not lowest.hz > 0:
        raise ColdstartError(f"the ceiling at {lowest.corner} is {lowest.hz!r} Hz")
    return WINDOW * lowest.hz / margin, lowest


def _order(candidate):
    return (candidate.family.pull_up_length, candidate.family.pull_down_width, candidate.up_fingers,
            candidate.fingers)


# MEMBER CHOICE

@dataclass(frozen=True)
class Problem:
    """What the choice reads.

    points: every process point in the order of its p/n ratio, corners among them.
    spares[(candidate, point)]: ln k to the nearer window edge less the mismatch margin.
    reaches[(candidate, point)]: (low, high) ln p/n span the candidate covers from that point, less its margin.
    speeds[(candidate, corner)]: predicted Hz at the least stage count with no load, where the candidate counts.
    devices[candidate]: extracted devices of its ring at the least stage count.
    """
    points: tuple
    corners: tuple
    spares: dict
    reaches: dict
    speeds: dict
    devices: dict


@dataclass(frozen=True)
class Run:
    corners: tuple       # neighbouring corners, in point order
    candidate: object
    least: float         # least spare over the points from the first corner to the last
    hz: dict             # corner -> predicted Hz at the least stage count
    misses: tuple        # corners below the band, which no stage count or load can raise


@dataclass(frozen=True)
class Choice:
    runs: tuple
    path: tuple          # the candidate that serves each point, in point order
    least: float         # least spare or window overlap on the path, ln k
    misses: tuple        # corners that cannot reach the band
    f0: float
    margin: float

    @property
    def members(self):
        return tuple(run.candidate for run in self.runs)


def _inside(problem, first, last):
    """Points from corner first to corner last, both included."""
    names = [point.name for point in problem.points]
    return names[names.index(first):names.index(last) + 1]


def _between(problem, corner, following):
    names = [point.name for point in problem.points]
    return names[names.index(corner) + 1:names.index(following)]


def run_servers(problem, corners, f0, margin, cap):
    """Runs of every candidate that can serve these neighbouring corners.

    A candidate serves them where it counts at each (it has a speed there), keeps its window with margin at each
    point from the first corner to the last, and its predicted frequencies span at most span_limit(margin).
    """
    inside = _inside(problem, corners[0], corners[-1])
    bottom = band(f0, margin)[0]
    found = []
    for candidate in {candidate for candidate, _ in problem.speeds}:
        if not all((candidate, corner) in problem.speeds for corner in corners):
            continue
        spares = [problem.spares[candidate, point] for point in inside]
        if min(spares) < 0:
            continue
        hz = {corner: problem.speeds[candidate, corner] for corner in corners}
        if max(hz.values()) > span_limit(margin) * min(hz.values()):
            continue
        misses = tuple(corner for corner in corners if hz[corner] < bottom)
        found.append(Run(tuple(corners), candidate, min(min(spares), cap), hz, misses))
    return sorted(found, key=lambda run: _order(run.candidate))


def _link(problem, point, first, following, second):
    return problem.reaches[first, point][1] - problem.reaches[second, following][0]


def _partitions(count):
    """Every split of count corners into runs of neighbours, as lists of (first, last) indices."""
    for cuts in itertools.product((False, True), repeat=count - 1):
        runs, start = [], 0
        for index, cut in enumerate(cuts, 1):
            if cut:
                runs.append((start, index - 1))
                start = index
        runs.append((start, count - 1))
        yield runs


def choose(problem, f0, margin=PREDICTION_MARGIN, most=MOST_MEMBERS, cap=ENOUGH_SPARE):
    """The fewest members that serve every corner, with the fewest corners out of the band first.

    Between two runs the halfway points keep one of the two members by balance, and neighbouring points' members
    overlap their windows by both margins. Of equal member counts the largest least spare wins, capped at cap, then
    the fewest devices, each member counted once.
    """
    corners = [point.name for point in problem.points if point.name in problem.corners]
    if not corners:
        raise ColdstartError("no corners to choose members for")
    servers = {}
    best = None
    for partition in _partitions(len(corners)):
        if len(partition) > most:
            continue
        runs = []
        for first, last in partition:
            key = (first, last)
            if key not in servers:
                servers[key] = run_servers(problem, corners[first:last + 1], f0, margin, cap)
            runs.append(servers[key])
        if not all(runs):
            continue
        found = _best_path(problem, runs, cap)
        if found is None:
            continue
        rank = (len(found[1]), len(partition), -found[2], found[3])
        if best is None or rank < best[0]:
            best = (rank, found)
    if best is None:
        raise ColdstartError(f"no member set serves every corner with at most {most} members: the candidates that "
                             f"count at neighbouring corners do not link their windows by both margins")
    chosen, misses, least, _ = best[1]
    path = _path(problem, chosen, cap)[0]
    return Choice(tuple(chosen), tuple(path), least, misses, f0, margin)


def _path(problem, runs, cap):
    """Members along every point, the least spare or link on the way, or None where a halfway point has neither
    neighbouring member in its window. Returns (path, least)."""
    names = [point.name for point in problem.points]
    owner = {}
    for run in runs:
        for point in _inside(problem, run.corners[0], run.corners[-1]):
            owner[point] = run.candidate
    least = min(run.least for run in runs)
    path = [owner.get(name) for name in names]
    for index, (run, following) in enumerate(zip(runs, runs[1:])):
        gap = _between(problem, run.corners[-1], following.corners[0])
        start = names.index(run.corners[-1])
        best = None
        for split in range(len(gap) + 1):
            trial = [run.candidate] * split + [following.candidate] * (len(gap) - split)
            figures = [problem.spares[member, point] for member, point in zip(trial, gap)]
            if figures and min(figures) < 0:
                continue
            members = [run.candidate] + trial + [following.candidate]
            links = [_link(problem, names[start + step], members[step], names[start + step + 1], members[step + 1])
                     for step in range(len(members) - 1)]
            value = min(figures + links + [cap])
            if min(links) < 0:
                continue
            if best is None or value > best[0]:
                best = (value, trial)
        if best is None:
            return None, None
        least = min(least, best[0])
        path[start + 1:start + 1 + len(gap)] = best[1]
    return path, least


def _best_path(problem, runs, cap):
    """The best run of each part by (misses, least, devices), with the links between neighbouring runs.

    A label per candidate of the latest part keeps the front of (misses, least, devices) of the paths that end in
    it, because a later link can lower the least but never raise it.
    """
    labels = {run.candidate: [(len(run.misses), run.least, problem.devices[run.candidate], (run,))]
              for run in runs[0]}
    for part in runs[1:]:
        grown = {}
        for run in part:
            entries = []
            for previous, fronts in labels.items():
                for misses, least, devices, chosen in fronts:
                    if run.candidate in (earlier.candidate for earlier in chosen):
                        continue
                    _, linked = _path(problem, [chosen[-1], run], cap)
                    if linked is None:
                        continue
                    entries.append((misses + len(run.misses), min(least, linked), devices
                                    + problem.devices[run.candidate], chosen + (run,)))
            if entries:
                grown[run.candidate] = _run_front(entries)
        labels = grown
        if not labels:
            return None
    finals = [entry for fronts in labels.values() for entry in fronts]
    misses, least, devices, chosen = min(finals, key=lambda entry: (entry[0], -entry[1], entry[2],
                                                                    [_order(run.candidate) for run in entry[3]]))
    return list(chosen), tuple(corner for run in chosen for corner in run.misses), least, devices


def _run_front(entries):
    entries = sorted(entries, key=lambda entry: (entry[0], -entry[1], entry[2],
                                                 [_order(run.candidate) for run in entry[3]]))
    kept = []
    for entry in entries:
        if not any(other[0] <= entry[0] and other[1] >= entry[1] and other[2] <= entry[2] for other in kept):
            kept.append(entry)
    return kept


# STAGE COUNT AND LOAD

@dataclass(frozen=True)
class Placement:
    stages: int
    load: int            # load fingers on every stage node
    hz: dict             # corner -> predicted Hz
    devices: int
    outside: tuple       # corners that stay out of the band


def _outside(hz, low, high):
    return tuple(corner for corner, value in hz.items() if not low <= value <= high)


def outside_message(corner, hz, ceiling, f0, margin=PREDICTION_MARGIN):
    """The sizing run's note of a corner that stays out of the band."""
    low, high = band(f0, margin)
    side = "under" if hz < low else "over"
    return (f"{corner} stays outside the trim window: its member is predicted at {hz:.4g} Hz, {side} the band of "
            f"{low:.4g} to {high:.4g} Hz that f0 {f0:.4g} Hz and the prediction margin {margin:g} leave, and the "
            f"ceiling there is {ceiling:.4g} Hz")


def _centre(hz):
    return math.sqrt(max(hz.values()) * min(hz.values()))


def place(frequency, least, cell_fingers, f0, margin=PREDICTION_MARGIN, most_stages=MOST_PLACED_STAGES,
          most_load=MOST_LOAD_FINGERS):
    """The stage count and load that put a member's corners in the band with the fewest devices.

    frequency(stages, load) gives {corner: Hz} of the member's ring. Rings of least, least + 2, ... stages with no
    load are tried until one lands in the band, and at the least stage count the fewest load fingers that bring the
    geometric centre of the corners to f0 or below. Neither can make the ring faster, so a corner under the band
    at the least stage count with no load stays out of it, and so does one that the longest ring and the largest
    load cannot bring down.
    """
    low, high = band(f0, margin)
    options = []

    def option(stages, load, hz):
        return Placement(stages, load, hz, ring_devices(cell_fingers, stages, load), _outside(hz, low, high))

    fastest = frequency(least, 0)
    if min(fastest.values()) < low or max(fastest.values()) <= high:
        return option(least, 0, fastest)

    # STAGES ALONE
    last = option(least, 0, fastest)
    for stages in range(least + 2, most_stages + 1, 2):
        hz = frequency(stages, 0)
        if min(hz.values()) < low:
            break
        last = option(stages, 0, hz)
        if not last.outside:
            options.append(last)
            break

    # LOAD AT THE LEAST STAGE COUNT, the fewest fingers that bring the centre to f0
    heaviest = frequency(least, most_load)
    if _centre(heaviest) <= f0:
        lower, upper, found = 0, most_load, heaviest
        while upper - lower > 1:
            middle = (lower + upper) // 2
            hz = frequency(least, middle)
            if _centre(hz) <= f0:
                upper, found = middle, hz
            else:
                lower = middle
        loaded = option(least, upper, found)
        if not loaded.outside:
            options.append(loaded)
    else:
        options.append(option(least, most_load, heaviest))

    if not options:
        return last
    return min(options, key=lambda item: (len(item.outside), item.devices, item.stages, item.load))
