import math
import os
import re
import zipfile
from bisect import bisect_right
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import ColdstartError, spice
from .kit import CORNERS, DEVICES, KIT, TEMPERATURE, check_corner, check_kit, deck_header, device_model

FORMAT = 2
DEFAULT_FOLDER = "build/tables"

LENGTHS = (0.35, 0.5, 1.0, 2.0, 4.0, 8.0, 20.0)
FINGER_WIDTHS = (0.42, 1.0, 2.0)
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
POLARITY = {"nfet": 1.0, "pfet": -1.0}
TOLERANCE = 1e-9  # V, allowed past a grid edge


def table_path(device, corner, folder=DEFAULT_FOLDER):
    return Path(folder) / f"{device}_{corner}.npz"


# SWEEP DECK

def instance_name(length_index, width_index):
    return f"xl{length_index}w{width_index}"


def junction_name(width_index, variant):
    return f"xj{width_index}g{variant}"


def reference_geometries(width):
    """Area (um2) and perimeter (um) of the three probe drains of one finger width."""
    area, perimeter = width * REFERENCE_EXTENT, 2 * (width + REFERENCE_EXTENT)
    return ((area, perimeter), (2 * area, perimeter), (area, perimeter + 2 * REFERENCE_EXTENT))


def body_label(value):
    return f"{value:g}"


def probe_vector(device, name, probe):
    return f"@m.{name}.m{device_model(device)}[{probe}]"


def sweep_deck(device, corner, kit=KIT):
    model = device_model(device)
    check_corner(corner)
    names = [instance_name(i, j) for i in range(len(LENGTHS)) for j in range(len(FINGER_WIDTHS))]

    # Each source is written so that its value is the bias in the device's own polarity.
    if POLARITY[device] > 0:
        gate, drain, body = "g 0", "d 0", "0 b"
    else:
        gate, drain, body = "0 g", "0 d", "b 0"

    lines = [f"* {device} {corner} sweep for the device tables", *deck_header(corner, kit)]
    for i, length in enumerate(LENGTHS):
        for j, width in enumerate(FINGER_WIDTHS):
            lines.append(f"{instance_name(i, j)} d g 0 b {model} w={width:g} l={length:g}")
    lines += [f"vgate {gate} 0", f"vdrain {drain} 0", f"vbody {body} 0"]

    vectors = ["v(g)", "v(d)", "v(b)"] + [probe_vector(device, name, probe) for name in names for probe in PROBES]
    lines += [f".save {vector}" for vector in vectors]

    low, high = SWEEP[0], SWEEP[-1]
    step = round(SWEEP[1] - SWEEP[0], 6)
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=8",
              "version -s",
              f"foreach vsb {' '.join(body_label(value) for value in BODY)}",
              "alter vbody dc = $vsb",
              f"dc vgate {low:g} {high:g} {step:g} vdrain {low:g} {high:g} {step:g}",
              f"wrdata body_$vsb {' '.join(vectors)}",
              "destroy",
              "end",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", vectors


def junction_deck(device, corner, kit=KIT):
    """Drains of the reference geometries swept from -150 to 150 mV with gate, source and body at 0."""
    model = device_model(device)
    check_corner(corner)
    drain = "d 0" if POLARITY[device] > 0 else "0 d"
    lines = [f"* {device} {corner} junction sweep for the device tables", *deck_header(corner, kit)]
    for j, width in enumerate(FINGER_WIDTHS):
        for variant, (area, perimeter) in enumerate(reference_geometries(width)):
            lines.append(f"{junction_name(j, variant)} d 0 0 0 {model} w={width:g} l={JUNCTION_LENGTH:g} "
                         f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}")
    lines.append(f"vdrain {drain} 0")

    vectors = ["v(d)"] + [probe_vector(device, junction_name(j, variant), probe)
                          for j in range(len(FINGER_WIDTHS)) for variant in range(3) for probe in JUNCTION_PROBES.values()]
    low, high = SWEEP[0], SWEEP[-1]
    step = round(SWEEP[1] - SWEEP[0], 6)
    lines += [f".save {vector}" for vector in vectors]
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=8",
              f"dc vdrain {low:g} {high:g} {step:g}",
              f"wrdata junctions {' '.join(vectors)}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", vectors


# SWEEP RESULTS

def read_pass(path, vectors, points=len(SWEEP) ** 2):
    if not path.is_file():
        raise ColdstartError(f"sweep output {path} was not written")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise ColdstartError(f"sweep output {path} is garbled: {error}") from None
    expected = ["v-sweep"] + vectors
    if header != expected:
        raise ColdstartError(f"sweep output {path} has columns {header[:4]}... instead of {expected[:4]}...")
    if data.shape != (points, len(expected)):
        raise ColdstartError(f"sweep output {path} has shape {data.shape} instead of {(points, len(expected))}")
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


def sweep(device, corner, folder, kit=KIT):
    """Run the sweep of one device and corner and return the table arrays."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in [*folder.glob("body_*"), folder / "junctions"]:
        stale.unlink(missing_ok=True)

    deck, vectors = sweep_deck(device, corner, kit)
    log = spice.run(deck, folder, "sweep")
    version = re.search(r"\bngspice-\S+", log)
    if not version:
        raise ColdstartError(f"no ngspice version line in the log of {folder / 'sweep.sp'}")

    sweep_values = np.array(SWEEP)
    shape = (len(LENGTHS), len(FINGER_WIDTHS), len(BODY), len(SWEEP), len(SWEEP))
    quantities = {name: np.empty(shape, dtype=np.float32) for name in QUANTITIES}
    polarity = POLARITY[device]

    # Rows run over vgs fastest, then vds.
    vgs = np.tile(sweep_values, len(SWEEP))
    vds = np.repeat(sweep_values, len(SWEEP))
    forward = (vds >= 0).reshape(len(SWEEP), len(SWEEP)).T

    for body_index, vsb in enumerate(BODY):
        path = folder / f"body_{body_label(vsb)}"
        data = read_pass(path, vectors)
        column = {vector: index + 1 for index, vector in enumerate(vectors)}
        check_bias(path, "vgs", polarity * data[:, column["v(g)"]], vgs)
        check_bias(path, "vds", polarity * data[:, column["v(d)"]], vds)
        check_bias(path, "vsb", -polarity * data[:, column["v(b)"]], np.full_like(vgs, vsb))

        for i in range(len(LENGTHS)):
            for j in range(len(FINGER_WIDTHS)):
                name = instance_name(i, j)
                probes = {}
                for probe in PROBES:
                    values = data[:, column[probe_vector(device, name, probe)]]
                    probes[probe] = values.reshape(len(SWEEP), len(SWEEP)).T
                for quantity, values in own_polarity(probes, forward).items():
                    quantities[quantity][i, j, body_index] = values
        path.unlink()

    # JUNCTIONS
    # With the body and source at 0, the drain junction's forward voltage is -vds, so the rows are reversed.
    deck, vectors = junction_deck(device, corner, kit)
    spice.run(deck, folder, "junctions")
    path = folder / "junctions"
    data = read_pass(path, vectors, len(SWEEP))
    column = {vector: index + 1 for index, vector in enumerate(vectors)}
    check_bias(path, "vds", polarity * data[:, column["v(d)"]], sweep_values)
    junctions = {name: np.empty((len(FINGER_WIDTHS), len(JUNCTION_PARTS), len(SWEEP))) for name in JUNCTION_QUANTITIES}
    for j, width in enumerate(FINGER_WIDTHS):
        for name, probe in JUNCTION_PROBES.items():
            curves = [data[::-1, column[probe_vector(device, junction_name(j, variant), probe)]] for variant in range(3)]
            junctions[name][j] = junction_parts(curves, width)
    path.unlink()

    arrays = {
        "lengths": np.array(LENGTHS),
        "finger_widths": np.array(FINGER_WIDTHS),
        "vsb": np.array(BODY),
        "vgs": sweep_values,
        "vds": sweep_values,
        "model": np.array(device_model(device)),
        "corner": np.array(corner),
        "kit": np.array(kit),
        "temperature": np.array(TEMPERATURE),
        "simulator": np.array(version.group(0)),
        "format": np.array(FORMAT),
    }
    arrays.update(quantities)
    arrays["forward"] = sweep_values
    arrays.update({name: values.astype(np.float32) for name, values in junctions.items()})
    return arrays


def junction_parts(curves, width):
    """Split the curves of the three probe drains into the fixed, area and perimeter parts."""
    (area, perimeter), (double_area, _), (_, long_perimeter) = reference_geometries(width)
    reference, wide, long = (np.asarray(curve, dtype=float) for curve in curves)
    per_area = (wide - reference) / (double_area - area)
    per_perimeter = (long - reference) / (long_perimeter - perimeter)
    fixed = reference - area * per_area - perimeter * per_perimeter
    return np.stack([fixed, per_area, per_perimeter])


def write_table(path, arrays):
    """Write through a temporary name, so a failed run leaves the last good table."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    spare = path.with_name(path.name + ".tmp")
    with open(spare, "wb") as handle:
        np.savez(handle, **arrays)
    os.replace(spare, path)


def build_one(device, corner, folder, kit=KIT):
    folder = Path(folder)
    arrays = sweep(device, corner, folder / "runs" / f"{device}_{corner}", kit)
    path = table_path(device, corner, folder)
    write_table(path, arrays)
    return path


def build(folder=DEFAULT_FOLDER, corners=CORNERS, devices=tuple(DEVICES), jobs=2, kit=KIT):
    """Build every table of the given devices and corners, jobs ngspice runs at a time."""
    check_kit(kit)
    for corner in corners:
        check_corner(corner)
    for device in devices:
        device_model(device)
    if jobs < 1:
        raise ColdstartError(f"--jobs must be at least 1, not {jobs}")

    runs = [(device, corner) for corner in corners for device in devices]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(build_one, device, corner, folder, kit) for device, corner in runs]
        paths = []
        try:
            for future in futures:
                paths.append(future.result())
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return paths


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
        if grid.ndim != 1 or grid.size < 2 or grid.dtype.kind not in "fi":
            raise fault(f"grid '{name}' is not a list of two or more numbers")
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


def load_table(device, corner, folder=DEFAULT_FOLDER, kit=KIT):
    check_kit(kit)
    device_model(device)
    check_corner(corner)
    path = table_path(device, corner, folder)
    if not path.is_file():
        raise ColdstartError(f"device table not found: {path} (build it with python -m coldstart tables)")
    arrays = read_arrays(path)
    check_arrays(path, device, corner, kit, arrays)
    return DeviceTable(device, corner, path, arrays)


def load_tables(folder=DEFAULT_FOLDER, kit=KIT):
    return {(device, corner): load_table(device, corner, folder, kit) for device in DEVICES for corner in CORNERS}
