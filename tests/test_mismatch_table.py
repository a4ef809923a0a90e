import json
import math
import re
from pathlib import Path

import pytest

from coldstart import ColdstartError, mismatch, spice
from coldstart.mismatch import COPIES, SEED, MismatchDeck, load_mismatch, plan, record, run_deck, write_record
from coldstart.tables import BETWEEN_SIZES, load_table

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "tables"
SECOND_SEED = 4711
SECOND_COPIES = 300


@pytest.fixture(scope="module")
def built():
    if not mismatch.table_path(TABLES).is_file():
        pytest.fail(f"mismatch table missing in {TABLES}: build it with python -m coldstart tables")
    return load_mismatch(TABLES)


@pytest.fixture(scope="module")
def second(tmp_path_factory):
    return mismatch.measure({"nfet": [(0.35, 0.42)]}, tmp_path_factory.mktemp("mismatch"), SECOND_COPIES, SECOND_SEED)


def small_record():
    return {"format": mismatch.FORMAT, "kit": "sky130", "section": "tt_mm", "seed": 3, "copies": 20, "vgs": 0.05,
            "vds": 0.05, "vsb": 0.0, "temperature": 27.0, "simulator": "ngspice-45",
            "sizes": [{"device": "nfet", "length": 0.35, "finger_width": 0.42, "seed": 3, "sigma_ln_id": 0.3,
                       "median_id": 5e-13},
                      {"device": "pfet", "length": 4.0, "finger_width": 0.42, "seed": 3, "sigma_ln_id": 0.2,
                       "median_id": 1e-12}]}


# BUILT TABLE

def test_built_table_describes_its_run(built):
    assert (built.seed, built.copies, built.section, built.bias) == (SEED, COPIES, "tt_mm", (0.05, 0.05, 0.0))
    for device, (lengths, widths) in BETWEEN_SIZES.items():
        for length in lengths:
            for width in widths:
                assert 0 < built.sigma(device, length, width) < 1


def test_sigma_agrees_with_a_second_run(built, second):
    """Another seed and copy count: the standard error of each estimate is about 5%."""
    first, other = built.sigma("nfet", 0.35, 0.42), second.sigma("nfet", 0.35, 0.42)
    print(f"sigma ln(id) of nfet 0.42/0.35: {first:.4f} with {COPIES} copies, {other:.4f} with {SECOND_COPIES}")
    assert first != other
    assert other == pytest.approx(first, rel=0.25, abs=0)


@pytest.mark.parametrize("device, length", [("nfet", 0.35), ("pfet", 4.0)])
def test_median_current_matches_the_tt_table(built, device, length):
    """The draws are centred on the nominal device, so the median sits near the tt table's current."""
    nominal = load_table(device, "tt", TABLES).id(0.05, 0.05, 0.0, length=length, finger_width=0.42)
    found = built.median_id(device, length, 0.42)
    print(f"{device} 0.42/{length:g}: median {found:.4g} A, tt table {nominal:.4g} A")
    assert found == pytest.approx(nominal, rel=0.1, abs=0)


AREA_PAIRS = [(("nfet", 0.35, 0.42), ("nfet", 0.35, 1.0)), (("pfet", 0.35, 0.42), ("pfet", 4.0, 0.42))]


@pytest.mark.parametrize("first, other", AREA_PAIRS + [(other, first) for first, other in AREA_PAIRS])
def test_sigma_falls_with_area(built, first, other):
    def area(size):
        return size[1] * size[2]

    assert (built.sigma(*first) > built.sigma(*other)) == (area(first) < area(other))


def test_deck_sets_its_seed_and_copies():
    deck = MismatchDeck("seeds", SECOND_SEED, 3, (("nfet", 0.35, 0.42),))
    text = mismatch.deck_text(deck)
    assert f".options seed={SECOND_SEED}" in text.splitlines()
    assert text.count(" sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35") == 3


# PLAN

@pytest.mark.parametrize("copies, sizes_per_deck", [(200, 4), (266, 3), (267, 2), (800, 1), (801, 1)])
def test_plan_limits_the_instances_per_deck(copies, sizes_per_deck):
    decks = plan({"pfet": [(length, 0.42) for length in (0.35, 0.5, 1.0, 2.0, 4.0)]}, copies, seed=5)
    assert [len(deck.sizes) for deck in decks][0] == sizes_per_deck
    assert sum(len(deck.sizes) for deck in decks) == 5
    assert [deck.seed for deck in decks] == list(range(5, 5 + len(decks)))
    assert all(deck.copies * len(deck.sizes) <= max(mismatch.MOST_INSTANCES, copies) for deck in decks)


@pytest.mark.parametrize("sizes, copies, word", [
    ({"nfet": [(0.35, 0.42)]}, 1, "1 copies cannot give a standard deviation"),
    ({}, 200, "no sizes"),
    ({"zfet": [(0.35, 0.42)]}, 200, "unknown device 'zfet'"),
])
def test_bad_plan_fails(sizes, copies, word):
    with pytest.raises(ColdstartError, match=word):
        plan(sizes, copies)


# RUN RESULTS

def fake_log(values, version="ngspice-45"):
    lines = [version] + [f"@m.xm0_{copy}.msky130_fd_pr__nfet_01v8_lvt[id] = {value:.8e}" for copy, value in enumerate(values)]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("values, word", [
    ([1e-12, 2e-12], "printed 2 drain currents instead of 3"),
    ([1e-12, 2e-12, -1e-13], "not positive in its own polarity"),
    ([1e-12, 2e-12, 0.0], "not positive in its own polarity"),
])
def test_bad_run_output_fails(monkeypatch, tmp_path, values, word):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: fake_log(values))
    with pytest.raises(ColdstartError, match=word):
        run_deck(MismatchDeck("fake", 1, 3, (("nfet", 0.35, 0.42),)), tmp_path)


def test_sigma_of_known_draws(monkeypatch, tmp_path):
    """ln(id) of -1, 0 and 1 about ln(1 pA) has a standard deviation of exactly 1."""
    values = [1e-12 * math.exp(step) for step in (-1, 0, 1)]
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: fake_log(values))
    data = record([run_deck(MismatchDeck("fake", 1, 3, (("nfet", 0.35, 0.42),)), tmp_path)])
    row = data["sizes"][0]
    assert row["sigma_ln_id"] == pytest.approx(1.0, rel=1e-6, abs=0)
    assert row["median_id"] == pytest.approx(1e-12, rel=1e-6, abs=0)


def test_decks_on_two_simulators_fail(monkeypatch, tmp_path):
    deck = MismatchDeck("fake", 1, 3, (("nfet", 0.35, 0.42),))
    results = []
    for version in ("ngspice-45", "ngspice-44"):
        monkeypatch.setattr(spice, "run", lambda deck, folder, name, version=version: fake_log([1e-12] * 3, version))
        results.append(run_deck(deck, tmp_path))
    with pytest.raises(ColdstartError, match="more than one simulator"):
        record(results)


# LOADING

def test_written_table_loads(tmp_path):
    write_record(mismatch.table_path(tmp_path), small_record())
    table = load_mismatch(tmp_path)
    assert table.sigma("nfet", 0.35, 0.42) == 0.3 and table.sigma("pfet", 4.0, 0.42) == 0.2
    assert not (tmp_path / "mismatch.json.tmp").exists()


def test_missing_table_fails(tmp_path):
    with pytest.raises(ColdstartError, match=re.escape(f"mismatch table not found: {tmp_path / 'mismatch.json'}")):
        load_mismatch(tmp_path)


@pytest.mark.parametrize("damage, word", [
    ("bytes", "is garbled"),
    ("truncated", "is garbled"),
    ("list", "is garbled: not an object"),
    ("no sizes", "entry 'sizes' is missing"),
    ("empty sizes", "holds no sizes"),
    ("negative sigma", "size 1 has sigma_ln_id -0.2, not a positive number"),
    ("text sigma", "size 0 has sigma_ln_id '0.3', not a positive number"),
    ("unknown device", "size 0 is garbled"),
    ("format", "format 0 is not 1"),
    ("section", "section is 'ss_mm' instead of 'tt_mm'"),
    ("one copy", "copies 1 is not a whole number of two or more"),
])
def test_garbled_table_fails(tmp_path, damage, word):
    path = mismatch.table_path(tmp_path)
    data = small_record()
    if damage == "bytes":
        path.write_bytes(b"\x00\xffnot a table\x93" * 10)
    elif damage == "truncated":
        path.write_text(json.dumps(data)[:200])
    else:
        if damage == "list":
            data = [data]
        elif damage == "no sizes":
            del data["sizes"]
        elif damage == "empty sizes":
            data["sizes"] = []
        elif damage == "negative sigma":
            data["sizes"][1]["sigma_ln_id"] = -0.2
        elif damage == "text sigma":
            data["sizes"][0]["sigma_ln_id"] = "0.3"
        elif damage == "unknown device":
            data["sizes"][0]["device"] = "zfet"
        elif damage == "format":
            data["format"] = 0
        elif damage == "section":
            data["section"] = "ss_mm"
        elif damage == "one copy":
            data["copies"] = 1
        path.write_text(json.dumps(data))
    with pytest.raises(ColdstartError, match=re.escape(word)):
        load_mismatch(tmp_path)


def test_table_of_another_kit_fails(tmp_path):
    data = small_record()
    data["kit"] = "nokit"
    write_record(mismatch.table_path(tmp_path), data)
    with pytest.raises(ColdstartError, match="kit is 'nokit' instead of 'sky130'"):
        load_mismatch(tmp_path)


@pytest.mark.parametrize("device, length, width, word", [
    ("nfet", 4.0, 0.42, "nfet 0.42/4 um is not in the table"),
    ("nfet", 0.35, 0.4199, "nfet 0.4199/0.35 um is not in the table"),
    ("pfet", 4.0, 1.0, "pfet 1/4 um is not in the table"),
    ("zfet", 0.35, 0.42, "unknown device 'zfet'"),
])
def test_size_not_in_the_table_fails(tmp_path, device, length, width, word):
    write_record(mismatch.table_path(tmp_path), small_record())
    with pytest.raises(ColdstartError, match=re.escape(word)):
        load_mismatch(tmp_path).sigma(device, length, width)
