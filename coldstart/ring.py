import json
import math
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ColdstartError, balance
from .cell import CHANNEL, POLARITY, CellModel
from .sizing import GROUND, INPUT, LOAD_KIND, NODE_A, NODE_B, OUTPUT, SUPPLY, Branch, CellSizing

LEAST_STAGES = 5   # shorter rings are not shown to start
MOST_STAGES = 31
WIRING_FILE = "wiring.json"

# STAGE TABLE
GRID_STEP = 0.004      # V, over vin and vout
BEYOND_RAILS = 0.1     # of the supply, grid past each rail
INNER_ITERATIONS = 100
INNER_STEP = 0.02      # V per Newton step of a and b
INNER_SETTLED = 1e-7   # V
COARSE = 4             # grid levels per level of the first, coarse solve of the inner nodes
FIGURES = ("current", "input_self", "input_cross", "output_self", "output_cross")
OUTPUT_SELF = FIGURES.index("output_self")

# STAGE LOAD
LOAD_POINTS = 201      # over the swing, for the mean capacitance

# RING TRANSIENT
EDGE_STEPS = 50        # time steps per rail-to-rail swing at the fastest node's slope
MOST_STEPS = 40_000
STALL_STEPS = 8_000    # a ring that has not turned twice by then sits near DC; the members turn every 400 steps or less
MOST_TURNS = 40
SETTLED = 1e-4         # relative change of the period and the swing from one turn to the next
FIRST_TURNS = 2        # turns of the start-up that are not read
LEAST_SWING = 0.05     # of the supply


# STAGE COUNT

def check_stages(stages):
    """The stage count as an int, refused unless it is a whole, odd number of 3 or more."""
    if isinstance(stages, bool) or not isinstance(stages, (int, np.integer)):
        raise ColdstartError(f"stage count {stages!r} is not a whole number")
    stages = int(stages)
    if stages < 3:
        raise ColdstartError(f"a ring of {stages} stages cannot oscillate: it needs 3 or more")
    if stages % 2 == 0:
        raise ColdstartError(f"a ring of {stages} stages latches: the stage count must be odd")
    return stages


def _number(value, what):
    if isinstance(value, bool):
        raise ColdstartError(f"{what} {value!r} is not a number")
    try:
        found = float(value)
    except (TypeError, ValueError):
        raise ColdstartError(f"{what} {value!r} is not a number") from None
    if not math.isfinite(found):
        raise ColdstartError(f"{what} {value!r} is not finite")
    return found


def least_stages(gains, margin, least=LEAST_STAGES, name="member"):
    """The least odd stage count n, least or more, with A cos(pi / n) >= 1 + margin (equation 1).

    A is the least of the member's gains at the threshold over the points where it is selected (a list, or a dict
    by point), and margin its mismatch margin in gain terms (gain_margin).
    """
    if isinstance(gains, dict):
        gains = list(gains.values())
    if isinstance(gains, (str, bytes)) or not hasattr(gains, "__iter__"):
        raise ColdstartError(f"{name}: gains {gains!r} are not a list of numbers")
    gains = [_number(gain, f"{name}: gain") for gain in gains]
    if not gains:
        raise ColdstartError(f"{name}: no gains given")
    for gain in gains:
        if not gain > 0:
            raise ColdstartError(f"{name}: gain {gain:g} is not above zero")
    margin = _number(margin, f"{name}: margin")
    if margin < 0:
        raise ColdstartError(f"{name}: margin {margin:g} is negative")
    least = check_stages(least)

    gain = min(gains)
    for stages in range(least, MOST_STAGES + 1, 2):
        if gain * math.cos(math.pi / stages) >= 1 + margin:
            return stages
    raise ColdstartError(f"{name}: a gain of {gain:.4g} does not reach 1 + {margin:.3g} in {MOST_STAGES} stages "
                         f"(equation 1 needs {(1 + margin) / math.cos(math.pi / MOST_STAGES):.4g})")


def _moved_gains(sweep, ratio, margin):
    """Gains at k and at k exp(-margin) and k exp(+margin)."""
    ratio = _number(ratio, "width ratio k")
    margin = _number(margin, "mismatch margin")
    if not ratio > 0 or margin < 0:
        raise ColdstartError(f"width ratio {ratio:g} and mismatch margin {margin:g}: k must be above zero and the "
                             f"margin zero or more")
    found = []
    for label, moved in (("centre", ratio), ("low", ratio * math.exp(-margin)), ("high", ratio * math.exp(margin))):
        point = sweep.at(moved)
        if point is None:
            raise ColdstartError(f"the cell has no threshold within the rails at k = {moved:.4g} ({label} end of its "
                                 f"mismatch margin of {margin:.3g} in ln k about k = {ratio:.4g})")
        found.append(float(point[1]))
    if not min(found) > 0:
        raise ColdstartError(f"the cell's gains about k = {ratio:.4g} are {found}, not all above zero")
    return found


def gain_margin(sweep, ratio, margin):
    """The ln k mismatch margin of a member as a margin in gain terms, at one process point.

    The pull-down is scaled to k exp(-margin) and k exp(+margin) with balance.Sweep, which scales every nfet of
    the cell as the window scans do. With A the gain at k and A_low the lower of the two moved gains, the margin
    is A / A_low - 1, so A cos(pi / n) >= 1 + margin holds exactly where A_low cos(pi / n) >= 1. It is zero where
    both moved gains are above A. A moved cell without a threshold within the rails is refused.
    """
    return _relative_fall(*_moved_gains(sweep, ratio, margin))


def _relative_fall(centre, low, high):
    return max(centre / min(low, high) - 1.0, 0.0)


@dataclass(frozen=True)
class StageCount:
    stages: int
    gains: dict    # point -> gain at the threshold
    margin: float  # in gain terms, the largest over the points


def member_stages(sizing, point_tables, supply, margin, least=LEAST_STAGES):
    """Least stage count of a member from its gains at the points where it is selected.

    point_tables maps each such point to its device tables, and margin is the member's mismatch margin in ln k.
    The count is taken with the least gain and the largest gain margin over the points, which may come from two
    different points, so it errs towards the longer ring.
    """
    if not point_tables:
        raise ColdstartError(f"{sizing.name}: no process points given")
    gains, margins = {}, {}
    for point, tables in point_tables.items():
        try:
            centre, low, high = _moved_gains(balance.Sweep(sizing, tables, supply), sizing.ratio, margin)
        except ColdstartError as error:
            raise ColdstartError(f"{sizing.name} at {point}: {error}") from None
        gains[point], margins[point] = centre, _relative_fall(centre, low, high)
    largest = max(margins.values())
    return StageCount(least_stages(gains, largest, least, sizing.name), gains, largest)


# WIRING

class Wiring:
    """Wiring capacitors of a delay cell, F, as {net: {other net: F}} with each capacitor on both its nets."""

    def __init__(self, couplings=None):
        found = {}
        if not isinstance(couplings, (dict, type(None))):
            raise ColdstartError(f"wiring {couplings!r} is not a map of nets")
        for net, others in (couplings or {}).items():
            if not isinstance(net, str) or not isinstance(others, dict):
                raise ColdstartError(f"wiring of net {net!r}: {others!r} is not a map of nets")
            for other, value in others.items():
                value = _number(value, f"wiring capacitance from {net} to {other}")
                if value < 0:
                    raise ColdstartError(f"wiring capacitance from {net} to {other} of {value:g} F is negative")
                if other == net:
                    raise ColdstartError(f"wiring capacitance from {net} to itself")
                found[net, other] = value
        for (net, other), value in found.items():
            if found.get((other, net)) != value:
                raise ColdstartError(f"wiring capacitance from {net} to {other} ({value:g} F) is not the same from "
                                     f"{other} to {net}")
        self.couplings = found

    def between(self, net, other):
        return self.couplings.get((net, other), 0.0)

    def total(self, net):
        return sum(value for (first, _), value in self.couplings.items() if first == net)


def stage_wiring(folder, cell):
    """The Wiring of a cell from the wiring report data (wiring.json, fF)."""
    path = Path(folder) / WIRING_FILE
    if not path.is_file():
        raise ColdstartError(f"wiring file {path} is missing: run python -m coldstart wiring first")
    try:
        nets = json.loads(path.read_text())[cell]
        couplings = {net: {other: _number(value, f"{cell} wiring from {net} to {other}") * 1e-15
                           for other, value in others.items()}
                     for net, others in nets.items()}
    except (ValueError, KeyError, TypeError, AttributeError, ColdstartError) as error:
        raise ColdstartError(f"wiring file {path} is garbled or has no {cell}: {error}") from None
    return Wiring(couplings)


# STAGE TABLE

def _node_currents(model, volts):
    """Net current into a, b and out and its slopes by every node, as CellModel.evaluate gives them, over arrays
    of node voltages."""
    net, slopes = defaultdict(float), defaultdict(float)
    inner = (NODE_A, NODE_B, OUTPUT)

    def add(node, current, by):
        if node in inner:
            net[node] = net[node] + current
            for other, slope in by.items():
                slopes[node, other] = slopes[node, other] + slope

    for device in model.devices:
        table, sign = model.tables[device.kind], POLARITY[device.kind]
        count = device.fingers * model.scale[device.kind]
        drain, gate, source, body = (volts[device.drain], volts[device.gate], volts[device.source], volts[device.body])
        current, gm, gds, gmbs = table.values(CHANNEL, sign * (gate - source), sign * (drain - source),
                                              sign * (source - body), length=device.length,
                                              finger_width=device.finger_width)
        by = defaultdict(float)
        by[device.gate] += count * gm
        by[device.drain] += count * gds
        by[device.body] += count * gmbs
        by[device.source] -= count * (gm + gds + gmbs)
        flow = sign * count * current
        add(device.drain, -flow, {node: -slope for node, slope in by.items()})
        add(device.source, flow, by)

        for side, node in zip(model.junctions[device.name], (device.drain, device.source)):
            if node in inner:
                leak, conductance = table.junction_values(("ij", "gj"), sign * (body - volts[node]),
                                                          finger_width=device.finger_width, junctions=side.count,
                                                          area=side.area, perimeter=side.perimeter)
                add(node, sign * leak, {node: -conductance, device.body: conductance})
    return net, slopes


def _inner_nodes(model, vin, vout, low, high, guess=None):
    """a and b at DC with in and out held, by Newton over arrays of vin and vout, from guess (a, b) where given."""
    if guess is None:
        a = np.clip(model.supply - vin, low, high)
        b = a.copy()
    else:
        a, b = (np.clip(value, low, high) for value in guess)
    for _ in range(INNER_ITERATIONS):
        volts = {SUPPLY: model.supply, GROUND: 0.0, INPUT: vin, OUTPUT: vout, NODE_A: a, NODE_B: b}
        net, slopes = _node_currents(model, volts)
        aa, ab, ba, bb = (slopes[pair] for pair in ((NODE_A, NODE_A), (NODE_A, NODE_B), (NODE_B, NODE_A), (NODE_B, NODE_B)))
        determinant = aa * bb - ab * ba
        step_a = np.clip(-(bb * net[NODE_A] - ab * net[NODE_B]) / determinant, -INNER_STEP, INNER_STEP)
        step_b = np.clip(-(aa * net[NODE_B] - ba * net[NODE_A]) / determinant, -INNER_STEP, INNER_STEP)
        if not (np.all(np.isfinite(step_a)) and np.all(np.isfinite(step_b))):
            raise ColdstartError("stage table: singular conductance matrix of the inner nodes")
        a, b = np.clip(a + step_a, low, high), np.clip(b + step_b, low, high)
        if max(np.max(np.abs(step_a)), np.max(np.abs(step_b))) < INNER_SETTLED:
            return a, b
    raise ColdstartError(f"stage table: the inner nodes did not settle in {INNER_ITERATIONS} Newton steps")


def _device_capacitance(model, device, volts, quantity, side="drain"):
    """A table capacitance of all the device's fingers, F. The tables hold the drain side only, so a source
    figure is the drain figure of the device with its drain and source swapped, which its symmetry allows."""
    table, sign = model.tables[device.kind], POLARITY[device.kind]
    drain, gate, source, body = (volts[device.drain], volts[device.gate], volts[device.source], volts[device.body])
    if side == "source":
        drain, source = source, drain
    value = table.value(quantity, sign * (gate - source), sign * (drain - source), sign * (source - body),
                        length=device.length, finger_width=device.finger_width)
    return device.fingers * model.scale[device.kind] * value


def _junction_capacitance(model, device, volts, side):
    table, sign = model.tables[device.kind], POLARITY[device.kind]
    junction = model.junctions[device.name][0 if side == "drain" else 1]
    node = device.drain if side == "drain" else device.source
    return table.junction_values(("cj",), sign * (volts[device.body] - volts[node]), finger_width=device.finger_width,
                                 junctions=junction.count, area=junction.area, perimeter=junction.perimeter)[0]


def _spread(coarse, size):
    """A coarse grid of every COARSE-th level, bilinear over the full grid of size levels."""
    index = np.arange(size) / COARSE
    low = np.minimum(index.astype(int), coarse.shape[0] - 1)
    high = np.minimum(low + 1, coarse.shape[0] - 1)
    part = np.clip(index - low, 0.0, 1.0)
    rows = coarse[low] * (1 - part)[:, None] + coarse[high] * part[:, None]
    return rows[:, low] * (1 - part)[None, :] + rows[:, high] * part[None, :]


@dataclass(frozen=True)
class StageTable:
    """One delay cell over a grid of vin and vout, with a and b at DC.

    current is the net current into out. A change of vin and vout moves the charge on in by
    input_self dvin + input_cross dvout, and that on out by output_self dvout + output_cross dvin. load is the
    part of output_self that the stage load holds, which the buffer output of a ring does not carry.
    """
    levels: np.ndarray   # V, of both axes
    figures: np.ndarray  # current (A), input_self, input_cross, output_self, output_cross (F), over (vin, vout)
    load: np.ndarray = None  # F, over vout

    def at(self, vin, vout):
        """The figures at arrays of vin and vout, bilinear, held at the grid edge beyond it."""
        levels = self.levels
        step = levels[1] - levels[0]
        x = np.clip((np.asarray(vin) - levels[0]) / step, 0.0, len(levels) - 1 - 1e-9)
        y = np.clip((np.asarray(vout) - levels[0]) / step, 0.0, len(levels) - 1 - 1e-9)
        i, j = x.astype(int), y.astype(int)
        across, up = x - i, y - j
        found = self.figures
        return (found[:, i, j] * (1 - across) * (1 - up) + found[:, i + 1, j] * across * (1 - up)
                + found[:, i, j + 1] * (1 - across) * up + found[:, i + 1, j + 1] * across * up)


def stage_table(model, wiring=None, load=None):
    """The stage table of a delay cell model, from the device tables, the cell's wiring and the stage load.

    The charge of out and of the next cell's gates comes from the table capacitances: cdd and the drawn drain
    junctions of M3 and M4 on out, and cgg of the six gates, less each gate's coupling to a node that moves with
    it (cgd to a, b and out, cgs of M3 and M4 to a and b, times that node's DC slope). The wiring capacitors of
    the cell (Wiring) add in the same way, those to nets other than in, out, a and b being taken to a rail.

    a and b hold a tenth to a third of the charge of out and settle ten times faster or more, so they are taken
    at DC with a first-order lag: the charge they take, C dx/dt less their coupling to in and out, leaves them
    J^-1 (C dx/dt - C_in dvin/dt - C_out dvout/dt) off their DC values, with J their conductance matrix, and
    that moves the current into out through M3 and M4. Without the lag the members' rings came out 4 to 9%
    fast against ngspice.

    The stage load (sizing.Branch of load fingers) adds its gate capacitance at vout to the charge of out.
    """
    load = _check_load(load)
    wiring = Wiring() if wiring is None else wiring
    if not isinstance(wiring, Wiring):
        raise ColdstartError(f"wiring {wiring!r} is not a ring.Wiring")
    devices = {device.name: device for device in model.devices}
    if set(devices) != {"M1", "M2", "M3", "M4", "M5", "M6"} or model.unknowns != [NODE_A, NODE_B, OUTPUT]:
        raise ColdstartError("the ring model needs the delay cell (M1 to M6 on a, b and out)")
    supply = model.supply
    low, high = -BEYOND_RAILS * supply, (1 + BEYOND_RAILS) * supply
    levels = np.linspace(low, high, int(round((high - low) / GRID_STEP)) + 1)
    vin, vout = np.meshgrid(levels, levels, indexing="ij")

    # The inner nodes are solved first on every COARSE-th level and taken from there as the guess of the full grid,
    # because Newton's clipped steps take most of their iterations to travel from a blind start.
    coarse = levels[::COARSE]
    rough = _inner_nodes(model, *np.meshgrid(coarse, coarse, indexing="ij"), low, high)
    guess = [_spread(value, len(levels)) for value in rough]
    a, b = _inner_nodes(model, vin, vout, low, high, guess)
    volts = {SUPPLY: supply, GROUND: 0.0, INPUT: vin, OUTPUT: vout, NODE_A: a, NODE_B: b}
    net, slopes = _node_currents(model, volts)

    def capacitance(name, quantity, side="drain"):
        return _device_capacitance(model, devices[name], volts, quantity, side)

    # DC SLOPES OF A AND B BY VIN AND VOUT
    aa, ab, ba, bb = (slopes[pair] for pair in ((NODE_A, NODE_A), (NODE_A, NODE_B), (NODE_B, NODE_A), (NODE_B, NODE_B)))
    determinant = aa * bb - ab * ba
    follow = {}
    for node in (INPUT, OUTPUT):
        drive_a, drive_b = slopes[NODE_A, node], slopes[NODE_B, node]
        follow[NODE_A, node] = -(bb * drive_a - ab * drive_b) / determinant
        follow[NODE_B, node] = -(aa * drive_b - ba * drive_a) / determinant

    # COUPLING BETWEEN IN, OUT, A AND B, AND EACH NODE'S TOTAL
    pair = wiring.between
    to_a = capacitance("M1", "cgd") + capacitance("M2", "cgd") + capacitance("M3", "cgd", "source") + pair(INPUT, NODE_A)
    to_b = capacitance("M5", "cgd") + capacitance("M6", "cgd") + capacitance("M4", "cgd", "source") + pair(INPUT, NODE_B)
    to_out = capacitance("M3", "cgd") + capacitance("M4", "cgd") + pair(INPUT, OUTPUT)
    gates = sum(capacitance(name, "cgg") for name in devices) + wiring.total(INPUT)
    drains = sum(capacitance(name, "cdd") + _junction_capacitance(model, devices[name], volts, "drain")
                 for name in ("M3", "M4")) + wiring.total(OUTPUT)
    inner = {}
    for node, sides in ((NODE_A, (("M1", "drain"), ("M2", "drain"), ("M3", "source"))),
                        (NODE_B, (("M5", "drain"), ("M6", "drain"), ("M4", "source")))):
        inner[node] = wiring.total(node) + sum(capacitance(name, "cdd", side)
                                               + _junction_capacitance(model, devices[name], volts, side)
                                               for name, side in sides)

    # IN, THE CELL AS A LOAD
    input_self = gates - to_a * follow[NODE_A, INPUT] - to_b * follow[NODE_B, INPUT]
    input_cross = -to_out - to_a * follow[NODE_A, OUTPUT] - to_b * follow[NODE_B, OUTPUT]

    # OUT
    out_a, out_b = pair(OUTPUT, NODE_A), pair(OUTPUT, NODE_B)
    output_self = drains - out_a * follow[NODE_A, OUTPUT] - out_b * follow[NODE_B, OUTPUT]
    output_cross = -to_out - out_a * follow[NODE_A, INPUT] - out_b * follow[NODE_B, INPUT]

    # LAG OF A AND B
    a_b = pair(NODE_A, NODE_B)
    taken = {}
    for node, coupled in ((INPUT, {NODE_A: to_a, NODE_B: to_b}), (OUTPUT, {NODE_A: out_a, NODE_B: out_b})):
        taken[NODE_A, node] = inner[NODE_A] * follow[NODE_A, node] - a_b * follow[NODE_B, node] - coupled[NODE_A]
        taken[NODE_B, node] = inner[NODE_B] * follow[NODE_B, node] - a_b * follow[NODE_A, node] - coupled[NODE_B]
    from_a, from_b = slopes[OUTPUT, NODE_A], slopes[OUTPUT, NODE_B]
    through_a = (from_a * bb - from_b * ba) / determinant  # [dIout/da, dIout/db] J^-1
    through_b = (from_b * aa - from_a * ab) / determinant
    output_self = output_self - through_a * taken[NODE_A, OUTPUT] - through_b * taken[NODE_B, OUTPUT]
    output_cross = output_cross - through_a * taken[NODE_A, INPUT] - through_b * taken[NODE_B, INPUT]

    # STAGE LOAD
    held = None
    if load is not None:
        held = _load_capacitance(model.tables, load, supply, levels)
        output_self = output_self + held[None, :]

    figures = np.stack([net[OUTPUT], input_self, input_cross, output_self, output_cross])
    if not np.all(np.isfinite(figures)):
        raise ColdstartError("stage table: a current or capacitance is not finite")
    return StageTable(levels, figures, held)


# STAGE LOAD

def _check_load(load):
    if load is None:
        return None
    if not isinstance(load, Branch):
        raise ColdstartError(f"stage load {load!r} is not a sizing.Branch")
    if isinstance(load.fingers, bool) or not isinstance(load.fingers, (int, np.integer)):
        raise ColdstartError(f"stage load: finger count {load.fingers!r} is not a whole number")
    try:
        return load.check("stage load")
    except TypeError:
        raise ColdstartError(f"stage load {load!r} is garbled") from None


def _load_capacitance(tables, load, supply, vout):
    """Gate capacitance of the load fingers, F, at node voltages vout, with source, drain and body on the
    supply."""
    if not isinstance(tables, dict) or LOAD_KIND not in tables:
        raise ColdstartError(f"stage load: no {LOAD_KIND} table given")
    table, sign = tables[LOAD_KIND], POLARITY[LOAD_KIND]
    cgg = table.value("cgg", sign * (np.asarray(vout, dtype=float) - supply), 0.0, 0.0, length=load.length,
                      finger_width=load.finger_width)
    return load.fingers * cgg


def load_capacitance(tables, load, supply):
    """Mean capacitance of a stage load (sizing.Branch) over a swing from 0 to the supply, its gate charge over the
    swing, F, from the table cgg."""
    supply = _supply(supply)
    if load is None:
        raise ColdstartError("stage load: none given")
    load = _check_load(load)
    levels = np.linspace(0.0, supply, LOAD_POINTS)
    return float(np.trapezoid(_load_capacitance(tables, load, supply, levels), levels) / supply)


# RING TRANSIENT

@dataclass(frozen=True)
class Oscillation:
    frequency: float  # Hz
    turns: int        # periods integrated
    steps: int
    swing: float = math.nan  # V, of node 1 over the last turn


class _Batch:
    """The stage tables of a batch of rings on one padded array, each ring on its own grid, looked up together."""

    def __init__(self, tables, buffered):
        width = max(len(table.levels) for table in tables)
        self.width = width
        self.rows = np.arange(len(tables))[:, None] * width
        self.origin = np.array([[table.levels[0]] for table in tables])
        self.spacing = np.array([[table.levels[1] - table.levels[0]] for table in tables])
        self.top = np.array([[len(table.levels) - 1 - 1e-9] for table in tables])
        figures = np.zeros((len(FIGURES), len(tables), width, width))
        loads = np.zeros((len(tables), width))
        for ring, table in enumerate(tables):
            count = len(table.levels)
            figures[:, ring, :count, :count] = table.figures
            if table.load is not None:
                loads[ring, :count] = table.load
        self.figures = figures.reshape(len(FIGURES), -1)
        self.loads = loads.reshape(-1)
        self.unload_buffer = buffered and any(table.load is not None for table in tables)

    def at(self, rings, vin, vout):
        """StageTable.at over (ring, node) arrays of vin and vout. The arithmetic is that of StageTable.at, so a
        ring's figures are the same to the last bit."""
        origin, spacing, top = self.origin[rings], self.spacing[rings], self.top[rings]
        x = np.minimum(np.maximum((vin - origin) / spacing, 0.0), top)
        y = np.minimum(np.maximum((vout - origin) / spacing, 0.0), top)
        i, j = x.astype(int), y.astype(int)
        across, up = x - i, y - j
        place = (self.rows[rings] + i) * self.width + j
        found, width = self.figures, self.width
        stay, stop = 1 - across, 1 - up
        figures = (np.take(found, place, axis=1) * stay * stop + np.take(found, place + width, axis=1) * across * stop
                   + np.take(found, place + 1, axis=1) * stay * up
                   + np.take(found, place + width + 1, axis=1) * across * up)

        # The buffer output is not a stage node and carries no stage load, so its load is taken off again.
        if self.unload_buffer:
            level, share = self.rows[rings, 0] + j[:, -1], up[:, -1]
            figures[OUTPUT_SELF, :, -1] -= self.loads[level] * (1 - share) + self.loads[level + 1] * share
        return figures


def oscillate_many(tables, stages, supply, buffered=False):
    """oscillate for many rings at once, each with its own StageTable, all of one stage count, supply and buffering.

    The rings are integrated in lock-step over a batch axis. Each keeps its own time, time step, step cuts,
    crossings, swing and settling test, so it takes exactly the steps it would take alone. One entry is returned
    per table: the ring's Oscillation, or the ColdstartError that the ring alone would raise (it dies away or does
    not settle), so one bad ring does not stop the others.
    """
    stages = check_stages(stages)
    supply = _supply(supply)
    if isinstance(tables, (StageTable, str, bytes)) or not hasattr(tables, "__iter__"):
        raise ColdstartError(f"stage tables {tables!r} are not a list of ring.StageTable")
    tables = list(tables)
    for table in tables:
        if not isinstance(table, StageTable):
            raise ColdstartError(f"stage table {table!r} is not a ring.StageTable")
    if not tables:
        return []
    count = len(tables)

    # NODE EQUATIONS
    size = stages + (1 if buffered else 0)
    sources = np.array([(index - 1) % stages for index in range(stages)] + ([0] if buffered else []))
    targets = np.arange(size)
    driven = np.argsort(sources[:stages])  # the stage that each ring node drives
    places = np.concatenate([targets * size + targets, targets * size + sources, sources * size + targets])
    batch = _Batch(tables, buffered)

    def slope(rings, volts):
        # The diagonal is summed in the order that a ring alone sums it, node 1 taking the input of the stage it
        # drives before that of the buffer, so that the slopes agree with it to the last bit.
        current, input_self, input_cross, output_self, output_cross = batch.at(rings, volts[:, sources],
                                                                               volts[:, targets])
        diagonal = output_self.copy()
        diagonal[:, :stages] += input_self[:, driven]
        if buffered:
            diagonal[:, 0] += input_self[:, stages]
        matrix = np.zeros((len(rings), size * size))
        matrix[:, places] = np.concatenate([diagonal, output_cross, input_cross], axis=1)
        return np.linalg.solve(matrix.reshape(-1, size, size), current[..., None])[..., 0]

    # STATE OF EVERY RING
    start = np.array([supply * (index % 2) for index in range(stages)] + ([supply] if buffered else []), float)
    middle, limit = supply / 2, supply / EDGE_STEPS
    volts = np.tile(start, (count, 1))
    first = np.zeros((count, size))
    time, step = np.zeros(count), np.zeros(count)
    steps = np.zeros(count, dtype=int)
    lowest, highest = volts[:, 0].copy(), volts[:, 0].copy()
    retry = np.zeros(count, dtype=bool)  # the last step was cut, so the next one keeps its first slope
    crossings = [[] for _ in range(count)]
    results = [None] * count
    running = np.ones(count, dtype=bool)

    def finish(ring, result):
        results[ring] = result
        running[ring] = False

    while True:
        for ring in np.flatnonzero(running & (steps >= MOST_STEPS)):
            finish(ring, _unsettled(stages))
        for ring in np.flatnonzero(running & (steps >= STALL_STEPS)):
            if len(crossings[ring]) < 2:
                finish(ring, ColdstartError(f"a ring of {stages} stages stalls: node 1 crossed the middle of the "
                                            f"supply {len(crossings[ring])} times in {STALL_STEPS} steps"))
        rings = np.flatnonzero(running)
        if not rings.size:
            return results

        # FIRST SLOPE AND TIME STEP
        new = rings[~retry[rings]]
        if new.size:
            first[new] = slope(new, volts[new])
            step[new] = limit / np.maximum(np.max(np.abs(first[new]), axis=1), 1e-30)

        # RK4, the step cut where it moves a node much further than the first slope says
        steps[rings] += 1
        before, early, length = volts[rings], first[rings], step[rings, None]
        second = slope(rings, before + length / 2 * early)
        third = slope(rings, before + length / 2 * second)
        fourth = slope(rings, before + length * third)
        after = before + length / 6 * (early + 2 * second + 2 * third + fourth)
        kept = np.all(np.isfinite(after), axis=1) & (np.max(np.abs(after - before), axis=1) <= 2 * limit)
        step[rings[~kept]] /= 4
        retry[rings] = ~kept
        rings, before, after = rings[kept], before[kept], after[kept]

        # SWING AND RISING CROSSINGS OF NODE 1
        lowest[rings] = np.minimum(lowest[rings], after[:, 0])
        highest[rings] = np.maximum(highest[rings], after[:, 0])
        rising = (before[:, 0] < middle) & (middle <= after[:, 0])
        for ring, below, above in zip(rings[rising], before[rising, 0], after[rising, 0]):
            turns = crossings[ring]
            turns.append((time[ring] + step[ring] * (middle - below) / (above - below), highest[ring] - lowest[ring]))
            lowest[ring] = highest[ring] = above
            result = _turn(turns, stages, supply, int(steps[ring]))
            if result is not None:
                finish(ring, result)

        volts[rings], time[rings] = after, time[rings] + step[rings]


def _turn(crossings, stages, supply, steps):
    """The outcome of a ring at a rising crossing of node 1: an Oscillation once it has settled, an error where it
    dies away or runs out of turns, else None."""
    swing = crossings[-1][1]
    if len(crossings) > FIRST_TURNS and swing < LEAST_SWING * supply:
        return ColdstartError(f"a ring of {stages} stages dies away: its swing fell to {swing * 1000:.3g} mV in turn "
                              f"{len(crossings) - 1}")
    if len(crossings) >= FIRST_TURNS + 3:
        (early, _), (before, first_swing), (last, last_swing) = crossings[-3:]
        settled = abs((last - before) / (before - early) - 1) < SETTLED and abs(last_swing / first_swing - 1) < SETTLED
        if settled and last_swing >= LEAST_SWING * supply:
            return Oscillation(float(1 / (last - before)), len(crossings) - 1, steps, float(last_swing))
    if len(crossings) > MOST_TURNS:
        return _unsettled(stages)
    return None


def _unsettled(stages):
    return ColdstartError(f"a ring of {stages} stages did not settle to a steady oscillation within {MOST_STEPS} "
                          f"steps and {MOST_TURNS} turns")


def oscillate(table, stages, supply, buffered=False):
    """Period of a ring of identical stages by integrating the node equations of the stage outputs in time.

    Stage i drives node i from node i - 1, and node n closes the ring on node 1. A buffer cell, where buffered,
    loads node 1 and drives a node of its own. The charge equations of all nodes are solved together at each
    step, so every edge runs on the input waveform that the stage before gives it. The ring starts from the
    rails in turn with two neighbours low, and the period is read once it and the swing of node 1 hold from one
    turn to the next, so a ring that dies away is not taken for one that runs. This is oscillate_many on one
    table, with the ring's error raised.
    """
    found = oscillate_many([table], stages, supply, buffered)[0]
    if isinstance(found, ColdstartError):
        raise found
    return found


# FREQUENCY

def _supply(supply):
    supply = _number(supply, "supply")
    if not supply > 0:
        raise ColdstartError(f"supply {supply:g} V is not above zero")
    return supply


def frequency(sizing, tables, supply, stages, wiring=None, buffered=False, load=None):
    """Frequency (Hz) of a ring of the member's delay cell at one process point, from the device tables.

    supply in V. wiring (Wiring) is that of every cell, load (sizing.Branch) the stage load on every stage node,
    and buffered adds the buffer cell on node 1, as in the ring subcircuit.
    """
    stages = check_stages(stages)
    supply = _supply(supply)
    model = CellModel(sizing.delay_devices(), tables, supply)
    return oscillate(stage_table(model, wiring, load), stages, supply, buffered).frequency


def frequencies(cases, supply, stages, buffered=True):
    """Frequencies (Hz) of many rings of one stage count at one supply, integrated together, as oscillations()
    gives them."""
    return [found.frequency if isinstance(found, Oscillation) else found
            for found in oscillations(cases, supply, stages, buffered)]


def oscillations(cases, supply, stages, buffered=True):
    """Oscillations of many rings of one stage count at one supply, integrated together.

    cases is a list of (CellSizing, device tables, Wiring or None, stage load Branch or None). One entry is
    returned per case: the frequency, or the ColdstartError of that case (a garbled case, a stage table that
    cannot be built, a ring that dies away or does not settle).
    """
    stages = check_stages(stages)
    supply = _supply(supply)
    if isinstance(cases, (str, bytes)) or not hasattr(cases, "__iter__"):
        raise ColdstartError(f"cases {cases!r} are not a list of (sizing, tables, wiring, load)")
    found, built = [], {}
    for index, case in enumerate(cases):
        try:
            if not isinstance(case, (tuple, list)) or len(case) != 4:
                raise ColdstartError(f"case {index} is not (sizing, tables, wiring, load): {case!r}")
            sizing, tables, wiring, load = case
            if not isinstance(sizing, CellSizing):
                raise ColdstartError(f"case {index}: {sizing!r} is not a CellSizing")
            built[index] = stage_table(CellModel(sizing.delay_devices(), tables, supply), wiring, load)
            found.append(None)
        except ColdstartError as error:
            found.append(error)
    for index, result in zip(built, oscillate_many(list(built.values()), stages, supply, buffered)):
        found[index] = result
    return found
