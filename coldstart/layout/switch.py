import math
from dataclasses import dataclass, field, replace
from pathlib import Path

from .. import ColdstartError
from ..block import CLOCK, FINGER_WIDTH, MIDDLE, PATH_MIDDLE, RAIL, SELECT, SELECT_N, SWITCH_PORTS, Switch
from ..sizing import GROUND, OUTPUT, SUPPLY
from . import rules
from .cells import HALF, CellLayout, save
from .devices import Shapes, nanometres
from .plan import contacts
from .ring import ACROSS, ALONG, HALF_VIA, LATCHUP, farthest

ROWS = 8                                              # fingers in one column at most, to keep LU.3 reach short
STACK = ROWS * (round(FINGER_WIDTH * 1000) + rules.DIFF_SPACE) - rules.DIFF_SPACE   # nm, tallest column
TRACK_PITCH = 2 * ACROSS + rules.METAL2_SPACE
BUSES = (MIDDLE, PATH_MIDDLE, CLOCK, GROUND, OUTPUT, RAIL)   # met2 above the fingers, bottom to top
GATES = (SELECT, SELECT_N)                                   # met2 below the fingers, bottom to top
KINDS = ("pfet", "nfet")                                     # left to right


@dataclass
class Column:
    """Fingers of one device stacked in y, each on its own diffusion along x, source on the left."""
    device: object
    fingers: int
    left: int
    width: int      # nm, of one finger
    length: int     # nm

    @property
    def span(self):
        return 2 * rules.TERMINAL + self.length

    @property
    def right(self):
        return self.left + self.span

    @property
    def top(self):
        return (self.fingers - 1) * (self.width + rules.DIFF_SPACE) + self.width


@dataclass
class SwitchLayout(CellLayout):
    pins: dict = field(default_factory=dict)     # port: (metal, box) in nm
    columns: list = field(default_factory=list)
    ground_tap: tuple = None                     # p-tap under the nfets, nm; None without nfets


def plan_columns(switch):
    """Columns of every device in netlist order, each at its own finger size. A device stacks as many fingers as
    fit in the height of ROWS narrow fingers, and at least one. The nfets follow the pfets, past the well edge."""
    columns, left, previous = [], 0, None
    for device in switch.devices():
        if device.kind not in KINDS:
            raise ColdstartError(f"layout: {switch.cell}: device {device.name} is a {device.kind}, not one of "
                                 f"{', '.join(KINDS)}")
        if previous is not None and KINDS.index(device.kind) < KINDS.index(previous):
            raise ColdstartError(f"layout: {switch.cell}: pfet {device.name} follows an nfet, and the n-well is "
                                 f"drawn on the left only")
        if previous == "pfet" and device.kind == "nfet":
            left += rules.MIDDLE - rules.DIFF_SPACE
        previous = device.kind
        width = nanometres(device.finger_width, f"layout: {switch.cell} {device.name} finger width")
        length = nanometres(device.length, f"layout: {switch.cell} {device.name} finger length")
        rows = max(1, min(ROWS, (STACK + rules.DIFF_SPACE) // (width + rules.DIFF_SPACE)))
        remaining = device.fingers
        while remaining:
            column = Column(device, min(rows, remaining), left, width, length)
            columns.append(column)
            left = column.right + rules.DIFF_SPACE
            remaining -= column.fingers
    return columns


def _tap_contacts(shapes, left, right, y):
    """licon and mcon along a tap row from left to right, centred; returns their centres in x."""
    count = (right - left - 2 * rules.TAP_END_ENCLOSURE - rules.CONTACT) // rules.TAP_CONTACT_PITCH + 1
    first = left + rules.down((right - left - (count - 1) * rules.TAP_CONTACT_PITCH - rules.CONTACT) // 2)
    centres = []
    for index in range(count):
        start = first + index * rules.TAP_CONTACT_PITCH
        centres.append(start + HALF)
        for layer in (rules.LICON, rules.MCON):
            shapes.add(layer, start, y - HALF, start + rules.CONTACT, y + HALF)
    return centres


def draw_switch(switch):
    """The member's supply switch and select path, every finger on its own diffusion. The pfets lie in one n-well
    on vdd with an n-tap row along the top, and the nfets of an nfet path lie right of the well over a p-tap row
    on vss. Source and drain nets run on met2 buses above the fingers, the gate nets on two met2 tracks below
    them, vdd on the n-tap's met1 rail, and the p-tap's met1 rail rises at the right edge to the vss bus."""
    if not isinstance(switch, Switch):
        raise ColdstartError(f"layout: {switch!r} is not a member switch")
    switch = replace(switch)  # checked again, since a frozen plan can still be changed after it was made
    columns = plan_columns(switch)
    pfets = [column for column in columns if column.device.kind == "pfet"]
    nfets = [column for column in columns if column.device.kind == "nfet"]
    shapes = Shapes()
    stack_top = max(column.top for column in columns)
    nets = {net for column in columns for net in (column.device.source, column.device.drain)}
    buses = [net for net in BUSES if net in nets]
    missing = nets - set(buses) - {SUPPLY}
    if missing:
        raise ColdstartError(f"layout: {switch.cell} has nets {', '.join(sorted(missing))} with no bus")

    # TRACKS
    bus_y = {net: rules.up(stack_top + ALONG) + index * TRACK_PITCH for index, net in enumerate(buses)}
    gate_top = -rules.up(rules.POLY_CONTACT_TO_PDIFF + HALF)
    gate_y = {net: gate_top - (len(GATES) - 1 - index) * TRACK_PITCH for index, net in enumerate(GATES)}
    tap_y = bus_y[buses[-1]] + ALONG + rules.METAL1_SPACE + rules.RAIL // 2
    ground_y = min(gate_y.values()) - ALONG - rules.METAL1_SPACE - rules.RAIL // 2
    left = -max(rules.WELL_ENCLOSURE, rules.HALO)
    right = columns[-1].right + max(rules.WELL_ENCLOSURE, rules.HALO)
    if nfets:
        riser = rules.up(columns[-1].right - rules.CONTACT_TO_GATE - HALF + 2 * ACROSS + rules.METAL1_SPACE)
        right = max(right, riser + ALONG)

    for column in columns:
        device = column.device
        gate_left = column.left + rules.TERMINAL
        gate_right = gate_left + column.length
        strips = {device.source: column.left + rules.CONTACT_TO_GATE,
                  device.drain: gate_right + rules.CONTACT_TO_GATE}
        across = contacts(column.width)

        # FINGERS
        for row in range(column.fingers):
            y = row * (column.width + rules.DIFF_SPACE)
            shapes.add(rules.DIFF, column.left, y, column.right, y + column.width)
            for x in strips.values():
                for step in across:
                    shapes.add(rules.LICON, x, y + step, x + rules.CONTACT, y + step + rules.CONTACT)

        # TERMINALS UP TO THEIR BUS OR THE TAP
        for net, x in strips.items():
            bottom = across[0] - rules.LOCAL_ENCLOSURE
            if net == SUPPLY:
                shapes.add(rules.LOCAL, x, bottom, x + rules.CONTACT, tap_y + HALF)
                continue
            y = bus_y[net]
            centre = x + HALF
            shapes.add(rules.LOCAL, x, bottom, x + rules.CONTACT, y + HALF)
            shapes.add(rules.MCON, x, y - HALF, x + rules.CONTACT, y + HALF)
            shapes.add(rules.METAL1, centre - ACROSS, y - ALONG, centre + ACROSS, y + ALONG)
            shapes.add(rules.VIA, centre - HALF_VIA, y - HALF_VIA, centre + HALF_VIA, y + HALF_VIA)

        # GATE PLATE AND ITS CONTACT ON THE GATE NET'S TRACK
        y = gate_y[device.gate]
        centre = (gate_left + gate_right) // 2
        cut = (rules.down(centre - HALF), y - HALF)
        cut = (*cut, cut[0] + rules.CONTACT, cut[1] + rules.CONTACT)
        shapes.add(rules.POLY, gate_left, cut[1] - rules.POLY_ENCLOSURE, gate_right,
                   column.top + rules.GATE_EXTENSION)
        shapes.add(rules.LICON, *cut)
        shapes.add(rules.MCON, *cut)
        shapes.add(rules.NPC, cut[0] - rules.NPC_ENCLOSURE, cut[1] - rules.NPC_ENCLOSURE,
                   cut[2] + rules.NPC_ENCLOSURE, cut[3] + rules.NPC_ENCLOSURE)
        shapes.add(rules.LOCAL, cut[0] - rules.LOCAL_ENCLOSURE, y - rules.GATE_LOCAL // 2,
                   cut[2] + rules.LOCAL_ENCLOSURE, y + rules.GATE_LOCAL // 2)
        middle = cut[0] + HALF
        shapes.add(rules.METAL1, middle - ACROSS, y - ALONG, middle + ACROSS, y + ALONG)
        shapes.add(rules.VIA, middle - HALF_VIA, y - HALF_VIA, middle + HALF_VIA, y + HALF_VIA)

    # N-TAP ROW ON VDD
    well_right = pfets[-1].right
    half_tap = rules.TAP_HEIGHT // 2
    shapes.add(rules.TAP, 0, tap_y - half_tap, well_right, tap_y + half_tap)
    shapes.add(rules.LOCAL, 0, tap_y - HALF, well_right, tap_y + HALF)
    taps = _tap_contacts(shapes, 0, well_right, tap_y)
    reach = math.hypot(farthest(taps, 0, well_right), tap_y)
    if reach >= LATCHUP:
        raise ColdstartError(f"layout: {switch.cell}: a pfet finger lies {reach / 1000:.3g} um from the n-tap, over "
                             f"the {LATCHUP / 1000:g} um of LU.3")

    # P-TAP ROW ON VSS UNDER THE NFETS, AND ITS RISER TO THE VSS BUS
    ground_tap = None
    if nfets:
        start, stop = nfets[0].left, nfets[-1].right
        ground_tap = shapes.add(rules.TAP, start, ground_y - half_tap, stop, ground_y + half_tap)
        shapes.add(rules.LOCAL, start, ground_y - HALF, stop, ground_y + HALF)
        taps = _tap_contacts(shapes, start, stop, ground_y)
        # LU.2 holds ndiff to 15 um of a p-tap contact, as LU.3 does pdiff to an n-tap
        reach = math.hypot(farthest(taps, start, stop), max(column.top for column in nfets) - ground_y)
        if reach >= LATCHUP:
            raise ColdstartError(f"layout: {switch.cell}: an nfet finger lies {reach / 1000:.3g} um from the p-tap, "
                                 f"over the {LATCHUP / 1000:g} um of LU.2")
        shapes.add(rules.METAL1, start, ground_y - rules.RAIL // 2, riser + ACROSS, ground_y + rules.RAIL // 2)
        y = bus_y[GROUND]
        shapes.add(rules.METAL1, riser - ACROSS, ground_y, riser + ACROSS, y + ALONG)
        shapes.add(rules.VIA, riser - HALF_VIA, y - HALF_VIA, riser + HALF_VIA, y + HALF_VIA)

    # BUSES AND RAIL
    pins = {SUPPLY: (rules.METAL1, shapes.add(rules.METAL1, left, tap_y - rules.RAIL // 2, right,
                                              tap_y + rules.RAIL // 2))}
    for net, y in {**bus_y, **gate_y}.items():
        box = shapes.add(rules.METAL2, left, y - ACROSS, right, y + ACROSS)
        if net in SWITCH_PORTS:
            pins[net] = (rules.METAL2, box)

    # WELL AND IMPLANTS
    enclosure = rules.IMPLANT_ENCLOSURE
    shapes.add(rules.NWELL, left, -rules.WELL_ENCLOSURE, well_right + rules.WELL_ENCLOSURE,
               tap_y + half_tap + rules.WELL_ENCLOSURE)
    shapes.add(rules.PSDM, -enclosure, -enclosure, well_right + enclosure,
               max(column.top for column in pfets) + enclosure)
    shapes.add(rules.NSDM, -enclosure, tap_y - half_tap - enclosure, well_right + enclosure,
               tap_y + half_tap + enclosure)
    if nfets:
        start, stop = nfets[0].left - enclosure, nfets[-1].right + enclosure
        shapes.add(rules.NSDM, start, -enclosure, stop, max(column.top for column in nfets) + enclosure)
        shapes.add(rules.PSDM, start, ground_y - half_tap - enclosure, stop, ground_y + half_tap + enclosure)
    shapes.add(rules.LVTN, -rules.LVTN_ENCLOSURE, -rules.LVTN_ENCLOSURE,
               columns[-1].right + rules.LVTN_ENCLOSURE, stack_top + rules.LVTN_ENCLOSURE)

    # LABELS AND PINS
    places = {}
    for port in SWITCH_PORTS:
        if port not in pins:
            raise ColdstartError(f"layout: {switch.cell} has no net {port} to label")
        metal, box = pins[port]
        x, y = box[0] + ALONG, rules.down((box[1] + box[3]) // 2)
        label, pin = rules.LABELS[metal]
        shapes.label(port, label, x, y)
        shapes.add(pin, *box)
        places[port] = (metal, x, y)
    _, bottom, _, top = shapes.extent()
    outline = (left - rules.HALO, bottom - rules.HALO, right + rules.HALO, top + rules.HALO)
    return SwitchLayout(switch.cell, shapes.cell(switch.cell), outline, places, pins, columns, ground_tap)


def write_switch(path, switch):
    """Write the switch cell alone, as its top cell, to the GDS file path, and return that path."""
    return save(path, draw_switch(switch).cell)


def write_switches(block, out):
    for switch in block.switches:
        write_switch(Path(out) / f"{switch.cell}.gds", switch)
