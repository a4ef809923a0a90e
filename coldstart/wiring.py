import json
import math
import re
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import gdstk

from . import ColdstartError
from .layout import draw_cell
from .netlist import write
from .ring import Wiring
from .sizing import GROUND, INPUT, NODE_A, NODE_B, OUTPUT, SUPPLY

GENERATOR = "coldstart/wiring.py (python -m coldstart wiring)"

# Keys of the wiring data beside the cell names
GENERATED_BY = "generated_by"
OUTLINES = "outlines"
DELAY_CELL, INVERTER = "delay cell", "plain inverter"
NETS = (INPUT, OUTPUT, NODE_A, NODE_B, SUPPLY, GROUND)
DRAWN_TOLERANCE = 0.005   # um, between the generator's bounding box and that of the GDS file
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)$", re.IGNORECASE)
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(f|p|a)?$", re.IGNORECASE)
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "a": 1e-18}


def farads(text, where):
    match = NUMBER.match(text)
    if not match:
        raise ColdstartError(f"{where}: capacitance '{text}' is not a number")
    value = float(match.group(1)) * SCALE[match.group(2) and match.group(2).lower()]
    if value < 0:
        raise ColdstartError(f"{where}: capacitance '{text}' is negative")
    return value


def read_extracted(path, cell):
    """Wiring capacitors of cell in an extracted netlist, as {net: {other net: F}} with each capacitor on both nets."""
    path = Path(path)
    if not path.is_file():
        raise ColdstartError(f"wiring: extracted netlist {path} is missing: run signoff extract first")
    pairs = defaultdict(lambda: defaultdict(float))
    current, found = None, False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path}:{number}"
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        words = text.split()
        if words[0].lower() == ".subckt":
            if len(words) < 2:
                raise ColdstartError(f"{where}: .subckt line without a name")
            current = words[1]
            found = found or current == cell
        elif words[0].lower() == ".ends":
            current = None
        elif words[0].lower() == ".end":
            continue
        elif current is None:
            raise ColdstartError(f"{where}: unexpected line outside a subcircuit: {text}")
        elif current != cell or words[0][0] in "Xx":
            continue
        elif words[0][0] in "Cc":
            match = CAPACITOR.match(text)
            if not match:
                raise ColdstartError(f"{where}: capacitor line not understood: {text}")
            first, second, value = match.groups()
            if first == second:
                raise ColdstartError(f"{where}: capacitor from {first} to itself")
            value = farads(value, where)
            pairs[first][second] += value
            pairs[second][first] += value
        else:
            raise ColdstartError(f"{where}: line not understood: {text}")
    if not found:
        raise ColdstartError(f"wiring: {path} holds no subcircuit {cell}")
    return {net: dict(others) for net, others in pairs.items()}


def total(pairs, net):
    return sum(pairs.get(net, {}).values())


def stage_output(pairs):
    """Wiring on one stage output of a ring of this cell: its out net and the next cell's in net."""
    return total(pairs, OUTPUT) + total(pairs, INPUT)


# DRAWN OUTLINES

def drawn_cells(sizings):
    """{cell: (kind, devices)} of every member's delay cell and plain inverter."""
    found = {}
    for sizing, inverter in sizings:
        found[sizing.name] = (DELAY_CELL, sizing.delay_devices())
        found[inverter] = (INVERTER, sizing.inverter_devices())
    return found


def outlines(sizings, gds_folder):
    """{cell: {kind, width, height}} in um, from the layout generator, each checked against its GDS file.

    The outline carries a halo that the GDS file does not hold, so the two are compared by the bounding box of
    the drawn shapes, which catches a layout drawn by another version of the generator than the one extracted.
    """
    found = {}
    for cell, (kind, devices) in drawn_cells(sizings).items():
        path = Path(gds_folder) / f"{cell}.gds"
        if not path.is_file():
            raise ColdstartError(f"wiring: layout {path} is missing: run make layout first")
        layout = draw_cell(cell, devices)
        try:
            tops = gdstk.read_gds(path).top_level()
        except (OSError, RuntimeError) as error:
            raise ColdstartError(f"wiring: layout {path} cannot be read: {error}") from None
        if len(tops) != 1 or tops[0].name != cell:
            raise ColdstartError(f"wiring: layout {path} does not hold {cell} alone as its top cell")
        drawn, stored = layout.cell.bounding_box(), tops[0].bounding_box()
        if stored is None or any(abs(first - second) > DRAWN_TOLERANCE
                                 for first, second in zip((*drawn[0], *drawn[1]), (*stored[0], *stored[1]))):
            raise ColdstartError(f"wiring: layout {path} spans {stored}, while the generator draws {cell} over "
                                 f"{drawn}: run make layout and extract again")
        width, height = layout.size
        found[cell] = {"kind": kind, "width": round(width, 4), "height": round(height, 4),
                       "fingers": sum(device.fingers for device in devices)}
    return found


def semi_perimeter(width, height):
    return width + height


_sizes = {}


def drawn_size(sizing):
    """Width and height (um) of the delay cell's outline, from the layout generator in memory.

    The sizing run asks for the same candidate at several points, so each set of devices is drawn once.
    """
    devices = tuple(sizing.delay_devices())
    if devices not in _sizes:
        _sizes[devices] = draw_cell(sizing.name, list(devices)).size
    return _sizes[devices]


# ESTIMATE FROM THE OUTLINE

@dataclass(frozen=True)
class Sample:
    width: float    # um
    height: float   # um
    wiring: Wiring
    fingers: int = 0  # of the whole cell

    @property
    def size(self):
        return semi_perimeter(self.width, self.height)


@dataclass(frozen=True)
class Coefficients:
    per_um: dict    # (net, other net) -> F per um of semi-perimeter, both orders
    cells: tuple    # the delay cells of the fit
    samples: dict = None  # {cell: Sample} of the drawn delay cells, for the nearest-cell estimate

    def nearest(self, width, height, fingers):
        """The drawn delay cell nearest in ln width, ln height and ln fingers, and its Sample. Cells of one outline
        can differ in fingers, and the gate net's wiring follows the fingers it joins."""
        if not self.samples:
            raise ColdstartError("wiring estimate: no drawn delay cell to scale from")
        return min(self.samples.items(), key=lambda item: (abs(math.log(width / item[1].width))
                                                           + abs(math.log(height / item[1].height))
                                                           + abs(math.log(fingers / item[1].fingers)), item[0]))

    def scaled(self, width, height, fingers):
        """The Wiring of the nearest drawn cell, every capacitor scaled by the ratio of the semi-perimeters."""
        _, sample = self.nearest(width, height, fingers)
        factor = semi_perimeter(width, height) / sample.size
        return Wiring({net: {other: value * factor for (first, other), value in sample.wiring.couplings.items()
                             if first == net}
                       for net in {first for first, _ in sample.wiring.couplings}})

    def wiring(self, size):
        """The Wiring of a delay cell of the given semi-perimeter (um)."""
        couplings = defaultdict(dict)
        for (net, other), value in self.per_um.items():
            couplings[net][other] = value * size
        return Wiring(couplings)


def fit(samples):
    """Least squares through zero, per net pair, of the wiring over the semi-perimeter of {cell: Sample}."""
    if not samples:
        raise ColdstartError("wiring: no drawn delay cell to fit the wiring estimate on")
    pairs = sorted({tuple(sorted(pair)) for sample in samples.values() for pair in sample.wiring.couplings})
    squares = sum(sample.size ** 2 for sample in samples.values())
    per_um = {}
    for net, other in pairs:
        value = sum(sample.size * sample.wiring.between(net, other) for sample in samples.values()) / squares
        per_um[net, other] = per_um[other, net] = value
    return Coefficients(per_um, tuple(sorted(samples)), dict(samples))


def _farad_wiring(nets, cell):
    """The Wiring of one cell's entry of the wiring data, which is in fF."""
    couplings = {}
    for net, others in nets.items():
        couplings[net] = {}
        for other, value in others.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ColdstartError(f"{cell} wiring from {net} to {other} {value!r} is not a number")
            couplings[net][other] = value * 1e-15
    return Wiring(couplings)


def _positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ColdstartError(f"{what} {value!r} is not a length above zero")
    return float(value)


def read_samples(path):
    """{delay cell: Sample} from a wiring data file (wiring.json)."""
    path = Path(path)
    if not path.is_file():
        raise ColdstartError(f"wiring coefficients file {path} is missing: run make update-cells")
    try:
        data = json.loads(path.read_text())
        drawn = data[OUTLINES]
        samples = {}
        for cell, outline in drawn.items():
            if outline["kind"] not in (DELAY_CELL, INVERTER):
                raise ColdstartError(f"{cell} is of kind {outline['kind']!r}, not a {DELAY_CELL} or {INVERTER}")
            width = _positive(outline["width"], f"{cell} width")
            height = _positive(outline["height"], f"{cell} height")
            fingers = outline["fingers"]
            if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
                raise ColdstartError(f"{cell} has {fingers!r} fingers")
            if outline["kind"] == DELAY_CELL:
                samples[cell] = Sample(width, height, _farad_wiring(data[cell], cell), fingers)
    except (OSError, UnicodeDecodeError, ValueError, KeyError, TypeError, AttributeError, ColdstartError) as error:
        raise ColdstartError(f"wiring coefficients file {path} is garbled: {error}") from None
    if not samples:
        raise ColdstartError(f"wiring coefficients file {path} is garbled: it outlines no {DELAY_CELL}")
    return samples


def coefficients(path):
    """The wiring estimate's Coefficients, fitted over the drawn delay cells of a wiring data file."""
    return fit(read_samples(path))


def estimate(sizing, coefficients):
    """The estimated Wiring of a delay cell that need not be drawn yet: the extracted wiring of the drawn delay cell
    whose outline is nearest, scaled by the ratio of their semi-perimeters. A drawn cell gets its own wiring.

    One coefficient per um over all drawn cells missed the small cells by a factor of two or more on the in net,
    whose wiring follows the gate fingers it joins more than the outline, so the nearest cell is scaled instead."""
    if not isinstance(coefficients, Coefficients):
        raise ColdstartError(f"wiring estimate: {coefficients!r} is not a wiring.Coefficients")
    return coefficients.scaled(*drawn_size(sizing), sum(device.fingers for device in sizing.delay_devices()))


def leave_one_out(samples):
    """{cell: Wiring estimated from the other delay cells, as estimate() scales the nearest of them}."""
    if len(samples) < 2:
        raise ColdstartError("wiring: leaving one out needs two or more drawn delay cells")
    return {cell: fit({other: sample for other, sample in samples.items() if other != cell}).scaled(
                sample.width, sample.height, sample.fingers)
            for cell, sample in samples.items()}


# REPORT

def _estimate_lines(samples):
    """The fit and its leave-one-out figures, for the report."""
    found = fit(samples)
    lines = ["## Wiring estimate of a cell not drawn yet", "",
             "The sizing run estimates the wiring of a candidate delay cell from the outline that the layout "
             "generator draws for it in memory. It takes the extracted wiring of the drawn delay cell below "
             "nearest in ln width, ln height and ln fingers, and scales every capacitor by the ratio of "
             "the semi-perimeters (width plus height). A drawn cell gets its own wiring. The sizing run reads "
             "these cells from cells/wiring.json. A least-squares fit through zero per net pair is given for "
             "comparison only.", "",
             "| cell | width (um) | height (um) | semi-perimeter (um) |", "| --- | --- | --- | --- |"]
    for cell, sample in sorted(samples.items()):
        lines.append(f"| {cell} | {sample.width:.2f} | {sample.height:.2f} | {sample.size:.2f} |")
    lines += ["", "Coefficients in aF per um of semi-perimeter:", "",
              "| net | " + " | ".join(NETS[1:]) + " |", "| --- |" + " --- |" * (len(NETS) - 1)]
    for row, net in enumerate(NETS[:-1]):
        cells = ["" if column <= row else f"{found.per_um.get((net, other), 0.0) * 1e18:.1f}"
                 for column, other in enumerate(NETS[1:], 1)]
        lines.append(f"| {net} | " + " | ".join(cells) + " |")
    lines += ["", "Each net's total in fF per um of the fit, and the leave-one-out check of the estimate: every "
              "delay cell scaled from the nearest of the others, as the ratio of the estimate to the extracted "
              "total of each net.", "",
              "| | " + " | ".join(NETS) + " |", "| --- |" + " --- |" * len(NETS),
              "| fF per um | " + " | ".join(f"{found.wiring(1.0).total(net) * 1e15:.3f}" for net in NETS) + " |"]
    if len(samples) >= 2:
        for cell, estimated in sorted(leave_one_out(samples).items()):
            extracted = samples[cell].wiring
            lines.append(f"| {cell} | " + " | ".join(_ratio(estimated.total(net), extracted.total(net))
                                                    for net in NETS) + " |")
    return lines + [""]


def _ratio(estimated, extracted):
    return f"{estimated / extracted:.2f}" if extracted > 0 else "-"


def report(cells, folder, drawn=None):
    """Per-net wiring of every cell from its extracted netlist in folder; returns (markdown, data).

    drawn, where given, holds the outlines of the cells as outlines() gives them. The delay cells among them
    give the wiring estimate, whose fit the report lists.
    """
    data = {GENERATED_BY: f"{GENERATOR} from the netlists of signoff extract; make update-cells copies it to "
                          f"cells/wiring.json", OUTLINES: drawn or {}}
    lines = ["# Wiring capacitance of the drawn cells", "",
             f"Generated by {GENERATOR} from the netlists that `signoff extract` writes. Do not edit.", "",
             "Each capacitor is counted on both of its nets. A stage output of a ring carries the out net of one "
             "cell and the in net of the next.", ""]
    samples = {}
    for cell in cells:
        pairs = read_extracted(Path(folder) / f"{cell}.spice", cell)
        data[cell] = {net: {other: round(value * 1e15, 4) for other, value in sorted(others.items())}
                      for net, others in sorted(pairs.items())}
        lines += [f"## {cell}", ""]
        if drawn and cell in drawn:
            width, height = drawn[cell]["width"], drawn[cell]["height"]
            lines += [f"Drawn outline {width:.2f} um by {height:.2f} um.", ""]
            if drawn[cell]["kind"] == DELAY_CELL:
                samples[cell] = Sample(width, height, _farad_wiring(data[cell], cell), drawn[cell]["fingers"])
        lines += ["| net | wiring (fF) | largest parts (fF) |", "| --- | --- | --- |"]
        for net in sorted(pairs, key=lambda name: -total(pairs, name)):
            parts = sorted(pairs[net].items(), key=lambda item: -item[1])[:3]
            text = ", ".join(f"{other} {value * 1e15:.2f}" for other, value in parts)
            lines.append(f"| {net} | {total(pairs, net) * 1e15:.2f} | {text} |")
        lines += ["", f"Wiring on one stage output: {stage_output(pairs) * 1e15:.2f} fF.", ""]
    if samples:
        lines += _estimate_lines(samples)
    return "\n".join(lines), data


def write_report(sizings, extracted, gds_folder, markdown, data):
    drawn = outlines(sizings, gds_folder)
    text, found = report(list(drawn), extracted, drawn)
    write(markdown, text)
    write(data, json.dumps(found, indent=2) + "\n")


# REFERENCES OF THE ESTIMATE
# Every delay cell that a sizing run has chosen and that has been drawn and extracted stays a reference of the
# estimate, keyed by its outline. A candidate drawn before then gets its own extracted wiring, so the choice settles
# once the members it picks have all been drawn.

def merge_references(data_path, references_path):
    """Add the delay cells of a wiring data file to the references file, each keyed by its outline in um."""
    data_path, references_path = Path(data_path), Path(references_path)
    read_samples(data_path)
    data = json.loads(data_path.read_text())
    if references_path.is_file():
        read_samples(references_path)
        merged = json.loads(references_path.read_text())
    else:
        merged = {OUTLINES: {}}
    merged[GENERATED_BY] = (f"{GENERATOR}: python -m coldstart wiring-references, from the wiring data of every sizing "
                            f"run whose members were extracted; make update-cells adds the present ones")
    for cell, outline in data[OUTLINES].items():
        if outline["kind"] != DELAY_CELL:
            continue
        key = f"cell_{outline['width']:g}x{outline['height']:g}_{outline['fingers']}f"
        merged[OUTLINES][key] = dict(outline)
        merged[key] = data[cell]
    order = sorted(merged[OUTLINES])
    text = {GENERATED_BY: merged[GENERATED_BY], OUTLINES: {key: merged[OUTLINES][key] for key in order},
            **{key: merged[key] for key in order}}
    write(references_path, json.dumps(text, indent=2) + "\n")
    return read_samples(references_path)
