import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ColdstartError

# The gain is the slope of a quadratic fitted to the FIT_POINTS samples on each side
# of the crossing, so a sweep in VDD/1000 steps fits over 6 steps around the threshold.
FIT_POINTS = 3

# a span end may miss its value by this share of the span
SPAN_TOLERANCE = 1e-4


@dataclass(frozen=True)
class Crossing:
    threshold: float  # V, where vout = vin
    slope: float  # dvout/dvin there

    @property
    def gain(self):
        return abs(self.slope)


def ascending(vin, vout, what="curve"):
    """Return the curve as float arrays in rising vin order."""
    try:
        vin = np.asarray(vin, dtype=float)
        vout = np.asarray(vout, dtype=float)
    except (TypeError, ValueError):
        raise ColdstartError(f"{what}: values are not numbers") from None
    if vin.ndim != 1 or vin.shape != vout.shape:
        raise ColdstartError(f"{what}: vin and vout must be two lists of the same length")
    if vin.size < 2 * FIT_POINTS:
        raise ColdstartError(f"{what}: {vin.size} points, at least {2 * FIT_POINTS} are needed")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))):
        raise ColdstartError(f"{what}: NaN or infinite value")

    steps = np.diff(vin)
    if np.all(steps < 0):
        return vin[::-1], vout[::-1]
    if not np.all(steps > 0):
        raise ColdstartError(f"{what}: vin is not strictly monotonic")
    return vin, vout


def measure(vin, vout, what="curve"):
    """Switching threshold and slope of a transfer curve."""
    vin, vout = ascending(vin, vout, what)
    difference = vout - vin

    # CROSSING
    zeros = np.flatnonzero(difference == 0)
    changes = np.flatnonzero(difference[:-1] * difference[1:] < 0)
    count = zeros.size + changes.size
    if count == 0:
        raise ColdstartError(f"{what}: vout does not cross vin within the sweep "
                             f"({vin[0]:.6g} V to {vin[-1]:.6g} V)")
    if count > 1:
        raise ColdstartError(f"{what}: vout crosses vin {count} times within the sweep, one is expected")
    if zeros.size:
        index = int(zeros[0])
        threshold = vin[index]
        first, last = index - FIT_POINTS, index + FIT_POINTS
    else:
        index = int(changes[0])
        share = difference[index] / (difference[index] - difference[index + 1])
        threshold = vin[index] + share * (vin[index + 1] - vin[index])
        first, last = index - FIT_POINTS + 1, index + FIT_POINTS

    # LOCAL FIT
    if first < 0 or last >= vin.size:
        raise ColdstartError(f"{what}: the crossing at {threshold:.6g} V has fewer than "
                             f"{FIT_POINTS} points on one side for the gain fit")
    window = slice(first, last + 1)
    coefficients = np.polyfit(vin[window] - threshold, vout[window], 2)
    slope = float(coefficients[1])
    if not math.isfinite(slope):
        raise ColdstartError(f"{what}: the gain fit at {threshold:.6g} V failed")
    return Crossing(float(threshold), slope)


def gain_ratio(cell_gain, inverter_gain):
    for name, value in (("cell gain", cell_gain), ("inverter gain", inverter_gain)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ColdstartError(f"{name} {value!r} is not a positive number")
    return cell_gain / inverter_gain


def read_curve(path, span=None):
    """Read a two-column ngspice wrdata file (vin vout).

    With span = (start, stop), the sweep must run from start to stop, which catches
    a file cut short at a line end.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ColdstartError(f"{path}: transfer curve file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ColdstartError(f"{path}: cannot read the transfer curve: {error}") from None

    vin, vout = [], []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ColdstartError(f"{path}:{number}: expected 2 columns (vin vout), found {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ColdstartError(f"{path}:{number}: not a number: {line.strip()!r}") from None
        vin.append(values[0])
        vout.append(values[1])
    if not vin:
        raise ColdstartError(f"{path}: transfer curve file is empty")

    vin, vout = np.array(vin), np.array(vout)
    ascending(vin, vout, str(path))
    if span is not None:
        start, stop = span
        tolerance = SPAN_TOLERANCE * abs(stop - start)
        if abs(vin[0] - start) > tolerance or abs(vin[-1] - stop) > tolerance:
            raise ColdstartError(f"{path}: sweep runs from {vin[0]:.6g} V to {vin[-1]:.6g} V, "
                                 f"expected {start:.6g} V to {stop:.6g} V")
    return vin, vout
