from collections import defaultdict
from dataclasses import dataclass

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
            if layer in rules.CUTS:
                boxes = sorted(set(boxes))  # a cut placed twice is one cut
            shapes = [gdstk.rectangle((box[0] / 1000, box[1] / 1000), (box[2] / 1000, box[3] / 1000),
                                      layer=layer[0], datatype=layer[1]) for box in boxes]
            if layer not in rules.CUTS:
                shapes = gdstk.boolean(shapes, [], "or", layer=layer[0], datatype=layer[1])
            cell.add(*shapes)
        for text, (number, purpose), x, y in self.labels:
            cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=purpose))
        return cell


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


@dataclass(frozen=True)
class Diffusion:
    """Source and drain of one finger in um2 and um, with the gate edge in the perimeter, as Magic extracts them."""
    drain_area: float
    source_area: float
    drain_perimeter: float
    source_perimeter: float
