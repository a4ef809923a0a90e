import math
from collections import defaultdict
from dataclasses import dataclass, field

import gdstk

from .. import ColdstartError
from ..sizing import GROUND, INPUT, OUTPUT, SUPPLY, RingPlan, check_stages, ring_name, stage_nodes
from . import rules
from .cells import HALF, CellLayout, draw_cell, save
from .devices import nanometres
from .plan import contacts

HALF_VIA = rules.VIA_SIDE // 2
ACROSS = HALF_VIA + rules.VIA_ENCLOSURE        # metal each side of a via, across a wire (via.4a, m2.4)
ALONG = HALF_VIA + rules.VIA_END_ENCLOSURE     # metal past a via at a wire's end (via.5a, m2.5)
PINS = (rules.METAL1_PIN, rules.METAL2_PIN)
LATCHUP = 15000                                # LU.3, pdiff to the nearest ntap contact


@dataclass
class RingLayout(CellLayout):
    stages: int = 0
    nodes: dict = field(default_factory=dict)  # stage node: (layer, x, y) in nm
    loads: dict = field(default_factory=dict)  # stage node: gate boxes of its load fingers in nm


def _box(polygon):
    (left, bottom), (right, top) = polygon.bounding_box()
    return tuple(round(value * 1000) for value in (left, bottom, right, top))


def _rectangle(box, layer):
    return gdstk.rectangle((box[0] / 1000, box[1] / 1000), (box[2] / 1000, box[3] / 1000),
                           layer=layer[0], datatype=layer[1])


def _polygons(cell, layer):
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


def _gap(first, second):
    return max(second[0] - first[2], first[0] - second[2], second[1] - first[3], first[1] - second[3])


def pin_box(layout, port):
    """The met1 pin under the label of port, in nm."""
    _, x, y = layout.ports[port]
    found = [_box(polygon) for polygon in _polygons(layout.cell, rules.METAL1_PIN) if polygon.contain((x / 1000, y / 1000))]
    if not found:
        raise ColdstartError(f"layout: cell {layout.name} has no met1 pin under its {port} label")
    return found[0]


def via_landing(layout, port):
    """met1 under a via at the label of port: the pin pad when it already holds the via, else the pad grown to
    hold it, across or along, wherever the grown pad keeps m1.2 spacing to the other met1 of the cell."""
    _, x, y = layout.ports[port]
    point = (x / 1000, y / 1000)
    pad = pin_box(layout, port)
    metal = _polygons(layout.cell, rules.METAL1)
    own = [polygon for polygon in metal if polygon.contain(point)]
    others = [polygon for polygon in metal if not polygon.contain(point)]

    candidates = []
    for half_x, half_y in ((ALONG, ACROSS), (ACROSS, ALONG)):
        need = (x - half_x, y - half_y, x + half_x, y + half_y)
        candidates.append((min(pad[0], need[0]), min(pad[1], need[1]), max(pad[2], need[2]), max(pad[3], need[3])))
    for landing in candidates:
        if not gdstk.boolean(_rectangle(landing, rules.METAL1), own, "not"):
            return landing
    left, bottom, right, top = layout.outline
    for landing in candidates:
        space = rules.METAL1_SPACE
        grown = (landing[0] - space, landing[1] - space, landing[2] + space, landing[3] + space)
        inside = (landing[0] - left >= rules.HALO and landing[1] - bottom >= rules.HALO
                  and right - landing[2] >= rules.HALO and top - landing[3] >= rules.HALO)
        if inside and not gdstk.boolean(_rectangle(grown, rules.METAL1), others, "and"):
            return landing
    raise ColdstartError(f"layout: cell {layout.name}: no room to grow the {port} pad of met1 round a via")


def wire_boxes(points):
    """met2 of a track's width through Manhattan via centres, ending far enough past the end vias for m2.5."""
    points = [point for index, point in enumerate(points) if index == 0 or point != points[index - 1]]
    if len(points) == 1:
        x, y = points[0]
        return [(x - ALONG, y - ACROSS, x + ALONG, y + ACROSS)]
    boxes = []
    last = len(points) - 2
    for index, ((x0, y0), (x1, y1)) in enumerate(zip(points, points[1:])):
        if x0 != x1 and y0 != y1:
            raise ColdstartError(f"layout: met2 from {x0, y0} to {x1, y1} is not Manhattan")
        before = ALONG if index == 0 else ACROSS
        after = ALONG if index == last else ACROSS
        if y0 == y1:
            step = 1 if x1 > x0 else -1
            xs = (x0 - step * before, x1 + step * after)
            boxes.append((min(xs), y0 - ACROSS, max(xs), y0 + ACROSS))
        else:
            step = 1 if y1 > y0 else -1
            ys = (y0 - step * before, y1 + step * after)
            boxes.append((x0 - ACROSS, min(ys), x0 + ACROSS, max(ys)))
    return boxes


def check_spacing(name, wires):
    """Boxes of different nets must lie m2.2 apart in x or in y."""
    nets = sorted(wires)
    for index, net in enumerate(nets):
        for other in nets[index + 1:]:
            if any(_gap(box, found) < rules.METAL2_SPACE for box in wires[net] for found in wires[other]):
                raise ColdstartError(f"layout: ring {name}: met2 of {net} and {other} are closer than m2.2")


def tap_contacts(layout, y):
    """x of the centre of every tap contact on the rail whose centre line is y, in nm."""
    taps = _polygons(layout.cell, rules.TAP)
    found = []
    for polygon in _polygons(layout.cell, rules.LICON):
        left, bottom, right, top = _box(polygon)
        x = (left + right) // 2
        if (bottom + top) // 2 == y and any(tap.contain((x / 1000, y / 1000)) for tap in taps):
            found.append(x)
    return sorted(found)


def farthest(xs, low, high):
    """Greatest distance in x from a point of [low, high] to the nearest of the sorted xs."""
    points = [low, high] + [(a + b) / 2 for a, b in zip(xs, xs[1:]) if low <= (a + b) / 2 <= high]
    return max(min(abs(point - x) for x in xs) for point in points)


def draw_loads(stage, load, nodes, name):
    """Load fingers of every stage node in a row over the cells, in the n-well of the supply rail.

    A finger lies along x with a terminal at each end, and each column of terminals goes down to the supply rail
    on li. The fingers of one node share a poly plate, contacted under its left end at the end of a met2 branch
    from the node's wire, over the cell that the node drives. Returns the boxes by layer, the met2 branches and
    the gates by node, and the top of the row, in nm."""
    width = nanometres(load.finger_width, f"layout: ring {name} load finger width")
    length = nanometres(load.length, f"layout: ring {name} load length")
    left, _, right, _ = stage.outline
    pitch = right - left
    span = length + 2 * rules.TERMINAL

    # ROWS OVER THE SUPPLY RAIL: THE GATE CONTACTS, THEN THE FINGERS
    rail = pin_box(stage, SUPPLY)
    centre = (rail[1] + rail[3]) // 2
    contact_y = rules.up(max(rail[3] + rules.METAL1_SPACE + ACROSS,
                             centre + HALF + rules.LOCAL_SPACE + rules.GATE_LOCAL // 2,
                             centre + rules.TAP_HEIGHT // 2 + rules.POLY_TO_DIFF + rules.POLY_ENCLOSURE + HALF))
    rows = [contact_y + HALF + rules.POLY_CONTACT_TO_PDIFF + index * (width + rules.DIFF_SPACE)
            for index in range(load.fingers)]
    top = rows[-1] + width
    across = contacts(width)

    # Both columns of terminals land on the rail's li, which runs over the tap only. A finger that fits there also
    # keeps the load clear of the next cell's, since the tap ends well inside the cell.
    found = tap_contacts(stage, centre)
    if not found:
        raise ColdstartError(f"layout: cell {stage.name} has no tap contact on its supply rail")
    rail_li = _box(next(polygon for polygon in _polygons(stage.cell, rules.LOCAL)
                        if polygon.contain((found[0] / 1000, centre / 1000))))
    offset = max(rules.WELL_ENCLOSURE, rail_li[0] - rules.CONTACT_TO_GATE - left)
    if offset + span - rules.CONTACT_TO_GATE > rail_li[2] - left:
        raise ColdstartError(f"layout: ring {name}: a load finger of {load.length:g} um is longer than the li of "
                             f"the supply rail of {stage.name}, {(rail_li[2] - rail_li[0]) / 1000:g} um")

    # The supply rail's tap is the only one under the loads
    taps = [x + index * pitch for index in range(len(nodes) + 1) for x in found]
    reach = max(math.hypot(farthest(taps, left + index * pitch + offset, left + index * pitch + offset + span),
                           top - centre) for index in range(len(nodes)))
    if reach >= LATCHUP:
        raise ColdstartError(f"layout: ring {name}: a load of {load.fingers} fingers reaches {reach / 1000:.3g} um "
                             f"from the supply tap, over the {LATCHUP / 1000:g} um of LU.3")

    boxes, branches, gates = defaultdict(list), {}, {}
    for index, node in enumerate(nodes):
        start = left + index * pitch + offset
        gate_left = start + rules.TERMINAL
        gate_right = gate_left + length
        strips = (start + rules.CONTACT_TO_GATE, gate_right + rules.CONTACT_TO_GATE)
        x = strips[0] + rules.CONTACT + rules.LOCAL_SPACE + rules.LOCAL_ENCLOSURE + HALF

        # FINGERS AND THEIR TERMINALS ON THE RAIL
        gates[node] = []
        for y in rows:
            boxes[rules.DIFF].append((start, y, gate_right + rules.TERMINAL, y + width))
            gates[node].append((gate_left, y, gate_right, y + width))
            for strip in strips:
                boxes[rules.LICON] += [(strip, y + step, strip + rules.CONTACT, y + step + rules.CONTACT)
                                       for step in across]
        for strip in strips:
            boxes[rules.LOCAL].append((strip, centre - HALF, strip + rules.CONTACT,
                                       rows[-1] + across[-1] + rules.CONTACT + rules.LOCAL_ENCLOSURE))

        # GATE PLATE, ITS CONTACT AND THE BRANCH OF THE NODE
        boxes[rules.POLY].append((gate_left, rows[0] - rules.GATE_EXTENSION, gate_right, top + rules.GATE_EXTENSION))
        poly = HALF + rules.POLY_END_ENCLOSURE
        boxes[rules.POLY].append((x - poly, contact_y - HALF - rules.POLY_ENCLOSURE, x + poly, rows[0]))
        cut = (x - HALF, contact_y - HALF, x + HALF, contact_y + HALF)
        boxes[rules.LICON].append(cut)
        boxes[rules.MCON].append(cut)
        boxes[rules.NPC].append((cut[0] - rules.NPC_ENCLOSURE, cut[1] - rules.NPC_ENCLOSURE,
                                 cut[2] + rules.NPC_ENCLOSURE, cut[3] + rules.NPC_ENCLOSURE))
        boxes[rules.LOCAL].append((cut[0] - rules.LOCAL_ENCLOSURE, contact_y - rules.GATE_LOCAL // 2,
                                   cut[2] + rules.LOCAL_ENCLOSURE, contact_y + rules.GATE_LOCAL // 2))
        boxes[rules.METAL1].append((x - ALONG, contact_y - ACROSS, x + ALONG, contact_y + ACROSS))
        boxes[rules.VIA].append((x - HALF_VIA, contact_y - HALF_VIA, x + HALF_VIA, contact_y + HALF_VIA))
        _, in_x, in_y = stage.ports[INPUT]
        corner = (in_x + index * pitch, stage.ports[OUTPUT][2] if index else in_y)
        branches[node] = wire_boxes([corner, (corner[0], contact_y), (x, contact_y)])

    # WELL AND IMPLANTS ALONG THE WHOLE ROW
    end = left + (len(nodes) + 1) * pitch
    boxes[rules.NWELL].append((left, centre, end, top + rules.WELL_ENCLOSURE))
    boxes[rules.PSDM].append((left, rows[0] - rules.IMPLANT_ENCLOSURE, end, top + rules.IMPLANT_ENCLOSURE))
    boxes[rules.LVTN].append((left, rows[0] - rules.LVTN_ENCLOSURE, end, top + rules.LVTN_ENCLOSURE))
    return boxes, branches, gates, top + rules.WELL_ENCLOSURE


def ring_plan_of(name, plan):
    """The RingPlan of a plan or a stage count, checked again, since a plan can be changed after it was made."""
    if isinstance(plan, RingPlan):
        return RingPlan(check_stages(f"ring {name}", plan.stages), plan.load)
    return RingPlan(check_stages(f"ring {name}", plan))


def draw_ring(sizing, plan, name=None):
    """A row of the member's delay cell: stages 1 to n, then the buffer on n1. Each stage output goes to the next
    cell's input on met2, and n1 runs back from the buffer's input to the first stage on met2 under the ground rail.
    plan is the RingPlan or a stage count alone. A plan with a load adds a row of load fingers over the cells."""
    name = name or ring_name(sizing.name)
    plan = ring_plan_of(name, plan)
    stages = plan.stages
    stage = draw_cell(sizing.name, sizing.delay_devices())
    left, bottom, right, top = stage.outline
    pitch = right - left
    nodes = stage_nodes(stages)

    def place(port, index):
        _, x, y = stage.ports[port]
        return x + index * pitch, y

    # ROW OF CELLS, WITHOUT THEIR PINS AND LABELS
    shapes = defaultdict(list)
    for index in range(stages + 1):
        for polygon in stage.cell.polygons:
            layer = (polygon.layer, polygon.datatype)
            if layer not in PINS:
                shapes[layer].append(polygon.copy().translate(index * pitch / 1000, 0))

    # STAGE LINKS AND FEEDBACK
    wires = defaultdict(list)
    for index in range(stages):
        start, end = place(OUTPUT, index), place(INPUT, index + 1)
        wires[nodes[(index + 1) % stages]] += wire_boxes([start, (end[0], start[1]), end])
    track = pin_box(stage, GROUND)[1] - ACROSS
    first, buffer = place(INPUT, 0), place(INPUT, stages)
    wires[nodes[0]] += wire_boxes([buffer, (buffer[0], track), (first[0], track), first])
    loads = {}
    if plan.load is not None:
        boxes, branches, loads, row_top = draw_loads(stage, plan.load, nodes, name)
        top = max(top, row_top + rules.HALO)
        for layer, found in boxes.items():
            shapes[layer] += [_rectangle(box, layer) for box in found]
        for node, found in branches.items():
            wires[node] += found
    check_spacing(name, wires)

    # VIAS ON GROWN PADS
    landings = {port: via_landing(stage, port) for port in (INPUT, OUTPUT)}
    vias = [(OUTPUT, index) for index in range(stages)] + [(INPUT, index) for index in range(stages + 1)]
    for port, index in vias:
        x, y = place(port, index)
        landing = landings[port]
        shapes[rules.METAL1].append(_rectangle((landing[0] + index * pitch, landing[1],
                                                landing[2] + index * pitch, landing[3]), rules.METAL1))
        shapes[rules.VIA].append(_rectangle((x - HALF_VIA, y - HALF_VIA, x + HALF_VIA, y + HALF_VIA), rules.VIA))
    for boxes in wires.values():
        shapes[rules.METAL2] += [_rectangle(box, rules.METAL2) for box in boxes]

    cell = gdstk.Cell(name)
    for layer, found in sorted(shapes.items()):
        if layer not in rules.CUTS:
            found = gdstk.boolean(found, [], "or", layer=layer[0], datatype=layer[1])
        cell.add(*found)

    # LABELS AND PINS: RAILS, THE BUFFER'S OUTPUT, AND EVERY STAGE OUTPUT ON ITS MET2
    ports, labelled, pins = {}, {}, {}
    for port in (SUPPLY, GROUND):
        pin = pin_box(stage, port)
        pins[port] = (pin[0], pin[1], pin[2] + stages * pitch, pin[3])  # the rails of the row join
        ports[port] = (rules.METAL1, *place(port, 0))
    pin = pin_box(stage, OUTPUT)
    pins[OUTPUT] = (pin[0] + stages * pitch, pin[1], pin[2] + stages * pitch, pin[3])
    ports[OUTPUT] = (rules.METAL1, *place(OUTPUT, stages))
    for index in range(stages):
        labelled[nodes[(index + 1) % stages]] = (rules.METAL2, *place(OUTPUT, index))
    for net, (metal, x, y) in {**ports, **labelled}.items():
        label, pin = rules.LABELS[metal]
        cell.add(gdstk.Label(net, (x / 1000, y / 1000), layer=label[0], texttype=label[1]))
        if net in pins:
            cell.add(_rectangle(pins[net], pin))

    outline = (left, min(bottom, track - ACROSS - rules.HALO), left + (stages + 1) * pitch, top)
    return RingLayout(name, cell, outline, ports, stages, labelled, loads)


def write_ring(path, sizing, plan, name=None):
    """Write the ring of plan (a RingPlan or a stage count) alone, as its top cell, to the GDS file path, and
    return that path."""
    return save(path, draw_ring(sizing, plan, name).cell)
