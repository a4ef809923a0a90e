"""The mismatch runs of coldstart.mismatch, through its own plan, deck text, runs and table record.

Review R9: N fingers, netlisted one instance per finger, spread like one device N times as wide, never like one
finger with m = N, which the kit draws once for all N. The module's decks must therefore netlist every copy as
an instance of its own, under a fixed seed, and its table must pool the draws into the sample standard deviation
of ln(id).
"""
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from coldstart import mismatch, spice
from coldstart.kit import DEVICES
from coldstart.mismatch import MismatchDeck, load_mismatch, plan, record, run_deck, write_record
from coldstart.tables import load_table

TABLES = Path(__file__).resolve().parents[1] / "build" / "tables"
FINGERS = 10
GROUPS = 40  # sums of FINGERS fingers
WIDE_COPIES = 200
DRAWS = 2
SEED = 101
FINGER = ("nfet", 0.35, 0.42)
WIDE = ("nfet", 0.35, FINGERS * 0.42)


def sizes_of(*sizes):
    found = {}
    for device, length, width in sizes:
        found.setdefault(device, []).append((length, width))
    return found


def hand_sigma(values):
    """Sample standard deviation of ln(values), n - 1 in the denominator."""
    logs = [math.log(value) for value in values]
    mean = math.fsum(logs) / len(logs)
    return math.sqrt(math.fsum((value - mean) ** 2 for value in logs) / (len(logs) - 1))


def hand_median(values):
    """exp of the median of ln(values): with an even count, the geometric mean of the middle two."""
    ordered = sorted(values)
    middle = len(ordered) // 2
    return ordered[middle] if len(ordered) % 2 else math.sqrt(ordered[middle - 1] * ordered[middle])


def spread(values):
    return hand_sigma(np.asarray(values).ravel())


def multiplied_currents(folder):
    """The module's deck of GROUPS single fingers with m=FINGERS added to every instance: the form R9 forbids."""
    deck = MismatchDeck("multiplied", SEED + 20, GROUPS, (FINGER,))
    text = re.sub(r"(?m)^(x\S+ .* l=\S+)$", rf"\1 m={FINGERS}", mismatch.deck_text(deck))
    assert text.count(f" m={FINGERS}\n") == GROUPS
    log = spice.run(text, folder, deck.name)
    values = np.array([float(value) for value in re.findall(r"(?m)^@m\.x\S+\[id\] = (\S+)\s*$", log)])
    assert values.size == GROUPS
    return values


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """GROUPS x FINGERS fingers and WIDE_COPIES wide devices, each in DRAWS decks of the module's plan, the first
    wide deck once more in another folder, and the m=FINGERS form, two ngspice runs at a time."""
    finger_decks = plan(sizes_of(FINGER), GROUPS * FINGERS, SEED, DRAWS)
    wide_decks = plan(sizes_of(WIDE), WIDE_COPIES, SEED + 10, DRAWS)
    folders = [tmp_path_factory.mktemp("mismatch") for _ in range(2)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        fingers = [pool.submit(run_deck, deck, folders[0]) for deck in finger_decks]
        wide = [pool.submit(run_deck, deck, folders[0]) for deck in wide_decks]
        again = pool.submit(run_deck, wide_decks[0], folders[1])
        multiplied = pool.submit(multiplied_currents, folders[1])
        return {"fingers": [run.result() for run in fingers], "wide": [run.result() for run in wide],
                "again": again.result(), "multiplied": multiplied.result()}


@pytest.fixture(scope="module")
def tables(runs, tmp_path_factory):
    """The module's record of each plan, written and loaded back."""
    found = {}
    for name in ("fingers", "wide"):
        folder = tmp_path_factory.mktemp(f"table_{name}")
        write_record(mismatch.table_path(folder), record(runs[name]))
        found[name] = load_mismatch(folder)
    return found


def pooled(results, size):
    return np.concatenate([currents[size] for _, _, currents in results])


# DECK TEXT

def test_deck_netlists_each_copy_as_a_plain_instance_under_its_seed():
    deck = MismatchDeck("plain", 7, 3, (FINGER, ("pfet", 4.0, 0.42)))
    lines = mismatch.deck_text(deck).splitlines()
    assert lines.count(".options seed=7") == 1
    instances = [line.split() for line in lines if line.lower().startswith("x")]
    assert len(instances) == 6 and len({tokens[0] for tokens in instances}) == 6
    expected = [[DEVICES["nfet"], "w=0.42", "l=0.35"]] * 3 + [[DEVICES["pfet"], "w=0.42", "l=4"]] * 3
    assert [tokens[5:] for tokens in instances] == expected, "an instance carries more than w and l (m=, mult=, nf=)"
    printed = [vector for line in lines if line.startswith("print ") for vector in line.split()[1:]]
    assert sorted(printed) == sorted(f"@m.{tokens[0]}.m{tokens[5]}[id]" for tokens in instances)


# RUNS

def test_draws_repeat_under_a_seed_and_differ_between_seeds(runs):
    for name, size, copies in (("fingers", FINGER, GROUPS * FINGERS), ("wide", WIDE, WIDE_COPIES)):
        (deck, _, first), (other, _, second) = runs[name]
        assert deck.seed != other.seed
        assert np.intersect1d(first[size], second[size]).size == 0, "two seeds drew the same currents"
        for values in (first[size], second[size]):
            assert values.size == copies // DRAWS and np.unique(values).size == values.size
            assert spread(values) > 0.05
    again_deck, _, again = runs["again"]
    deck, _, first = runs["wide"][0]
    assert again_deck == deck
    assert np.array_equal(again[WIDE], first[WIDE]), "the fixed seed did not repeat the draws"


def test_plan_draws_every_size_under_distinct_seeds(runs):
    for name, size, copies in (("fingers", FINGER, GROUPS * FINGERS), ("wide", WIDE, WIDE_COPIES)):
        decks = [deck for deck, _, _ in runs[name]]
        assert len(decks) == DRAWS and len({deck.seed for deck in decks}) == DRAWS
        assert all(deck.sizes == (size,) for deck in decks)
        assert pooled(runs[name], size).size == copies


def test_median_finger_current_is_the_tt_devices(runs):
    """The draws centre on the nominal device, so the median copy carries one plain finger's current."""
    if not (TABLES / "nfet_tt.npz").is_file():
        pytest.fail(f"device tables are missing from {TABLES}: run make tables first")
    nominal = load_table("nfet", "tt", TABLES).id(0.05, 0.05, 0.0, length=FINGER[1], finger_width=FINGER[2])
    found = float(np.median(pooled(runs["fingers"], FINGER)))
    print(f"median id of nfet {FINGER[2]:g}/{FINGER[1]:g}: {found:.4g} A, tt table {nominal:.4g} A")
    assert found == pytest.approx(nominal, rel=0.1, abs=0)


# TABLE

@pytest.mark.parametrize("name, size, copies", [("fingers", FINGER, GROUPS * FINGERS), ("wide", WIDE, WIDE_COPIES)])
def test_table_pools_the_draws_of_every_seed(runs, tables, name, size, copies):
    values = pooled(runs[name], size)
    table = tables[name]
    row = table.find(*size)
    seeds = [deck.seed for deck, _, _ in runs[name]]
    assert (table.copies, table.seeds, row["copies"], row["seeds"]) == (copies, seeds, copies, seeds)
    assert table.sigma(*size) == pytest.approx(hand_sigma(values), rel=1e-9, abs=0)
    assert table.median_id(*size) == pytest.approx(hand_median(values), rel=1e-9, abs=0)


def test_fingers_spread_like_the_wide_device_and_not_like_m(runs, tables):
    fingers = pooled(runs["fingers"], FINGER).reshape(GROUPS, FINGERS)
    summed = spread(fingers.sum(axis=1))
    wide = tables["wide"].sigma(*WIDE)
    single = tables["fingers"].sigma(*FINGER)
    multiplied = spread(runs["multiplied"])
    print(f"sigma ln(id): {FINGERS} fingers summed {summed:.3f}, one {FINGERS * FINGER[2]:g} um device {wide:.3f}, "
          f"one finger {single:.3f}, one finger with m={FINGERS} {multiplied:.3f}")
    assert 0.6 < summed / wide < 1.6
    assert multiplied / summed > 2 and single / summed > 2
