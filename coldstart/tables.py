import math
import os
import re
import zipfile
from bisect import bisect_right
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

from . import ColdstartError, mismatch, spice
from .kit import CORNERS, DEVICES, KIT, POINTS, POLARITY, TEMPERATURE, check_kit, check_point, deck_header, device_model

FORMAT = 3
DEFAULT_FOLDER = "build/tables"

# SIZES
# Lengths and finger widths, um. The tables between corners hold only the sizes that the balance classes use.
# The 5 um nfet finger is the widest, for the wide pull-downs of the members chosen for speed, whose extracted
# device count and transient time grow with the number of fingers.
CORNER_SIZES = {
    "nfet": ((0.35, 1.0), (0.42, 1.0, 2.0, 5.0)),
    "pfet": ((0.35, 0.5, 1.0, 2.0, 4.0, 8.0, 20.0), (0.42, 1.0)),
}
BETWEEN_SIZES = {
    "nfet": ((0.35,), (0.42, 1.0, 2.0, 5.0)),
    "pfet": ((0.35, 0.5, 1.0, 2.0, 4.0, 8.0, 20.0), (0.42,)),
}

# The mismatch table holds only the sizes that a member can use, the only ones that anything reads from it
# (trim.candidates through sigma): 0.42 um pull-up fingers of lengths up to 8 um (trim.MEMBER_LENGTHS) and 0.35 um
# pull-down fingers 0.42, 2 and 5 um wide (balance.PULL_DOWN_WIDTHS, where the 5 um finger is still to be added).
# The 1 um nfet and the 20 um pfet of BETWEEN_SIZES would add a third to the mismatch decks, the largest part of
# this step, for figures nobody reads.
MISMATCH_SIZES = {
    "nfet": ((0.35,), (0.42, 2.0, 5.0)),
    "pfet": ((0.35, 0.5, 1.0, 2.0, 4.0, 8.0), (0.42,)),
}

SWEEP = tuple(round(0.005 * step, 6) for step in range(-30, 31))  # vgs and vds, V
BODY = tuple(round(0.025 * step, 6) for step in range(-2, 7))  # vsb, V

QUANTITIES = {
    "id": "drain current, A, drain to source for the nfet and source to drain for the pfet",
    "gm": "d id / d vgs, S",
    "gds": "d id / d vds, S",
    "gmbs": "d id / d vbs, S, so minus d id / d vsb",
    "cgg": "gate capacitance with the overlaps, F",
    "cgd": "gate to drain capacitance with the overlap cgdo, F",
    "cdd": "drain capacitance of the channel and the overlap, without the junction, F",
    "capbd": "drain junction capacitance, F",
}
PROBES = ("id", "gm", "gds", "gmbs", "cgg", "cgd", "cgs", "cdd", "css", "capbd", "cgdo", "cgso")
GRIDS = ("lengths", "finger_widths", "vsb", "vgs", "vds")
SIZE_GRIDS = ("lengths", "finger_widths")

# JUNCTIONS
# BSIM4 gives a source or drain junction the saturation current Aeff Js + Peff Jsw + Weff Jswg, with Peff = pd
# less the gate edge, so one junction is linear in its area and perimeter. Three drains of each finger width, with a
# reference geometry, twice its area and a longer perimeter, give the three parts. Note that a junction with
# neither area nor perimeter gets BSIM4's default saturation current of 1e-14 A instead, which is why every
# finger is netlisted with its drawn geometry.
JUNCTION_QUANTITIES = {
    "ij": "junction current from the body into the source or drain, A, positive when forward biased",
    "gj": "d ij / d forward voltage, S",
    "cj": "junction capacitance, F",
}
JUNCTION_PROBES = {"ij": "ibd", "gj": "gbd", "cj": "capbd"}
JUNCTION_PARTS = ("fixed", "area", "perimeter")  # per junction, per um2 of area, per um of perimeter
JUNCTION_LENGTH = 0.35
REFERENCE_EXTENT = 0.28  # um of diffusion beside the gate in the reference geometry
TOLERANCE = 1e-9  # V, allowed past a grid edge

# Gate, drain and body nodes of each device in the shared decks. The nfet's are driven by the swept sources and
# the pfet's by VCVS of gain -1 from them, so both see the same bias in their own polarity.
TERMINALS = ("gate", "drain", "body")
NODES = {"nfet": ("g", "d", "b"), "pfet": ("gp", "dp", "bp")}


def table_path(device, point, folder=DEFAULT_FOLDER):
    return Path(folder) / f"{device}_{point}.npz"


def size_grid(device, point):
    """Lengths and finger widths (um) of the table of one device at one process point."""
    device_model(device)
    check_point(point)
    return (CORNER_SIZES if point in CORNERS else BETWEEN_SIZES)[device]


# SWEEP DECK

def instance_name(device, length_index, width_index):
    return f"x{device[0]}l{length_index}w{width_index}"


def junction_name(device, width_index, variant):
    return f"x{device[0]}j{width_index}g{variant}"


def reference_geometries(width):
    """Area (um2) and perimeter (um) of the three probe drains of one finger width."""
    area, perimeter = width * REFERENCE_EXTENT, 2 * (width + REFERENCE_EXTENT)
    return ((area, perimeter), (2 * area, perimeter), (area, perimeter + 2 * REFERENCE_EXTENT))


def body_label(value):
    return f"{value:g}"


def probe_vector(device, name, probe):
    return f"@m.{name}.m{device_model(device)}[{probe}]"


def bias_vectors():
    return [f"v({node})" for device in DEVICES for node in NODES[device]]


def sweep_names(device, point):
    lengths, widths = size_grid(device, point)
    return [instance_name(device, i, j) for i in range(len(lengths)) for j in range(len(widths))]


def mirror_lines(terminals):
    """VCVS that drive the pfet's nodes from the nfet's."""
    lines = []
    for terminal in terminals:
        index = TERMINALS.index(terminal)
        lines.append(f"e{terminal} {NODES['pfet'][index]} 0 {NODES['nfet'][index]} 0 -1")
    return lines


def sweep_deck(point, kit=KIT):
    """Every size of both devices at one process point, on one vgs, vds and vsb sweep."""
    lines = [f"* {point} sweep for the device tables", *deck_header(point, kit)]
    for device in DEVICES:
        gate, drain, body = NODES[device]
        lengths, widths = size_grid(device, point)
        for i, length in enumerate(lengths):
            for j, width in enumerate(widths):
                lines.append(f"{instance_name(device, i, j)} {drain} {gate} 0 {body} {device_model(device)} "
                             f"w={width:g} l={length:g}")

    # each source's value is the nfet's bias, vbody's being vsb
    lines += ["vgate g 0 0", "vdrain d 0 0", "vbody 0 b 0", *mirror_lines(("gate", "drain", "body"))]

    vectors = bias_vectors() + [probe_vector(device, name, probe)
                                for device in DEVICES for name in sweep_names(device, point) for probe in PROBES]
    lines += [f".save {vector}" for vector in vectors]

    low, high = SWEEP[0], SWEEP[-1]
    step = round(SWEEP[1] - SWEEP[0], 6)
    lines += [".control",
              "set num_threads=1",
              "set filetype=binary",
              "version -s",
              f"foreach vsb {' '.join(body_label(value) for value in BODY)}",
              "alter vbody dc = $vsb",
              f"dc vgate {low:g} {high:g} {step:g} vdrain {low:g} {high:g} {step:g}",
              f"write body_$vsb {' '.join(vectors)}",
              "destroy",
              "end",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", vectors


def junction_deck(point, kit=KIT):
    """Drains of the reference geometries of both devices swept from -150 to 150 mV with gate, source and body at 0."""
    lines = [f"* {point} junction sweep for the device tables", *deck_header(point, kit)]
    vectors = ["v(d)", "v(dp)"]
    for device in DEVICES:
        drain = NODES[device][1]
        for j, width in enumerate(size_grid(device, point)[1]):
            for variant, (area, perimeter) in enumerate(reference_geometries(width)):
                name = junction_name(device, j, variant)
                lines.append(f"{name} {drain} 0 0 0 {device_model(device)} w={width:g} l={JUNCTION_LENGTH:g} "
                             f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}")
                vectors += [probe_vector(device, name, probe) for probe in JUNCTION_PROBES.values()]
    lines += ["vdrain d 0 0", *mirror_lines(("drain",))]

    low, high = SWEEP[0], SWEEP[-1]
    step = round(SWEEP[1] - SWEEP[0], 6)
    lines += [f".save {vector}" for vector in vectors]
    lines += [".control",
              "set num_threads=1",
              "set filetype=binary",
              f"dc vdrain {low:g} {high:g} {step:g}",
              f"write junctions {' '.join(vectors)}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", vectors


# SWEEP RESULTS

def read_pass(path, vectors, points=len(SWEEP) ** 2):
    """Read one binary rawfile of a dc sweep, with the sweep value in the first column."""
    if not path.is_file():
        raise ColdstartError(f"sweep output {path} was not written")
    blob = path.read_bytes()
    marker = b"Binary:\n"
    at = blob.find(marker)
    if at < 0:
        raise ColdstartError(f"sweep output {path} is garbled: no Binary: line")
    header = blob[:at].decode("ascii", errors="replace").splitlines()
    if "Flags: real" not in header or "Variables:" not in header:
        raise ColdstartError(f"sweep output {path} is garbled: not a real rawfile")

    # ngspice writes a name as v(name) or i(name) by its type
    names = [line.split("\t")[2] if line.count("\t") >= 3 else line for line in header[header.index("Variables:") + 1:]]
    expected = ["v-sweep"] + vectors
    found = [name[2:-1] if name[2:-1] == wanted and name[:2] in ("v(", "i(") else name
             for name, wanted in zip(names, expected)]
    if len(names) != len(expected) or found != expected:
        raise ColdstartError(f"sweep output {path} has columns {names[:4]}... instead of {expected[:4]}...")

    data = np.frombuffer(blob[at + len(marker):], dtype=np.float64)
    if data.size != points * len(expected):
        raise ColdstartError(f"sweep output {path} holds {data.size} numbers instead of {points} x {len(expected)}")
    data = data.reshape(points, len(expected))
    if not np.all(np.isfinite(data)):
        raise ColdstartError(f"sweep output {path} holds values that are not finite")
    return data


def check_bias(path, name, found, expected):
    error = np.max(np.abs(found - expected))
    if error > 1e-6:
        raise ColdstartError(f"sweep output {path}: {name} is off its grid by {error:.3g} V")


def own_polarity(probes, forward):
    """Convert the device probes of one sweep into the stored quantities.

    BSIM4 swaps source and drain when vds is negative, and then reports id, gm, gds,
    gmbs and the intrinsic capacitances of the swapped device.
    """
    def pick(forward_value, reverse_value):
        return np.where(forward, forward_value, reverse_value)

    id_, gm, gds, gmbs = probes["id"], probes["gm"], probes["gds"], probes["gmbs"]
    gate_drain = pick(-probes["cgd"], -probes["cgs"])
    drain = pick(probes["cdd"], probes["css"])
    return {
        "id": pick(id_, -id_),
        "gm": pick(gm, -gm),
        "gds": pick(gds, gm + gds + gmbs),
        "gmbs": pick(gmbs, -gmbs),
        "cgg": probes["cgg"] + probes["cgdo"] + probes["cgso"],
        "cgd": gate_drain + probes["cgdo"],
        "cdd": drain + probes["cgdo"],
        "capbd": probes["capbd"],
    }


def run_sweep(point, folder, kit=KIT):
    """Run the sweep deck of one process point. Returns the simulator version and each device's quantities."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("body_*"):
        stale.unlink()

    deck, vectors = sweep_deck(point, kit)
    log = spice.run(deck, folder, "sweep")
    version = re.search(r"\bngspice-\S+", log)
    if not version:
        raise ColdstartError(f"no ngspice version line in the log of {folder / 'sweep.sp'}")

    sweep_values = np.array(SWEEP)
    quantities = {}
    for device in DEVICES:
        lengths, widths = size_grid(device, point)
        shape = (len(lengths), len(widths), len(BODY), len(SWEEP), len(SWEEP))
        quantities[device] = {name: np.empty(shape, dtype=np.float32) for name in QUANTITIES}

    # Rows run over vgs fastest, then vds.
    vgs = np.tile(sweep_values, len(SWEEP))
    vds = np.repeat(sweep_values, len(SWEEP))
    forward = (vds >= 0).reshape(len(SWEEP), len(SWEEP)).T
    column = {vector: index + 1 for index, vector in enumerate(vectors)}

    for body_index, vsb in enumerate(BODY):
        path = folder / f"body_{body_label(vsb)}"
        data = read_pass(path, vectors)
        for device in DEVICES:
            polarity = POLARITY[device]
            gate, drain, body = NODES[device]
            check_bias(path, f"{device} vgs", polarity * data[:, column[f"v({gate})"]], vgs)
            check_bias(path, f"{device} vds", polarity * data[:, column[f"v({drain})"]], vds)
            check_bias(path, f"{device} vsb", -polarity * data[:, column[f"v({body})"]], np.full_like(vgs, vsb))

            lengths, widths = size_grid(device, point)
            for i in range(len(lengths)):
                for j in range(len(widths)):
                    name = instance_name(device, i, j)
                    probes = {}
                    for probe in PROBES:
                        values = data[:, column[probe_vector(device, name, probe)]]
                        probes[probe] = values.reshape(len(SWEEP), len(SWEEP)).T
                    for quantity, values in own_polarity(probes, forward).items():
                        quantities[device][quantity][i, j, body_index] = values
        path.unlink()
    return version.group(0), quantities


def run_junctions(point, folder, kit=KIT):
    """Run the junction deck of one process point and split each device's curves into their parts."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "junctions"
    path.unlink(missing_ok=True)

    deck, vectors = junction_deck(point, kit)
    spice.run(deck, folder, "junctions")
    data = read_pass(path, vectors, len(SWEEP))
    column = {vector: index + 1 for index, vector in enumerate(vectors)}

    # With the body and source at 0, the drain junction's forward voltage is -vds, so the rows are reversed.
    found = {}
    for device in DEVICES:
        check_bias(path, f"{device} vds", POLARITY[device] * data[:, column[f"v({NODES[device][1]})"]], np.array(SWEEP))
        widths = size_grid(device, point)[1]
        junctions = {name: np.empty((len(widths), len(JUNCTION_PARTS), len(SWEEP))) for name in JUNCTION_QUANTITIES}
        for j, width in enumerate(widths):
            for name, probe in JUNCTION_PROBES.items():
                curves = [data[::-1, column[probe_vector(device, junction_name(device, j, variant), probe)]]
                          for variant in range(3)]
                junctions[name][j] = junction_parts(curves, width)
        found[device] = junctions
    path.unlink()
    return found


def junction_parts(curves, width):
    """Split the curves of the three probe drains into the fixed, area and perimeter parts."""
    (area, perimeter), (double_area, _), (_, long_perimeter) = reference_geometries(width)
    reference, wide, long = (np.asarray(curve, dtype=float) for curve in curves)
    per_area = (wide - reference) / (double_area - area)
    per_perimeter = (long - reference) / (long_perimeter - perimeter)
    fixed = reference - area * per_area - perimeter * per_perimeter
    return np.stack([fixed, per_area, per_perimeter])


def table_arrays(device, point, simulator, quantities, junctions, kit=KIT):
    lengths, widths = size_grid(device, point)
    sweep_values = np.array(SWEEP)
    arrays = {
        "lengths": np.array(lengths),
        "finger_widths": np.array(widths),
        "vsb": np.array(BODY),
        "vgs": sweep_values,
        "vds": sweep_values,
        "model": np.array(device_model(device)),
        "corner": np.array(point),
        "kit": np.array(kit),
        "temperature": np.array(TEMPERATURE),
        "simulator": np.array(simulator),
        "format": np.array(FORMAT),
    }
    arrays.update(quantities)
    arrays["forward"] = sweep_values
    arrays.update({name: values.astype(np.float32) for name, values in junctions.items()})
    return arrays


def write_table(path, arrays):
    """Write through a temporary name, so a failed run leaves the last good table."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    spare = path.with_name(path.name + ".tmp")
    with open(spare, "wb") as handle:
        np.savez(handle, **arrays)
    os.replace(spare, path)


# BUILD

def build(folder=DEFAULT_FOLDER, points=POINTS, jobs=2, kit=KIT, with_mismatch=True):
    """Build the tables of both devices at the given points, and the mismatch table, jobs ngspice runs at a time."""
    check_kit(kit)
    for point in points:
        check_point(point)
    if jobs < 1:
        raise ColdstartError(f"--jobs must be at least 1, not {jobs}")
    folder = Path(folder)
    runs = folder / "runs"

    # Longest decks first, so the two jobs end close together
    tasks = {}
    for point in points:
        if point in CORNERS:
            tasks["sweep", point] = (run_sweep, point, runs / point, kit)
    decks = []
    if with_mismatch:
        sizes = {device: [(length, width) for length in MISMATCH_SIZES[device][0]
                          for width in MISMATCH_SIZES[device][1]] for device in DEVICES}
        decks = mismatch.plan(sizes)
        for deck in decks:
            tasks["mismatch", deck.name] = (mismatch.run_deck, deck, runs / "mismatch", kit)
    for point in points:
        if point not in CORNERS:
            tasks["sweep", point] = (run_sweep, point, runs / point, kit)
    for point in points:
        tasks["junctions", point] = (run_junctions, point, runs / point, kit)

    written, results = [], {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        pending = {pool.submit(*task): key for key, task in tasks.items()}
        while pending:
            done, _ = wait(pending, return_when=FIRST_COMPLETED)
            for future in done:
                key = pending.pop(future)
                try:
                    results[key] = future.result()
                except BaseException:
                    for other in pending:
                        other.cancel()
                    raise
                kind, point = key
                if kind != "mismatch" and ("sweep", point) in results and ("junctions", point) in results:
                    simulator, quantities = results.pop(("sweep", point))
                    junctions = results.pop(("junctions", point))
                    for device in DEVICES:
                        path = table_path(device, point, folder)
                        arrays = table_arrays(device, point, simulator, quantities[device], junctions[device], kit)
                        write_table(path, arrays)
                        written.append(path)

    if with_mismatch:
        record = mismatch.record([results["mismatch", deck.name] for deck in decks], kit)
        path = mismatch.table_path(folder)
        mismatch.write_record(path, record)
        written.append(path)
    return written


# LOOK-UP

class DeviceTable:
    def __init__(self, device, corner, path, arrays):
        self.device = device
        self.corner = corner
        self.path = Path(path)
        self.model = str(arrays["model"])
        self.kit = str(arrays["kit"])
        self.temperature = float(arrays["temperature"])
        self.simulator = str(arrays["simulator"])
        self.lengths = arrays["lengths"]
        self.finger_widths = arrays["finger_widths"]
        self.grid = {"vsb": arrays["vsb"], "vgs": arrays["vgs"], "vds": arrays["vds"], "forward": arrays["forward"]}
        self.data = {name: arrays[name] for name in QUANTITIES}
        self.junctions = {name: arrays[name].astype(float) for name in JUNCTION_QUANTITIES}
        self.points = {name: [float(value) for value in grid] for name, grid in self.grid.items()}
        self.sizes = {}

    def __repr__(self):
        return f"DeviceTable({self.device!r}, {self.corner!r}, {str(self.path)!r})"

    def size_index(self, what, value, grid):
        key = (what, value)
        if key not in self.sizes:
            self.sizes[key] = self.find_size(what, value, grid)
        return self.sizes[key]

    def find_size(self, what, value, grid):
        found = np.flatnonzero(np.abs(grid - value) <= 1e-6)
        if found.size != 1:
            listed = ", ".join(f"{item:g}" for item in grid)
            raise ColdstartError(f"{self.device} {self.corner} table {self.path}: {what} {value} um "
                                 f"is not in the table ({listed} um)")
        return found[0]

    def scalar_axis(self, quantity, name, value):
        """axis() for one number, without numpy's overhead on scalars."""
        grid = self.points[name]
        if math.isnan(value):
            raise ColdstartError(f"{self.device} {self.corner} look-up of {quantity}: {name} is not a number")
        if value < grid[0] - TOLERANCE or value > grid[-1] + TOLERANCE:
            raise ColdstartError(f"{self.device} {self.corner} look-up of {quantity}: {name} = {value:.6g} V "
                                 f"is outside the table range {grid[0]:g} to {grid[-1]:g} V")
        index = min(max(bisect_right(grid, value) - 1, 0), len(grid) - 2)
        fraction = min(max((value - grid[index]) / (grid[index + 1] - grid[index]), 0.0), 1.0)
        return index, fraction

    def axis(self, quantity, name, values):
        if values.ndim == 0:
            return self.scalar_axis(quantity, name, float(values))
        grid = self.grid[name]
        if np.any(np.isnan(values)):
            raise ColdstartError(f"{self.device} {self.corner} look-up of {quantity}: {name} is not a number")
        outside = (values < grid[0] - TOLERANCE) | (values > grid[-1] + TOLERANCE)
        if np.any(outside):
            value = values[outside].flat[0]
            raise ColdstartError(f"{self.device} {self.corner} look-up of {quantity}: {name} = {value:.6g} V "
                                 f"is outside the table range {grid[0]:g} to {grid[-1]:g} V")
        index = np.clip(np.searchsorted(grid, values, side="right") - 1, 0, len(grid) - 2)
        fraction = np.clip((values - grid[index]) / (grid[index + 1] - grid[index]), 0.0, 1.0)
        return index, fraction

    def values(self, quantities, vgs, vds, vsb=0.0, *, length, finger_width):
        """Trilinear interpolation of several quantities at (vgs, vds, vsb) in the device's own polarity."""
        for quantity in quantities:
            if quantity not in self.data:
                raise ColdstartError(f"unknown table quantity '{quantity}': expected one of {', '.join(QUANTITIES)}")
        i = self.size_index("length", length, self.lengths)
        j = self.size_index("finger width", finger_width, self.finger_widths)
        what = "/".join(quantities)
        scalar = all(isinstance(value, (int, float)) for value in (vgs, vds, vsb))
        if scalar:
            body, body_fraction = self.scalar_axis(what, "vsb", float(vsb))
            gate, gate_fraction = self.scalar_axis(what, "vgs", float(vgs))
            drain, drain_fraction = self.scalar_axis(what, "vds", float(vds))
        else:
            vgs, vds, vsb = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (vgs, vds, vsb)))
            body, body_fraction = self.axis(what, "vsb", vsb)
            gate, gate_fraction = self.axis(what, "vgs", vgs)
            drain, drain_fraction = self.axis(what, "vds", vds)

        weights, places = [], []
        for body_step in (0, 1):
            body_weight = body_fraction if body_step else 1.0 - body_fraction
            for gate_step in (0, 1):
                gate_weight = gate_fraction if gate_step else 1.0 - gate_fraction
                for drain_step in (0, 1):
                    drain_weight = drain_fraction if drain_step else 1.0 - drain_fraction
                    weights.append(body_weight * gate_weight * drain_weight)
                    places.append((body + body_step, gate + gate_step, drain + drain_step))

        found = []
        for quantity in quantities:
            cube = self.data[quantity][i, j]
            if scalar:
                found.append(sum(weight * float(cube[place]) for weight, place in zip(weights, places)))
                continue
            result = sum(weight * cube[place] for weight, place in zip(weights, places))
            found.append(float(result) if vgs.ndim == 0 else np.asarray(result, dtype=float))
        return found

    def value(self, quantity, vgs, vds, vsb=0.0, *, length, finger_width):
        return self.values((quantity,), vgs, vds, vsb, length=length, finger_width=finger_width)[0]

    def junction_values(self, quantities, forward, *, finger_width, junctions, area, perimeter):
        """Quantities of several junctions together, from their forward voltage in the device's own polarity
        and their summed area (um2) and perimeter (um)."""
        for quantity in quantities:
            if quantity not in self.junctions:
                raise ColdstartError(f"unknown junction quantity '{quantity}': expected one of {', '.join(JUNCTION_QUANTITIES)}")
        j = self.size_index("finger width", finger_width, self.finger_widths)
        index, fraction = self.axis("/".join(quantities), "forward", np.asarray(forward, dtype=float))
        found = []
        for quantity in quantities:
            parts = self.junctions[quantity][j]
            fixed, per_area, per_perimeter = (part[index] * (1 - fraction) + part[index + 1] * fraction for part in parts)
            result = junctions * fixed + area * per_area + perimeter * per_perimeter
            found.append(float(result) if np.ndim(result) == 0 else result)
        return found

    def id(self, vgs, vds, vsb=0.0, *, length, finger_width):
        return self.value("id", vgs, vds, vsb, length=length, finger_width=finger_width)

    def gm(self, vgs, vds, vsb=0.0, *, length, finger_width):
        return self.value("gm", vgs, vds, vsb, length=length, finger_width=finger_width)

    def gds(self, vgs, vds, vsb=0.0, *, length, finger_width):
        return self.value("gds", vgs, vds, vsb, length=length, finger_width=finger_width)

    def gmbs(self, vgs, vds, vsb=0.0, *, length, finger_width):
        return self.value("gmbs", vgs, vds, vsb, length=length, finger_width=finger_width)

    def cgg(self, vgs, vds, vsb=0.0, *, length, finger_width):
        return self.value("cgg", vgs, vds, vsb, length=length, finger_width=finger_width)

    def cgd(self, vgs, vds, vsb=0.0, *, length, finger_width):
        return self.value("cgd", vgs, vds, vsb, length=length, finger_width=finger_width)

    def cdd(self, vgs, vds, vsb=0.0, *, length, finger_width):
        return self.value("cdd", vgs, vds, vsb, length=length, finger_width=finger_width)

    def capbd(self, vgs, vds, vsb=0.0, *, length, finger_width):
        return self.value("capbd", vgs, vds, vsb, length=length, finger_width=finger_width)


# LOADING

def read_arrays(path):
    try:
        stored = np.load(path, allow_pickle=False)
        if not isinstance(stored, np.lib.npyio.NpzFile):
            raise ValueError("not an npz archive")
        with stored:
            return {name: stored[name] for name in stored.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        raise ColdstartError(f"device table {path} is garbled: {error}") from None


def check_arrays(path, device, corner, kit, arrays):
    def fault(text):
        return ColdstartError(f"device table {path}: {text}")

    needed = list(GRIDS) + ["forward"] + list(QUANTITIES) + list(JUNCTION_QUANTITIES)
    needed += ["model", "corner", "kit", "temperature", "simulator", "format"]
    for name in needed:
        if name not in arrays:
            raise fault(f"array '{name}' is missing")

    stamp = arrays["format"]
    if stamp.shape != () or stamp.dtype.kind not in "iu" or int(stamp) != FORMAT:
        raise fault(f"format {arrays['format']} is not {FORMAT}; rebuild with python -m coldstart tables")
    for name, expected in (("model", device_model(device)), ("corner", corner), ("kit", kit)):
        if arrays[name].shape != () or str(arrays[name]) != expected:
            raise fault(f"{name} is '{arrays[name]}' instead of '{expected}'")

    for name in GRIDS + ("forward",):
        grid = arrays[name]
        least = 1 if name in SIZE_GRIDS else 2
        if grid.ndim != 1 or grid.size < least or grid.dtype.kind not in "fi":
            raise fault(f"grid '{name}' is not a list of {'one' if least == 1 else 'two'} or more numbers")
        if not np.all(np.isfinite(grid)) or not np.all(np.diff(grid) > 0):
            raise fault(f"grid '{name}' is not finite and increasing")

    shape = tuple(arrays[name].size for name in GRIDS)
    for name in QUANTITIES:
        values = arrays[name]
        if values.shape != shape:
            raise fault(f"array '{name}' has shape {values.shape} instead of {shape}")
        if values.dtype.kind != "f":
            raise fault(f"array '{name}' does not hold floating-point numbers")
        if not np.all(np.isfinite(values)):
            raise fault(f"array '{name}' holds NaN or infinite values")

    shape = (arrays["finger_widths"].size, len(JUNCTION_PARTS), arrays["forward"].size)
    for name in JUNCTION_QUANTITIES:
        values = arrays[name]
        if values.shape != shape:
            raise fault(f"array '{name}' has shape {values.shape} instead of {shape}")
        if values.dtype.kind != "f" or not np.all(np.isfinite(values)):
            raise fault(f"array '{name}' does not hold finite floating-point numbers")


def load_table(device, point, folder=DEFAULT_FOLDER, kit=KIT):
    check_kit(kit)
    device_model(device)
    check_point(point)
    path = table_path(device, point, folder)
    if not path.is_file():
        raise ColdstartError(f"device table not found: {path} (build it with python -m coldstart tables)")
    arrays = read_arrays(path)
    check_arrays(path, device, point, kit, arrays)
    return DeviceTable(device, point, path, arrays)


def load_tables(folder=DEFAULT_FOLDER, kit=KIT, points=POINTS):
    return {(device, point): load_table(device, point, folder, kit) for device in DEVICES for point in points}
