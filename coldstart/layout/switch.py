import math
from dataclasses import dataclass, field, replace
from pathlib import Path

from .. import ColdstartError
from ..block import CLOCK, MIDDLE, PATH_MIDDLE, RAIL, SELECT, SELECT_N, SWITCH_PORTS, Switch
from ..sizing import GROUND, OUTPUT, SUPPLY
from . import rules
from .cells import HALF, CellLayout, save
from .devices import Shapes, nanometres
from .plan import contacts
from .ring import ACROSS, ALONG, HALF_VIA, LATCHUP, farthest

ROWS = 8                                              # fingers in one column at most, to keep LU.3 reach short
TRACK_PITCH = 2 * ACROSS + rules.METAL2_SPACE
BUSES = (MIDDLE, PATH_MIDDLE, CLOCK, GROUND, OUTPUT, RAIL)   # met2 above the fingers, bottom to top
GATES = (SELECT, SELECT_N)                                   # met2 below the fingers, bottom to top


@dataclass
class Column:
    """Fingers of one device stacked in y, each on its own diffusion along x, source on the left."""
    device: object
    fingers: int
    left: int


@dataclass
class SwitchLayout(CellLayout):
    pins: dict = field(default_factory=dict)     # port: (metal, box) in nm
    columns: list = field(default_factory=list)


def plan_columns(switch):
    """Columns of every device in netlist order, ROWS fingers to a column."""
    devices = switch.devices()
    width = nanometres(devices[0].finger_width, f"layout: {switch.cell} finger width")
    length = nanometres(devices[0].length, f"layout: {switch.cell} finger length")
    pitch = 2 * rules.TERMINAL + length + rules.DIFF_SPACE
    rows = min(ROWS, max(device.fingers for device in devices))
    columns = []
    for device in devices:
        remaining = device.fingers
        while remaining:
            count = min(rows, remaining)
            columns.append(Column(device, count, len(columns) * pitch))
            remaining -= count
    return columns, rows, width, length


def draw_switch(switch):
    """The member's supply switch and select path: every finger a pfet of its own diffusion in one n-well on vdd,
    with an n-tap row along the top. Source and drain nets run on met2 buses above the fingers, the gate nets on
    two met2 tracks below them, and vdd on the tap's met1 rail."""
    if not isinstance(switch, Switch):
        raise ColdstartError(f"layout: {switch!r} is not a member switch")
    switch = replace(switch)  # checked again, since a frozen plan can still be changed after it was made
    columns, rows, width, length = plan_columns(switch)
    shapes = Shapes()
    span = 2 * rules.TERMINAL + length
    row_pitch = width + rules.DIFF_SPACE
    stack_top = (rows - 1) * row_pitch + width
    across = contacts(width)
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
    left = -max(rules.WELL_ENCLOSURE, rules.HALO)
    right = columns[-1].left + span + max(rules.WELL_ENCLOSURE, rules.HALO)

    for column in columns:
        device = column.device
        gate_left = column.left + rules.TERMINAL
        gate_right = gate_left + length
        strips = {device.source: column.left + rules.CONTACT_TO_GATE,
                  device.drain: gate_right + rules.CONTACT_TO_GATE}

        # FINGERS
        for row in range(column.fingers):
            y = row * row_pitch
            shapes.add(rules.DIFF, column.left, y, column.left + span, y + width)
            for x in strips.values():
                for step in across:
                    shapes.add(rules.LICON, x, y + step, x + rules.CONTACT, y + step + rules.CONTACT)
        last = (column.fingers - 1) * row_pitch + width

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
        shapes.add(rules.POLY, gate_left, cut[1] - rules.POLY_ENCLOSURE, gate_right, last + rules.GATE_EXTENSION)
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
    diffusion_right = columns[-1].left + span
    half_tap = rules.TAP_HEIGHT // 2
    shapes.add(rules.TAP, 0, tap_y - half_tap, diffusion_right, tap_y + half_tap)
    shapes.add(rules.LOCAL, 0, tap_y - HALF, diffusion_right, tap_y + HALF)
    count = (diffusion_right - 2 * rules.TAP_END_ENCLOSURE - rules.CONTACT) // rules.TAP_CONTACT_PITCH + 1
    first = rules.down((diffusion_right - (count - 1) * rules.TAP_CONTACT_PITCH - rules.CONTACT) // 2)
    taps = []
    for index in range(count):
        start = first + index * rules.TAP_CONTACT_PITCH
        taps.append(start + HALF)
        for layer in (rules.LICON, rules.MCON):
            shapes.add(layer, start, tap_y - HALF, start + rules.CONTACT, tap_y + HALF)
    reach = math.hypot(farthest(taps, 0, diffusion_right), tap_y)
    if reach >= LATCHUP:
        raise ColdstartError(f"layout: {switch.cell}: a finger lies {reach / 1000:.3g} um from the tap, over the "
                             f"{LATCHUP / 1000:g} um of LU.3")

    # BUSES AND RAIL
    pins = {SUPPLY: (rules.METAL1, shapes.add(rules.METAL1, left, tap_y - rules.RAIL // 2, right,
                                              tap_y + rules.RAIL // 2))}
    for net, y in {**bus_y, **gate_y}.items():
        box = shapes.add(rules.METAL2, left, y - ACROSS, right, y + ACROSS)
        if net in SWITCH_PORTS:
            pins[net] = (rules.METAL2, box)

    # WELL AND IMPLANTS
    shapes.add(rules.NWELL, left, -rules.WELL_ENCLOSURE, right, tap_y + half_tap + rules.WELL_ENCLOSURE)
    shapes.add(rules.PSDM, -rules.IMPLANT_ENCLOSURE, -rules.IMPLANT_ENCLOSURE,
               diffusion_right + rules.IMPLANT_ENCLOSURE, stack_top + rules.IMPLANT_ENCLOSURE)
    shapes.add(rules.NSDM, -rules.IMPLANT_ENCLOSURE, tap_y - half_tap - rules.IMPLANT_ENCLOSURE,
               diffusion_right + rules.IMPLANT_ENCLOSURE, tap_y + half_tap + rules.IMPLANT_ENCLOSURE)
    shapes.add(rules.LVTN, -rules.LVTN_ENCLOSURE, -rules.LVTN_ENCLOSURE,
               diffusion_right + rules.LVTN_ENCLOSURE, stack_top + rules.LVTN_ENCLOSURE)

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
    return SwitchLayout(switch.cell, shapes.cell(switch.cell), outline, places, pins, columns)


def write_switch(path, switch):
    """Write the switch cell alone, as its top cell, to the GDS file path, and return that path."""
    return save(path, draw_switch(switch).cell)


def write_switches(block, out):
    for switch in block.switches:
        write_switch(Path(out) / f"{switch.cell}.gds", switch)
