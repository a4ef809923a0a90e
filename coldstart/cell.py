from collections import defaultdict
from dataclasses import dataclass

import numpy as np

from . import ColdstartError
from .layout.plan import cell_diffusion
from .sizing import GROUND, INPUT, NODE_A, NODE_B, OUTPUT, SUPPLY

UNKNOWNS = (NODE_A, NODE_B, OUTPUT)
POLARITY = {"nfet": 1.0, "pfet": -1.0}
CHANNEL = ("id", "gm", "gds", "gmbs")
STEP_LIMIT = 0.005  # V per Newton step
SETTLED = 1e-9      # V, last Newton step of a converged solution
ON_THRESHOLD = 1e-8  # V, vout - vin at the threshold
SCAN_POINTS = 21


@dataclass(frozen=True)
class Junctions:
    """The drawn junctions on one side (drain or source) of a device's fingers, summed."""
    count: int
    area: float       # um2
    perimeter: float  # um, with the gate edge


def junctions(device, shares):
    """Drain and source junctions of the device's fingers, from the geometry the layout gives each of them.

    The tables split a junction into a fixed part and parts per area and per perimeter, which holds while
    the perimeter covers the gate edge, so a finger with less is refused.
    """
    for finger, share in enumerate(shares):
        for side, area, perimeter in (("drain", share.drain_area, share.drain_perimeter),
                                      ("source", share.source_area, share.source_perimeter)):
            if area <= 0 or perimeter < device.finger_width:
                raise ColdstartError(f"device {device.name} finger {finger}: {side} of {area:g} um2 and {perimeter:g} um "
                                     f"is outside the junction tables, which need an area and a perimeter of at least "
                                     f"the finger width ({device.finger_width:g} um)")
    return (Junctions(len(shares), sum(share.drain_area for share in shares), sum(share.drain_perimeter for share in shares)),
            Junctions(len(shares), sum(share.source_area for share in shares), sum(share.source_perimeter for share in shares)))


class CellModel:
    """DC and small-signal model of a cell built from the device tables of one corner."""

    def __init__(self, devices, tables, supply, diffusion=None):
        self.devices = devices
        self.tables = tables
        self.supply = supply
        self.unknowns = [node for node in UNKNOWNS if any(node in (d.drain, d.source) for d in devices)]
        self.index = {node: place for place, node in enumerate(self.unknowns)}
        if diffusion is None:
            diffusion = cell_diffusion("model", devices)
        self.junctions = {device.name: junctions(device, diffusion[device.name]) for device in devices}

    def evaluate(self, vin, values):
        """Net current into each unknown node, its derivatives by the unknowns, and its derivative by vin.

        The derivatives are the tabulated gm, gds, gmbs and junction conductances, not slopes of the
        interpolated currents, which follow the 5 mV grid of the tables.
        """
        volts = {SUPPLY: self.supply, GROUND: 0.0, INPUT: vin, **dict(zip(self.unknowns, values))}
        size = len(self.unknowns)
        net, matrix, drive = np.zeros(size), np.zeros((size, size)), np.zeros(size)

        def add(node, current, slopes):
            if node not in self.index:
                return
            row = self.index[node]
            net[row] += current
            for other, slope in slopes.items():
                if other in self.index:
                    matrix[row, self.index[other]] += slope
                elif other == INPUT:
                    drive[row] += slope

        for device in self.devices:
            table, sign, count = self.tables[device.kind], POLARITY[device.kind], device.fingers
            drain, gate, source, body = (volts[device.drain], volts[device.gate], volts[device.source], volts[device.body])

            # CHANNEL, DRAIN TO SOURCE
            current, gm, gds, gmbs = table.values(CHANNEL, sign * (gate - source), sign * (drain - source),
                                                  sign * (source - body), length=device.length,
                                                  finger_width=device.finger_width)
            slopes = defaultdict(float)
            slopes[device.gate] += count * gm
            slopes[device.drain] += count * gds
            slopes[device.body] += count * gmbs
            slopes[device.source] -= count * (gm + gds + gmbs)
            flow = sign * count * current
            add(device.drain, -flow, {node: -slope for node, slope in slopes.items()})
            add(device.source, flow, slopes)

            # JUNCTIONS, BODY TO DRAIN AND SOURCE
            for side, node in zip(self.junctions[device.name], (device.drain, device.source)):
                if node not in self.index:
                    continue
                leak, conductance = table.junction_values(("ij", "gj"), sign * (body - volts[node]),
                                                          finger_width=device.finger_width, junctions=side.count,
                                                          area=side.area, perimeter=side.perimeter)
                slopes = defaultdict(float)
                slopes[node] -= conductance
                slopes[device.body] += conductance
                add(node, sign * leak, slopes)
        return net, matrix, drive

    def residual(self, vin, values):
        return self.evaluate(vin, values)[0]

    def solve(self, vin, start=None, iterations=200):
        values = np.full(len(self.unknowns), self.supply / 2) if start is None else np.array(start, float)
        for _ in range(iterations):
            net, matrix, _ = self.evaluate(vin, values)
            try:
                step = -np.linalg.solve(matrix, net)
            except np.linalg.LinAlgError:
                raise ColdstartError(f"cell DC solution at vin = {vin:g} V: singular conductance matrix") from None
            step = np.clip(step, -STEP_LIMIT, STEP_LIMIT)
            values = np.clip(values + step, 0.0, self.supply)
            if np.max(np.abs(step)) < SETTLED:
                return values
        raise ColdstartError(f"cell DC solution at vin = {vin:g} V did not converge in {iterations} iterations")

    def slope(self, vin, values):
        """Small-signal d vout / d vin at a solved point, by nodal analysis."""
        _, matrix, drive = self.evaluate(vin, values)
        try:
            response = -np.linalg.solve(matrix, drive)
        except np.linalg.LinAlgError:
            raise ColdstartError(f"cell small-signal solution at vin = {vin:g} V: singular conductance matrix") from None
        return float(response[self.index[OUTPUT]])

    def transfer(self, points=201):
        vin = np.linspace(0.0, self.supply, points)
        solved, start = [], np.full(len(self.unknowns), self.supply)
        for level in vin:
            start = self.solve(level, start)
            solved.append(start)
        return vin, np.array(solved)

    def threshold(self, points=SCAN_POINTS):
        """Switching threshold (vout = vin) and the small-signal gain there."""
        vin, solved = self.transfer(points)
        gap = solved[:, self.index[OUTPUT]] - vin
        crossings = np.count_nonzero(gap == 0) + np.count_nonzero(gap[:-1] * gap[1:] < 0)
        if crossings != 1:
            raise ColdstartError(f"cell transfer curve has {crossings} crossings of vout = vin within the rails "
                                 f"({points} points from 0 to {self.supply:g} V)")
        if np.any(gap == 0):
            at = int(np.flatnonzero(gap == 0)[0])
            return float(vin[at]), -self.slope(vin[at], solved[at])

        # Newton on vout - vin, kept inside the bracket found by the scan
        first = int(np.flatnonzero(gap[:-1] * gap[1:] < 0)[0])
        low, high = vin[first], vin[first + 1]
        level, start = low + gap[first] / (gap[first] - gap[first + 1]) * (high - low), solved[first]
        for _ in range(60):
            point = self.solve(level, start)
            slope = self.slope(level, point)
            miss = point[self.index[OUTPUT]] - level
            if abs(miss) < ON_THRESHOLD:
                return float(level), -slope
            if miss > 0:
                low = level
            else:
                high = level
            level = level + miss / (1 - slope)
            if not low < level < high:
                level = (low + high) / 2
            start = point
        raise ColdstartError("cell switching threshold did not converge")
