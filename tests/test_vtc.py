import numpy as np
import pytest

from coldstart import ColdstartError
from coldstart.vtc import FIT_POINTS, gain_ratio, measure, read_curve

VDD = 0.05
SWEEP = np.linspace(0.0, VDD, 1001)


def smooth(threshold, gain, vin=SWEEP):
    """Saturating inverter curve through (threshold, threshold) with slope -gain there."""
    return vin, threshold - VDD / 2 * np.tanh(gain * (vin - threshold) / (VDD / 2))


def linear(threshold, gain, vin=SWEEP):
    return vin, np.clip(threshold - gain * (vin - threshold), 0.0, VDD)


def write(path, vin, vout):
    path.write_text("".join(f" {x:.8e}  {y:.8e} \n" for x, y in zip(vin, vout)))
    return path


# MEASUREMENT
@pytest.mark.parametrize("shape", [smooth, linear])
@pytest.mark.parametrize("threshold, gain", [(0.025, 1.0), (0.0213457, 1.7), (0.0287, 4.2)])
def test_recovers_threshold_and_gain(shape, threshold, gain):
    crossing = measure(*shape(threshold, gain))
    assert crossing.threshold == pytest.approx(threshold, abs=1e-7)
    assert crossing.gain == pytest.approx(gain, rel=1e-3)
    assert crossing.slope < 0


def test_descending_order_gives_the_same_result():
    vin, vout = smooth(0.0213457, 2.3)
    rising = measure(vin, vout)
    falling = measure(vin[::-1], vout[::-1])
    assert falling == rising


def test_crossing_on_a_sample():
    vin, vout = linear(SWEEP[400], 2.0)
    crossing = measure(vin, vout)
    assert crossing.threshold == SWEEP[400]
    assert crossing.gain == pytest.approx(2.0, rel=1e-9)


def test_no_crossing_fails():
    with pytest.raises(ColdstartError, match="does not cross"):
        measure(SWEEP, SWEEP + 0.01)


def test_several_crossings_fail():
    vout = SWEEP + 0.005 * np.cos(3 * np.pi * SWEEP / VDD)
    with pytest.raises(ColdstartError, match="crosses vin 3 times"):
        measure(SWEEP, vout)


def test_fit_window_at_the_sweep_start():
    step = SWEEP[1]
    measure(*linear((FIT_POINTS - 0.5) * step, 1.5))
    with pytest.raises(ColdstartError, match="fewer than"):
        measure(*linear((FIT_POINTS - 1.5) * step, 1.5))


def test_fit_window_at_the_sweep_end():
    step = SWEEP[1]
    measure(*linear(VDD - (FIT_POINTS - 0.5) * step, 1.5))
    with pytest.raises(ColdstartError, match="fewer than"):
        measure(*linear(VDD - (FIT_POINTS - 1.5) * step, 1.5))


def test_non_monotonic_vin_fails():
    vin, vout = smooth(0.025, 2.0)
    vin = vin.copy()
    vin[500], vin[501] = vin[501], vin[500]
    with pytest.raises(ColdstartError, match="monotonic"):
        measure(vin, vout)


def test_repeated_vin_fails():
    vin, vout = smooth(0.025, 2.0)
    vin = vin.copy()
    vin[501] = vin[500]
    with pytest.raises(ColdstartError, match="monotonic"):
        measure(vin, vout)


def test_nan_fails():
    vin, vout = smooth(0.025, 2.0)
    vout = vout.copy()
    vout[10] = np.nan
    with pytest.raises(ColdstartError, match="NaN"):
        measure(vin, vout)


def test_unequal_lengths_fail():
    vin, vout = smooth(0.025, 2.0)
    with pytest.raises(ColdstartError, match="same length"):
        measure(vin, vout[:-1])


def test_too_few_points_fail():
    vin, vout = linear(0.025, 2.0, np.linspace(0.0, VDD, 2 * FIT_POINTS - 1))
    with pytest.raises(ColdstartError, match="at least"):
        measure(vin, vout)


# RATIO
@pytest.mark.parametrize("cell_gain, expected", [(2.02, 1.01), (1.98, 0.99)])
def test_ratio_just_past_one(cell_gain, expected):
    cell = measure(*smooth(0.0211, cell_gain))
    inverter = measure(*smooth(0.0219, 2.0))
    assert gain_ratio(cell.gain, inverter.gain) == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("cell_gain, inverter_gain", [(3.0, 1.5), (1.5, 3.0)])
def test_ratio_with_unequal_gains(cell_gain, inverter_gain):
    cell = measure(*linear(0.0211, cell_gain))
    inverter = measure(*linear(0.0219, inverter_gain))
    assert gain_ratio(cell.gain, inverter.gain) == pytest.approx(cell_gain / inverter_gain, rel=1e-6)


@pytest.mark.parametrize("cell_gain, inverter_gain", [(1.0, 0.0), (1.0, -1.0), (float("nan"), 1.0),
                                                      (1.0, float("inf")), (None, 1.0), ("1.2", 1.0)])
def test_ratio_of_bad_gains_fails(cell_gain, inverter_gain):
    with pytest.raises(ColdstartError):
        gain_ratio(cell_gain, inverter_gain)


# FILES
def test_reads_a_wrdata_file(tmp_path):
    vin, vout = smooth(0.0213457, 2.3)
    read_vin, read_vout = read_curve(write(tmp_path / "cell.txt", vin, vout), span=(0.0, VDD))
    assert measure(read_vin, read_vout).gain == pytest.approx(2.3, rel=1e-3)


def test_descending_file_gives_the_same_result(tmp_path):
    vin, vout = smooth(0.0213457, 2.3)
    rising = measure(*read_curve(write(tmp_path / "rising.txt", vin, vout)))
    falling = measure(*read_curve(write(tmp_path / "falling.txt", vin[::-1], vout[::-1])))
    assert falling == rising


def test_missing_file_fails(tmp_path):
    with pytest.raises(ColdstartError, match="not found"):
        read_curve(tmp_path / "absent.txt")


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(ColdstartError, match="empty"):
        read_curve(tmp_path / "empty.txt")


def test_blank_file_fails(tmp_path):
    (tmp_path / "blank.txt").write_text("\n  \n")
    with pytest.raises(ColdstartError, match="empty"):
        read_curve(tmp_path / "blank.txt")


def test_garbled_file_fails(tmp_path):
    (tmp_path / "garbled.txt").write_bytes(bytes(range(256)) * 4)
    with pytest.raises(ColdstartError):
        read_curve(tmp_path / "garbled.txt")


def test_non_numeric_line_fails(tmp_path):
    path = write(tmp_path / "cell.txt", *smooth(0.025, 2.0))
    lines = path.read_text().splitlines()
    lines[300] = " 1.50000000e-02  ngspice "
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ColdstartError, match=r":301: not a number"):
        read_curve(path)


def test_nan_in_file_fails(tmp_path):
    vin, vout = smooth(0.025, 2.0)
    vout = vout.copy()
    vout[700] = np.nan
    with pytest.raises(ColdstartError, match="NaN"):
        read_curve(write(tmp_path / "cell.txt", vin, vout))


@pytest.mark.parametrize("cut, message", [(lambda line: line.split()[0], "expected 2 columns"),
                                          (lambda line: line[:line.rindex("e") + 1], "not a number"),
                                          (lambda line: line[:20], "sweep runs from")])
def test_truncated_mid_line_fails(tmp_path, cut, message):
    path = write(tmp_path / "cell.txt", *smooth(0.025, 2.0))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:400] + [cut(lines[400])]))
    with pytest.raises(ColdstartError, match=message):
        read_curve(path, span=(0.0, VDD))


def test_truncated_at_a_line_end_fails(tmp_path):
    vin, vout = smooth(0.025, 2.0)
    path = write(tmp_path / "cell.txt", vin[:900], vout[:900])
    read_curve(path)
    with pytest.raises(ColdstartError, match="sweep runs from"):
        read_curve(path, span=(0.0, VDD))


@pytest.mark.parametrize("stop, fails", [(VDD * (1 + 0.9e-4), False), (VDD * (1 + 1.1e-4), True),
                                         (VDD * (1 - 0.9e-4), False), (VDD * (1 - 1.1e-4), True)])
def test_span_end_limit(tmp_path, stop, fails):
    path = write(tmp_path / "cell.txt", *smooth(0.025, 2.0))
    if fails:
        with pytest.raises(ColdstartError, match="sweep runs from"):
            read_curve(path, span=(0.0, stop))
    else:
        read_curve(path, span=(0.0, stop))


def test_extra_column_fails(tmp_path):
    (tmp_path / "three.txt").write_text(" 0.0 0.05 0.0\n 0.001 0.049 0.001\n")
    with pytest.raises(ColdstartError, match="expected 2 columns"):
        read_curve(tmp_path / "three.txt")


def test_non_monotonic_file_fails(tmp_path):
    vin, vout = smooth(0.025, 2.0)
    vin = vin.copy()
    vin[[200, 201]] = vin[[201, 200]]
    with pytest.raises(ColdstartError, match="monotonic"):
        read_curve(write(tmp_path / "cell.txt", vin, vout))
