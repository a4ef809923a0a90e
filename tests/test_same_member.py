import importlib.util
from pathlib import Path

import pytest

from coldstart import ColdstartError

ROOT = Path(__file__).resolve().parents[1]
loader = importlib.util.spec_from_file_location("same_member", ROOT / "benches" / "same_member.py")
check = importlib.util.module_from_spec(loader)
loader.loader.exec_module(check)


def write_run(folder, clock="member = 2\nhz = 500\n", gain="member = 2\ncell_over_inverter = 1.2\n",
              gain_folder="tt_vdd_0.05"):
    for bench, name, text in (("clock", "tt", clock), ("gain", gain_folder, gain)):
        place = folder / "spec" / bench / name
        place.mkdir(parents=True)
        if text is not None:
            (place / "command.log").write_text(text)
    (folder / "spec" / "clock" / "tt_sample_1").mkdir()
    return folder


def test_equal_members_pass(tmp_path):
    assert check.check(write_run(tmp_path), "tt") == 2


@pytest.mark.parametrize("clock, gain", [(2, 3), (3, 2)])
def test_different_members_fail_in_both_orders(tmp_path, clock, gain):
    folder = write_run(tmp_path, clock=f"member = {clock}\n", gain=f"member = {gain}\n")
    with pytest.raises(ColdstartError, match=f"clock bench selects member {clock} and the gain bench member {gain}"):
        check.check(folder, "tt")


@pytest.mark.parametrize("change, message", [
    ({"gain": None}, "command.log is missing"),
    ({"clock": "swing_ratio = 0.01\n"}, "prints the member 0 times"),
    ({"gain": "member = 2\nmember = 2\n"}, "prints the member 2 times"),
    ({"clock": "member = two\n"}, "'two' is not a whole number"),
    ({"gain_folder": "ss_vdd_0.05"}, "holds none for tt"),
], ids=["no gain log", "no member", "two members", "garbled member", "no gain run at tt"])
def test_a_missing_or_garbled_log_fails(tmp_path, change, message):
    with pytest.raises(ColdstartError, match=message):
        check.check(write_run(tmp_path, **change), "tt")


def test_a_missing_run_fails(tmp_path, capsys):
    assert check.main(["--run", str(tmp_path / "absent")]) == 1
    assert "no clock runs" in capsys.readouterr().err
