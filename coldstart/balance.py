import math
from dataclasses import dataclass

import numpy as np

from . import ColdstartError
from .cell import CellModel, NoCrossing
from .layout.plan import cell_diffusion
from .sizing import Branch, CellSizing

PULL_UP_WIDTH = 0.42
PULL_DOWN_LENGTH = 0.35
PULL_UP_LENGTHS = (0.35, 0.5, 1.0, 2.0, 4.0, 8.0, 20.0)
PULL_DOWN_WIDTHS = (0.42, 2.0, 5.0)
UNIT = (0.42, 0.35)  # finger width and length of the devices that define a point's p/n ratio
UNIT_BIAS = 0.1      # V, |vgs| = |vds| of the p/n ratio

# K SCAN
SPAN = (0.01, 3000.0)
STEP = 0.25       # decades
EDGE_STEPS = 7    # bisections of each window edge, in ln k


def required_gain(stages):
    """Least gain at the threshold for a ring of this many stages to oscillate (equation 1)."""
    if stages < 3 or stages % 2 == 0:
        raise ColdstartError(f"a ring of {stages} stages cannot oscillate: the stage count must be odd and 3 or more")
    return 1.0 / math.cos(math.pi / stages)


def unit_ratio(tables):
    """p/n current ratio of two unit fingers at |vgs| = |vds| = 100 mV at this process point."""
    width, length = UNIT
    currents = {kind: tables[kind].id(UNIT_BIAS, UNIT_BIAS, 0.0, length=length, finger_width=width) for kind in ("nfet", "pfet")}
    for kind, current in currents.items():
        if not current > 0:
            raise ColdstartError(f"{kind} unit current {current!r} A at {tables[kind].corner} is not positive")
    return currents["pfet"] / currents["nfet"]


@dataclass(frozen=True)
class Family:
    """A delay cell with one pull-up finger of the given length and pull-down fingers of the given width."""
    pull_up_length: float
    pull_down_width: float

    @property
    def label(self):
        return f"L {self.pull_up_length:g} um, {self.pull_down_width:g} um fingers"

    def reference(self):
        return CellSizing(f"family_l{self.pull_up_length:g}_w{self.pull_down_width:g}",
                          Branch(PULL_UP_WIDTH, 1, self.pull_up_length),
                          Branch(self.pull_down_width, 1, PULL_DOWN_LENGTH))


@dataclass(frozen=True)
class Window:
    """Pull-down to pull-up width ratios k over which the gain at the threshold meets a requirement.

    An open edge is where the gain still met it at the end of the scan, so the edge is the scan's.
    """
    low: float
    high: float
    low_open: bool
    high_open: bool
    peak: float        # k of the largest gain in the scan
    gain: float        # that gain

    def spare(self, ratio):
        """ln of the distance from k to the nearer edge, negative outside."""
        return min(math.log(ratio / self.low), math.log(self.high / ratio))


class Sweep:
    """The threshold gain of one cell, or of its plain inverter, with its pull-down scaled to other ratios k, each
    step starting from the last."""

    def __init__(self, sizing, tables, supply, inverter=False):
        self.sizing = sizing
        self.devices = sizing.inverter_devices() if inverter else sizing.delay_devices()
        self.diffusion = cell_diffusion(sizing.name, self.devices)
        self.tables = tables
        self.supply = supply
        self.base = sizing.ratio

    def at(self, ratio, guess=None):
        """(level, gain, node voltages) at ratio k, or None where the cell has no threshold within the rails."""
        model = CellModel(self.devices, self.tables, self.supply, self.diffusion, pull_down_scale=ratio / self.base)
        try:
            return model.crossing(guess)
        except NoCrossing:
            return None

    def curve(self, ratios):
        found, guess = [], None
        for ratio in ratios:
            point = self.at(ratio, guess)
            guess = None if point is None else point[0::2]
            found.append(point)
        return found


def scan_ratios(span=SPAN, step=STEP):
    low, high = (math.log10(value) for value in span)
    count = int(round((high - low) / step)) + 1
    return [float(value) for value in np.logspace(low, high, count)]


@dataclass(frozen=True)
class Scan:
    ratios: tuple
    gains: tuple       # None where the cell has no threshold within the rails
    window: object     # Window, or None where no ratio of the scan meets the requirement


def scan(sweep, requirement, ratios=None):
    """Gain over a scan of k, and the window of k around the largest gain."""
    ratios = tuple(scan_ratios() if ratios is None else ratios)
    points = sweep.curve(ratios)
    gains = tuple(None if point is None else float(point[1]) for point in points)
    known = [index for index, gain in enumerate(gains) if gain is not None]
    best = max(known, key=lambda index: gains[index], default=None)
    if best is None or gains[best] < requirement:
        return Scan(ratios, gains, None)

    def meets(index):
        return gains[index] is not None and gains[index] >= requirement

    first = best
    while first > 0 and meets(first - 1):
        first -= 1
    last = best
    while last < len(ratios) - 1 and meets(last + 1):
        last += 1

    low = ratios[first] if first == 0 else edge(sweep, ratios[first - 1], ratios[first], points[first], requirement)
    high = ratios[last] if last == len(ratios) - 1 else edge(sweep, ratios[last + 1], ratios[last], points[last], requirement)
    return Scan(ratios, gains, Window(low, high, first == 0, last == len(ratios) - 1, ratios[best], gains[best]))


def edge(sweep, outside, inside, point, requirement):
    """Bisect ln k between a ratio that fails and one that meets the requirement; the inside end is returned."""
    guess = point[0::2]
    for _ in range(EDGE_STEPS):
        middle = math.sqrt(outside * inside)
        found = sweep.at(middle, guess)
        if found is not None and found[1] >= requirement:
            inside, guess = middle, found[0::2]
        else:
            outside = middle
    return inside


def gain_between(scan, ratio):
    """The scanned gain at ratio k, interpolated in ln k between its neighbours; None outside the scan or where
    either neighbour has no threshold."""
    ratios = scan.ratios
    if not ratios[0] <= ratio <= ratios[-1]:
        return None
    index = min(max(np.searchsorted(ratios, ratio) - 1, 0), len(ratios) - 2)
    low, high = scan.gains[index], scan.gains[index + 1]
    if low is None or high is None:
        return None
    fraction = math.log(ratio / ratios[index]) / math.log(ratios[index + 1] / ratios[index])
    return low + (high - low) * fraction
