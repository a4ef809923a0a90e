import numpy as np

from . import ColdstartError
from .sizing import GROUND, INPUT, NODE_A, NODE_B, OUTPUT, SUPPLY

UNKNOWNS = (NODE_A, NODE_B, OUTPUT)
STEP_LIMIT = 0.005
PROBE = 1e-5


class CellModel:
    """DC model of a cell built from the device tables of one corner."""

    def __init__(self, devices, tables, supply):
        self.devices = devices
        self.tables = tables
        self.supply = supply
        self.unknowns = [node for node in UNKNOWNS if any(node in (d.drain, d.source) for d in devices)]

    def _current(self, device, volts):
        """Current into the drain of the device, from the drain to the source, in A."""
        table = self.tables[device.kind]
        drain, gate, source, body = (volts[device.drain], volts[device.gate], volts[device.source], volts[device.body])
        if device.kind == "nfet":
            flow = table.id(gate - source, drain - source, source - body, length=device.length, finger_width=device.finger_width)
        else:
            flow = -table.id(source - gate, source - drain, body - source, length=device.length, finger_width=device.finger_width)
        return device.fingers * float(flow)

    def residual(self, vin, values):
        volts = {SUPPLY: self.supply, GROUND: 0.0, INPUT: vin, **dict(zip(self.unknowns, values))}
        net = dict.fromkeys(self.unknowns, 0.0)
        for device in self.devices:
            flow = self._current(device, volts)
            if device.drain in net:
                net[device.drain] -= flow
            if device.source in net:
                net[device.source] += flow
        return np.array([net[node] for node in self.unknowns])

    def solve(self, vin, start=None, iterations=200):
        values = np.full(len(self.unknowns), self.supply / 2) if start is None else np.array(start, float)
        for _ in range(iterations):
            error = self.residual(vin, values)
            jacobian = np.empty((len(values), len(values)))
            for column in range(len(values)):
                moved = values.copy()
                moved[column] += PROBE
                jacobian[:, column] = (self.residual(vin, moved) - error) / PROBE
            try:
                step = -np.linalg.solve(jacobian, error)
            except np.linalg.LinAlgError:
                raise ColdstartError(f"cell DC solution at vin = {vin:g} V: singular Jacobian") from None
            step = np.clip(step, -STEP_LIMIT, STEP_LIMIT)
            values = np.clip(values + step, 0.0, self.supply)
            if np.max(np.abs(step)) < 1e-9:
                return values
        raise ColdstartError(f"cell DC solution at vin = {vin:g} V did not converge in {iterations} iterations")

    def transfer(self, points=201):
        vin = np.linspace(0.0, self.supply, points)
        solved, start = [], np.full(len(self.unknowns), self.supply)
        for level in vin:
            start = self.solve(level, start)
            solved.append(start)
        return vin, np.array(solved)

    def output(self, vin, start):
        return self.solve(vin, start)[self.unknowns.index(OUTPUT)]

    def threshold(self, points=201):
        """Switching threshold (vout = vin) and the small-signal gain there."""
        vin, solved = self.transfer(points)
        vout = solved[:, self.unknowns.index(OUTPUT)]
        difference = vout - vin
        crossings = np.nonzero(np.diff(np.sign(difference)))[0]
        if len(crossings) != 1:
            raise ColdstartError(f"cell transfer curve has {len(crossings)} crossings of vout = vin within the rails")
        index = crossings[0]
        share = difference[index] / (difference[index] - difference[index + 1])
        level = vin[index] + share * (vin[index + 1] - vin[index])
        start = solved[index]
        for _ in range(40):
            point = self.solve(level, start)
            gap = point[self.unknowns.index(OUTPUT)] - level
            delta = 1e-4 * self.supply
            slope = (self.output(level + delta, point) - self.output(level - delta, point)) / (2 * delta)
            if abs(gap) < 1e-7:
                return level, -slope
            level += gap / (1 - slope)
            start = point
        raise ColdstartError("cell switching threshold did not converge")
