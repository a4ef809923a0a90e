import math
import re

import numpy as np
import pytest

from coldstart import ColdstartError, balance, kit, members, spice, trim
from coldstart.cell import CellModel
from coldstart.layout.plan import cell_diffusion
from conftest import TABLES

REQUIREMENT = balance.required_gain(5)


class Curve:
    """A stand-in for balance.Sweep with a gain given as a function of k; None is a cell with no threshold."""

    def __init__(self, gain):
        self.gain = gain

    def at(self, ratio, guess=None):
        found = self.gain(ratio)
        return None if found is None else (0.05, found, np.zeros(3))

    def curve(self, ratios):
        return [self.at(ratio) for ratio in ratios]


def bell(peak, centre, width=8.0):
    return lambda ratio: peak * math.exp(-math.log(ratio / centre) ** 2 / width)


def test_window_edges_against_the_closed_form():
    window = balance.scan(Curve(bell(5.0, 1.0)), REQUIREMENT).window
    edge = math.sqrt(8.0 * math.log(5.0 / REQUIREMENT))
    assert not window.low_open and not window.high_open
    # the edges are bisected 7 times over a quarter decade and the inner end is kept
    step = balance.STEP * math.log(10) / 2 ** balance.EDGE_STEPS
    assert -edge <= math.log(window.low) <= -edge + step
    assert edge - step <= math.log(window.high) <= edge
    assert window.gain == pytest.approx(5.0, rel=1e-3)  # the nearest scan point to the peak


def test_a_window_at_the_end_of_the_scan_is_open():
    window = balance.scan(Curve(bell(5.0, 3000.0)), REQUIREMENT).window
    assert window.high_open and window.high == pytest.approx(balance.SPAN[1])
    assert not window.low_open


def test_a_window_at_the_start_of_the_scan_is_open():
    window = balance.scan(Curve(bell(5.0, 0.01)), REQUIREMENT).window
    assert window.low_open and window.low == pytest.approx(balance.SPAN[0])
    assert not window.high_open
    edge = math.sqrt(8.0 * math.log(5.0 / REQUIREMENT))
    step = balance.STEP * math.log(10) / 2 ** balance.EDGE_STEPS
    assert edge - step <= math.log(window.high / 0.01) <= edge


def test_a_cell_without_a_threshold_is_not_a_gain_of_zero():
    # The gain meets the requirement up to k = 100, where the cell stops crossing within the rails.
    result = balance.scan(Curve(lambda ratio: None if ratio > 100 else 3.0), REQUIREMENT)
    assert result.window.high <= 100 and not result.window.high_open
    assert all(gain is None for ratio, gain in zip(result.ratios, result.gains) if ratio > 100)
    never = balance.scan(Curve(lambda ratio: None), REQUIREMENT)
    assert never.window is None and set(never.gains) == {None}


def test_no_window_where_the_gain_stays_low():
    assert balance.scan(Curve(bell(1.2, 1.0)), REQUIREMENT).window is None


@pytest.mark.parametrize("first, second", [(3.0, 4.0), (4.0, 3.0)])
def test_the_window_is_around_the_higher_of_two_peaks(first, second):
    def gain(ratio):
        return max(bell(first, 0.1, 0.5)(ratio), bell(second, 100.0, 0.5)(ratio))
    window = balance.scan(Curve(gain), REQUIREMENT).window
    centre = 0.1 if first > second else 100.0
    assert window.low < centre < window.high
    assert window.gain == pytest.approx(max(first, second), rel=0.02)


# THE CELL MODEL UNDER THE SWEEP

@pytest.fixture(scope="module")
def tt_tables():
    if not (TABLES / "nfet_tt.npz").is_file():
        pytest.fail(f"device tables are missing from {TABLES}: run make tables first")
    return trim.load_corner(TABLES, "tt")


def test_following_the_threshold_matches_a_fresh_solution(tt_tables):
    sizing = balance.Family(4.0, 0.42).reference()
    sweep = balance.Sweep(sizing, tt_tables, 0.1)
    ratios = [0.3, 0.5, 1.0, 2.0, 5.0]
    for ratio, point in zip(ratios, sweep.curve(ratios)):
        devices = sizing.delay_devices()
        model = CellModel(devices, tt_tables, 0.1, cell_diffusion(sizing.name, devices), pull_down_scale=ratio)
        level, gain = model.threshold()
        assert point[0] == pytest.approx(level, abs=1e-7)
        assert point[1] == pytest.approx(gain, rel=1e-5)


def test_a_scaled_pull_down_matches_more_fingers(tt_tables):
    """Scaling the channel by 2 leaves the junctions of one finger, so the two differ only a little."""
    family = balance.Family(4.0, 0.42)
    scaled = balance.Sweep(family.reference(), tt_tables, 0.1).at(2.0)
    two = trim.gain_at(members.Candidate(family, 2, 0.0).sizing("two"), tt_tables, 0.1)
    assert scaled[0] == pytest.approx(two[0], abs=0.2e-3)
    assert scaled[1] == pytest.approx(two[1], rel=0.01)


def test_a_bias_outside_the_tables_is_an_error_not_a_missing_threshold(tt_tables):
    sweep = balance.Sweep(balance.Family(4.0, 0.42).reference(), tt_tables, 0.2)
    with pytest.raises(ColdstartError, match="outside the table range"):
        sweep.at(1.0)


def test_the_unit_ratio_against_an_ngspice_operating_point(tmp_path, tt_tables):
    width, length = balance.UNIT
    bias = balance.UNIT_BIAS
    lines = ["* unit p/n ratio", *kit.deck_header("tt"),
             f"xn dn gn 0 0 {kit.DEVICES['nfet']} w={width} l={length}",
             f"xp dp gp 0 0 {kit.DEVICES['pfet']} w={width} l={length}",
             f"vgn gn 0 {bias}", f"vdn dn 0 {bias}", f"vgp gp 0 {-bias}", f"vdp dp 0 {-bias}",
             ".control", "op", "print i(vdn) i(vdp)", ".endc", ".end"]
    log = spice.run("\n".join(lines) + "\n", tmp_path, "unit")
    currents = {name: abs(float(value)) for name, value in re.findall(r"^i\((vd[np])\) = (\S+)$", log, re.M)}
    assert set(currents) == {"vdn", "vdp"}
    assert balance.unit_ratio(tt_tables) == pytest.approx(currents["vdp"] / currents["vdn"], rel=0.02)
