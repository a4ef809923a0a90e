import dataclasses
import math
from dataclasses import dataclass

import numpy as np

from . import ColdstartError
from .block import CLOCK, MIDDLE, PATH_MIDDLE, PATH_SIZES, RAIL, SELECT, SELECT_N, Block, Switch, member_index
from .cell import CellModel, NoCrossing
from .layout.plan import cell_diffusion, load_diffusion
from .sizing import GROUND, INPUT, NODE_A, NODE_B, OUTPUT, SUPPLY

SELECTED_LEVEL = 0.9     # of vdd, the least supply a selected member may keep
RESTING_GAIN = 1.0       # an unselected member's cell gain stays under this
LEAST_SWING = 0.6        # of vdd, clk's DC swing at every point
MOST_FINGERS = 96        # header or clamp fingers that the search tries
PATH_FINGERS = (1, 2, 3, 4, 6, 8)   # counts of select fingers that the search tries
EDGE_SHARE = 0.3         # of the period, the longest the selected path may take to move clk by half the supply
PATH_LEAST_PFET = 1.0    # um, the shortest select pfet; shorter ones leak too much at fs
BUFFER_BOUND = 1.2       # of the buffer-limited edge, where the path stops being the limit
SWING_STEP = 1e-3        # of vdd, the least gain in the worst swing that moves the path search
CLOCK_LOAD = 100e-15     # F on clk, the charge pump's clock input
MOST_PATHS = 16          # paths per select node that the P search tries
RING_ITERATIONS = 6      # passes between the selected level and the ring's current
RING_SETTLED = 1e-6      # V
DRAW_FLOOR = 0.7         # of vdd, the lowest supply of the ring's draw curve
DRAW_POINTS = 7
LEAST_REST = 0.2         # of the unloaded rest, the bottom of the loaded rest's bracket
REST_BISECTIONS = 24


class Unreachable(ColdstartError):
    """No switch or select of the sizes tried meets the levels."""


@dataclass(frozen=True)
class SwitchLevels:
    selected: float      # V on the member's rail while it is selected, with its ring as load
    resting: float       # V on the rail while it is not, with no load
    ring: float          # A, the ring's draw at the selected level
    leak: float          # A from vdd through the switch while it is not selected, with the ring as load
    gain: float          # the member's cell gain at the resting level, nan where the cell has no threshold there
    loaded: float = math.nan   # V on the rail while it is not selected, with the ring as load
    output: float = math.nan   # V on the member's output then, the cell's threshold at the loaded level


# NETWORKS ON THE TABLES

def _renamed(devices, nets, prefix):
    """Copies of devices with their nets mapped through nets and their names prefixed."""
    return [dataclasses.replace(device, name=f"{prefix}{device.name}",
                                drain=nets.get(device.drain, device.drain), gate=nets.get(device.gate, device.gate),
                                source=nets.get(device.source, device.source), body=nets.get(device.body, device.body))
            for device in devices]


def _diffusion(devices, shares):
    return {device.name: shares(device) for device in devices}


def _network(devices, diffusion, tables, vdd, unknowns, fixed, sinks=None):
    return CellModel(devices, tables, vdd, diffusion=diffusion, unknowns=unknowns, fixed=fixed, sinks=sinks)


def _solve(model, start, what):
    try:
        return model.solve(0.0, start=start)
    except ColdstartError as error:
        raise ColdstartError(f"{what}: {error}") from None


# THE RING AS LOAD

def cell_draw(model, level, values):
    """A, from the cell's supply into its pull-ups at a solved point."""
    volts = model.voltages(level, values)
    return -sum(device_current(model, device, volts) for device in model.devices
                if device.kind == "pfet" and device.source == SUPPLY)


def ring_draw(sizing, stages, tables, supply):
    """A that the ring and its buffer draw with every node at the cell's threshold, where the ring rests before it
    starts and draws the most."""
    model = CellModel(sizing.delay_devices(), tables, supply)
    level, _ = model.threshold()
    values = model.solve(level, np.full(len(model.unknowns), supply / 2))
    return (stages + 1) * cell_draw(model, level, values)


class DrawCurve:
    """ring_draw over the supplies that a selected rail can take, interpolated. Below the grid it takes the draw at
    the lowest supply, which is more than the ring would draw there."""

    def __init__(self, sizing, stages, tables, vdd):
        self.supplies = np.linspace(DRAW_FLOOR * vdd, vdd, DRAW_POINTS)
        self.draws = np.array([ring_draw(sizing, stages, tables, supply) for supply in self.supplies])

    def __call__(self, supply):
        return float(np.interp(supply, self.supplies, self.draws))


def resting_gain(sizing, tables, level):
    try:
        return CellModel(sizing.delay_devices(), tables, level).threshold()[1]
    except NoCrossing:
        return math.nan


# SUPPLY SWITCH

def _switch_network(switch, tables, vdd, selected, sink=0.0):
    devices = [device for device in switch.devices() if device.name.startswith(("MH", "MC"))]
    unknowns = [RAIL] + ([MIDDLE] if switch.headers == 2 else [])
    fixed = {SELECT_N: 0.0 if selected else vdd, SELECT: vdd if selected else 0.0}
    return _network(devices, _diffusion(devices, load_diffusion), tables, vdd, unknowns, fixed, {RAIL: sink})


def rail_level(switch, tables, vdd, selected, sink=0.0):
    """V on the rail, and on the middle node of a two-header switch, for a constant draw from the rail."""
    model = _switch_network(switch, tables, vdd, selected, sink)
    start = np.full(len(model.unknowns), vdd if selected else vdd / 3)
    return _solve(model, start, f"switch of {switch.member}, {'selected' if selected else 'not selected'}")


def switch_leak(switch, tables, vdd, values):
    """A from vdd into the first header at a solved rest."""
    model = _switch_network(switch, tables, vdd, False)
    volts = model.voltages(0.0, values)
    first = next(device for device in model.devices if device.source == SUPPLY)
    return -device_current(model, first, volts)


def selected_level(switch, curve, tables, vdd):
    """V on the rail of the selected member and the ring's draw there, from a few passes between the two."""
    selected, draw = vdd, math.nan
    for _ in range(RING_ITERATIONS):
        draw = curve(selected)
        level = float(rail_level(switch, tables, vdd, True, draw)[0])
        settled = abs(level - selected) < RING_SETTLED
        selected = level
        if settled:
            break
    return selected, draw


def resting(switch, sizing, tables, vdd):
    """Resting level, leak and the cell's gain at that level, with no ring load, which would only pull it lower."""
    rest = rail_level(switch, tables, vdd, False)
    level = float(rest[0])
    return level, switch_leak(switch, tables, vdd, rest), resting_gain(sizing, tables, level)


def loaded_rest(switch, sizing, stages, tables, vdd, start):
    """Rail and output of an unselected member with its ring as load, by bisection between vss and the rest with
    no load. A ring whose cell gain is under one has a single rest, every node at the cell's threshold, and the
    buffer's output sits there too."""
    def excess(level):
        model = _switch_network(switch, tables, vdd, False, ring_draw(sizing, stages, tables, level))
        values = np.full(len(model.unknowns), level)
        if switch.headers == 2:
            inner = _network(model.devices, _diffusion(model.devices, load_diffusion), tables, vdd, [MIDDLE],
                             {**model.fixed, RAIL: level},
                             model.sinks)
            values[1] = _solve(inner, [level], f"switch of {switch.member}, middle node")[0]
        return model.evaluate(0.0, values)[0][0], values

    low, high = LEAST_REST * start, start
    if excess(low)[0] < 0:
        raise ColdstartError(f"switch of {switch.member}: the ring draws more than the switch passes even at "
                             f"{low * 1e3:.3g} mV")
    for _ in range(REST_BISECTIONS):
        middle = (low + high) / 2
        if excess(middle)[0] > 0:
            low = middle
        else:
            high = middle
    level = (low + high) / 2
    output, _ = CellModel(sizing.delay_devices(), tables, level).threshold()
    return level, output, switch_leak(switch, tables, vdd, excess(level)[1])


def switch_levels(switch, sizing, stages, curve, tables, vdd):
    """Levels of one member's switch at one point. Where the member is not selectable there, curve is None and the
    selected level is left as nan."""
    selected, draw = selected_level(switch, curve, tables, vdd) if curve else (math.nan, math.nan)
    level, _, gain = resting(switch, sizing, tables, vdd)
    loaded, output, leak = loaded_rest(switch, sizing, stages, tables, vdd, level)
    return SwitchLevels(selected, level, draw, leak, gain, loaded, output)


def meets(levels, vdd):
    """Reasons that the levels fail the switch rules, or none."""
    found = []
    if not math.isnan(levels.selected) and levels.selected < SELECTED_LEVEL * vdd:
        found.append(f"selected level {levels.selected / vdd:.3f} of vdd is under {SELECTED_LEVEL}")
    if math.isnan(levels.gain) or levels.gain >= RESTING_GAIN:
        found.append(f"cell gain {levels.gain:.3g} at the resting level {levels.resting / vdd:.3f} of vdd is not "
                     f"under {RESTING_GAIN:g}")
    return found


def _least(count_ok, most):
    """The least count from 1 to most for which count_ok holds, which is taken to hold for every larger count,
    or None."""
    if not count_ok(most):
        return None
    low, high = 0, most
    while high - low > 1:
        middle = (low + high) // 2
        if count_ok(middle):
            high = middle
        else:
            low = middle
    return high


def size_switch(member, sizing, stages, tables, serving, vdd, most=MOST_FINGERS, path=1):
    """A switch that meets the switch rules at every point of tables, selectable at the points in serving.

    The least header that keeps the selected level with one clamp finger is found first, then the least clamp that
    holds every resting gain under one, and the header grows a finger at a time while the clamp's own leak pulls
    the selected level under its bound. A one-header switch is tried before a two-header one."""
    curves = {point: DrawCurve(sizing, stages, tables[point], vdd) for point in serving}

    def selected_ok(switch):
        return all(selected_level(switch, curves[point], tables[point], vdd)[0] >= SELECTED_LEVEL * vdd
                   for point in serving)

    def resting_ok(switch):
        return all(resting(switch, sizing, point_tables, vdd)[2] < RESTING_GAIN for point_tables in tables.values())

    misses = []
    for headers in (1, 2):
        header = _least(lambda count: selected_ok(Switch(member, count, 1, path, headers)), most)
        if header is None:
            misses.append(f"{headers} header(s): {most} header fingers do not keep {SELECTED_LEVEL} of vdd")
            continue
        while header <= most:
            clamp = _least(lambda count: resting_ok(Switch(member, header, count, path, headers)), most)
            if clamp is None:
                misses.append(f"{headers} header(s) of {header} fingers: {most} clamp fingers do not hold the "
                              f"resting gain under {RESTING_GAIN:g}")
                break
            switch = Switch(member, header, clamp, path, headers)
            if selected_ok(switch):
                return switch, {point: switch_levels(switch, sizing, stages, curves.get(point), point_tables, vdd)
                                for point, point_tables in tables.items()}
            header += 1
        else:
            misses.append(f"{headers} header(s): no header of up to {most} fingers keeps the level beside its clamp")
    raise Unreachable(f"no switch serves {member}: " + "; ".join(misses))


# SELECT NODE

@dataclass(frozen=True)
class Path:
    """One member's buffer and path into a select node. supply is the buffer's, the member's rail."""
    switch: Switch
    sizing: object       # CellSizing of the member, whose delay cell is its buffer
    supply: float
    selected: bool = False
    copies: int = 1      # equal paths in parallel


def _path_devices(path, index, tables, vdd, high):
    """Devices, junction shares, fixed nets and unknowns of one path and its buffer. A selected buffer's input sits
    at vss (high) or at its rail, and an unselected one's at the cell's threshold."""
    nets = {OUTPUT: f"out{index}", PATH_MIDDLE: f"path{index}", SELECT_N: f"sel_n{index}", SELECT: f"sel{index}"}
    select = [dataclasses.replace(device, fingers=device.fingers * path.copies)
              for device in path.switch.devices() if device.name.startswith("MP")]
    select = _renamed(select, nets, f"P{index}")
    diffusion = _diffusion(select, load_diffusion)

    buffer = path.sizing.delay_devices()
    shares = cell_diffusion(path.sizing.name, buffer)
    nets = {INPUT: f"in{index}", OUTPUT: f"out{index}", SUPPLY: f"rail{index}", NODE_A: f"a{index}",
            NODE_B: f"b{index}"}
    scaled = [dataclasses.replace(device, fingers=device.fingers * path.copies) for device in buffer]
    renamed = _renamed(scaled, nets, f"B{index}")
    diffusion.update({device.name: shares[original.name] * path.copies for device, original in zip(renamed, buffer)})

    if path.selected:
        level = 0.0 if high else path.supply
    else:
        level, _ = CellModel(buffer, tables, path.supply).threshold()
    fixed = {f"sel_n{index}": 0.0 if path.selected else vdd, f"sel{index}": vdd if path.selected else 0.0,
             f"in{index}": level, f"rail{index}": path.supply}
    return select + renamed, diffusion, fixed, [f"path{index}", f"out{index}", f"a{index}", f"b{index}"]


def clock_level(paths, tables, vdd, high):
    """V on clk with the selected member's buffer input at vss (high) or at its rail (low), and every unselected
    member at its rest."""
    if sum(path.selected for path in paths) != 1:
        raise ColdstartError(f"select node: {sum(path.selected for path in paths)} selected paths, where one is needed")
    devices, diffusion, fixed, unknowns = [], {}, {}, [CLOCK]
    for index, path in enumerate(paths):
        found, shares, levels, nodes = _path_devices(path, index, tables, vdd, high)
        devices += found
        diffusion.update(shares)
        fixed.update(levels)
        unknowns += nodes
    model = _network(devices, diffusion, tables, vdd, unknowns, fixed)
    start = np.full(len(unknowns), vdd / 2)
    return float(_solve(model, start, f"select node, clk {'high' if high else 'low'}")[0])


def clock_swing(paths, tables, vdd):
    high = clock_level(paths, tables, vdd, True)
    low = clock_level(paths, tables, vdd, False)
    return (high - low) / vdd, high, low


def device_current(model, device, volts):
    """A from drain to source of one device at the given node voltages, channel only."""
    sign = select_sign(device.kind)
    table = model.tables[device.kind]
    drain, gate, source, body = (volts[device.drain], volts[device.gate], volts[device.source], volts[device.body])
    current = table.id(sign * (gate - source), sign * (drain - source), sign * (source - body), length=device.length,
                       finger_width=device.finger_width)
    return sign * device.fingers * current


def select_sign(kind):
    return 1.0 if kind == "nfet" else -1.0


def edge_time(path, tables, vdd, rising):
    """s for the selected path to move the clock load by half the supply from mid-level, with clk held there."""
    found, shares, levels, nodes = _path_devices(path, 0, tables, vdd, high=rising)
    fixed = {**levels, CLOCK: vdd / 2}
    model = _network(found, shares, tables, vdd, nodes, fixed)
    values = _solve(model, np.full(len(nodes), vdd / 2), f"edge of {path.switch.member}")
    volts = model.voltages(0.0, values)
    last = next(device for device in found if CLOCK in (device.drain, device.source))
    current = device_current(model, last, volts)
    into_clock = -current if last.drain == CLOCK else current
    if (into_clock > 0) != rising:
        return math.inf
    return CLOCK_LOAD * (vdd / 2) / abs(into_clock)


def path_options(kind):
    widths, lengths = PATH_SIZES[kind]
    return [(kind, width, length) for width in widths for length in lengths]


def _slowest_edge(switch, sizing, serving, levels, tables, hz, vdd):
    """(share of the period, point) of the slowest edge of the selected path over the points the member serves."""
    return max((edge_time(Path(switch, sizing, levels[point].selected, True), tables[point], vdd, rising) * hz[point],
                point) for point in serving for rising in (True, False))


def path_choices(switch, sizing, serving, levels, tables, hz, vdd):
    """Every select path of the member whose slowest edge is within its bound, and whether the member's buffer sets
    that bound. The bound is EDGE_SHARE of the period where some path meets it, else BUFFER_BOUND times the
    fastest edge that any path gives, since the member's own buffer is then the limit."""
    options = [dataclasses.replace(switch, path=fingers, path_kind=kind, path_width=width, path_length=length)
               for kind, width, length in path_options("pfet") + path_options("nfet")
               if (kind == "pfet" and length >= PATH_LEAST_PFET) or (kind == "nfet" and width == max(PATH_SIZES["nfet"][0]))
               for fingers in PATH_FINGERS]
    slowest = {option: _slowest_edge(option, sizing, serving, levels, tables, hz, vdd)[0] for option in options}
    fastest = min(slowest.values())
    limited = fastest > EDGE_SHARE
    bound = BUFFER_BOUND * fastest if limited else EDGE_SHARE
    return [option for option in options if slowest[option] <= bound], limited


def _fewest(choices):
    return min(choices, key=lambda option: (option.path, option.path_kind != "pfet", option.path_length))


def _worst_swing(members, switches, levels, serving, sizings, tables, vdd):
    return min(found[0] for found in _block_swings(members, switches, levels, serving, sizings, tables, vdd).values())


def choose_paths(members, switches, sizings, levels, serving, tables, hz, vdd, worst=None):
    """Select paths of every member. From the fewest fingers within each member's edge bound, each member in turn
    takes the path that most raises the worst DC swing of clk over the points. worst, where given, maps a list of
    path choices ({member: Switch}) to their worst swings, and may run them in parallel."""
    if worst is None:
        def worst(trials):
            return [_worst_swing(members, trial, levels, serving, sizings, tables, vdd) for trial in trials]
    choices, limited = {}, []
    for member in members:
        where = sorted(point for point, name in serving.items() if name == member)
        choices[member], slow = path_choices(switches[member], sizings[member], where, levels[member], tables, hz, vdd)
        if slow:
            limited.append(member)
    chosen = {member: _fewest(choices[member]) for member in members}
    best = worst([chosen])[0]
    for member in members:
        trials = [{**chosen, member: option} for option in choices[member] if option != chosen[member]]
        for trial, found in zip(trials, worst(trials)):
            if found > best + SWING_STEP:
                chosen, best = trial, found
    return chosen, limited


def paths_per_node(serving, levels, sizings, switches, tables, vdd, most=MOST_PATHS):
    """P, the most paths per select node for which clk swings at least LEAST_SWING of vdd at every point, with the
    point's member selected and the other paths all copies of one unselected member at its rest, the worst one."""
    best = 0
    for count in range(1, most + 1):
        for point, point_tables in tables.items():
            member = serving[point]
            selected = Path(switches[member], sizings[member], levels[member][point].selected, True)
            others = [name for name in switches if name != member]
            if count > 1 and not others:
                return best
            trials = [[selected]] if count == 1 else [
                [selected, Path(switches[name], sizings[name], levels[name][point].loaded, copies=count - 1)]
                for name in others]
            if min(clock_swing(paths, point_tables, vdd)[0] for paths in trials) < LEAST_SWING:
                return best
        best = count
    return best


def groups(order, most):
    """Members in balance order split into groups of at most most paths each, with at most most groups on the top
    node, or none where one node holds them all."""
    if most < 1:
        raise Unreachable(f"no select node gives clk a swing of {LEAST_SWING} of vdd even with one path")
    count = len(order)
    if count <= most:
        return ()
    needed = -(-count // most)
    if needed > most:
        raise Unreachable(f"{count} members need {needed} groups of at most {most} paths, and the top select node "
                          f"holds at most {most} group buffers")
    size = -(-count // needed)
    return tuple(tuple(order[start:start + size]) for start in range(0, count, size))


# THE WHOLE PLAN

def plan_block(sizings, sized, serving, tables, vdd, balance_order, hz, worst=None):
    """The Block and its figures. sizings are by member, sized maps each member to its size_switch result, serving
    maps each point to its member, tables are by point, balance_order lists the members from the pull-down strong
    end to the pull-up strong one, hz is the predicted frequency at each point and worst is as choose_paths takes
    it."""
    members = sorted(sizings, key=member_index)
    switches = {member: sized[member][0] for member in members}
    levels = {member: sized[member][1] for member in members}

    # SELECT PATHS
    switches, limited = choose_paths(members, switches, sizings, levels, serving, tables, hz, vdd, worst)
    swings = _block_swings(members, switches, levels, serving, sizings, tables, vdd)

    # A select that no grouping can serve is built flat and reported, so that the benches measure what it gives
    most = paths_per_node(serving, levels, sizings, switches, tables, vdd)
    try:
        grouped, miss = groups(balance_order, most), None
    except Unreachable as error:
        grouped, miss = (), str(error)
    block = Block(tuple(switches[member] for member in members), grouped)
    seconds = {point: edges(switches[member], sizings[member], levels[member][point], tables[point], vdd)
               for point, member in serving.items()}
    figures = {
        "select_miss": miss,
        "paths_per_node": most,
        "buffer_limited": limited,
        "edges": seconds,
        "edge_shares": {point: {edge: time * hz[point] for edge, time in found.items()}
                        for point, found in seconds.items()},
        "switches": {member: {point: dataclasses.asdict(found) for point, found in levels[member].items()}
                     for member in members},
        "header_area_um2": {member: switch_area(switches[member]) for member in members},
        "clock": {point: {"member": serving[point], "swing": found[0], "high": found[1], "low": found[2]}
                  for point, found in swings.items()},
        "current": block_current(members, serving, levels),
    }
    return block, figures


def edges(switch, sizing, levels, tables, vdd):
    selected = Path(switch, sizing, levels.selected, True)
    return {"rise": edge_time(selected, tables, vdd, True), "fall": edge_time(selected, tables, vdd, False)}


def _block_swings(members, switches, levels, serving, sizings, tables, vdd):
    found = {}
    for point, point_tables in tables.items():
        member = serving[point]
        paths = [Path(switches[name], sizings[name],
                      levels[name][point].selected if name == member else levels[name][point].loaded, name == member)
                 for name in members]
        found[point] = clock_swing(paths, point_tables, vdd)
    return found


def switch_area(switch):
    devices = [device for device in switch.devices() if device.name.startswith("MH")]
    return sum(device.fingers * device.finger_width * device.length for device in devices)


def block_current(members, serving, levels):
    """A from vdd at every point: the selected ring's draw at rest, the most it takes, and every unselected
    switch's leak."""
    found = {}
    for point, member in serving.items():
        leak = sum(levels[name][point].leak for name in members if name != member)
        ring = levels[member][point].ring
        found[point] = {"member": member, "ring": ring, "leak": leak, "total": ring + leak}
    return found

