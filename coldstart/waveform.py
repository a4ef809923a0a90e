import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ColdstartError

LEAST_PERIODS = 20
SWING_PERIODS = 3
FREQUENCY_PERIODS = 10

# The ring has started once its output has gone from below 37.5% of the supply to above 62.5%, or back. The same
# band is the hysteresis of the mid-supply crossings. It lies well under the oscillation row's swing of 0.5, so a
# ring that runs with too small a swing is measured rather than refused.
START_SHARE = 0.25


class TooFewPeriods(ColdstartError):
    """The run ended before LEAST_PERIODS periods after the start."""

    def __init__(self, message, start, periods, period):
        super().__init__(message)
        self.start = start        # s
        self.periods = periods    # whole periods after the start
        self.period = period      # s, mean of those periods, or None without one


@dataclass(frozen=True)
class Waveform:
    path: Path
    time: np.ndarray
    vectors: dict      # vector name as ngspice writes it -> values

    def __getitem__(self, name):
        if name not in self.vectors:
            raise ColdstartError(f"{self.path}: no vector {name} (found {', '.join(self.vectors) or 'none'})")
        return self.vectors[name]


@dataclass(frozen=True)
class Oscillation:
    start: float           # s
    rising: np.ndarray     # s, mid-supply rising crossings from the start on
    hz: float              # over the last FREQUENCY_PERIODS periods
    swing: float           # over the last SWING_PERIODS periods, as a share of the supply
    current: float         # A, mean of the given current over the frequency's periods; nan without one

    @property
    def periods(self):
        return len(self.rising) - 1


# READING

def read_waveform(path, names=()):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames: a line of vector names, the
    first of them time, then one row of numbers per time point. names lists vectors that must be present."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ColdstartError(f"{path}: waveform file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ColdstartError(f"{path}: cannot read the waveform: {error}") from None

    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise ColdstartError(f"{path}: waveform file is empty")
    header = lines[0].split()
    if header[0] != "time":
        raise ColdstartError(f"{path}:1: expected a line of vector names that starts with time, "
                             f"found {lines[0].strip()!r}")
    if len(set(header)) != len(header):
        raise ColdstartError(f"{path}:1: a vector name is repeated in {lines[0].strip()!r}")
    missing = [name for name in names if name not in header]
    if missing:
        raise ColdstartError(f"{path}: no vector {', '.join(missing)} (found {', '.join(header[1:]) or 'none'})")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            raise ColdstartError(f"{path}:{number}: expected {len(header)} columns, found {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ColdstartError(f"{path}:{number}: not a number: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ColdstartError(f"{path}:{number}: value that is not finite: {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise ColdstartError(f"{path}: waveform has {len(rows)} time points, at least 2 are needed")

    table = np.array(rows)
    time = table[:, 0]
    steps = np.flatnonzero(np.diff(time) <= 0)
    if steps.size:
        row = int(steps[0]) + 3
        raise ColdstartError(f"{path}:{row}: time {time[row - 2]:.9g} s does not follow {time[row - 3]:.9g} s")
    return Waveform(path, time, {name: table[:, column] for column, name in enumerate(header[1:], 1)})


# MEASUREMENT

def _crossing(time, values, index, level):
    """Time at which the segment from index to index + 1 meets level."""
    t0, t1, v0, v1 = time[index], time[index + 1], values[index], values[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def start_time(time, values, supply, after=0.0, share=START_SHARE):
    """First time after `after` at which the output completes a swing of share of the supply, up or down.

    Returns None where it never does.
    """
    low, high = supply * (1 - share) / 2, supply * (1 + share) / 2
    first = int(np.searchsorted(time, after))
    below = np.flatnonzero(values[first:] <= low)
    above = np.flatnonzero(values[first:] >= high)
    if not below.size or not above.size:
        return None
    index, level = (first + int(above[0]), high) if below[0] < above[0] else (first + int(below[0]), low)
    return float(_crossing(time, values, index - 1, level))


def rising_crossings(time, values, supply, after=0.0, share=START_SHARE):
    """Mid-supply rising crossings after `after`. A crossing counts only once the output has been below the
    lower edge of the start band since the last one, so noise about mid-supply counts once."""
    middle, low = supply / 2, supply * (1 - share) / 2
    first = int(np.searchsorted(time, after))
    candidates = np.flatnonzero((values[first:-1] < middle) & (values[first + 1:] >= middle)) + first
    below = np.concatenate(([0], np.cumsum(values <= low)))   # below[k]: samples under low before index k
    found, armed_from = [], first
    for index in candidates:
        if below[index + 1] - below[armed_from] > 0:
            found.append(_crossing(time, values, index, middle))
            armed_from = index + 1
    return np.array(found)


def mean_between(time, values, start, stop):
    """Mean of values from start to stop by the trapezoid rule, both ends interpolated."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(points)) / (stop - start))


def measure(time, values, supply, after=0.0, current=None, what="output"):
    """Start time, frequency, swing and mean current of a ring output that must have run LEAST_PERIODS periods
    after its start. after is the end of the supply ramp, where the search for the start begins."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if not supply > 0:
        raise ColdstartError(f"supply {supply!r} must be above zero")
    start = start_time(time, values, supply, after)
    if start is None:
        late = values[int(np.searchsorted(time, after)):]
        swing = (late.max() - late.min()) / supply if late.size else 0.0
        raise ColdstartError(f"{what} does not oscillate: after {after * 1e3:.4g} ms it swings {swing:.3g} of the "
                             f"supply at most, under the {START_SHARE:g} that marks a start")

    rising = rising_crossings(time, values, supply, start)
    periods = max(len(rising) - 1, 0)
    if periods < LEAST_PERIODS:
        period = float(np.mean(np.diff(rising))) if periods else None
        raise TooFewPeriods(f"{what} runs {periods} periods after its start at {start * 1e3:.4g} ms up to "
                            f"{time[-1] * 1e3:.4g} ms, under the {LEAST_PERIODS} needed", start, periods, period)

    window = rising[-1 - FREQUENCY_PERIODS], rising[-1]
    hz = FREQUENCY_PERIODS / (window[1] - window[0])
    swing_from, swing_to = rising[-1 - SWING_PERIODS], rising[-1]
    inside = values[(time >= swing_from) & (time <= swing_to)]
    ends = np.interp([swing_from, swing_to], time, values)
    levels = np.concatenate((inside, ends))
    swing = float((levels.max() - levels.min()) / supply)
    mean = math.nan if current is None else mean_between(time, np.asarray(current, float), *window)
    return Oscillation(start, rising, float(hz), swing, mean)
