import math

import pytest

from coldstart import ColdstartError, members
from coldstart.balance import Family
from coldstart.members import Candidate, Point, Problem

M = members.PREDICTION_MARGIN
FAMILY = Family(0.35, 2.0)
A = Candidate(FAMILY, 1, 0.1)
B = Candidate(FAMILY, 2, 0.1)
C = Candidate(FAMILY, 3, 0.1)
D = Candidate(FAMILY, 4, 0.1)

# Three corners with one halfway point between each pair.
POINTS = (Point("sf", 1.0), Point("sf_0.5", 3.0), Point("ss", 10.0), Point("ss_0.5", 30.0), Point("tt", 100.0))
CORNERS = ("tt", "ss", "sf")


def problem(speeds, spares=None, devices=None, links=10.0):
    """A problem whose candidates keep a spare of 1 at every point unless spares says otherwise, and whose windows
    overlap by links from one point to the next."""
    pool = {candidate for candidate, _ in speeds}
    spares = {(candidate, point.name): (spares or {}).get((candidate, point.name), 1.0)
              for candidate in pool for point in POINTS}
    reaches = {(candidate, point.name): (-links / 2, links / 2) for candidate in pool for point in POINTS}
    devices = devices or {candidate: 100 * candidate.fingers for candidate in pool}
    return Problem(POINTS, CORNERS, spares, reaches, speeds, devices)


# BUDGET AND WINDOW

def test_share_splits_the_block_after_the_switches():
    assert members.share(4) == (members.BLOCK_DEVICES - 4 * members.SWITCH_DEVICES) // 4
    assert members.share(5) < members.share(4)
    for bad in (0, -1, 2.0, True, "4"):
        with pytest.raises(ColdstartError, match="is not a whole number"):
            members.share(bad)


def test_ring_devices_count_the_buffer_and_the_loads():
    assert members.ring_devices(40, 5) == 240
    assert members.ring_devices(40, 5, 3) == 255


def test_band_and_span_follow_the_margin():
    low, high = members.band(400.0, 1.2)
    assert low == pytest.approx(1.2 * 400 / math.sqrt(2)) and high == pytest.approx(math.sqrt(2) * 400 / 1.2)
    assert high / low == pytest.approx(members.span_limit(1.2)) == pytest.approx(2 / 1.44)


# CEILINGS AND F0

@pytest.mark.parametrize("fast, slow", [(A, B), (B, A)])
def test_the_ceiling_is_the_fastest_candidate_that_counts(fast, slow):
    speeds = {(fast, "tt"): 500.0, (slow, "tt"): 300.0}
    found = members.ceilings(["tt"], speeds)
    assert found["tt"].candidate == fast and found["tt"].hz == 500.0
    found = members.ceilings(["tt"], {pair: hz for pair, hz in speeds.items() if pair[0] != fast})
    assert found["tt"].candidate == slow


def test_a_corner_where_nothing_counts_fails():
    with pytest.raises(ColdstartError, match="no candidate counts at ss"):
        members.ceilings(["tt", "ss"], {(A, "tt"): 500.0})


@pytest.mark.parametrize("first, second", [(300.0, 500.0), (500.0, 300.0)])
def test_f0_comes_from_the_lowest_ceiling(first, second):
    found = members.ceilings(["tt", "ss"], {(A, "tt"): first, (A, "ss"): second})
    f0, lowest = members.target(found, 1.2)
    assert lowest.hz == 300.0 and lowest.corner == ("tt" if first < second else "ss")
    assert f0 == pytest.approx(math.sqrt(2) * 300.0 / 1.2)
    assert members.band(f0, 1.2)[0] == pytest.approx(300.0)


# RUNS AND THE SPAN RULE

@pytest.mark.parametrize("factor, serves", [(0.999, True), (1.001, False)])
@pytest.mark.parametrize("faster", ["tt", "ss"])
def test_span_just_inside_and_just_past_its_limit(factor, serves, faster):
    slow = 400.0
    fast = slow * members.span_limit(M) * factor
    speeds = {(A, "tt"): fast if faster == "tt" else slow, (A, "ss"): slow if faster == "tt" else fast}
    found = members.run_servers(problem(speeds), ("ss", "tt"), f0=500.0, margin=M, cap=1.0)
    assert bool(found) == serves


def test_a_run_needs_the_window_at_its_halfway_points():
    speeds = {(A, "tt"): 500.0, (A, "ss"): 480.0}
    assert members.run_servers(problem(speeds), ("ss", "tt"), 500.0, M, 1.0)
    gap = problem(speeds, spares={(A, "ss_0.5"): -0.01})
    assert not members.run_servers(gap, ("ss", "tt"), 500.0, M, 1.0)


def test_a_candidate_without_a_speed_at_a_corner_does_not_serve_it():
    assert not members.run_servers(problem({(A, "tt"): 500.0}), ("ss", "tt"), 500.0, M, 1.0)


# CHOICE

def test_one_member_serves_neighbouring_corners_of_a_narrow_span():
    speeds = {(A, corner): 500.0 for corner in CORNERS}
    chosen = members.choose(problem(speeds), f0=500.0)
    assert chosen.members == (A,) and chosen.path == (A,) * 5 and not chosen.misses


def test_a_wide_span_splits_the_corners_between_two_members():
    speeds = {(A, "sf"): 2000.0, (A, "ss"): 500.0, (A, "tt"): 500.0, (B, "sf"): 520.0}
    chosen = members.choose(problem(speeds), f0=500.0)
    assert set(chosen.members) == {A, B} and not chosen.misses
    assert dict(zip((point.name for point in POINTS), chosen.path))["sf"] == B


@pytest.mark.parametrize("first, second", [(A, B), (B, A)])
def test_of_equal_member_counts_the_larger_least_spare_wins(first, second):
    speeds = {(first, corner): 500.0 for corner in CORNERS} | {(second, corner): 500.0 for corner in CORNERS}
    chosen = members.choose(problem(speeds, spares={(first, "ss"): 0.2}), f0=500.0)
    assert chosen.members == (second,) and chosen.least == pytest.approx(min(1.0, members.ENOUGH_SPARE))


@pytest.mark.parametrize("small, large", [(A, B), (B, A)])
def test_of_equal_spares_the_fewer_devices_win(small, large):
    speeds = {(candidate, corner): 500.0 for candidate in (A, B) for corner in CORNERS}
    chosen = members.choose(problem(speeds, devices={small: 90, large: 110}), f0=500.0)
    assert chosen.members == (small,)


def test_a_halfway_point_without_either_neighbour_in_its_window_has_no_choice():
    speeds = {(A, "sf"): 500.0, (B, "ss"): 500.0, (B, "tt"): 500.0}
    spares = {(A, "sf_0.5"): -1.0, (B, "sf_0.5"): -1.0}
    with pytest.raises(ColdstartError, match="no member set serves every corner"):
        members.choose(problem(speeds, spares=spares), f0=500.0)


def test_too_few_members_allowed_fails_with_a_message():
    speeds = {(A, "sf"): 2000.0, (B, "ss"): 500.0, (B, "tt"): 500.0}
    with pytest.raises(ColdstartError, match="at most 1 members"):
        members.choose(problem(speeds), f0=500.0, most=1)


def test_a_corner_that_cannot_reach_the_band_is_a_miss_and_the_choice_goes_on():
    speeds = {(A, corner): 500.0 for corner in ("ss", "tt")} | {(B, "sf"): 200.0}
    chosen = members.choose(problem(speeds), f0=500.0)
    assert chosen.misses == ("sf",)
    message = members.outside_message("sf", 200.0, 200.0, 500.0, M)
    assert "sf" in message and "200 Hz" in message and "f0 500 Hz" in message


def test_a_reaching_member_is_preferred_to_fewer_members_with_a_miss():
    speeds = {(A, corner): 500.0 for corner in CORNERS} | {(A, "sf"): 250.0, (B, "sf"): 480.0}
    speeds = {key: value for key, value in speeds.items() if key != (A, "sf")} | {(A, "sf"): 330.0}
    chosen = members.choose(problem(speeds), f0=500.0)
    assert not chosen.misses and set(chosen.members) == {A, B}


# STAGE COUNT AND LOAD

def ring_law(base, node=10.0, finger=5.0):
    """A ring whose frequency falls as 5 / stages and as node / (node + load), like a real one."""
    def frequency(stages, load):
        return {corner: hz * 5.0 / stages * node / (node + finger * load) for corner, hz in base.items()}
    return frequency


def test_a_ring_already_in_the_band_keeps_its_least_stage_count():
    found = members.place(ring_law({"tt": 500.0}), 5, 40, f0=500.0)
    assert (found.stages, found.load, found.outside) == (5, 0, ())


def test_a_fast_ring_takes_the_fewest_load_fingers_that_centre_it():
    found = members.place(ring_law({"tt": 2000.0}), 5, 40, f0=500.0)
    # 2000 * 10 / (10 + 5 L) <= 500 first at L = 6
    assert (found.stages, found.load) == (5, 6) and not found.outside
    assert found.devices == members.ring_devices(40, 5, 6)


def test_a_longer_ring_wins_where_it_costs_fewer_devices_than_the_load():
    # a cell of 2 fingers: 7 stages add 4 devices, the load adds 5 per finger
    found = members.place(ring_law({"tt": 650.0}, finger=1.0), 5, 2, f0=500.0)
    assert (found.stages, found.load) == (7, 0)


@pytest.mark.parametrize("hz", [{"tt": 250.0, "ss": 420.0}, {"tt": 420.0, "ss": 250.0}])
def test_a_corner_under_the_band_stays_outside(hz):
    found = members.place(ring_law(hz), 5, 40, f0=500.0)
    slow = min(hz, key=hz.get)
    assert found.outside == (slow,) and (found.stages, found.load) == (5, 0)


def test_a_ring_the_largest_load_cannot_centre_stays_outside():
    found = members.place(ring_law({"tt": 1e6}), 5, 40, f0=500.0, most_stages=7, most_load=4)
    assert found.outside == ("tt",)


# COUNTING AT A CORNER

def scans_with(gain):
    from coldstart.balance import Scan
    return {(FAMILY, corner): Scan((0.1, 1000.0), (gain, gain), None) for corner in ("tt", "ss", "ff", "sf", "fs")}


@pytest.mark.parametrize("cell, admitted", [(1.0499, False), (1.05, True), (1.2, True)])
def test_the_low_supply_admission_at_its_floor(cell, admitted):
    from coldstart import trim
    assert trim.RATIO_FLOOR == 1.05
    assert trim.admitted(A, "tt", scans_with(cell), scans_with(1.0)) is admitted
    assert trim.admitted(A, "ss_0.5", scans_with(cell), scans_with(1.0)) is True


def test_a_candidate_counts_only_within_its_share_and_its_admission():
    from coldstart import trim
    pool = [A, B, C]
    spares = {(candidate, corner): 1.0 for candidate in pool for corner in ("tt", "ss", "ff", "sf", "fs")}
    devices = {A: 475, B: 476, C: 477}
    found = trim.speed_pairs(pool, spares, devices, 476, lambda candidate, point: True)
    assert {candidate for candidate, _ in found} == {A, B}
    found = trim.speed_pairs(pool, spares, devices, 476, lambda candidate, point: candidate != A or point.name != "fs")
    assert (A, "fs") not in found and (A, "tt") in found
    spares[B, "ss"] = -0.001
    assert (B, "ss") not in trim.speed_pairs(pool, spares, devices, 476, lambda candidate, point: True)


@pytest.mark.parametrize("swing, counts", [(0.0699, False), (0.07, True)])
def test_a_candidate_counts_only_where_its_ring_swings_enough(monkeypatch, swing, counts):
    from coldstart import ring, trim
    assert trim.LEAST_RING_SWING * trim.SUPPLY == pytest.approx(0.07)
    results = {"tt": ring.Oscillation(400.0, 5, 1000, swing), "ss": ring.Oscillation(300.0, 5, 1000, 0.09),
               "fs": ColdstartError("a ring of 5 stages dies away")}
    monkeypatch.setattr(trim, "_estimate", lambda candidate, coefficients: None)
    monkeypatch.setattr(trim, "ring_oscillations", lambda cases, tables, jobs: [results[case[1]] for case in cases])
    found = trim.candidate_speeds([(A, "tt"), (A, "ss"), (A, "fs")], None, {}, 1)
    assert found == ({(A, "tt"): 400.0, (A, "ss"): 300.0} if counts else {(A, "ss"): 300.0})
