import math

import numpy as np
import pytest

from coldstart import ColdstartError, waveform

SUPPLY = 0.1
MIDDLE = SUPPLY / 2
RAMP = 1e-3
QUIET = 2e-3
SAMPLES = 400       # per period, a multiple of 4 so that every peak and trough is a sample
PERIOD = 2e-3
HIGH = 0.045        # peak and trough from mid-supply
EDGE = SUPPLY * waveform.START_SHARE / 2


def synthetic(periods, highs=None, lows=None, tail=0.049, wiggle=0.002):
    """A ring output: a ramp to mid-supply, a quiet stretch with a small wiggle about it, then one cycle per period
    that rises through mid-supply at its start, with its own peak and trough, and a last quarter cycle of its own.

    Returns time, values and the rising crossings at the start of every cycle and at the end of the last.
    """
    count = len(periods)
    highs = list(highs or [HIGH] * count)
    lows = list(lows or [HIGH] * count)
    ramp = np.linspace(0, RAMP, 50, endpoint=False)
    quiet = np.linspace(RAMP, RAMP + QUIET, 400, endpoint=False)
    times = [ramp, quiet]
    values = [MIDDLE * ramp / RAMP, MIDDLE + wiggle * np.sin(2 * math.pi * (quiet - RAMP) / (QUIET / 10))]

    phase = np.arange(SAMPLES) / SAMPLES
    wave = np.sin(2 * math.pi * phase)
    crossings = [RAMP + QUIET]
    for period, high, low in zip(periods, highs, lows):
        times.append(crossings[-1] + phase * period)
        values.append(MIDDLE + np.where(wave > 0, high * wave, low * wave))
        crossings.append(crossings[-1] + period)
    quarter = phase[:SAMPLES // 4 + 1]
    times.append(crossings[-1] + quarter * periods[-1])
    values.append(MIDDLE + tail * np.sin(2 * math.pi * quarter))
    return np.concatenate(times), np.concatenate(values), np.array(crossings)


def write_wrdata(path, time, columns):
    """A file as ngspice wrdata writes it with wr_singlescale and wr_vecnames."""
    names = ["time", *columns]
    lines = [" " + " ".join(f"{name:<17}" for name in names)]
    for row in zip(time, *columns.values()):
        lines.append(" " + " ".join(f"{value: .10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def measure(time, values, current=None):
    return waveform.measure(time, values, SUPPLY, after=RAMP, current=current)


def cycles_after_start(count):
    """Cycles whose rising crossings after the start give count periods; the first cycle holds the start."""
    return [PERIOD] * (count + 1)


# START AND PERIODS

def test_start_is_the_first_swing_across_the_band_after_the_ramp():
    time, values, crossings = synthetic(cycles_after_start(20))
    found = measure(time, values)

    # the first cycle enters the upper band on the way up, and the swing is complete at the lower band
    expected = crossings[0] + PERIOD / 2 + PERIOD * math.asin(EDGE / HIGH) / (2 * math.pi)
    assert found.start == pytest.approx(expected, abs=PERIOD / SAMPLES)
    assert found.rising == pytest.approx(crossings[1:], abs=1e-12)
    assert found.periods == 20


def test_a_swing_during_the_ramp_is_no_start():
    time, values, _ = synthetic(cycles_after_start(20))
    during = time < RAMP
    values = np.where(during, np.where(time < RAMP / 2, 0.0, SUPPLY), values)
    assert measure(time, values).start > RAMP + QUIET


def test_a_swing_that_starts_downward_starts_at_the_upper_band():
    time, values, crossings = synthetic(cycles_after_start(21))
    found = waveform.start_time(time, SUPPLY - values, SUPPLY, after=RAMP)
    expected = crossings[0] + PERIOD / 2 + PERIOD * math.asin(EDGE / HIGH) / (2 * math.pi)
    assert found == pytest.approx(expected, abs=PERIOD / SAMPLES)


def test_twenty_periods_after_the_start_are_enough():
    time, values, _ = synthetic(cycles_after_start(waveform.LEAST_PERIODS))
    assert measure(time, values).periods == waveform.LEAST_PERIODS


def test_nineteen_periods_after_the_start_are_too_few():
    time, values, crossings = synthetic(cycles_after_start(waveform.LEAST_PERIODS - 1))
    with pytest.raises(waveform.TooFewPeriods, match="19 periods after its start") as caught:
        measure(time, values)
    assert caught.value.periods == waveform.LEAST_PERIODS - 1
    assert caught.value.period == pytest.approx(PERIOD)
    assert caught.value.start < crossings[1]


def test_a_start_at_the_end_gives_no_period():
    time, values, _ = synthetic([PERIOD])
    with pytest.raises(waveform.TooFewPeriods) as caught:
        measure(time, values)
    assert caught.value.periods == 0 and caught.value.period is None


def test_a_ring_at_mid_supply_does_not_oscillate():
    time, values, _ = synthetic(cycles_after_start(20), highs=[0.012] * 21, lows=[0.012] * 21, tail=0.012)
    with pytest.raises(ColdstartError, match="does not oscillate"):
        measure(time, values)


def test_noise_about_mid_supply_counts_one_crossing():
    time, values, crossings = synthetic(cycles_after_start(20))
    # a ripple on every rising edge that crosses mid-supply three times
    ripple = 0.004 * np.sin(2 * math.pi * time / (PERIOD / 40))
    near = np.abs(values - MIDDLE) < 0.003
    found = measure(time, np.where(near, values + ripple, values))
    assert found.periods == 20
    assert found.rising == pytest.approx(crossings[1:], abs=PERIOD / 20)


# FREQUENCY

@pytest.mark.parametrize("early, late", [(1.5 * PERIOD, PERIOD), (PERIOD, 1.5 * PERIOD)])
def test_frequency_comes_from_the_last_periods(early, late):
    periods = [early] * 11 + [late] * waveform.FREQUENCY_PERIODS
    time, values, _ = synthetic(periods)
    assert measure(time, values).hz == pytest.approx(1 / late, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_frequency_over_unequal_last_periods_in_either_order(order):
    last = ([PERIOD] * (waveform.FREQUENCY_PERIODS - 1) + [2 * PERIOD])[::order]
    time, values, _ = synthetic([PERIOD] * 11 + last)
    assert measure(time, values).hz == pytest.approx(waveform.FREQUENCY_PERIODS / sum(last), rel=1e-9)


# SWING

@pytest.mark.parametrize("swing", [0.501, 0.499])
def test_swing_just_past_half_on_either_side(swing):
    count = 21
    time, values, _ = synthetic([PERIOD] * count, highs=[swing * SUPPLY / 2] * count, lows=[swing * SUPPLY / 2] * count,
                                tail=swing * SUPPLY / 2)
    assert measure(time, values).swing == pytest.approx(swing, abs=1e-9)


@pytest.mark.parametrize("lengths", [(3 * PERIOD, PERIOD, PERIOD), (PERIOD, PERIOD, 3 * PERIOD)])
def test_swing_takes_the_greatest_peak_and_least_trough_of_the_last_three_periods(lengths):
    # the last three periods are of unequal length, in both orders, and the one before them swings wider
    periods = [PERIOD] * 19 + list(lengths)
    highs = [HIGH] * 18 + [0.049, 0.030, 0.040, 0.035]
    lows = [HIGH] * 18 + [0.049, 0.036, 0.031, 0.042]
    time, values, _ = synthetic(periods, highs, lows, tail=0.049)
    assert measure(time, values).swing == pytest.approx((0.040 + 0.042) / SUPPLY, abs=1e-9)

    # the same periods with the widest swing in the first and last of the three
    highs[-3:], lows[-3:] = [0.041, 0.030, 0.035], [0.031, 0.036, 0.043]
    time, values, _ = synthetic(periods, highs, lows, tail=0.049)
    assert measure(time, values).swing == pytest.approx((0.041 + 0.043) / SUPPLY, abs=1e-9)


# SUPPLY CURRENT

def test_mean_current_over_whole_periods():
    periods = [PERIOD] * 11 + [PERIOD * (1 + 0.05 * index) for index in range(waveform.FREQUENCY_PERIODS)]
    time, values, crossings = synthetic(periods)
    phase = np.interp(time, crossings, np.arange(len(crossings)))
    current = -1e-9 - 0.5e-9 * np.sin(2 * math.pi * phase) - 1e-9 * (time > crossings[-1])
    assert measure(time, values, current).current == pytest.approx(-1e-9, rel=1e-4)


def test_no_current_gives_nan():
    time, values, _ = synthetic(cycles_after_start(20))
    assert math.isnan(measure(time, values).current)


# FILES

def test_a_written_file_reads_back(tmp_path):
    time, values, _ = synthetic(cycles_after_start(20))
    current = np.full_like(time, -2e-9)
    path = write_wrdata(tmp_path / "clock.txt", time, {"v(out)": values, "i(vdd)": current})
    found = waveform.read_waveform(path, ["v(out)", "i(vdd)"])
    assert found.time == pytest.approx(time, rel=1e-9)
    figures = measure(found.time, found["v(out)"], found["i(vdd)"])
    assert figures.periods == 20
    assert figures.current == pytest.approx(-2e-9)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(ColdstartError, match="not found"):
        waveform.read_waveform(tmp_path / "absent.txt")


def test_a_missing_vector_fails(tmp_path):
    path = write_wrdata(tmp_path / "clock.txt", [0.0, 1.0], {"v(out)": [0.0, 0.1]})
    with pytest.raises(ColdstartError, match=r"no vector i\(vdd\)"):
        waveform.read_waveform(path, ["v(out)", "i(vdd)"])
    with pytest.raises(ColdstartError, match=r"no vector v\(xring.n1\)"):
        waveform.read_waveform(path)["v(xring.n1)"]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time v(out)\n", "0 time points"),
    (" time v(out)\n 0 0\n", "1 time points"),
    (" 0 0\n 1 0.1\n", "starts with time"),
    (" time v(out) v(out)\n 0 0 0\n 1 0 0\n", "repeated"),
    (" time v(out)\n 0 0\n 1e-3 0.1 0.2\n", "expected 2 columns, found 3"),
    (" time v(out)\n 0 0\n 1e-3\n", "expected 2 columns, found 1"),
    (" time v(out)\n 0 0\n 1e-3 0.1O\n", "not a number"),
    (" time v(out)\n 0 0\n 1e-3 nan\n", "not finite"),
    (" time v(out)\n 0 0\n 2e-3 0.1\n 1e-3 0.1\n", "does not follow"),
    (" time v(out)\n 0 0\n 0 0.1\n", "does not follow"),
])
def test_a_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "clock.txt"
    path.write_text(text)
    with pytest.raises(ColdstartError, match=message):
        waveform.read_waveform(path)


def test_a_file_that_is_not_text_fails(tmp_path):
    path = tmp_path / "clock.txt"
    path.write_bytes(b"\xff\xfe\x00time")
    with pytest.raises(ColdstartError, match="cannot read"):
        waveform.read_waveform(path)
