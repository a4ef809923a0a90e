from collections import defaultdict
from dataclasses import dataclass, field

import gdstk

from .. import ColdstartError
from ..kit import DEVICES
from ..sizing import check_size
from . import rules


class Shapes:
    """Rectangles in nm, by layer."""

    def __init__(self):
        self.boxes = defaultdict(list)
        self.labels = []

    def add(self, layer, left, bottom, right, top):
        box = (min(left, right), min(bottom, top), max(left, right), max(bottom, top))
        if not all(rules.on_grid(value) for value in box):
            raise ColdstartError(f"layout: box {box} on layer {layer} is off the {rules.GRID} nm grid")
        if box[0] == box[2] or box[1] == box[3]:
            raise ColdstartError(f"layout: box {box} on layer {layer} is empty")
        self.boxes[layer].append(box)
        return box

    def label(self, text, layer, x, y):
        self.labels.append((text, layer, x, y))

    def extent(self):
        boxes = [box for found in self.boxes.values() for box in found]
        return (min(box[0] for box in boxes), min(box[1] for box in boxes),
                max(box[2] for box in boxes), max(box[3] for box in boxes))

    def cell(self, name):
        cell = gdstk.Cell(name)
        for layer, boxes in sorted(self.boxes.items()):
            shapes = [gdstk.rectangle((box[0] / 1000, box[1] / 1000), (box[2] / 1000, box[3] / 1000),
                                      layer=layer[0], datatype=layer[1]) for box in boxes]
            if layer not in rules.CUTS:
                shapes = gdstk.boolean(shapes, [], "or", layer=layer[0], datatype=layer[1])
            cell.add(*shapes)
        for text, (number, purpose), x, y in self.labels:
            cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=purpose))
        return cell


@dataclass(frozen=True)
class Frame:
    """Maps a row's own y (from its diffusion edge at the gate bar, growing away from the bar) onto the cell."""
    base: int
    side: int

    def y(self, local):
        return self.base + self.side * local

    def add(self, shapes, layer, left, bottom, right, top):
        return shapes.add(layer, left, self.y(bottom), right, self.y(top))


@dataclass
class Terminal:
    x: int       # contact column centre
    net: str
    top: int     # local y of the top of its li over the contacts
    side: str    # source or drain


@dataclass
class FingerRow:
    """The fingers of one device on one diffusion, sources and drains alternating between the gates."""
    device: object
    left: int
    width: int
    length: int
    terminals: list = field(default_factory=list)
    gates: list = field(default_factory=list)

    @property
    def right(self):
        return self.left + (self.device.fingers + 1) * rules.TERMINAL + self.device.fingers * self.length

    def contacts(self):
        count = max(1, (self.width - 2 * rules.DIFF_ENCLOSURE + rules.CONTACT_SPACE) // rules.CONTACT_PITCH)
        span = count * rules.CONTACT + (count - 1) * rules.CONTACT_SPACE
        start = rules.down((self.width - span) // 2)
        return [start + index * rules.CONTACT_PITCH for index in range(count)]

    def draw(self, shapes, frame, bar):
        """Draw diffusion, gates down to the gate bar at local y bar, contacts and their li columns."""
        frame.add(shapes, rules.DIFF, self.left, 0, self.right, self.width)
        for left, right in self.gates:
            frame.add(shapes, rules.POLY, left, bar, right, self.width + rules.GATE_EXTENSION)
        for terminal in self.terminals:
            for bottom in self.contacts():
                frame.add(shapes, rules.LICON, terminal.x - rules.CONTACT // 2, bottom,
                          terminal.x + rules.CONTACT // 2, bottom + rules.CONTACT)


def nanometres(value, what):
    scaled = round(value * 1000)
    if abs(scaled - value * 1000) > 1e-6 or not rules.on_grid(scaled):
        raise ColdstartError(f"{what} of {value} um is off the {rules.GRID} nm grid")
    return scaled


def check(device):
    if device.kind not in DEVICES:
        raise ColdstartError(f"layout: device {device.name} has kind '{device.kind}': expected one of {', '.join(DEVICES)}")
    check_size(f"layout: device {device.name}", device.finger_width, device.fingers, device.length)
    return device


def finger_row(device, left):
    check(device)
    width = nanometres(device.finger_width, f"layout: device {device.name} finger width")
    length = nanometres(device.length, f"layout: device {device.name} length")
    row = FingerRow(device, left, width, length)
    contacts = row.contacts()
    top = contacts[-1] + rules.CONTACT + rules.LOCAL_ENCLOSURE
    step = rules.TERMINAL + length
    for index in range(device.fingers + 1):
        side = "source" if index % 2 == 0 else "drain"
        net = device.source if side == "source" else device.drain
        row.terminals.append(Terminal(left + rules.TERMINAL // 2 + index * step, net, top, side))
    for index in range(device.fingers):
        gate = left + rules.TERMINAL + index * step
        row.gates.append((gate, gate + length))
    return row


@dataclass(frozen=True)
class Diffusion:
    """Source and drain of one finger in um2 and um, with the gate edge in the perimeter, as Magic extracts them."""
    drain_area: float
    source_area: float
    drain_perimeter: float
    source_perimeter: float


def finger_diffusion(device):
    """Each finger's share of its device's diffusion. A source or drain between two gates is split between them."""
    row = finger_row(device, 0)
    shares = []
    for finger in range(device.fingers):
        sides = {}
        for index in (finger, finger + 1):
            share = 1.0 if index in (0, device.fingers) else 0.5
            area = share * row.width * rules.TERMINAL / 1e6
            perimeter = share * 2 * (row.width + rules.TERMINAL) / 1e3
            sides[row.terminals[index].side] = (round(area, 6), round(perimeter, 6))
        shares.append(Diffusion(sides["drain"][0], sides["source"][0], sides["drain"][1], sides["source"][1]))
    return shares


def place(devices, left=0):
    """Lay the devices of one row side by side, each on its own diffusion."""
    rows = []
    for device in devices:
        row = finger_row(device, left)
        rows.append(row)
        left = row.right + rules.DIFF_SPACE
    return rows
