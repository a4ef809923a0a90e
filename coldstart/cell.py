import math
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
FOLLOW_ITERATIONS = 40


class NoCrossing(ColdstartError):
    """The transfer curve does not cross vout = vin exactly once within the rails."""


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
    """DC and small-signal model of a cell built from the device tables of one corner.

    pull_down_scale multiplies the channel of every nfet, as a wider pull-down would, and leaves the drawn
    junctions as they are. The balance study sweeps the width ratio k with it.
    """

    def __init__(self, devices, tables, supply, diffusion=None, pull_down_scale=1.0, unknowns=None, fixed=None,
                 sinks=None):
        self.devices = devices
        self.tables = tables
        self.supply = supply
        if not pull_down_scale > 0:
            raise ColdstartError(f"pull-down scale {pull_down_scale!r} must be above zero")
        self.scale = {"nfet": float(pull_down_scale), "pfet": 1.0}
        if unknowns is None:
            unknowns = [node for node in UNKNOWNS if any(node in (d.drain, d.source) for d in devices)]
        self.unknowns = list(unknowns)
        self.fixed = dict(fixed or {})  # node: V, beside the rails and the input
        self.sinks = dict(sinks or {})  # node: A drawn out of it
        self.index = {node: place for place, node in enumerate(self.unknowns)}
        if diffusion is None:
            diffusion = cell_diffusion("model", devices)
        self.junctions = {device.name: junctions(device, diffusion[device.name]) for device in devices}

    def evaluate(self, vin, values):
        """Net current into each unknown node, its derivatives by the unknowns, and its derivative by vin.

        The derivatives are the tabulated gm, gds, gmbs and junction conductances, not slopes of the
        interpolated currents, which follow the 5 mV grid of the tables.
        """
        volts = {SUPPLY: self.supply, GROUND: 0.0, INPUT: vin, **self.fixed, **dict(zip(self.unknowns, values))}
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
            table, sign = self.tables[device.kind], POLARITY[device.kind]
            count = device.fingers * self.scale[device.kind]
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
        for node, current in self.sinks.items():
            add(node, -current, {})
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
            raise NoCrossing(f"cell transfer curve has {crossings} crossings of vout = vin within the rails "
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

    def follow(self, level, start):
        """Threshold, gain and node voltages by Newton on the nodes and the input together, from a nearby solution.

        Sweeps that move the sizes in small steps use it to carry the threshold from one step to the next. It
        returns None where it does not settle inside the rails, and the caller then falls back on threshold().
        """
        size = len(self.unknowns)
        output = self.index[OUTPUT]
        unknowns = np.append(np.array(start, float), float(level))
        for _ in range(FOLLOW_ITERATIONS):
            net, matrix, drive = self.evaluate(unknowns[size], unknowns[:size])
            jacobian = np.zeros((size + 1, size + 1))
            jacobian[:size, :size] = matrix
            jacobian[:size, size] = drive
            jacobian[size, output] = 1.0
            jacobian[size, size] = -1.0
            try:
                step = -np.linalg.solve(jacobian, np.append(net, unknowns[output] - unknowns[size]))
            except np.linalg.LinAlgError:
                return None
            step = np.clip(step, -STEP_LIMIT, STEP_LIMIT)
            unknowns = np.clip(unknowns + step, 0.0, self.supply)
            if np.max(np.abs(step)) < SETTLED:
                level, values = float(unknowns[size]), unknowns[:size]
                if not 0.0 < level < self.supply:
                    return None
                return level, -self.slope(level, values), values
        return None

    def crossing(self, guess=None):
        """Threshold, gain and node voltages, from a guess (level, values) where one is known."""
        if guess is not None:
            found = self.follow(*guess)
            if found is not None:
                return found
        level, gain = self.threshold()
        return level, gain, self.solve(level, np.full(len(self.unknowns), self.supply / 2))

    # SMALL SIGNAL AT A SOLVED POINT

    def voltages(self, vin, values):
        return {SUPPLY: self.supply, GROUND: 0.0, INPUT: vin, **self.fixed, **dict(zip(self.unknowns, values))}

    def check_solved(self, vin, values):
        """The point as an array, refused unless one Newton step from it moves no node by more than SOLVED_STEP."""
        try:
            vin = float(vin)
            values = np.array(values, dtype=float)
        except (TypeError, ValueError):
            raise ColdstartError(f"cell point {values!r} at vin = {vin!r} is not a list of voltages") from None
        if values.shape != (len(self.unknowns),):
            raise ColdstartError(f"cell point {values.tolist()} does not give one voltage for each of "
                                 f"{', '.join(self.unknowns)}")
        if not math.isfinite(vin) or not np.all(np.isfinite(values)):
            raise ColdstartError(f"cell point {values.tolist()} at vin = {vin} V is not finite")
        net, matrix, _ = self.evaluate(vin, values)
        try:
            step = np.linalg.solve(matrix, net)
        except np.linalg.LinAlgError:
            raise ColdstartError(f"cell point at vin = {vin:g} V: singular conductance matrix") from None
        worst = int(np.argmax(np.abs(step)))
        if abs(step[worst]) > SOLVED_STEP:
            raise ColdstartError(f"cell point {values.tolist()} at vin = {vin:g} V is not a DC solution: "
                                 f"node {self.unknowns[worst]} is {abs(step[worst]) * 1e6:.3g} uV off")
        return vin, values

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise ColdstartError(f"cell has no device {name} (devices {', '.join(d.name for d in self.devices)})")

    def channel(self, device, volts, quantities=("gm", "gds", "gmbs")):
        """Quantities of all the device's fingers at its bias, in its own polarity."""
        table, sign = self.tables[device.kind], POLARITY[device.kind]
        drain, gate, source, body = (volts[device.drain], volts[device.gate], volts[device.source], volts[device.body])
        found = table.values(quantities, sign * (gate - source), sign * (drain - source), sign * (source - body),
                             length=device.length, finger_width=device.finger_width)
        return [device.fingers * value for value in found]

    def node_junctions(self, node, volts, quantity):
        """A junction quantity (gj or cj) of every drain and source on the node, by device name."""
        found = {}
        for device in self.devices:
            table, sign = self.tables[device.kind], POLARITY[device.kind]
            for side, terminal in zip(self.junctions[device.name], (device.drain, device.source)):
                if terminal != node:
                    continue
                value, = table.junction_values((quantity,), sign * (volts[device.body] - volts[node]),
                                               finger_width=device.finger_width, junctions=side.count,
                                               area=side.area, perimeter=side.perimeter)
                found[device.name] = found.get(device.name, 0.0) + value
        return found

    def output_impedance(self, vin, values):
        """Impedance into out with in held, from the conductance matrix of slope()."""
        vin, values = self.check_solved(vin, values)
        _, matrix, _ = self.evaluate(vin, values)
        test = np.zeros(len(self.unknowns))
        test[self.index[OUTPUT]] = 1.0
        try:
            response = -np.linalg.solve(matrix, test)
        except np.linalg.LinAlgError:
            raise ColdstartError(f"cell output impedance at vin = {vin:g} V: singular conductance matrix") from None
        impedance = float(response[self.index[OUTPUT]])
        if not impedance > 0:
            raise ColdstartError(f"cell output impedance at vin = {vin:g} V is {impedance:g} ohm, not positive")
        return impedance

    def equation3(self, vin, values):
        """Parts of equation 3 at a solved point of the delay cell."""
        vin, values = self.check_solved(vin, values)
        volts = self.voltages(vin, values)
        devices = [self.device(name) for name in DELAY_DEVICES]
        m3, m4 = devices[2], devices[3]
        if (m3.drain, m3.source, m4.drain, m4.source) != (OUTPUT, NODE_A, OUTPUT, NODE_B):
            raise ColdstartError("equation 3 needs M3 from a to out and M4 from out to b, as in the delay cell")
        gm, gds, gmbs = zip(*(self.channel(device, volts) for device in devices))
        return Equation3(r_o3=1 / gds[2], g_m3=gm[2], g_mbs3=gmbs[2],
                         r_o4=1 / gds[3], g_m4=gm[3], g_mbs4=gmbs[3],
                         R_o1=1 / (gds[0] + gds[1]), R_o3=1 / (gds[4] + gds[5]),
                         g_j_a=sum(self.node_junctions(NODE_A, volts, "gj").values()),
                         g_j_b=sum(self.node_junctions(NODE_B, volts, "gj").values()),
                         g_j_out=sum(self.node_junctions(OUTPUT, volts, "gj").values()))

    def gains(self, vin, values):
        """Small-signal d v / d vin of every unknown node at a solved point."""
        vin, values = self.check_solved(vin, values)
        _, matrix, drive = self.evaluate(vin, values)
        try:
            response = -np.linalg.solve(matrix, drive)
        except np.linalg.LinAlgError:
            raise ColdstartError(f"cell node gains at vin = {vin:g} V: singular conductance matrix") from None
        return dict(zip(self.unknowns, (float(value) for value in response)))

    def node_capacitance(self, vin, values, wiring=0.0):
        """Capacitance at out: the drains on it, the gates of an identical next cell driven by out, and wiring (F).

        The next cell is solved at vin = vout, which at the threshold is this cell's own point. Its gate sees each
        cgd again times the gain to that drain (Miller), taken at low frequency with the next cell unloaded. The
        tables hold no cgs, so the sources of its M3 and M4, which follow a and b, add nothing.
        """
        vin, values = self.check_solved(vin, values)
        try:
            wiring = float(wiring)
        except (TypeError, ValueError):
            raise ColdstartError(f"wiring capacitance {wiring!r} is not a number") from None
        if not math.isfinite(wiring) or wiring < 0:
            raise ColdstartError(f"wiring capacitance {wiring:g} F is not a finite value of zero or more")
        sources = [device.name for device in self.devices if device.source == OUTPUT]
        if sources:
            raise ColdstartError(f"devices {', '.join(sources)} have their source on out: the tables hold no "
                                 f"source capacitance")
        volts = self.voltages(vin, values)
        channel = {device.name: self.channel(device, volts, ("cdd",))[0]
                   for device in self.devices if device.drain == OUTPUT}
        junction = self.node_junctions(OUTPUT, volts, "cj")

        # NEXT CELL
        level = float(values[self.index[OUTPUT]])
        start = values if abs(level - vin) < SOLVED_STEP else None
        point = self.solve(level, start)
        next_volts = self.voltages(level, point)
        gains = self.gains(level, point)
        load, miller = {}, {}
        for device in self.devices:
            gate, drain = self.channel(device, next_volts, ("cgg", "cgd"))
            load[device.name] = gate
            miller[device.name] = -drain * gains.get(device.drain, 0.0)
        return NodeCapacitance(channel, junction, load, miller, wiring)


# EQUATION 3, NODE CAPACITANCE AND STAGE POLE

DELAY_DEVICES = ("M1", "M2", "M3", "M4", "M5", "M6")
SOLVED_STEP = 1e-6  # V, largest Newton step from a point taken as solved


def parallel(*impedances):
    return 1 / sum(1 / impedance for impedance in impedances)  # an infinite impedance adds nothing


@dataclass(frozen=True)
class Equation3:
    """Output impedance of the delay cell by equation 3 of "Integrated Cold Start of a Boost Converter at 57 mV
    Using Cross-Coupled Complementary Charge Pumps and Ultra-Low-Voltage Ring Oscillator", Section III-B.

    R_o1 and R_o3 are the output impedances of INV1 (node a) and INV3 (node b), and r_o, g_m and g_mbs those of
    M3 and M4 at their own bias. g_j_a, g_j_b and g_j_out are the junction conductances on each node. Ohm and S.
    """
    r_o3: float
    g_m3: float
    g_mbs3: float
    r_o4: float
    g_m4: float
    g_mbs4: float
    R_o1: float
    R_o3: float
    g_j_a: float
    g_j_b: float
    g_j_out: float

    @property
    def upper(self):
        """r_o3 + (1 + g_m3 r_o3) R_o1, into M3."""
        return self.r_o3 + (1 + self.g_m3 * self.r_o3) * self.R_o1

    @property
    def lower(self):
        """r_o4 + (1 + g_m4 r_o4) R_o3, into M4."""
        return self.r_o4 + (1 + self.g_m4 * self.r_o4) * self.R_o3

    def value(self, body=False, junctions=False):
        """Equation 3, with g_m + g_mbs for M3 and M4 where body is set, and with the junction conductances on
        a, b and out where junctions is set. With both it equals the nodal result."""
        node_a, node_b, node_out = self.R_o1, self.R_o3, math.inf
        if junctions:
            node_a = parallel(self.R_o1, 1 / self.g_j_a)
            node_b = parallel(self.R_o3, 1 / self.g_j_b)
            node_out = 1 / self.g_j_out
        g_m3 = self.g_m3 + self.g_mbs3 if body else self.g_m3
        g_m4 = self.g_m4 + self.g_mbs4 if body else self.g_m4
        upper = self.r_o3 + (1 + g_m3 * self.r_o3) * node_a
        lower = self.r_o4 + (1 + g_m4 * self.r_o4) * node_b
        return parallel(upper, lower, node_out)

    @property
    def plain(self):
        """Equation 3 as printed."""
        return self.value()

    @property
    def complete(self):
        """The sources of M3 and M4 move while their bodies sit on the rails, so the body effect adds to g_m."""
        return self.value(body=True, junctions=True)


@dataclass(frozen=True)
class NodeCapacitance:
    """Parts of the capacitance at out, in F, by device name."""
    channel: dict   # cdd with the overlap, of the devices with a drain on out
    junction: dict  # drain junctions on out
    load: dict      # cgg of every device of the next cell
    miller: dict    # cgd of every device of the next cell times minus its drain gain
    wiring: float

    @property
    def own(self):
        return sum(self.channel.values()) + sum(self.junction.values())

    @property
    def gates(self):
        return sum(self.load.values()) + sum(self.miller.values())

    @property
    def total(self):
        return self.own + self.gates + self.wiring


@dataclass(frozen=True)
class Stage:
    """One delay cell at its switching threshold, driving an identical cell."""
    threshold: float  # V
    gain: float
    point: tuple      # a, b, out in V
    impedance: float  # nodal output impedance, ohm
    equation: Equation3
    capacitance: NodeCapacitance

    @property
    def pole(self):
        """Stage pole 1 / (2 pi R_o C), Hz, from the nodal impedance."""
        return 1 / (2 * math.pi * self.impedance * self.capacitance.total)


@dataclass(frozen=True)
class InverterImpedance:
    """INV2 alone (M3 and M4 with their sources on the rails) at its own threshold."""
    threshold: float  # V
    r_o3: float       # ohm
    r_o4: float       # ohm
    nodal: float      # ohm, with the drain junctions on out

    @property
    def plain(self):
        return parallel(self.r_o3, self.r_o4)


def stage(model, wiring=0.0):
    level, gain = model.threshold()
    point = model.solve(level)
    return Stage(level, gain, tuple(float(value) for value in point), model.output_impedance(level, point),
                 model.equation3(level, point), model.node_capacitance(level, point, wiring))


def inverter_impedance(sizing, tables, supply):
    model = CellModel(sizing.inverter_devices(), tables, supply)
    level, _ = model.threshold()
    point = model.solve(level)
    volts = model.voltages(level, point)
    _, gds3, _ = model.channel(model.device("M3"), volts)
    _, gds4, _ = model.channel(model.device("M4"), volts)
    return InverterImpedance(level, 1 / gds3, 1 / gds4, model.output_impedance(level, point))
