import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from coldstart import ColdstartError, ring, trim
from coldstart.cell import CellModel
from coldstart.sizing import Branch, RingPlan, load_branch
from conftest import JOBS, SIZING, TABLES
from ngspice_ring import load_capacitance, planned_ring_frequency
from test_ring import tanh_table

SUPPLY = 0.1
POINT = "tt"
LOAD_FINGERS = 4
STAGES = 5
CHECK_BAND = (0.9, 1.1)  # model over ngspice; a factor of 2 either way falls far outside
RAMP = 1e-5              # s, 0 to the supply on the load's gate


@pytest.fixture(scope="module")
def member():
    """The member that the trim table predicts at POINT, and the point's tables."""
    cell = trim.read_trim(SIZING)[POINT][0]
    members = {sizing.name: sizing for sizing, _ in trim.read_sizing(SIZING)}
    return members[cell], trim.load_corner(TABLES, POINT)


# LOAD CAPACITANCE

def test_load_capacitance_is_per_finger(member):
    _, tables = member
    one = ring.load_capacitance(tables, load_branch(1), SUPPLY)
    assert 1e-15 < one < 100e-15
    assert ring.load_capacitance(tables, load_branch(3), SUPPLY) == pytest.approx(3 * one, rel=1e-12, abs=0)


def test_load_capacitance_against_ngspice(member, tmp_path):
    """The mean capacitance of the load over the swing against the gate charge that ngspice gives for a ramp of
    the gate from 0 to the supply, with source, drain and body on the supply, and the capacitance at three gate
    voltages against the gate current there. Each holds within CHECK_BAND, so half or twice the load fails. The
    capacitance rises by about 3% over the swing, and its rise must have the sign of ngspice's, so a load read at
    the wrong polarity (vgs = vout - supply, 4% high) fails too."""
    _, tables = member
    load = load_branch(LOAD_FINGERS)
    model = ring.load_capacitance(tables, load, SUPPLY)
    mean, points = load_capacitance(tmp_path, "load", load, POINT, SUPPLY, RAMP)
    at = {level: ring._load_capacitance(tables, load, SUPPLY, level) for level in points}
    print(f"{LOAD_FINGERS} load fingers at {POINT}: model {model * 1e15:.3f} fF, ngspice {mean * 1e15:.3f} fF over "
          f"the swing, ratio {model / mean:.4f}; at " + ", ".join(
              f"{level * 1000:.0f} mV {at[level] * 1e15:.3f} fF against {found * 1e15:.3f} fF"
              for level, found in points.items()))
    assert CHECK_BAND[0] <= model / mean <= CHECK_BAND[1]
    for level, found in points.items():
        assert CHECK_BAND[0] <= at[level] / found <= CHECK_BAND[1]
    (low, low_found), *_, (high, high_found) = sorted(points.items())
    assert (at[high] - at[low]) * (high_found - low_found) > 0


# LOADED RING

def test_a_larger_load_gives_a_lower_frequency(member):
    sizing, tables = member
    loads = [None, load_branch(1), load_branch(3)]
    found = ring.frequencies([(sizing, tables, None, load) for load in loads], SUPPLY, STAGES)
    print(f"{sizing.name} at {POINT}: {', '.join(f'{hz:.1f}' for hz in found)} Hz with 0, 1 and 3 load fingers")
    assert found[0] > found[1] > found[2]
    backwards = ring.frequencies([(sizing, tables, None, load) for load in reversed(loads)], SUPPLY, STAGES)
    assert backwards == found[::-1]


def test_the_buffer_output_carries_no_load():
    """In a buffered batch the buffer's own node (the last) has output_self less the stage load, and every stage
    node has the table's figures."""
    plain = tanh_table(3.0)
    held = np.linspace(5e-15, 8e-15, len(plain.levels))
    figures = plain.figures.copy()
    figures[3] = figures[3] + held[None, :]
    loaded = ring.StageTable(plain.levels, figures, held)
    batch = ring._Batch([plain, loaded], buffered=True)
    vin = np.array([[0.02, 0.07, 0.05, 0.011, 0.09, 0.033]] * 2)
    vout = np.array([[0.08, 0.01, 0.062, 0.04, 0.004, 0.071]] * 2)
    found = batch.at(np.arange(2), vin, vout)
    for ring_index, table in enumerate((plain, loaded)):
        expected = table.at(vin[ring_index], vout[ring_index])
        assert np.array_equal(found[:, ring_index, :-1], expected[:, :-1])
        assert np.array_equal(found[[0, 1, 2, 4], ring_index, -1], expected[[0, 1, 2, 4], -1])
    assert found[3, 1, -1] == pytest.approx(plain.at(vin[1], vout[1])[3, -1], rel=1e-12, abs=0)
    assert found[3, 0, -1] == plain.at(vin[0], vout[0])[3, -1]


def test_loaded_ring_against_ngspice(member, tmp_path):
    """A 5-stage ring of the member at POINT with LOAD_FINGERS load fingers on every stage node and the buffer on
    n1, as the ring writer gives it, against an ngspice transient of that schematic ring. It holds within
    CHECK_BAND, so a ring at half or twice the frequency fails, and so does one without its load."""
    sizing, tables = member
    plan = RingPlan(STAGES, load_branch(LOAD_FINGERS))
    models = [ring.frequency(sizing, tables, SUPPLY, STAGES, buffered=True, load=load) for load in (None, plan.load)]
    bare, model = models

    def run(case):
        plan, expected = case
        return planned_ring_frequency(tmp_path / f"load_{plan.load is not None}", "ring", sizing, plan, POINT,
                                      SUPPLY, expected)

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        bare_found, found = pool.map(run, [(RingPlan(STAGES), bare), (plan, model)])
    print(f"{sizing.name} at {POINT}, {STAGES} stages and the buffer: bare model {bare:.1f} Hz, ngspice "
          f"{bare_found:.1f} Hz; {LOAD_FINGERS} load fingers model {model:.1f} Hz, ngspice {found:.1f} Hz, ratio "
          f"{model / found:.4f}")
    assert found < 0.9 * bare_found  # the load shows in ngspice, so the band can tell a ring without it
    assert CHECK_BAND[0] <= model / found <= CHECK_BAND[1]


# GARBLED LOADS

GARBLED_LOADS = [
    (Branch(0.42, 0, 8.0), "stage load: finger count 0 is not a whole number of one or more"),
    (Branch(0.42, -2, 8.0), "finger count -2 is not a whole number"),
    (Branch(0.42, 2.5, 8.0), "finger count 2.5 is not a whole number"),
    (Branch(0.42, "3", 8.0), "finger count '3' is not a whole number"),
    (Branch(0.42, True, 8.0), "finger count True is not a whole number"),
    (Branch(0.42, 3, "8"), "is garbled"),
    (Branch(0.42, 3, 0.1), "length 0.1 um is under"),
    (Branch(0.42, 3, 3.0), "length 3.0 um is not in the table"),
    (Branch(0.42, 3, math.nan), "length nan um is not in the table"),
    (3, "stage load 3 is not a sizing.Branch"),
    ((0.42, 3, 8.0), "is not a sizing.Branch"),
]


@pytest.mark.parametrize("load, message", GARBLED_LOADS)
def test_garbled_load_is_refused(member, load, message):
    sizing, tables = member
    with pytest.raises(ColdstartError, match=message):
        ring.stage_table(CellModel(sizing.delay_devices(), tables, SUPPLY), load=load)
    with pytest.raises(ColdstartError, match=message):
        ring.load_capacitance(tables, load, SUPPLY)


def test_garbled_load_fails_its_case_only(member):
    sizing, tables = member
    found = ring.frequencies([(sizing, tables, None, Branch(0.42, 0, 8.0)), (sizing, tables, None, load_branch(1))],
                             SUPPLY, STAGES)
    assert isinstance(found[0], ColdstartError) and "finger count 0" in str(found[0])
    assert found[1] == ring.frequency(sizing, tables, SUPPLY, STAGES, buffered=True, load=load_branch(1))


@pytest.mark.parametrize("tables, load, supply, message", [
    ({}, load_branch(1), SUPPLY, "no pfet table given"),
    (None, load_branch(1), SUPPLY, "no pfet table given"),
    (None, None, SUPPLY, "stage load: none given"),
    (None, load_branch(1), 0.0, "supply 0 V is not above zero"),
])
def test_load_capacitance_garbled_inputs_fail(tables, load, supply, message):
    with pytest.raises(ColdstartError, match=message):
        ring.load_capacitance(tables, load, supply)
