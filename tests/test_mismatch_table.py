import json
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from coldstart import ColdstartError, members, mismatch, spice, trim
from coldstart.kit import DEVICES, deck_header
from coldstart.mismatch import COPIES, DRAWS, SEED, MismatchDeck, load_mismatch, plan, record, run_deck, write_record
from coldstart.tables import MISMATCH_SIZES, load_table

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "tables"
SECOND_SEED = 4711
SECOND_COPIES = 800
SECOND_SIZES = (("nfet", 0.35, 0.42), ("pfet", 0.35, 0.42))
STANDARD_ERRORS = 3


@pytest.fixture(scope="module")
def built():
    if not mismatch.table_path(TABLES).is_file():
        pytest.fail(f"mismatch table missing in {TABLES}: build it with python -m coldstart tables")
    return load_mismatch(TABLES)


def second_deck(device, length, width, seed):
    """SECOND_COPIES fingers of one size at |vgs| = |vds| = 50 mV, written here rather than by coldstart.mismatch:
    the pfet's source and body sit on a 50 mV rail with its gate and drain at 0, where the table's deck takes
    its source to 0 and its gate and drain to -50 mV."""
    model = DEVICES[device]
    if device == "nfet":
        sources, terminals = ["vg g 0 0.05", "vd d 0 0.05"], "d g 0 0"
    else:
        sources, terminals = ["vs s 0 0.05"], "0 0 s s"
    names = [f"xc{copy}" for copy in range(SECOND_COPIES)]
    vectors = [f"@m.{name}.m{model}[id]" for name in names]
    lines = [f"* second mismatch run of {device} {width:g}/{length:g}", f".options seed={seed}",
             *deck_header("tt_mm"), *sources]
    lines += [f"{name} {terminals} {model} w={width:g} l={length:g}" for name in names]
    lines += [".control", "set num_threads=1", "option numdgt=8", "op"]
    lines += [f"print {' '.join(vectors[start:start + 8])}" for start in range(0, len(vectors), 8)]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def second_currents(folder, device, length, width, seed):
    log = spice.run(second_deck(device, length, width, seed), folder, f"second_{device}")
    found = dict(re.findall(r"(?m)^@m\.xc(\d+)\.m\S+\[id\] = (\S+)\s*$", log))
    values = np.array([float(found[str(copy)]) for copy in range(SECOND_COPIES) if str(copy) in found])
    assert values.size == SECOND_COPIES, f"the second {device} run printed {values.size} of {SECOND_COPIES} currents"
    assert np.all(values > 0)
    return values


@pytest.fixture(scope="module")
def second(tmp_path_factory):
    """The seed and the sigma of ln(id) of each SECOND_SIZES size from its own deck, the two decks side by side."""
    folder = tmp_path_factory.mktemp("second_mismatch")
    seeds = [SECOND_SEED + index for index in range(len(SECOND_SIZES))]
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(second_currents, folder, *size, seed) for size, seed in zip(SECOND_SIZES, seeds)]
        currents = [run.result() for run in runs]
    return {size: (seed, float(np.std(np.log(values), ddof=1)))
            for size, seed, values in zip(SECOND_SIZES, seeds, currents)}


def standard_error(sigma, copies):
    """Of a sample standard deviation of a normal variable."""
    return sigma / math.sqrt(2 * (copies - 1))


def small_record():
    return {"format": mismatch.FORMAT, "kit": "sky130", "section": "tt_mm", "copies": 20, "seeds": [3, 4],
            "vgs": 0.05, "vds": 0.05, "vsb": 0.0, "temperature": 27.0, "simulator": "ngspice-45",
            "sizes": [{"device": "nfet", "length": 0.35, "finger_width": 0.42, "copies": 20, "seeds": [3, 4],
                       "sigma_ln_id": 0.3, "median_id": 5e-13},
                      {"device": "pfet", "length": 4.0, "finger_width": 0.42, "copies": 20, "seeds": [3, 4],
                       "sigma_ln_id": 0.2, "median_id": 1e-12}]}


# BUILT TABLE

def test_built_table_describes_its_run(built):
    assert (built.copies, built.section, built.bias) == (COPIES, "tt_mm", (0.05, 0.05, 0.0))
    sizes = {(device, length, width) for device, (lengths, widths) in MISMATCH_SIZES.items()
             for length in lengths for width in widths}
    assert {(row["device"], row["length"], row["finger_width"]) for row in built.rows} == sizes
    for row in built.rows:
        assert row["copies"] == COPIES and len(set(row["seeds"])) == DRAWS >= 3
        assert 0 < row["sigma_ln_id"] < 1
    assert built.seeds == list(range(SEED, SEED + len(built.seeds)))


def test_table_holds_only_the_sizes_a_member_reads(built):
    """The sizing reads sigma only through members.candidates, and the table keeps only MISMATCH_SIZES."""
    read = set()

    def sigma(device, length, width):
        read.add((device, length, width))
        return built.sigma(device, length, width)

    members.candidates(sigma)
    assert read == {(row["device"], row["length"], row["finger_width"]) for row in built.rows}


def test_sigma_agrees_with_a_second_run(built, second):
    """Another seed, another deck written here and parsed here: the two estimates of sigma of ln(id) differ by no
    more than STANDARD_ERRORS standard errors of their difference."""
    for size, (seed, other) in second.items():
        assert seed not in built.seeds
        first = built.sigma(*size)
        error = math.hypot(standard_error(first, built.copies), standard_error(other, SECOND_COPIES))
        print(f"sigma ln(id) of {size[0]} {size[2]:g}/{size[1]:g}: table {first:.4f} ({built.copies} copies), "
              f"second run {other:.4f} ({SECOND_COPIES} copies, seed {seed}), "
              f"difference {(other - first) / error:+.2f} standard errors of {error:.4f}")
        assert first != other
        assert abs(other - first) < STANDARD_ERRORS * error


@pytest.mark.parametrize("device, length", [("nfet", 0.35), ("pfet", 4.0)])
def test_median_current_matches_the_tt_table(built, device, length):
    """The draws are centred on the nominal device, so the median sits near the tt table's current."""
    nominal = load_table(device, "tt", TABLES).id(0.05, 0.05, 0.0, length=length, finger_width=0.42)
    found = built.median_id(device, length, 0.42)
    print(f"{device} 0.42/{length:g}: median {found:.4g} A, tt table {nominal:.4g} A")
    assert found == pytest.approx(nominal, rel=0.1, abs=0)


AREA_PAIRS = [(("nfet", 0.35, 0.42), ("nfet", 0.35, 2.0)), (("pfet", 0.35, 0.42), ("pfet", 4.0, 0.42))]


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

@pytest.mark.parametrize("copies, draws, decks", [(600, 3, 4), (200, 1, 2), (800, 1, 5), (801, 1, 5), (600, 2, 5),
                                                  (9, 3, 3)])
def test_plan_draws_each_size_under_distinct_seeds(copies, draws, decks):
    lengths = (0.35, 0.5, 1.0, 2.0, 4.0)
    found = plan({"pfet": [(length, 0.42) for length in lengths]}, copies, seed=5, draws=draws)
    assert len(found) == decks
    assert [deck.seed for deck in found] == list(range(5, 5 + decks))
    assert all(deck.copies == copies // draws for deck in found)
    assert all(len(set(deck.sizes)) == len(deck.sizes) for deck in found)
    assert all(deck.copies * len(deck.sizes) <= max(mismatch.MOST_INSTANCES, copies // draws) for deck in found)
    for length in lengths:
        assert sum(("pfet", length, 0.42) in deck.sizes for deck in found) == draws


def test_plan_of_the_table_fills_its_decks():
    """The table's 9 sizes of 600 copies fill six decks of 800 instances and one of 600, the fewest that can
    hold them."""
    sizes = {device: [(length, width) for length in lengths for width in widths]
             for device, (lengths, widths) in MISMATCH_SIZES.items()}
    found = plan(sizes)
    assert [deck.copies * len(deck.sizes) for deck in found] == [mismatch.MOST_INSTANCES] * 6 + [600]
    assert sum(deck.copies * len(deck.sizes) for deck in found) == 9 * COPIES
    for device, pairs in sizes.items():
        for length, width in pairs:
            assert sum((device, length, width) in deck.sizes for deck in found) == DRAWS


@pytest.mark.parametrize("sizes, copies, draws, word", [
    ({"nfet": [(0.35, 0.42)]}, 1, 1, "1 copies cannot give a standard deviation"),
    ({"nfet": [(0.35, 0.42)]}, 200, 3, "200 copies do not split evenly into 3 draws"),
    ({"nfet": [(0.35, 0.42)]}, 200, 0, "200 copies do not split evenly into 0 draws"),
    ({"nfet": [(0.35, 0.42), (0.35, 0.42)]}, 200, 2, "nfet 0.42/0.35 um is listed twice"),
    ({}, 200, 2, "no sizes"),
    ({"zfet": [(0.35, 0.42)]}, 200, 2, "unknown device 'zfet'"),
])
def test_bad_plan_fails(sizes, copies, draws, word):
    with pytest.raises(ColdstartError, match=word):
        plan(sizes, copies, draws=draws)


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
    assert (data["copies"], data["seeds"], row["copies"], row["seeds"]) == (3, [1], 3, [1])


def test_draws_of_several_seeds_pool(monkeypatch, tmp_path):
    """ln(id) of -1 and 0 under one seed and 1 and 2 under another pool to the standard deviation of -1 to 2."""
    results = []
    for seed, steps in ((7, (-1, 0)), (8, (1, 2))):
        values = [1e-12 * math.exp(step) for step in steps]
        monkeypatch.setattr(spice, "run", lambda deck, folder, name, values=values: fake_log(values))
        results.append(run_deck(MismatchDeck(f"fake{seed}", seed, 2, (("nfet", 0.35, 0.42),)), tmp_path))
    data = record(results)
    row = data["sizes"][0]
    assert row["sigma_ln_id"] == pytest.approx(math.sqrt(5 / 3), rel=1e-6, abs=0)
    assert row["median_id"] == pytest.approx(1e-12 * math.exp(0.5), rel=1e-6, abs=0)
    assert (data["copies"], data["seeds"], row["copies"], row["seeds"]) == (4, [7, 8], 4, [7, 8])


@pytest.mark.parametrize("seeds, copies, word", [
    ((7, 7), (2, 2), "nfet 0.42/0.35 um is drawn twice under seed 7"),
    ((7, 8), (2, 3), "the sizes have different copy counts (2, 3)"),
])
def test_bad_pooling_fails(monkeypatch, tmp_path, seeds, copies, word):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: fake_log([1e-12] * deck.count("\nxm")))
    sizes = [(("nfet", 0.35, 0.42),), (("nfet", 0.35, 0.42),) if copies[0] == copies[1] else (("nfet", 0.35, 1.0),)]
    results = [run_deck(MismatchDeck(f"fake{index}", seed, count, size), tmp_path)
               for index, (seed, count, size) in enumerate(zip(seeds, copies, sizes))]
    with pytest.raises(ColdstartError, match=re.escape(word)):
        record(results)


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
    ("no seeds", "entry 'seeds' is missing"),
    ("empty sizes", "holds no sizes"),
    ("negative sigma", "size 1 has sigma_ln_id -0.2, not a positive number"),
    ("text sigma", "size 0 has sigma_ln_id '0.3', not a positive number"),
    ("unknown device", "size 0 is garbled"),
    ("format", "format 1 is not 2"),
    ("section", "section is 'ss_mm' instead of 'tt_mm'"),
    ("one copy", "copies 1 is not a whole number of two or more"),
    ("text seeds", "seeds '3, 4' is not a list of distinct whole numbers"),
    ("empty seeds", "seeds [] is not a list of distinct whole numbers"),
    ("repeated seed", "seeds [3, 3] is not a list of distinct whole numbers"),
    ("fractional seed", "seeds [3, 4.5] is not a list of distinct whole numbers"),
    ("row without copies", "size 1 has copies None instead of the table's 20"),
    ("row of other copies", "size 0 has copies 19 instead of the table's 20"),
    ("row without seeds", "size 0 has seeds None, not distinct seeds of the table's [3, 4]"),
    ("row of a foreign seed", "size 1 has seeds [3, 9], not distinct seeds of the table's [3, 4]"),
    ("row of a repeated seed", "size 1 has seeds [4, 4], not distinct seeds of the table's [3, 4]"),
    ("repeated size", "size 1 repeats nfet 0.42/0.35 um"),
])
def test_garbled_table_fails(tmp_path, damage, word):
    path = mismatch.table_path(tmp_path)
    data = small_record()
    rows = data["sizes"]
    changes = {
        "no seeds": lambda: data.pop("seeds"),
        "empty sizes": lambda: data.update(sizes=[]),
        "negative sigma": lambda: rows[1].update(sigma_ln_id=-0.2),
        "text sigma": lambda: rows[0].update(sigma_ln_id="0.3"),
        "unknown device": lambda: rows[0].update(device="zfet"),
        "format": lambda: data.update(format=1),
        "section": lambda: data.update(section="ss_mm"),
        "one copy": lambda: data.update(copies=1),
        "text seeds": lambda: data.update(seeds="3, 4"),
        "empty seeds": lambda: data.update(seeds=[]),
        "repeated seed": lambda: data.update(seeds=[3, 3]),
        "fractional seed": lambda: data.update(seeds=[3, 4.5]),
        "row without copies": lambda: rows[1].pop("copies"),
        "row of other copies": lambda: rows[0].update(copies=19),
        "row without seeds": lambda: rows[0].pop("seeds"),
        "row of a foreign seed": lambda: rows[1].update(seeds=[3, 9]),
        "row of a repeated seed": lambda: rows[1].update(seeds=[4, 4]),
        "repeated size": lambda: rows[1].update(device="nfet", length=0.35),
    }
    if damage == "bytes":
        path.write_bytes(b"\x00\xffnot a table\x93" * 10)
    elif damage == "truncated":
        path.write_text(json.dumps(data)[:200])
    else:
        if damage == "list":
            data = [data]
        elif damage == "no sizes":
            del data["sizes"]
        else:
            changes[damage]()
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
