from dataclasses import dataclass, field

import gdstk

from .. import ColdstartError
from ..block import BLOCK, CLOCK, RAIL, SELECT, SELECT_N, output_net, rail_net
from ..sizing import GROUND, OUTPUT, SUPPLY, ring_plan
from . import rules
from .cells import draw_cell, save
from .devices import Shapes
from .ring import ACROSS, ALONG, HALF_VIA, draw_ring, pin_box, via_landing, wire_boxes
from .switch import draw_switch

GAP = 1000            # between member rows
RAIL_COLUMN = 500     # from the widest ring to the met2 riser of each member's rail
OUTPUT_COLUMN = 1200  # from the widest ring to the met2 riser of each member's output
SWITCH_COLUMN = 3000  # from the widest ring to the switches
SPINE_PITCH = 1000    # met1 spines of vdd, vss and clk right of the switches
PIN_LENGTH = 1000


@dataclass
class Member:
    switch: object
    ring: object
    switch_layout: object
    landing: tuple                            # met1 under the via on the ring's output, ring coordinates
    ring_at: tuple = (0, 0)
    switch_at: tuple = (0, 0)


@dataclass
class BlockLayout:
    name: str
    cell: gdstk.Cell
    outline: tuple                                  # nm
    ports: dict                                     # net: (layer, x, y) in nm
    probes: dict = field(default_factory=dict)      # member output: (layer, x, y) in nm
    members: list = field(default_factory=list)

    @property
    def size(self):
        left, bottom, right, top = self.outline
        return (right - left) / 1000, (top - bottom) / 1000


def _gap(first, second):
    return max(second[0] - first[2], first[0] - second[2], second[1] - first[3], first[1] - second[3])


def _shift(box, at):
    return (box[0] + at[0], box[1] + at[1], box[2] + at[0], box[3] + at[1])


def _centre(box):
    return rules.down((box[1] + box[3]) // 2)


def _member(switch, sizings, plans):
    if switch.member not in sizings:
        raise ColdstartError(f"layout: {BLOCK}: no sizing for member {switch.member}")
    sizing = sizings[switch.member]
    ring = draw_ring(sizing, ring_plan(plans, switch.member))
    stage = draw_cell(sizing.name, sizing.delay_devices())
    pitch = stage.outline[2] - stage.outline[0]
    landing = _shift(via_landing(stage, OUTPUT), (ring.stages * pitch, 0))
    return Member(switch, ring, draw_switch(switch), landing)


def draw_block(block, sizings, plans):
    """The member rings stacked from m0 up, each with its switch to the right, the switch's rail bus in line
    with the ring's supply rail. vss joins the rings' ground rails on the left and the switches on the right,
    through one met1 line under the block. sizings maps each delay cell to its CellSizing, plans each delay cell
    to its RingPlan or stage count."""
    members = [_member(switch, sizings, plans) for switch in block.switches]

    # PLACEMENT
    widest = max(member.ring.outline[2] - member.ring.outline[0] for member in members)
    rail_x, output_x = widest + RAIL_COLUMN, widest + OUTPUT_COLUMN
    cursor = 0
    for member in members:
        ring, layout = member.ring, member.switch_layout
        supply_y = ring.ports[SUPPLY][2]
        rise = supply_y - _centre(layout.pins[RAIL][1])
        bottom = min(ring.outline[1], layout.outline[1] + rise)
        top = max(ring.outline[3], layout.outline[3] + rise)
        member.ring_at = (-ring.outline[0], cursor - bottom)
        member.switch_at = (widest + SWITCH_COLUMN - layout.outline[0], cursor - bottom + rise)
        cursor += top - bottom + GAP
    switches_right = max(member.switch_layout.outline[2] + member.switch_at[0] for member in members)
    supply_x = switches_right + rules.RAIL // 2 + rules.HALO + rules.METAL1_SPACE
    ground_x = supply_x + SPINE_PITCH
    clock_x = ground_x + SPINE_PITCH
    right = clock_x + rules.RAIL // 2 + PIN_LENGTH
    base = -GAP - rules.RAIL // 2
    left_x = -rules.METAL1_SPACE - rules.RAIL

    shapes, wires, ports, probes = Shapes(), {}, {}, {}

    def route(net, points):
        boxes = wire_boxes(points)
        for box in boxes:
            shapes.add(rules.METAL2, *box)
        wires.setdefault(net, []).extend(boxes)
        return boxes

    def via(x, y):
        shapes.add(rules.VIA, x - HALF_VIA, y - HALF_VIA, x + HALF_VIA, y + HALF_VIA)

    half = rules.RAIL // 2
    spans = {SUPPLY: [], GROUND: [], CLOCK: []}
    grounds = []
    for member in members:
        ring, layout, index = member.ring, member.switch_layout, member.switch.index
        pins = {net: _shift(box, member.switch_at) for net, (_, box) in layout.pins.items()}

        # RAIL: THE RING'S SUPPLY RAIL RUNS RIGHT TO A VIA, THEN MET2 TO THE SWITCH'S RAIL BUS
        supply = _shift(pin_box(ring, SUPPLY), member.ring_at)
        y = _centre(supply)
        shapes.add(rules.METAL1, supply[2] - half, supply[1], rail_x + ALONG, supply[3])
        via(rail_x, y)
        route(rail_net(member.switch.member), [(rail_x, y), (pins[RAIL][0] + ALONG, y)])
        probes[rail_net(member.switch.member)] = (rules.METAL2, rail_x, y)

        # OUTPUT: A VIA ON THE BUFFER'S OUTPUT, THEN MET2 RIGHT, UP OR DOWN, AND INTO THE OUTPUT BUS
        _, x, y = ring.ports[OUTPUT]
        x, y = x + member.ring_at[0], y + member.ring_at[1]
        shapes.add(rules.METAL1, *_shift(member.landing, member.ring_at))
        via(x, y)
        bus = _centre(pins[OUTPUT])
        route(output_net(member.switch.member), [(x, y), (output_x, y), (output_x, bus), (pins[OUTPUT][0] + ALONG, bus)])
        probes[output_net(member.switch.member)] = (rules.METAL2, output_x, rules.down((y + bus) // 2))

        # SELECT LINES TO PINS AT THE RIGHT EDGE
        for net, port in ((SELECT_N, f"{SELECT_N}{index}"), (SELECT, f"{SELECT}{index}")):
            y = _centre(pins[net])
            route(port, [(pins[net][2] - ALONG, y), (right - ALONG, y)])
            ports[port] = (rules.METAL2, (right - PIN_LENGTH, y - ACROSS, right, y + ACROSS))

        # VSS AND CLK STUBS TO THEIR SPINES, VDD RAIL TO ITS SPINE
        for net, x in ((GROUND, ground_x), (CLOCK, clock_x)):
            y = _centre(pins[net])
            route(net, [(pins[net][2] - ALONG, y), (x, y)])
            via(x, y)
            spans[net].append(y)
        supply = pins[SUPPLY]
        shapes.add(rules.METAL1, supply[2] - half, supply[1], supply_x + half, supply[3])
        spans[SUPPLY] += [supply[1] + half, supply[3] - half]

        # RING GROUND RAIL TO THE LEFT SPINE
        ground = _shift(pin_box(ring, GROUND), member.ring_at)
        shapes.add(rules.METAL1, left_x - half, ground[1], ground[0] + half, ground[3])
        grounds.append(ground)

    # SPINES AND THE GROUND LINE UNDER THE BLOCK
    nets = sorted(wires)
    for position, net in enumerate(nets):
        for other in nets[position + 1:]:
            if any(_gap(box, found) < rules.METAL2_SPACE for box in wires[net] for found in wires[other]):
                raise ColdstartError(f"layout: {BLOCK}: met2 of {net} and {other} are closer than m2.2")
    spines = {}
    for net, x in ((SUPPLY, supply_x), (CLOCK, clock_x)):
        spines[net] = shapes.add(rules.METAL1, x - half, min(spans[net]) - half, x + half, max(spans[net]) + half)
    spines[GROUND] = shapes.add(rules.METAL1, ground_x - half, base - half, ground_x + half,
                                max(spans[GROUND]) + half)
    shapes.add(rules.METAL1, left_x - half, base - half, ground_x + half, base + half)
    left_spine = shapes.add(rules.METAL1, left_x - half, base - half, left_x + half, max(box[3] for box in grounds))
    for net, box in spines.items():
        ports[net] = (rules.METAL1, box)
    ports[GROUND] = (rules.METAL1, left_spine)

    # LABELS AND PINS IN THE TOP CELL
    places = {}
    for port in block.ports:
        if port not in ports:
            raise ColdstartError(f"layout: {BLOCK} has no net {port} to label")
        metal, box = ports[port]
        x, y = rules.down((box[0] + box[2]) // 2), rules.down((box[1] + box[3]) // 2)
        label, pin = rules.LABELS[metal]
        shapes.label(port, label, x, y)
        shapes.add(pin, *box)
        places[port] = (metal, x, y)
    for net, (metal, x, y) in probes.items():
        shapes.label(net, rules.LABELS[metal][0], x, y)

    cell = shapes.cell(BLOCK)
    for member in members:
        for child, at in ((member.ring.cell, member.ring_at), (member.switch_layout.cell, member.switch_at)):
            cell.add(gdstk.Reference(child, (at[0] / 1000, at[1] / 1000)))
    (low_x, low_y), (high_x, high_y) = cell.bounding_box()
    outline = (rules.down(round(low_x * 1000)) - rules.HALO, rules.down(round(low_y * 1000)) - rules.HALO,
               rules.up(round(high_x * 1000)) + rules.HALO, rules.up(round(high_y * 1000)) + rules.HALO)
    return BlockLayout(BLOCK, cell, outline, places, probes, members)


def write_block(path, block, sizings, plans):
    """Write startup_clock with its rings and switches as subcells to the GDS file path, and return that path."""
    return save(path, draw_block(block, sizings, plans).cell)
