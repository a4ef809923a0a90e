import importlib.util
import json
import math
import re
from pathlib import Path

import pytest

from coldstart import ColdstartError, balance, kit, members, trim
from coldstart.balance import Family, Window
from coldstart.mismatch import load_mismatch
from coldstart.members import Candidate, Point
from coldstart.trim import Member
from conftest import SIZING, TABLES

ROOT = Path(__file__).resolve().parents[1]

LOW_FAMILY = Family(0.35, 0.42)
HIGH_FAMILY = Family(20.0, 2.0)
POINTS = [Point("sf", 1.0), Point("tt", 100.0), Point("fs", 10000.0)]


def window(low, high):
    return Window(low, high, False, False, math.sqrt(low * high), 4.0)


def windows_for(entries):
    """{(family, point): Window} from {(family, point name): (low, high) or None}."""
    return {(family, name): None if edges is None else window(*edges) for (family, name), edges in entries.items()}


def drifting(family, centre, half_width=100.0):
    """Windows of k that move with the p/n ratio of each point, as a real family's do."""
    return windows_for({(family, point.name): (centre * point.ratio / half_width, centre * point.ratio * half_width)
                        for point in POINTS})


# LOW_FAMILY serves sf at k = 1, and HIGH_FAMILY serves tt and fs near k = 48 (ten 2 um fingers).
BASE = drifting(LOW_FAMILY, 1.0) | drifting(HIGH_FAMILY, 0.0476)
LOW = Candidate(LOW_FAMILY, 1, 0.1)
CENTRED = Candidate(HIGH_FAMILY, 10, 1.7)
OFF_CENTRE = Candidate(HIGH_FAMILY, 6, 1.7)


def test_required_gain_follows_equation_one():
    assert balance.required_gain(5) == pytest.approx(1.0 / math.cos(math.pi / 5))
    assert balance.required_gain(3) == pytest.approx(2.0)
    for stages in (4, 1, 0):
        with pytest.raises(ColdstartError, match="odd"):
            balance.required_gain(stages)


# One sigma of ln id per finger size, each distinct, so that a margin taken at the wrong size moves.
SIGMAS = {("pfet", 0.35, 0.42): 0.6, ("pfet", 2.0, 0.42): 0.3, ("nfet", 0.35, 0.42): 0.36, ("nfet", 0.35, 2.0): 0.18}


def sigma_of_size(device, length, width):
    return SIGMAS[device, length, width]


@pytest.mark.parametrize("family, fingers, up_fingers, expected", [
    (LOW_FAMILY, 4, 1, 1.87926),        # 3 sqrt(0.6^2 + 0.36^2 / 4) = 3 sqrt(0.3924)
    (Family(2.0, 2.0), 3, 4, 0.54745),  # 3 sqrt(0.3^2 / 4 + 0.18^2 / 3) = 3 sqrt(0.0333)
], ids=["one_0.35_um_up_finger", "four_2_um_up_fingers"])
def test_mismatch_margin_against_a_hand_calculation(family, fingers, up_fingers, expected):
    assert members.mismatch_margin(sigma_of_size, family, fingers, up_fingers) == pytest.approx(expected, abs=1e-5)


def test_the_built_members_carry_the_margin_of_their_finger_sizes():
    # The relation is held rather than the figures, which move with the sampling of the mismatch table.
    path = SIZING / trim.SIZING_FILE
    if not path.is_file():
        pytest.fail(f"{trim.SIZING_FILE} is missing from {SIZING}: run make sizing first")
    table = load_mismatch(TABLES)
    entries = json.loads(path.read_text())
    assert entries
    for entry in entries:
        up, down = entry["pull_up"], entry["pull_down"]
        pull_up = table.sigma("pfet", up["length"], up["finger_width"])
        pull_down = table.sigma("nfet", down["length"], down["finger_width"])
        expected = 3 * math.sqrt(pull_up ** 2 / up["fingers"] + pull_down ** 2 / down["fingers"])
        assert entry["margin"] == pytest.approx(expected, rel=1e-9), entry["name"]
        family = Family(up["length"], down["finger_width"])
        margin = members.mismatch_margin(table.sigma, family, down["fingers"], up["fingers"])
        assert margin == pytest.approx(expected, rel=1e-9), entry["name"]


def test_candidates_keep_to_the_finger_rules():
    found = members.candidates(lambda device, length, width: 0.1)
    assert all(item.ratio <= members.MOST_RATIO + 1e-9 for item in found)
    for up in members.UP_FINGERS:
        narrow = [item for item in found if item.family.pull_down_width == 0.42 and item.up_fingers == up]
        assert max(item.fingers for item in narrow) == members.NARROW_FINGERS * up
        middle = [item for item in found if item.family.pull_down_width == 2.0 and item.up_fingers == up]
        assert max(item.fingers for item in middle) == members.MIDDLE_FINGERS * up
        wide = [item for item in found if item.family.pull_down_width == 5.0 and item.up_fingers == up]
        assert max(item.ratio for item in wide) == pytest.approx(members.MOST_RATIO, rel=0.2)
    assert {item.family.pull_up_length for item in found} == set(members.MEMBER_LENGTHS)
    assert max(members.MEMBER_LENGTHS) == 8.0
    assert len(found) == len(set(found))


def test_one_member_serves_sf_and_one_tt_and_fs():
    chosen = members.cover(POINTS, [LOW, CENTRED], BASE)
    assert [point.name for point in chosen.points] == ["sf", "tt", "fs"]
    assert chosen.path == (LOW, CENTRED, CENTRED)
    # the least is the overlap from sf to tt: ln 100 less 0.1 at the top of LOW, ln 10 less 1.7 at the foot of CENTRED
    assert chosen.worst == pytest.approx(math.log(10) - 1.8, abs=1e-3)


@pytest.mark.parametrize("reverse", [False, True])
def test_the_larger_least_spare_wins_in_both_orders(reverse):
    candidates = [LOW, CENTRED, OFF_CENTRE]
    points = list(POINTS)
    if reverse:
        candidates.reverse()
        points.reverse()
    chosen = members.cover(points, candidates, BASE)
    assert chosen.members == (LOW, CENTRED)
    off = members.cover(points, [LOW, OFF_CENTRE], BASE)
    assert off.members == (LOW, OFF_CENTRE) and off.worst < chosen.worst


def test_a_point_that_no_member_covers_fails_with_its_name():
    entries = dict(BASE)
    entries[LOW_FAMILY, "tt"] = entries[HIGH_FAMILY, "tt"] = None
    with pytest.raises(ColdstartError, match="no member covers tt"):
        members.cover(POINTS, [LOW, CENTRED], entries)


def test_windows_that_do_not_overlap_fail():
    # Each point is covered, but seen from sf and from tt the two windows leave a gap.
    gap = windows_for({(LOW_FAMILY, "sf"): (0.1, 10.0), (LOW_FAMILY, "tt"): None,
                       (HIGH_FAMILY, "sf"): None, (HIGH_FAMILY, "tt"): (4.76, 476.0)})
    with pytest.raises(ColdstartError, match="bridges sf and tt"):
        members.cover(POINTS[:2], [LOW, CENTRED], gap)
    closer = dict(gap)
    closer[HIGH_FAMILY, "tt"] = window(4.76, 47600.0)
    assert members.cover(POINTS[:2], [LOW, CENTRED], closer).members == (LOW, CENTRED)


@pytest.mark.parametrize("step, covered", [(1e-3, True), (-1e-3, False)])
def test_a_member_just_inside_its_margin_covers_and_just_outside_does_not(step, covered):
    # k = 1 in a window from 1/e^(margin + step) to e^(margin + step): spare = step.
    margin = 0.8
    edge = math.exp(margin + step)
    entries = windows_for({(LOW_FAMILY, "tt"): (1 / edge, edge)})
    candidate = Candidate(LOW_FAMILY, 1, margin)
    assert candidate.ratio == pytest.approx(1.0)
    points = [Point("tt", 100.0)]
    if covered:
        assert members.cover(points, [candidate], entries).worst == pytest.approx(step, abs=1e-9)
    else:
        with pytest.raises(ColdstartError, match="no member covers tt"):
            members.cover(points, [candidate], entries)


CLOSE = [Point("sf", 1.0), Point("tt", 1.01), Point("fs", 1.02)]


def test_fewer_members_win_over_a_larger_spare():
    entries = windows_for({(LOW_FAMILY, point.name): (0.5, 2.0) for point in CLOSE} |
                          {(HIGH_FAMILY, "sf"): (1e-3, 1e3), (HIGH_FAMILY, "tt"): (1e-3, 1e3), (HIGH_FAMILY, "fs"): None})
    chosen = members.cover(CLOSE, [LOW, Candidate(HIGH_FAMILY, 1, 0.1)], entries)
    assert chosen.members == (LOW,)


@pytest.mark.parametrize("reverse", [False, True])
def test_past_enough_spare_fewer_fingers_win(reverse):
    # The larger member sits at the centre, the smaller one off it, and both keep more than ENOUGH_SPARE.
    small, large = Candidate(HIGH_FAMILY, 1, 0.1), Candidate(HIGH_FAMILY, 3, 0.1)
    entries = windows_for({(HIGH_FAMILY, point.name): (large.ratio / 1000, large.ratio * 1000) for point in CLOSE})
    assert members.spare(small, entries[HIGH_FAMILY, "sf"]) < members.spare(large, entries[HIGH_FAMILY, "sf"])
    candidates = [large, small] if reverse else [small, large]
    assert members.cover(CLOSE, candidates, entries).members == (small,)


def test_more_members_than_allowed_fail():
    with pytest.raises(ColdstartError, match="more than 1"):
        members.cover(POINTS, [LOW, CENTRED], BASE, most=1)


def test_a_family_without_a_window_entry_fails():
    entries = dict(BASE)
    del entries[HIGH_FAMILY, "fs"]
    with pytest.raises(ColdstartError, match="no window of L 20 um"):
        members.cover(POINTS, [LOW, CENTRED], entries)


# PREDICTION AT EACH POINT

def test_members_are_ordered_by_their_spare_at_each_point(monkeypatch):
    # Each scan is replaced by a window of known edges, so every spare is worked out by hand.
    narrow = Member("delay_cell_m0", "plain_inverter_m0", LOW, LOW.sizing("delay_cell_m0"))
    wide_candidate = Candidate(HIGH_FAMILY, 10, 0.5)  # k = 47.62
    wide = Member("delay_cell_m1", "plain_inverter_m1", wide_candidate, wide_candidate.sizing("delay_cell_m1"))
    found = {("sf", narrow.name): window(0.1, 10.0), ("sf", wide.name): window(1.0, 100.0),
             ("tt", narrow.name): window(0.5, 4.0), ("tt", wide.name): window(4.762, 476.2),
             ("fs", narrow.name): None, ("fs", wide.name): window(10.0, 1e4)}
    calls = []

    def scans(task, tasks, jobs, tables=None):
        calls.append(jobs)
        return [found[point, sizing.name] for point, sizing, _, _ in tasks]

    monkeypatch.setattr(trim, "run_all", scans)
    predictions = trim.predict([narrow, wide], POINTS, "unused", 0.1, 1.2, jobs=3)
    assert calls == [3]
    assert [prediction.point for prediction in predictions] == POINTS

    expected = {"sf": ([narrow, wide], {narrow.name: math.log(10.0) - 0.1, wide.name: math.log(100.0 / 47.62) - 0.5}),
                "tt": ([wide, narrow], {narrow.name: math.log(2.0) - 0.1, wide.name: math.log(10.0) - 0.5}),
                "fs": ([wide, narrow], {narrow.name: -math.inf, wide.name: math.log(4.762) - 0.5})}
    for prediction in predictions:
        order, spares = expected[prediction.point.name]
        assert list(prediction.order) == order, prediction.point.name
        assert prediction.member == order[0]
        assert prediction.spares == pytest.approx(spares, abs=1e-4)
        assert prediction.windows == {name: found[prediction.point.name, name] for name in spares}


def test_a_point_where_no_member_keeps_its_margin_fails(monkeypatch):
    member = Member("delay_cell_m0", "plain_inverter_m0", LOW, LOW.sizing("delay_cell_m0"))
    monkeypatch.setattr(trim, "run_all", lambda task, tasks, jobs, tables=None: [window(0.95, 1.05)] * len(tasks))
    with pytest.raises(ColdstartError, match="at sf the member delay_cell_m0 does not keep its mismatch margin"):
        trim.predict([member], POINTS, "unused", 0.1, 1.2)


# TRIM TABLE FILE

def trim_table(*entries):
    return {"stages": 5, "requirement": 1.236, "supply": 0.1, "points": list(entries)}


def trim_entry(point="tt", order=("delay_cell_m1", "delay_cell_m0"), inverters=("plain_inverter_m1", "plain_inverter_m0")):
    return {"point": point, "ratio": 100.0, "order": list(order) if isinstance(order, tuple) else order,
            "inverters": list(inverters) if isinstance(inverters, tuple) else inverters, "spares": {}}


def test_trim_table_round_trip(tmp_path):
    (tmp_path / trim.TRIM_FILE).write_text(json.dumps(trim_table(trim_entry(), trim_entry("sf", ("delay_cell_m0",),
                                                                                          ("plain_inverter_m0",)))))
    assert trim.read_trim(tmp_path) == {"tt": ("delay_cell_m1", "plain_inverter_m1"),
                                        "sf": ("delay_cell_m0", "plain_inverter_m0")}


@pytest.mark.parametrize("text, word", [
    ("{not json", "garbled"),
    ('{"stages": 5}', "garbled: 'points'"),
    ('{"points": {}}', "'points' is not a list"),
    ('{"points": []}', "'points' is not a list"),
    ('{"points": ["tt"]}', "point entry 0 is not an object"),
    (json.dumps(trim_table(trim_entry(inverters=("plain_inverter_m0", "plain_inverter_m1")))),
     "delay_cell_m1 is paired with plain_inverter_m0, not plain_inverter_m1"),
    (json.dumps(trim_table(trim_entry(order=7))), "'order' is not a non-empty list"),
    (json.dumps(trim_table(trim_entry(order=None))), "'order' is not a non-empty list"),
    (json.dumps(trim_table(trim_entry(order="delay_cell_m1"))), "'order' is not a non-empty list"),
    (json.dumps(trim_table(trim_entry(order=[], inverters=[]))), "'order' is not a non-empty list"),
    (json.dumps(trim_table(trim_entry(inverters=[None, "plain_inverter_m0"]))), "'inverters' is not a non-empty list"),
    (json.dumps(trim_table(trim_entry(inverters=("plain_inverter_m1",)))), "2 cells in 'order' but 1 inverters"),
    (json.dumps(trim_table(trim_entry(order=("delay_cell_m1", "ring_m0")))), "'ring_m0' is not the name of a member"),
    (json.dumps(trim_table(trim_entry(point="nokit_corner"))), "names the point 'nokit_corner'"),
    (json.dumps(trim_table(trim_entry(), trim_entry())), "point entry 1 repeats the point tt"),
], ids=["bad json", "no points", "points not a list", "empty points", "entry not an object", "inverters reordered",
        "order a number", "order null", "order a bare string", "empty lists", "inverter null", "unequal lengths",
        "not a member name", "unknown point", "repeated point"])
def test_garbled_trim_table_fails(tmp_path, text, word):
    (tmp_path / trim.TRIM_FILE).write_text(text)
    with pytest.raises(ColdstartError, match=re.escape(word)):
        trim.read_trim(tmp_path)


def test_missing_trim_table_fails(tmp_path):
    with pytest.raises(ColdstartError, match="missing"):
        trim.read_trim(tmp_path / "absent")


def test_the_gain_bench_refuses_a_reordered_table_before_simulating(tmp_path, monkeypatch, capsys):
    loader = importlib.util.spec_from_file_location("gain_bench", ROOT / "benches" / "gain.py")
    bench = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(bench)
    (tmp_path / trim.TRIM_FILE).write_text(json.dumps(trim_table(
        trim_entry(inverters=("plain_inverter_m0", "plain_inverter_m1")))))

    def no_simulation(*arguments, **options):
        raise AssertionError("ngspice ran on a garbled trim table")

    monkeypatch.setattr(bench.spice, "run", no_simulation)
    monkeypatch.setattr(bench.search, "Session", no_simulation)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert bench.main(["--sizing", str(tmp_path), "--corner", "tt", "--folder", str(tmp_path / "run")]) == 1
    assert "paired with plain_inverter_m0" in capsys.readouterr().err


# ORDER, WINDOW AND EVERY CODE'S PREDICTION

def test_the_order_keeps_every_member(tmp_path):
    (tmp_path / trim.TRIM_FILE).write_text(json.dumps(trim_table(trim_entry())))
    assert trim.read_orders(tmp_path) == {"tt": ["delay_cell_m1", "delay_cell_m0"]}


def test_an_order_that_names_a_cell_twice_fails(tmp_path):
    (tmp_path / trim.TRIM_FILE).write_text(json.dumps(trim_table(trim_entry(
        order=("delay_cell_m1", "delay_cell_m1"), inverters=("plain_inverter_m1", "plain_inverter_m1")))))
    with pytest.raises(ColdstartError, match="'order' names a cell twice"):
        trim.read_orders(tmp_path)


@pytest.mark.parametrize("change, message", [
    ({"f0": None}, "no f0 and window"),
    ({"window": [400.0]}, "no f0 and window"),
    ({"window": [400.0, "wide"]}, "no f0 and window"),
    ({"f0": 800.0}, "f0 800 Hz is not inside the window"),
], ids=["no f0", "one edge", "edge not a number", "f0 outside"])
def test_a_garbled_window_fails(tmp_path, change, message):
    table = dict(trim_table(trim_entry()), f0=500.0, window=[353.6, 707.1])
    table.update(change)
    (tmp_path / trim.TRIM_FILE).write_text(json.dumps(table))
    with pytest.raises(ColdstartError, match=message):
        trim.read_window(tmp_path)


def code_table(**change):
    codes = {corner: {"ring_m0": 400.0, "ring_m1": None} for corner in kit.CORNERS}
    codes.update(change)
    return {"points": {}, "codes": codes}


def test_every_code_prediction_round_trips(tmp_path):
    (tmp_path / trim.FREQUENCY_FILE).write_text(json.dumps(code_table()))
    found = trim.read_code_frequencies(tmp_path)
    assert found == {corner: {"ring_m0": 400.0, "ring_m1": None} for corner in kit.CORNERS}


@pytest.mark.parametrize("table, message", [
    ({"points": {}}, "no 'codes' table"),
    (code_table(fs=[]), "'codes' at fs is not a table of rings"),
    (code_table(ss={"ring_m0": 400.0}), "'codes' at ss names other rings than at tt"),
    (code_table(ff={"ring_m0": 0.0, "ring_m1": None}), "predicted Hz of ring_m0 at ff 0.0 is not a number above zero"),
    (code_table(sf={"ring_m0": "fast", "ring_m1": None}), "predicted Hz of ring_m0 at sf 'fast'"),
    (code_table(tt={"ring_mx": 400.0, "ring_m1": None}), "'ring_mx' at tt is not the name of a member's ring"),
    (dict(code_table(), codes={"tt": {"ring_m0": 400.0}}), "not the corners"),
], ids=["no codes", "corner not a table", "other rings", "zero", "not a number", "not a ring", "missing corners"])
def test_a_garbled_code_prediction_fails(tmp_path, table, message):
    (tmp_path / trim.FREQUENCY_FILE).write_text(json.dumps(table))
    with pytest.raises(ColdstartError, match=re.escape(message)):
        trim.read_code_frequencies(tmp_path)


def test_a_missing_frequency_file_fails(tmp_path):
    with pytest.raises(ColdstartError, match="frequency file .* is missing"):
        trim.read_code_frequencies(tmp_path)


def test_the_built_frequency_file_predicts_each_corner_s_member_as_its_points_do():
    data = json.loads((SIZING / trim.FREQUENCY_FILE).read_text())
    codes = trim.read_code_frequencies(SIZING)
    for corner in kit.CORNERS:
        point = data["points"][corner]
        assert codes[corner][point["ring"]] == point["hz"]
