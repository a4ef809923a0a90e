import itertools
import json
import math
import random
from pathlib import Path

import pytest

from coldstart import ColdstartError, members, trim
from coldstart.balance import Family, Window
from coldstart.members import Candidate, Point

CASES = Path(__file__).resolve().parent / "cases" / "member_choice_cases.json"
RANDOM_PROBLEMS = 300
SEED = 19


def window(low, high):
    return Window(low, high, False, False, math.sqrt(low * high), 4.0)


# CASES FILE

def load_cases(path=CASES):
    data = json.loads(Path(path).read_text())
    points = [Point(name, ratio) for name, ratio in data["points"].items()]
    families = {name: Family(*sizes) for name, sizes in data["families"].items()}
    windows = {(families[name], point): None if edges is None else window(*edges)
               for name, entries in data["windows"].items() for point, edges in entries.items()}
    refused = {tuple(pair) for pair in data["refused"]}
    found = []
    for case in data["cases"]:
        candidates = {name: Candidate(families[name], fingers, margin)
                      for name, (fingers, margin) in case["candidates"].items()}
        names = {candidate: name for name, candidate in candidates.items()}

        def admits(candidate, point, names=names):
            return (names[candidate], point.name) not in refused

        found.append(pytest.param(points, candidates, windows, admits, case, id=case["name"]))
    return found


@pytest.mark.parametrize("points, candidates, windows, admits, case", load_cases())
def test_member_choice_cases(points, candidates, windows, admits, case):
    if "error" in case:
        with pytest.raises(ColdstartError, match=case["error"]):
            members.cover(points, list(candidates.values()), windows, admits, most=case["most"])
        return
    chosen = members.cover(points, list(candidates.values()), windows, admits, most=case["most"])
    assert chosen.members == tuple(candidates[name] for name in case["members"])
    assert chosen.path == tuple(candidates[name] for name in case["path"])
    assert sum(member.cell_fingers for member in chosen.members) == case["fingers"]
    assert chosen.worst == pytest.approx(case["worst"], abs=1e-4)


def test_hand_figures_of_the_first_case():
    """A at k = 1 with margin 0.2: spare ln 10 - 0.2 at each of its points, B the same at the middle one."""
    points, candidates, windows, admits, case = load_cases()[0].values
    assert case["worst"] == pytest.approx(math.log(10) - 0.2, abs=1e-4)
    a, b = candidates["A"], candidates["B"]
    assert members.spare(a, windows[a.family, "low"]) == pytest.approx(math.log(10) - 0.2)
    # B at the middle reaches up to ln 10 + ln 10 - 0.2, and A at the high point starts at ln 100 - ln 1000 + 0.2
    link = members.reach(b, points[1], windows[b.family, "middle"])[1] - members.reach(a, points[2], windows[a.family, "high"])[0]
    assert link == pytest.approx(2 * math.log(10) - 0.2 - (math.log(100) - math.log(1000) + 0.2))


# ADMISSION

@pytest.mark.parametrize("reverse", [False, True])
def test_a_refused_candidate_is_not_taken_even_with_the_largest_spare(reverse):
    points = [Point("tt", 100.0)]
    wide, narrow = Family(0.35, 0.42), Family(0.5, 0.42)
    windows = {(wide, "tt"): window(0.01, 100.0), (narrow, "tt"): window(0.5, 2.0)}
    best, other = Candidate(wide, 1, 0.1), Candidate(narrow, 1, 0.1)
    assert members.spare(best, windows[wide, "tt"]) > members.spare(other, windows[narrow, "tt"]) >= 0
    candidates = [other, best] if reverse else [best, other]
    assert members.cover(points, candidates, windows).members == (best,)
    chosen = members.cover(points, candidates, windows, admits=lambda candidate, point: candidate != best)
    assert chosen.members == (other,)
    with pytest.raises(ColdstartError, match="1 that cover it are refused"):
        members.cover(points, [best], windows, admits=lambda candidate, point: False)


def test_a_search_past_its_label_limit_fails(monkeypatch):
    points, candidates, windows, admits, case = load_cases()[0].values
    monkeypatch.setattr(members, "MOST_LABELS", 0)
    with pytest.raises(ColdstartError, match="more than 0 partial paths"):
        members.cover(points, list(candidates.values()), windows, admits)


# AGAINST A BRUTE-FORCE SEARCH

def random_problem(generator):
    """A few points, candidates of a few families, random windows and random refusals."""
    points = []
    position = 0.0
    for index in range(generator.randint(2, 5)):
        points.append(Point(f"p{index}", math.exp(position)))
        position += generator.uniform(0.1, 1.5)
    families = [Family(length, 0.42) for length in (0.35, 0.5, 1.0, 2.0)[:generator.randint(2, 4)]]
    candidates = list({Candidate(generator.choice(families), generator.randint(1, 6), round(generator.uniform(0.05, 0.5), 3))
                       for _ in range(generator.randint(2, 6))})
    windows = {}
    for family in families:
        for point in points:
            if generator.random() < 0.25:
                windows[family, point.name] = None
            else:
                centre, half = generator.uniform(-0.5, 2.5), generator.uniform(0.3, 2.0)
                windows[family, point.name] = window(math.exp(centre - half), math.exp(centre + half))
    refused = {(candidate, point.name) for candidate in candidates for point in points if generator.random() < 0.15}
    return points, candidates, windows, refused


def brute_force(points, candidates, windows, refused):
    """(count, capped least, fingers) of the best path over every assignment, or None where none is valid."""
    order = sorted(points, key=lambda point: point.ratio)
    best = None
    for path in itertools.product(candidates, repeat=len(order)):
        least = math.inf
        for row, (point, candidate) in enumerate(zip(order, path)):
            found = windows[candidate.family, point.name]
            if (candidate, point.name) in refused or members.spare(candidate, found) < 0:
                break
            least = min(least, members.spare(candidate, found))
            if row:
                link = (members.reach(path[row - 1], order[row - 1], windows[path[row - 1].family, order[row - 1].name])[1]
                        - members.reach(candidate, point, found)[0])
                if link < 0:
                    break
                least = min(least, link)
        else:
            used = set(path)
            rank = (len(used), -min(least, members.ENOUGH_SPARE), sum(member.cell_fingers for member in used))
            if best is None or rank < best:
                best = rank
    return best


def test_choice_matches_a_brute_force_search():
    generator = random.Random(SEED)
    solved = returning = 0
    for _ in range(RANDOM_PROBLEMS):
        points, candidates, windows, refused = random_problem(generator)
        expected = brute_force(points, candidates, windows, refused)
        try:
            chosen = members.cover(points, candidates, windows, admits=lambda candidate, point: (candidate, point.name) not in refused)
        except ColdstartError:
            assert expected is None
            continue
        assert expected is not None
        solved += 1
        rank = (len(chosen.members), -min(chosen.worst, members.ENOUGH_SPARE), sum(member.cell_fingers for member in chosen.members))
        assert rank[0] == expected[0] and rank[2] == expected[2]
        assert rank[1] == pytest.approx(expected[1], abs=1e-12)
        runs = sum(1 for row, candidate in enumerate(chosen.path) if row == 0 or candidate != chosen.path[row - 1])
        returning += runs > len(chosen.members)
    print(f"{solved} of {RANDOM_PROBLEMS} problems have a path, {returning} of them with a member that returns")
    assert solved >= RANDOM_PROBLEMS // 4 and returning >= 3
