import json
import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from coldstart import ColdstartError, balance, kit, ring, trim
from coldstart.cell import CellModel
from coldstart.sizing import ring_name
from conftest import JOBS, ROOT, SIZING, TABLES
from ngspice_ring import planned_ring_frequency, ring_frequency
from test_balance import Curve

MARGIN = 0.12
SUPPLY = 0.1
CENTRED = 0.8             # spare over the half-width of the window, in ln k, of the point the check is run at
CHECK_BAND = (0.75, 1.33)  # model over ngspice; a factor of 2 either way falls outside


@pytest.fixture(scope="module")
def centre():
    """The process point whose predicted member has the largest spare in the trim table, that member's sizing and
    the point's tables."""
    trim.read_trim(SIZING)  # checks the table before its spares are read here
    entries = json.loads((SIZING / trim.TRIM_FILE).read_text())["points"]
    chosen = max(entries, key=lambda entry: (entry["spares"][entry["order"][0]], entry["point"]))
    members = {sizing.name: sizing for sizing, _ in trim.read_sizing(SIZING)}
    return chosen["point"], members[chosen["order"][0]], trim.load_corner(TABLES, chosen["point"])


def limit(stages, margin=MARGIN):
    return balance.required_gain(stages) * (1 + margin)


# LEAST STAGE COUNT

@pytest.mark.parametrize("stages", [5, 7, 9])
@pytest.mark.parametrize("offset, added", [(1e-6, 0), (-1e-6, 2)])
def test_gain_just_past_the_equation1_limit(stages, offset, added):
    assert ring.least_stages([limit(stages) + offset], MARGIN) == stages + added


@pytest.mark.parametrize("gains", [[2.0, 1.3], [1.3, 2.0], {"tt": 2.0, "ss": 1.3}, {"ss": 1.3, "tt": 2.0}])
def test_the_least_gain_sets_the_count(gains):
    # 2.0 meets five stages with the margin, 1.3 only seven
    assert limit(7) < 1.3 < limit(5) < 2.0
    assert ring.least_stages(gains, MARGIN) == 7


def test_the_count_stays_odd_where_an_even_one_would_do():
    six = (1 + MARGIN) / math.cos(math.pi / 6)
    assert ring.least_stages([six + 1e-6], MARGIN) == 7


def test_the_least_count_is_kept_for_a_large_gain():
    assert ring.least_stages([4.0], MARGIN) == 5
    assert ring.least_stages([4.0], MARGIN, least=3) == 3


@pytest.mark.parametrize("offset", [1e-6, -1e-6])
def test_the_longest_ring(offset):
    gain = limit(ring.MOST_STAGES) + offset
    if offset > 0:
        assert ring.least_stages([gain], MARGIN) == ring.MOST_STAGES
    else:
        with pytest.raises(ColdstartError, match=rf"delay_cell_m1: a gain of .* in {ring.MOST_STAGES} stages"):
            ring.least_stages([gain], MARGIN, name="delay_cell_m1")


@pytest.mark.parametrize("stages", [4, 6, 30])
def test_an_even_count_is_refused(stages):
    with pytest.raises(ColdstartError, match=f"a ring of {stages} stages latches"):
        ring.check_stages(stages)
    with pytest.raises(ColdstartError, match="latches"):
        ring.least_stages([3.0], MARGIN, least=stages)


@pytest.mark.parametrize("stages", [2, 1, 0, -3])
def test_a_count_under_three_is_refused(stages):
    with pytest.raises(ColdstartError, match="needs 3 or more"):
        ring.check_stages(stages)


@pytest.mark.parametrize("stages", [5.0, "5", None, True])
def test_a_count_that_is_not_a_whole_number_is_refused(stages):
    with pytest.raises(ColdstartError, match="not a whole number"):
        ring.check_stages(stages)


@pytest.mark.parametrize("gains, margin, message", [
    ([], MARGIN, "no gains given"),
    (None, MARGIN, "gains None are not a list of numbers"),
    ("2.0", MARGIN, "gains '2.0' are not a list of numbers"),
    ([2.0, "high"], MARGIN, "gain 'high' is not a number"),
    ([2.0, None], MARGIN, "gain None is not a number"),
    ([2.0, True], MARGIN, "gain True is not a number"),
    ([2.0, math.nan], MARGIN, "gain nan is not finite"),
    ([2.0, math.inf], MARGIN, "gain inf is not finite"),
    ([2.0, -1.5], MARGIN, "gain -1.5 is not above zero"),
    ([2.0, 0.0], MARGIN, "gain 0 is not above zero"),
    ([2.0], math.nan, "margin nan is not finite"),
    ([2.0], -0.01, "margin -0.01 is negative"),
    ([2.0], "wide", "margin 'wide' is not a number"),
    ([2.0], None, "margin None is not a number"),
])
def test_garbled_inputs_fail(gains, margin, message):
    with pytest.raises(ColdstartError, match=f"delay_cell_m0: {message}"):
        ring.least_stages(gains, margin, name="delay_cell_m0")


# GAIN MARGIN

@pytest.mark.parametrize("slope", [0.5, -0.5])
def test_gain_margin_takes_the_lower_end(slope):
    margin = ring.gain_margin(Curve(lambda ratio: 3.0 + slope * math.log(ratio / 20.0)), 20.0, 0.4)
    assert margin == pytest.approx(3.0 / (3.0 - 0.5 * 0.4) - 1, rel=1e-12)


def test_gain_margin_is_zero_in_a_valley():
    assert ring.gain_margin(Curve(lambda ratio: 3.0 + math.log(ratio) ** 2), 1.0, 0.4) == 0.0


def test_gain_margin_of_no_mismatch_is_zero():
    assert ring.gain_margin(Curve(lambda ratio: 3.0 + math.log(ratio)), 1.0, 0.0) == 0.0


@pytest.mark.parametrize("side", ["low", "high"])
def test_gain_margin_without_a_threshold_at_one_end_fails(side):
    def gain(ratio):
        if (ratio < 1.0) if side == "low" else (ratio > 1.0):
            return None
        return 3.0
    with pytest.raises(ColdstartError, match=f"no threshold within the rails at k = .* \\({side} end"):
        ring.gain_margin(Curve(gain), 1.0, 0.5)


@pytest.mark.parametrize("ratio, margin, message", [
    (0.0, 0.5, "k must be above zero"),
    (1.0, -0.1, "margin zero or more"),
    (math.nan, 0.5, "width ratio k nan is not finite"),
    (1.0, "x", "mismatch margin 'x' is not a number"),
])
def test_gain_margin_garbled_inputs_fail(ratio, margin, message):
    with pytest.raises(ColdstartError, match=message):
        ring.gain_margin(Curve(lambda ratio: 3.0), ratio, margin)


class Member:
    name = "delay_cell_m1"
    ratio = 20.0


def curves(monkeypatch, gains):
    """balance.Sweep replaced by a Curve for each point, the tables argument being the point's name."""
    monkeypatch.setattr(ring.balance, "Sweep", lambda sizing, tables, supply: Curve(gains[tables]))
    return {point: point for point in gains}


@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_member_count_from_the_least_gain_and_largest_margin(monkeypatch, order):
    gains = {"tt": lambda ratio: 3.0 + 2.0 * math.log(ratio / 20.0), "ss": lambda ratio: 1.6}
    tables = curves(monkeypatch, {point: gains[point] for point in order})
    found = ring.member_stages(Member(), tables, SUPPLY, 0.4)
    margin = 3.0 / (3.0 - 0.8) - 1
    assert found.margin == pytest.approx(margin, rel=1e-12)
    assert found.gains == {"tt": 3.0, "ss": 1.6}
    # 1.6 needs seven stages with the margin of tt, five without it
    assert limit(7, margin) <= 1.6 < limit(5, margin) and 1.6 >= limit(5, 0.0)
    assert found.stages == 7


def test_member_without_a_threshold_at_a_point_fails(monkeypatch):
    tables = curves(monkeypatch, {"tt": lambda ratio: 3.0, "fs": lambda ratio: None if ratio > 20.0 else 3.0})
    with pytest.raises(ColdstartError, match=r"delay_cell_m1 at fs: the cell has no threshold .* \(high end"):
        ring.member_stages(Member(), tables, SUPPLY, 0.4)


def test_member_without_points_fails():
    with pytest.raises(ColdstartError, match="delay_cell_m1: no process points given"):
        ring.member_stages(Member(), {}, SUPPLY, 0.4)


def test_gain_margin_of_a_built_member(centre):
    """The margin against the gains of the member's cell model with its pull-down scaled by hand."""
    point, sizing, tables = centre
    entries = json.loads((SIZING / trim.SIZING_FILE).read_text())
    margin = next(entry["margin"] for entry in entries if entry["name"] == sizing.name)
    found = ring.gain_margin(balance.Sweep(sizing, tables, SUPPLY), sizing.ratio, margin)
    gains = [CellModel(sizing.delay_devices(), tables, SUPPLY, pull_down_scale=scale).threshold()[1]
             for scale in (1.0, math.exp(-margin), math.exp(margin))]
    print(f"{sizing.name} at {point}: gains {', '.join(f'{gain:.4f}' for gain in gains)}, margin {found:.4f}")
    assert found == pytest.approx(gains[0] / min(gains[1:]) - 1, rel=1e-3, abs=1e-4)


# FREQUENCY MODEL

def tanh_table(gain, capacitance=50e-15, conductance=1e-10, supply=SUPPLY, points=49):
    """A stand-in stage: out settles through one conductance towards a tanh of vin, with fixed capacitances."""
    levels = np.linspace(-0.01, supply + 0.01, points)
    vin, vout = np.meshgrid(levels, levels, indexing="ij")
    middle = supply / 2
    target = middle - middle * np.tanh(gain * (vin - middle) / middle)
    figures = np.stack([conductance * (target - vout), np.full(vin.shape, capacitance), np.zeros(vin.shape),
                        np.full(vin.shape, capacitance), np.zeros(vin.shape)])
    return ring.StageTable(levels, figures)


def test_a_ring_under_the_equation1_gain_dies_away():
    assert balance.required_gain(5) > 1.15
    with pytest.raises(ColdstartError, match="a ring of 5 stages dies away: its swing fell to"):
        ring.oscillate(tanh_table(1.15), 5, SUPPLY)


def test_the_period_scales_with_the_capacitance():
    fast = ring.oscillate(tanh_table(3.0), 5, SUPPLY).frequency
    slow = ring.oscillate(tanh_table(3.0, capacitance=100e-15), 5, SUPPLY).frequency
    assert slow == pytest.approx(fast / 2, rel=1e-3)


def test_a_longer_ring_is_slower():
    frequencies = [ring.oscillate(tanh_table(3.0), stages, SUPPLY).frequency for stages in (5, 7, 9)]
    assert frequencies[0] > frequencies[1] > frequencies[2]


def test_stage_currents_are_those_of_the_cell_model(centre):
    """The array form of the node currents against CellModel.evaluate, at points off the DC solution."""
    _, member, tables = centre
    model = CellModel(member.delay_devices(), tables, SUPPLY)
    points = [(0.02, (0.09, 0.03, 0.07)), (0.05, (0.06, 0.02, 0.05)), (0.085, (0.01, 0.004, 0.02))]
    vin = np.array([point[0] for point in points])
    nodes = np.array([point[1] for point in points])
    volts = {"vdd": SUPPLY, "vss": 0.0, "in": vin, "a": nodes[:, 0], "b": nodes[:, 1], "out": nodes[:, 2]}
    net, slopes = ring._node_currents(model, volts)
    net = {node: np.broadcast_to(value, vin.shape) for node, value in net.items()}
    slopes = {pair: np.broadcast_to(value, vin.shape) for pair, value in slopes.items()}
    for index, (level, values) in enumerate(points):
        expected, matrix, drive = model.evaluate(level, values)
        for row, node in enumerate(model.unknowns):
            assert net[node][index] == pytest.approx(expected[row], rel=1e-12, abs=1e-24)
            assert slopes.get((node, "in"), np.zeros(3))[index] == pytest.approx(drive[row], rel=1e-12, abs=1e-24)
            for column, other in enumerate(model.unknowns):
                assert slopes.get((node, other), np.zeros(3))[index] == pytest.approx(matrix[row, column], rel=1e-12, abs=1e-24)


def test_no_current_into_out_on_the_transfer_curve(centre):
    """On the cell model's DC transfer curve the stage table's current into out is nil, against the current that
    a step of 10 mV off the curve gives."""
    _, member, tables = centre
    model = CellModel(member.delay_devices(), tables, SUPPLY)
    table = ring.stage_table(model)
    for level in (0.03, 0.045, 0.06):
        out = model.solve(level)[2]
        on, off = table.at(level, out)[0], table.at(level, out + 0.01)[0]
        print(f"vin {level * 1000:g} mV, vout {out * 1000:.2f} mV: {on:.3g} A on the curve, {off:.3g} A 10 mV above")
        assert abs(on) < 0.01 * abs(off)


def test_wiring_slows_the_ring(centre):
    point, member, tables = centre
    bare = ring.frequency(member, tables, SUPPLY, 5)
    wiring = ring.Wiring({"in": {"vss": 8e-15}, "out": {"vss": 2e-15}, "vss": {"in": 8e-15, "out": 2e-15}})
    wired = ring.frequency(member, tables, SUPPLY, 5, wiring)
    print(f"{member.name} at {point}: {bare:.1f} Hz bare, {wired:.1f} Hz with 10 fF of wiring on each node")
    assert wired < bare


@pytest.mark.parametrize("stages, supply, wiring, message", [
    (6, SUPPLY, None, "latches"),
    (5, 0.0, None, "supply 0 V is not above zero"),
    (5, math.nan, None, "supply nan is not finite"),
    (5, SUPPLY, 1e-15, "is not a ring.Wiring"),
])
def test_frequency_garbled_inputs_fail(centre, stages, supply, wiring, message):
    _, member, tables = centre
    with pytest.raises(ColdstartError, match=message):
        ring.frequency(member, tables, supply, stages, wiring)


@pytest.mark.parametrize("couplings, message", [
    ({"out": {"a": -1e-15}, "a": {"out": -1e-15}}, "from out to a of -1e-15 F is negative"),
    ({"in": {"vss": math.nan}, "vss": {"in": math.nan}}, "from in to vss nan is not finite"),
    ({"out": {"a": "1f"}, "a": {"out": "1f"}}, "from out to a '1f' is not a number"),
    ({"out": {"out": 1e-15}}, "from out to itself"),
    ({"out": {"a": 1e-15}}, "from out to a .* is not the same from a to out"),
    ({"out": {"a": 1e-15}, "a": {"out": 2e-15}}, "from out to a .* is not the same from a to out"),
    ({"out": [1e-15]}, "wiring of net 'out'"),
    ([1e-15], "is not a map of nets"),
])
def test_bad_wiring_fails(couplings, message):
    with pytest.raises(ColdstartError, match=message):
        ring.Wiring(couplings)


def test_stage_wiring_reads_each_pair(tmp_path):
    data = {"delay_cell_m1": {"out": {"a": 0.25, "in": 0.5}, "in": {"out": 0.5, "vss": 2.0},
                              "a": {"out": 0.25}, "vss": {"in": 2.0}}}
    (tmp_path / ring.WIRING_FILE).write_text(json.dumps(data))
    wiring = ring.stage_wiring(tmp_path, "delay_cell_m1")
    assert wiring.between("out", "a") == pytest.approx(0.25e-15) and wiring.between("a", "b") == 0.0
    assert wiring.total("in") == pytest.approx(2.5e-15) and wiring.total("out") == pytest.approx(0.75e-15)


@pytest.mark.parametrize("text, message", [
    (None, "wiring.json is missing"),
    ("{", "garbled"),
    ('{"delay_cell_m0": {}}', "garbled or has no delay_cell_m1"),
    ('{"delay_cell_m1": {"out": {"a": "x"}, "a": {"out": "x"}}}', "garbled"),
    ('{"delay_cell_m1": {"out": {"a": -1.0}, "a": {"out": -1.0}}}', "negative"),
    ('{"delay_cell_m1": []}', "garbled"),
])
def test_bad_wiring_file_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / ring.WIRING_FILE).write_text(text)
    with pytest.raises(ColdstartError, match=message):
        ring.stage_wiring(tmp_path, "delay_cell_m1")


def test_frequency_against_ngspice_at_a_window_centre(centre, tmp_path):
    """The member with the largest spare of the trim table, at that point, on its schematic cell, as a bare ring and
    with the buffer of the ring subcircuit, against ngspice transients of the same rings."""
    point, member, tables = centre
    window = balance.scan(balance.Sweep(member, tables, SUPPLY), balance.required_gain(5)).window
    spare, half = window.spare(member.ratio), math.log(window.high / window.low) / 2
    print(f"{member.name} at {point}: k {member.ratio:.3g} in its window of {window.low:.3g} to {window.high:.3g}, "
          f"{spare:.3g} in ln k from the nearer edge, the half-width being {half:.3g}")
    assert spare >= CENTRED * half

    netlist = ROOT / "cells" / f"{member.name}.spice"
    cases = [(buffered, ring.frequency(member, tables, SUPPLY, 5, buffered=buffered)) for buffered in (False, True)]

    def run(case):
        buffered, expected = case
        return ring_frequency(tmp_path / f"buffered_{buffered}", "ring", netlist, member.name, point, 5, SUPPLY,
                              expected, buffered)

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        measured = list(pool.map(run, cases))
    for (buffered, model), found in zip(cases, measured):
        print(f"{member.name} at {point}, 5 stages{' and the buffer' if buffered else ''}: model {model:.1f} Hz, "
              f"ngspice {found:.1f} Hz, ratio {model / found:.3f}")
    for (_, model), found in zip(cases, measured):
        assert CHECK_BAND[0] <= model / found <= CHECK_BAND[1]


@pytest.mark.parametrize("short", [0, 1])
def test_step_limit(monkeypatch, short):
    needed = ring.oscillate(tanh_table(3.0), 5, SUPPLY).steps
    monkeypatch.setattr(ring, "MOST_STEPS", needed - short)
    if short:
        with pytest.raises(ColdstartError, match=f"did not settle to a steady oscillation within {needed - 1} steps"):
            ring.oscillate(tanh_table(3.0), 5, SUPPLY)
    else:
        assert ring.oscillate(tanh_table(3.0), 5, SUPPLY).steps == needed


@pytest.mark.parametrize("short", [0, 1])
def test_turn_limit(monkeypatch, short):
    needed = ring.oscillate(tanh_table(3.0), 5, SUPPLY).turns
    monkeypatch.setattr(ring, "MOST_TURNS", needed - short)
    if short:
        with pytest.raises(ColdstartError, match=f"and {needed - 1} turns"):
            ring.oscillate(tanh_table(3.0), 5, SUPPLY)
    else:
        assert ring.oscillate(tanh_table(3.0), 5, SUPPLY).turns == needed


def test_the_longest_placed_ring_against_ngspice(tmp_path):
    """The member ring that the sizing run placed with the most stages, at the corner it serves, on its schematic
    cell with its stage load and buffer, against an ngspice transient of the ring subcircuit that the writer gives."""
    sizings = {sizing.name: sizing for sizing, _ in trim.read_sizing(SIZING)}
    plans = trim.read_rings(SIZING)
    table = trim.read_trim(SIZING)
    corners = [(point, cell) for point, (cell, _) in table.items() if point in kit.CORNERS]
    point, cell = max(corners, key=lambda item: (plans[item[1]].stages, item[0]))
    plan = plans[cell]
    tables = trim.load_corner(TABLES, point)
    model = ring.frequency(sizings[cell], tables, SUPPLY, plan.stages, buffered=True, load=plan.load)
    found = planned_ring_frequency(tmp_path, "placed", sizings[cell], plan, point, SUPPLY, model)
    print(f"{ring_name(cell)} at {point}, {plan.stages} stages, load {plan.load}: model {model:.1f} Hz, ngspice "
          f"{found:.1f} Hz, ratio {model / found:.3f}")
    assert CHECK_BAND[0] <= model / found <= CHECK_BAND[1]
