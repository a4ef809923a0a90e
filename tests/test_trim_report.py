import json
import re

import pytest

from coldstart import ColdstartError, trim
from coldstart.kit import CORNERS, POINTS
from coldstart.members import Candidate, Point
from coldstart.balance import Family
from coldstart.ring import StageCount
from coldstart.sizing import load_branch
from coldstart.trim import Member, Prediction

MEMBERS = ("delay_cell_m0", "delay_cell_m1")
SERVES = {"sf": 0, "sf_0.5": 0, "ss": 1, "ss_0.5": 1, "tt": 1, "ff_0.5": 1, "ff": 1, "fs_0.5": 1, "fs": 1}
HZ = {point: 400.0 + 10 * index for index, point in enumerate(POINTS)}
BENCH = {"tt": 380.0, "ss": 350.0, "ff": 420.0, "sf": 300.0, "fs": 410.0}


def target_table(**changes):
    points = [{"point": point, "ratio": 1.0 + index, "order": [MEMBERS[SERVES[point]], MEMBERS[1 - SERVES[point]]],
               "inverters": [name.replace("delay_cell", "plain_inverter") for name in
                             (MEMBERS[SERVES[point]], MEMBERS[1 - SERVES[point]])],
               "spares": {}, "hz": HZ[point], "in_window": True}
              for index, point in enumerate(POINTS)]
    table = {"stages": 5, "requirement": 1.236, "supply": 0.1, "points": points, "f0": 400.0, "margin": 1.1,
             "window": [282.8, 565.7], "band": [311.1, 514.3], "share": 376,
             "ceilings": {corner: {"hz": 500.0, "candidate": "a cell", "devices": 240} for corner in CORNERS},
             "outside": []}
    table.update(changes)
    return table


def write_folder(folder, table=None):
    (folder / trim.TRIM_FILE).write_text(json.dumps(table or target_table()))
    family = Family(0.35, 2.0)
    members = [Member(name, name.replace("delay_cell", "plain_inverter"), Candidate(family, 2 + index, 0.5),
                      Candidate(family, 2 + index, 0.5).sizing(name)) for index, name in enumerate(MEMBERS)]
    trim.write_sizing(members, folder)
    counts = {member.name: StageCount(5 + 2 * index, {"tt": 2.0}, 0.2) for index, member in enumerate(members)}
    trim.write_rings(members, counts, folder, {"delay_cell_m0": load_branch(6)})
    (folder / trim.FREQUENCY_FILE).write_text(json.dumps(
        {"points": {point: {"ring": "r", "stages": 5, "hz": hz * 0.95} for point, hz in HZ.items()}}))
    return folder


def write_values(folder, rows=None, header="row,where,value,unit,netlist"):
    spec = folder / "spec"
    spec.mkdir(exist_ok=True)
    rows = rows if rows is not None else [f"trim_fastest,{corner},{hz},Hz,layout" for corner, hz in BENCH.items()]
    (spec / "values.csv").write_text("\n".join([header, "oscillation,tt,0.9,,layout"] + rows) + "\n")
    return folder


# TARGET

def test_target_round_trip(tmp_path):
    found = trim.read_target(write_folder(tmp_path))
    assert found["f0"] == 400.0 and found["band"] == (311.1, 514.3) and found["share"] == 376
    assert [entry["member"] for entry in found["points"]][:3] == ["delay_cell_m1", "delay_cell_m1", "delay_cell_m1"]


@pytest.mark.parametrize("changes, word", [
    ({"f0": 0}, "f0 0 is not a number above zero"),
    ({"f0": "400"}, "f0 '400' is not a number above zero"),
    ({"margin": None}, "margin None"),
    ({"window": [500.0, 300.0]}, "window 500 to 300 Hz is empty"),
    ({"band": [300.0]}, "not enough values"),
    ({"ceilings": {"tt": {"hz": 500.0, "candidate": "a", "devices": 2}}}, "'ss'"),
    ({"outside": ["nokit"]}, "not corners"),
], ids=["zero f0", "text f0", "no margin", "empty window", "short band", "missing ceiling", "bad outside"])
def test_a_garbled_target_fails(tmp_path, changes, word):
    write_folder(tmp_path, target_table(**changes))
    with pytest.raises(ColdstartError, match=re.escape(word)):
        trim.read_target(tmp_path)


def test_a_halfway_point_may_have_no_frequency_but_a_corner_may_not(tmp_path):
    table = target_table()
    next(entry for entry in table["points"] if entry["point"] == "ss_0.5")["hz"] = None
    write_folder(tmp_path, table)
    assert next(entry for entry in trim.read_target(tmp_path)["points"] if entry["point"] == "ss_0.5")["hz"] is None
    next(entry for entry in table["points"] if entry["point"] == "tt")["hz"] = None
    write_folder(tmp_path, table)
    with pytest.raises(ColdstartError, match="Hz at tt None"):
        trim.read_target(tmp_path)


def test_a_missing_trim_table_fails(tmp_path):
    with pytest.raises(ColdstartError, match="trim table .* is missing"):
        trim.read_target(tmp_path)


# CLOCK BENCH FIGURES

def test_trimmed_frequencies_are_read_per_corner(tmp_path):
    assert trim.read_trimmed(write_values(tmp_path)) == BENCH


@pytest.mark.parametrize("rows, header, word", [
    (["trim_fastest,tt,380,Hz,layout"], None, "no trim_fastest at ss, ff, sf, fs"),
    ([f"trim_fastest,{corner},1,Hz,layout" for corner in CORNERS] + ["trim_fastest,tt,2,Hz,layout"], None,
     "trim_fastest at 'tt' is not a new corner"),
    ([f"trim_fastest,{corner},fast,Hz,layout" for corner in CORNERS], None, "'fast' is not a number"),
    ([f"trim_fastest,{corner},-1,Hz,layout" for corner in CORNERS], None, "is not a number above zero"),
    (["trim_fastest"], None, "is garbled"),
    (None, "where,row,value", "no row,where,value header"),
], ids=["missing corners", "repeated corner", "text", "negative", "short line", "header"])
def test_garbled_values_fail(tmp_path, rows, header, word):
    write_values(tmp_path, rows, header or "row,where,value,unit,netlist")
    with pytest.raises(ColdstartError, match=re.escape(word)):
        trim.read_trimmed(tmp_path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(ColdstartError, match="signoff values .* are missing"):
        trim.read_trimmed(tmp_path)


# REPORT

def test_report_figures_by_hand(tmp_path):
    write_folder(tmp_path)
    write_values(tmp_path)
    text = trim.trim_report(tmp_path, tmp_path, {"sizing": "sizing run X", "signoff": "signoff run Y"})
    assert "sizing run X" in text and "signoff run Y" in text
    # ff: the tool on the extracted wiring 0.95 * 420 = 399 Hz against the bench's 420 Hz
    assert "| ff | delay_cell_m1 | 399 | 420 | 0.950 |" in text
    # spread on the bench: ff 420 over sf 300
    assert "is 1.4 on the clock bench (ff over sf)" in text
    # ring_m0: 5 x (1 + 2) = 15 cell fingers, 5 stages and 6 load fingers: 6 * 15 + 5 * 6 = 120 devices
    assert "| ring_m0 | 15 | 5 | 6 | 120 |" in text
    # ring_m1: 5 x (1 + 3) = 20 cell fingers, 7 stages: 8 * 20 = 160 devices
    assert "| ring_m1 | 20 | 7 | 0 | 160 |" in text


def test_report_without_a_prediction_at_a_point_fails(tmp_path):
    write_folder(tmp_path)
    write_values(tmp_path)
    (tmp_path / trim.FREQUENCY_FILE).write_text(json.dumps({"points": {"tt": {"hz": 400.0}}}))
    with pytest.raises(ColdstartError, match="has no prediction at ss"):
        trim.trim_report(tmp_path, tmp_path, {"sizing": "a", "signoff": "b"})
