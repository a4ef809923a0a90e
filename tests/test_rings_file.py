import json
import re

import pytest

from coldstart import ColdstartError, trim
from coldstart.ring import StageCount
from coldstart.sizing import RingPlan, load_branch
from conftest import SIZING


def ring_entry(cell="delay_cell_m0", stages=5, name=None, load=None):
    return {"name": name or cell.replace("delay_cell_", "ring_"), "cell": cell, "stages": stages, "load": load,
            "points": ["sf"], "gains": {"sf": 2.5}, "margin": 0.6}


def write(folder, entries):
    (folder / trim.RINGS_FILE).write_text(json.dumps({"generated_by": "test", "supply": 0.1, "rings": entries}))


def test_rings_file_round_trip(tmp_path):
    member = trim.Member("delay_cell_m3", "plain_inverter_m3", None, None)
    trim.write_rings([member], {"delay_cell_m3": StageCount(7, {"tt": 1.9, "ss": 2.1}, 0.3)}, tmp_path)
    assert trim.read_rings(tmp_path) == {"delay_cell_m3": RingPlan(7)}
    entry = json.loads((tmp_path / trim.RINGS_FILE).read_text())["rings"][0]
    assert entry["name"] == "ring_m3" and entry["points"] == ["tt", "ss"]
    trim.write_rings([member], {"delay_cell_m3": StageCount(7, {"tt": 1.9}, 0.3)}, tmp_path,
                     {"delay_cell_m3": load_branch(3)})
    assert trim.read_rings(tmp_path) == {"delay_cell_m3": RingPlan(7, load_branch(3))}


@pytest.mark.parametrize("entries, word", [
    ([ring_entry(stages=6)], "stage count 6 is not an odd whole number"),
    ([ring_entry(stages=1)], "stage count 1 is not an odd whole number"),
    ([ring_entry(stages="5")], "stage count '5' is not an odd whole number"),
    ([ring_entry(stages=5.0)], "stage count 5.0 is not an odd whole number"),
    ([ring_entry(name="ring_m1")], "ring 'ring_m1' is not the ring of 'delay_cell_m0'"),
    ([ring_entry(), ring_entry()], "names no ring or one cell twice"),
    ([], "names no ring or one cell twice"),
    ([{"cell": "delay_cell_m0", "stages": 5}], "garbled: 'name'"),
    ([ring_entry(load={"fingers": 2})], "is not a finger width, count and length"),
    ([ring_entry(load={"finger_width": 0.42, "fingers": 0, "length": 8.0})], "finger count 0"),
    ([ring_entry(load={"finger_width": 0.3, "fingers": 2, "length": 8.0})], "under the 0.42 um bin"),
    ([{key: value for key, value in ring_entry().items() if key != "load"}], "garbled: 'load'"),
], ids=["even", "one", "text", "float", "wrong ring", "repeated", "empty", "no name", "load fields", "no load fingers",
        "narrow load", "no load entry"])
def test_garbled_rings_file_fails(tmp_path, entries, word):
    write(tmp_path, entries)
    with pytest.raises(ColdstartError, match=re.escape(word)):
        trim.read_rings(tmp_path)


def test_unreadable_or_missing_rings_file_fails(tmp_path):
    with pytest.raises(ColdstartError, match="rings file .* is missing"):
        trim.read_rings(tmp_path)
    (tmp_path / trim.RINGS_FILE).write_text("{not json")
    with pytest.raises(ColdstartError, match="garbled"):
        trim.read_rings(tmp_path)


def test_a_member_predicted_nowhere_has_no_stage_count():
    member = trim.Member("delay_cell_m0", "plain_inverter_m0", None, None)
    with pytest.raises(ColdstartError, match="delay_cell_m0 is predicted at no process point"):
        trim.ring_stages([member], [], "unused")


def test_a_prediction_for_a_ring_that_is_not_built_fails_before_simulating(tmp_path, monkeypatch):
    for name in (trim.SIZING_FILE, trim.TRIM_FILE):
        (tmp_path / name).write_text((SIZING / name).read_text())
    write(tmp_path, [ring_entry("delay_cell_m0")])
    monkeypatch.setattr(trim, "run_all", lambda *arguments: pytest.fail("the prediction ran"))
    with pytest.raises(ColdstartError, match="which the sizing or rings file does not hold"):
        trim.predict_frequency("unused", tmp_path)


def test_the_built_files_agree():
    """rings.json, frequency.json and the trim table of the build name the same ring and count at every point."""
    stages = trim.read_rings(SIZING)
    predicted = json.loads((SIZING / trim.FREQUENCY_FILE).read_text())["points"]
    table = trim.read_trim(SIZING)
    assert set(predicted) == set(table)
    for point, (cell_name, _) in table.items():
        assert predicted[point]["ring"] == cell_name.replace("delay_cell_", "ring_")
        assert predicted[point]["stages"] == stages[cell_name].stages
        assert predicted[point]["hz"] > 0
