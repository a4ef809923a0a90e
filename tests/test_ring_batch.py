import math
from pathlib import Path

import numpy as np
import pytest

from coldstart import ColdstartError, ring, trim
from coldstart.cell import CellModel
from coldstart.sizing import Branch, CellSizing, load_branch
from conftest import TABLES
from test_ring import tanh_table

SUPPLY = 0.1
CASES = Path(__file__).resolve().parent / "cases" / "recorded_rings"

# The members' rings at the points where the trim table predicts them, 5 stages with the buffer and the wiring of
# wiring.json, as trim.predict_frequency sets them up. Recorded with ring.oscillate of commit dab9958, before
# oscillate_many, on its 2.5 mV grid and that commit's build/sizing and build/tables. Their wiring is kept in
# tests/cases/recorded_rings/wiring.json, since the members have changed since.
RECORDED_GRID = 0.0025
RECORDED = {
    "tt": ("delay_cell_m1", 321.1710229352848),
    "ss": ("delay_cell_m1", 33.2580257224229),
    "ff": ("delay_cell_m2", 334.02550243269025),
    "sf": ("delay_cell_m0", 624.5718505140669),
    "fs": ("delay_cell_m2", 268.30340446724966),
    "ss_0.5": ("delay_cell_m1", 109.67925385222206),
    "ff_0.5": ("delay_cell_m1", 841.5322976006706),
    "sf_0.5": ("delay_cell_m1", 139.29242832460758),
    "fs_0.5": ("delay_cell_m2", 150.16094625057065),
}
RECORDED_SIZES = {
    "delay_cell_m0": (Branch(0.42, 4, 0.35), Branch(2.0, 7, 0.35)),
    "delay_cell_m1": (Branch(0.42, 4, 2.0), Branch(0.42, 7, 0.35)),
    "delay_cell_m2": (Branch(0.42, 1, 8.0), Branch(2.0, 8, 0.35)),
}
FAR_OUTSIDE = ("delay_cell_m2", "ss")  # 3.1 in ln k outside its window in the trim table
FEW_STEPS = 3000                       # enough for the members' rings, which settle in 1,400 steps or less


@pytest.fixture(scope="module")
def members():
    return {name: CellSizing(name, up, down) for name, (up, down) in RECORDED_SIZES.items()}


def member_table(members, name, point, wiring=None, load=None):
    model = CellModel(members[name].delay_devices(), trim.load_corner(TABLES, point), SUPPLY)
    return ring.stage_table(model, wiring, load)


def same(found, expected):
    assert isinstance(found, ring.Oscillation)
    assert (found.frequency, found.turns, found.steps) == (expected.frequency, expected.turns, expected.steps)


# RECORDED FIGURES

@pytest.mark.parametrize("settings, tolerance", [
    ({"GRID_STEP": RECORDED_GRID, "INNER_STEP": 0.005, "INNER_SETTLED": 1e-9, "COARSE": 1}, ring.SETTLED),
    ({}, 2e-3),
], ids=["recorded settings", "present settings"])
def test_member_rings_as_recorded(members, monkeypatch, settings, tolerance):
    """With the recorded grid and Newton settings the batch gives the recorded figures within the period's own
    settling tolerance, ring.SETTLED. m1 at ff_0.5 is now read at turn 4 where it was read at turn 5, and one host
    gave it 1.6e-5 from the recorded figure while the other rings agreed to 3e-10. The present 4 mV grid and its
    Newton tolerance move them by 0.07% at most."""
    for name, value in settings.items():
        monkeypatch.setattr(ring, name, value)
    tables = [member_table(members, cell, point, ring.stage_wiring(CASES, cell))
              for point, (cell, _) in RECORDED.items()]
    found = ring.oscillate_many(tables, 5, SUPPLY, buffered=True)
    for (point, (cell, expected)), result in zip(RECORDED.items(), found):
        assert isinstance(result, ring.Oscillation), f"{cell} at {point}: {result}"
        print(f"{cell} at {point}: {result.frequency!r} Hz against {expected!r} Hz recorded, "
              f"{result.turns} turns, {result.steps} steps")
        assert result.frequency == pytest.approx(expected, rel=tolerance)


# BATCH AGAINST ONE RING

@pytest.mark.parametrize("stages, buffered", [(5, False), (5, True), (7, True)])
def test_batch_and_single_agree(stages, buffered):
    tables = [tanh_table(3.0), tanh_table(2.0, capacitance=80e-15), tanh_table(4.0, conductance=3e-10)]
    found = ring.oscillate_many(tables, stages, SUPPLY, buffered)
    for table, result in zip(tables, found):
        same(result, ring.oscillate(table, stages, SUPPLY, buffered))
    assert len({result.frequency for result in found}) == 3


def test_tables_on_different_grids():
    fine, coarse = tanh_table(3.0), tanh_table(2.5, points=31)
    found = ring.oscillate_many([fine, coarse], 5, SUPPLY, buffered=True)
    same(found[0], ring.oscillate(fine, 5, SUPPLY, buffered=True))
    same(found[1], ring.oscillate(coarse, 5, SUPPLY, buffered=True))


def notched_table():
    """tanh_table(3.0) with out's own capacitance cut to a hundredth in a notch at 70 mV, so that a node runs
    through the notch far faster than its first slope says and the step is cut. Recorded with ring.oscillate of
    commit dab9958: 128.589546525125 Hz, 4 turns and 882 steps with the buffer."""
    table = tanh_table(3.0)
    figures = table.figures.copy()
    figures[3] = figures[3] * (1 - 0.99 * np.exp(-((table.levels[None, :] - 0.07) / 0.005) ** 2))
    return ring.StageTable(table.levels, figures)


@pytest.mark.parametrize("notched_first", [True, False])
def test_step_cuts_in_a_batch(notched_first):
    tables = [notched_table(), tanh_table(3.0)]
    if not notched_first:
        tables.reverse()
    found = ring.oscillate_many(tables, 5, SUPPLY, buffered=True)
    notched = found[0] if notched_first else found[1]
    assert (notched.frequency, notched.turns, notched.steps) == (pytest.approx(128.589546525125, rel=1e-9), 4, 882)
    same(found[1] if notched_first else found[0], ring.oscillate(tanh_table(3.0), 5, SUPPLY, buffered=True))


@pytest.mark.parametrize("dying_first", [True, False])
def test_a_ring_that_dies_away_leaves_the_others(dying_first):
    tables = [tanh_table(1.15), tanh_table(3.0)]
    if not dying_first:
        tables.reverse()
    found = ring.oscillate_many(tables, 5, SUPPLY)
    dying, running = (found[0], found[1]) if dying_first else (found[1], found[0])
    assert isinstance(dying, ColdstartError) and "dies away" in str(dying)
    same(running, ring.oscillate(tanh_table(3.0), 5, SUPPLY))


@pytest.mark.parametrize("stuck_first", [True, False])
def test_a_cell_far_outside_its_window_leaves_the_others(members, monkeypatch, stuck_first):
    """A member far outside its window never crosses the middle, so it runs out of steps; the limit is cut to keep
    the test short."""
    monkeypatch.setattr(ring, "MOST_STEPS", FEW_STEPS)
    good = member_table(members, "delay_cell_m1", "tt")
    stuck = member_table(members, *FAR_OUTSIDE)
    tables = [stuck, good] if stuck_first else [good, stuck]
    found = ring.oscillate_many(tables, 5, SUPPLY, buffered=True)
    failed, running = (found[0], found[1]) if stuck_first else (found[1], found[0])
    assert isinstance(failed, ColdstartError) and f"within {FEW_STEPS} steps" in str(failed)
    same(running, ring.oscillate(good, 5, SUPPLY, buffered=True))


def test_no_tables():
    assert ring.oscillate_many([], 5, SUPPLY) == []


@pytest.mark.parametrize("tables, stages, supply, message", [
    ([tanh_table(3.0), "table"], 5, SUPPLY, "stage table 'table' is not a ring.StageTable"),
    (tanh_table(3.0), 5, SUPPLY, "are not a list of ring.StageTable"),
    (None, 5, SUPPLY, "are not a list of ring.StageTable"),
    ([tanh_table(3.0)], 4, SUPPLY, "latches"),
    ([tanh_table(3.0)], 5, 0.0, "supply 0 V is not above zero"),
    ([tanh_table(3.0)], 5, math.nan, "supply nan is not finite"),
])
def test_garbled_batch_fails(tables, stages, supply, message):
    with pytest.raises(ColdstartError, match=message):
        ring.oscillate_many(tables, stages, supply)


# FREQUENCIES OF MANY CASES

@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_frequencies_of_many_cases(members, order):
    """Each case against frequency() alone, with a garbled case among them that fails on its own."""
    tables = trim.load_corner(TABLES, "tt")
    wiring = ring.stage_wiring(CASES, "delay_cell_m1")
    cases = [(members["delay_cell_m1"], tables, wiring, None),
             (members["delay_cell_m1"], tables, None, load_branch(2)),
             (members["delay_cell_m1"], tables, None, Branch(0.42, 0, 8.0))]
    found = ring.frequencies([cases[index] for index in order], SUPPLY, 5)
    by_case = dict(zip(order, found))
    for index in (0, 1):
        sizing, point_tables, case_wiring, load = cases[index]
        alone = ring.frequency(sizing, point_tables, SUPPLY, 5, case_wiring, buffered=True, load=load)
        print(f"case {index}: {by_case[index]:.3f} Hz in the batch, {alone:.3f} Hz alone")
        assert by_case[index] == alone
    assert isinstance(by_case[2], ColdstartError) and "finger count 0" in str(by_case[2])


@pytest.mark.parametrize("case, message", [
    ((CellSizing("delay_cell_x", Branch(0.42, 1, 1.0), Branch(0.42, 2, 0.35)), None, None), "case 0 is not"),
    ("case", "case 0 is not"),
    (("delay_cell_x", {}, None, None), "case 0: 'delay_cell_x' is not a CellSizing"),
])
def test_garbled_case_fails_alone(case, message):
    found = ring.frequencies([case], SUPPLY, 5)
    assert len(found) == 1 and isinstance(found[0], ColdstartError)
    assert message in str(found[0])


@pytest.mark.parametrize("stages, supply, message", [(6, SUPPLY, "latches"), (5, -0.1, "not above zero")])
def test_frequencies_garbled_inputs_fail(stages, supply, message):
    with pytest.raises(ColdstartError, match=message):
        ring.frequencies([], supply, stages)


def low_table(conductance=1e-10, capacitance=50e-15):
    """A stage whose output stays between 0.1 and 0.3 of the supply, so node 1 never crosses the middle."""
    levels = np.linspace(-0.01, SUPPLY + 0.01, 49)
    vin, vout = np.meshgrid(levels, levels, indexing="ij")
    target = 0.2 * SUPPLY - 0.1 * SUPPLY * np.tanh(3.0 * (vin - SUPPLY / 2) / (SUPPLY / 2))
    figures = np.stack([conductance * (target - vout), np.full(vin.shape, capacitance), np.zeros(vin.shape),
                        np.full(vin.shape, capacitance), np.zeros(vin.shape)])
    return ring.StageTable(levels, figures)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_ring_that_never_turns_stalls_without_holding_the_batch(order, monkeypatch):
    # the stand-in ring settles in 788 steps, so a shorter stall limit keeps the test short
    monkeypatch.setattr(ring, "STALL_STEPS", 1500)
    tables = [tanh_table(3.0), low_table()]
    found = dict(zip(order, ring.oscillate_many([tables[index] for index in order], 5, SUPPLY)))
    assert isinstance(found[0], ring.Oscillation)
    assert found[0].frequency == ring.oscillate(tables[0], 5, SUPPLY).frequency
    assert isinstance(found[1], ColdstartError) and "stalls" in str(found[1])
    assert f"in {ring.STALL_STEPS} steps" in str(found[1])
