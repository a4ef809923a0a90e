import json
import math
import stat
import sys
from pathlib import Path

import pytest

from coldstart import ColdstartError, search, trim, waveform

ROOT = Path(__file__).resolve().parents[1]
F0 = 500.0
WINDOW = (F0 / math.sqrt(2), F0 * math.sqrt(2))
ORDER = ["delay_cell_m2", "delay_cell_m3", "delay_cell_m1", "delay_cell_m0"]
CODES = {"ring_m0": None, "ring_m1": 390.0, "ring_m2": 574.0, "ring_m3": None}


def trial(member, swing, hz, stop=0.08):
    return search.Trial(search.Code(member, F0, True), swing, hz, None, stop)


def write_sizing(folder, order=ORDER, codes=CODES, f0=F0, window=WINDOW):
    folder.mkdir(parents=True, exist_ok=True)
    entry = {"point": "tt", "ratio": 1.0, "order": order, "inverters": [trim.inverter_of(cell) for cell in order],
             "spares": {}}
    (folder / trim.TRIM_FILE).write_text(json.dumps({"points": [entry], "f0": f0, "window": list(window)}))
    frequency = {"points": {}, "codes": {corner: dict(codes) for corner in ("tt", "ss", "ff", "sf", "fs")}}
    (folder / trim.FREQUENCY_FILE).write_text(json.dumps(frequency))
    return folder


# SELECTION

def test_the_first_code_in_the_window_wins_over_a_later_one_nearer_f0():
    trials = [trial(2, 0.9, WINDOW[1] * 0.99), trial(3, 0.9, F0)]
    assert search.choose(trials, WINDOW, F0) is trials[0]


@pytest.mark.parametrize("swing, accepted", [(0.4999, False), (0.5, True), (0.5001, True)])
def test_a_swing_just_under_half_the_supply_is_not_accepted(swing, accepted):
    assert search.in_window(trial(2, swing, F0), WINDOW) is accepted


@pytest.mark.parametrize("hz, accepted", [
    (WINDOW[0] * 0.999, False), (WINDOW[0] * 1.001, True), (WINDOW[1] * 0.999, True), (WINDOW[1] * 1.001, False)],
    ids=["under the low edge", "over the low edge", "under the high edge", "over the high edge"])
def test_frequencies_just_inside_and_outside_the_window(hz, accepted):
    assert search.in_window(trial(2, 0.9, hz), WINDOW) is accepted


def test_a_code_without_a_frequency_is_not_accepted():
    assert not search.in_window(trial(2, 0.9, None), WINDOW)


@pytest.mark.parametrize("reverse", [False, True])
def test_the_fallback_is_nearest_f0_on_a_log_scale(reverse):
    # 250 Hz is 250 Hz from f0 but a factor 2; 900 Hz is 400 Hz from f0 but a factor 1.8
    trials = [trial(0, 0.9, 250.0), trial(1, 0.9, 900.0), trial(2, 0.01, None)]
    if reverse:
        trials.reverse()
    assert search.choose(trials, WINDOW, F0).code.member == 1


@pytest.mark.parametrize("reverse", [False, True])
def test_the_fallback_takes_a_small_swing_in_the_window_over_a_far_full_swing(reverse):
    trials = [trial(0, 0.3, F0 * 1.1), trial(1, 0.9, 1500.0)]
    if reverse:
        trials.reverse()
    assert search.choose(trials, WINDOW, F0).code.member == 0


def test_the_fallback_keeps_the_earlier_code_on_a_tie():
    trials = [trial(3, 0.9, F0 * 3), trial(1, 0.9, F0 / 3)]
    assert search.choose(trials, WINDOW, F0).code.member == 3


def test_no_oscillating_code_selects_nothing():
    assert search.choose([trial(2, 0.02, None), trial(3, 0.0, None)], WINDOW, F0) is None


# SEARCH ORDER, WITHOUT NGSPICE

class FakeSession:
    def __init__(self):
        self.name = "search"

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        return False


def run_search(monkeypatch, tmp_path, results):
    """results: {member: (swing, hz)}; returns the trials, the selection and the members reset to."""
    resets, tried = [], []
    monkeypatch.setattr(search, "open_session", lambda deck, folder, name: FakeSession())
    monkeypatch.setattr(search, "select_code", lambda session, code, members, vdd: resets.append(code.member))

    def try_code(session, code, vdd, name, stop=None):
        tried.append(code.member)
        swing, hz = results[code.member]
        return search.Trial(code, swing, hz, None, 0.08)

    monkeypatch.setattr(search, "try_code", try_code)
    monkeypatch.setattr(search, "deck", lambda *arguments: "")
    plan = search.read_plan("tt", write_sizing(tmp_path / "sizing"))
    trials, selected = search.search(plan, tmp_path / "header.spice", (), tmp_path, 0.1, 27.0, 1)
    return trials, selected, resets, tried


def test_the_search_stops_at_the_first_code_in_the_window(monkeypatch, tmp_path, capsys):
    results = {2: (0.3, 600.0), 3: (0.8, 450.0), 1: (0.9, 500.0), 0: (0.0, None)}
    trials, selected, resets, tried = run_search(monkeypatch, tmp_path, results)
    assert tried == [2, 1] and resets == [1]
    assert selected.code.member == 1
    out = capsys.readouterr().out
    assert "tried member 2: swing 0.3, 600 Hz, swing under half the supply" in out
    assert "tried member 1: swing 0.9, 500 Hz, in the window" in out
    assert "selected member 1 at tt" in out


def test_predicted_codes_come_first_in_the_trim_table_order(tmp_path):
    plan = search.read_plan("tt", write_sizing(tmp_path / "sizing"))
    assert [code.member for code in search.trial_order(plan)] == [2, 1, 3, 0]


def test_codes_predicted_not_to_oscillate_are_left_once_a_predicted_code_oscillates(monkeypatch, tmp_path):
    results = {2: (0.9, 2000.0), 1: (0.9, 150.0), 3: (0.9, 480.0), 0: (0.0, None)}
    trials, selected, resets, tried = run_search(monkeypatch, tmp_path, results)
    assert tried == [2, 1] and resets == [1]
    # 2000 Hz is a factor 4.09 over f0, 150 Hz a factor 3.33 under it
    assert selected.code.member == 1


@pytest.mark.parametrize("reverse", [False, True])
def test_a_search_with_no_predicted_code_oscillating_tries_every_code(monkeypatch, tmp_path, reverse):
    far, near = (0.9, 2000.0), (0.9, 150.0)
    results = {2: (0.2, None), 1: (0.0, None), 3: near if reverse else far, 0: far if reverse else near}
    trials, selected, resets, tried = run_search(monkeypatch, tmp_path, results)
    assert tried == [2, 1, 3, 0] and resets == [1, 3, 0]
    assert selected.code.member == (3 if reverse else 0)


def test_a_search_where_no_code_oscillates_selects_nothing(monkeypatch, tmp_path, capsys):
    results = {2: (0.02, None), 3: (0.0, None), 1: (0.0, None), 0: (0.0, None)}
    trials, selected, _, _ = run_search(monkeypatch, tmp_path, results)
    assert selected is None and trials[0].swing == 0.02
    assert "no code oscillates at tt" in capsys.readouterr().out


# PLAN

def test_the_plan_follows_the_trim_table_order(tmp_path):
    plan = search.read_plan("tt", write_sizing(tmp_path))
    assert [code.member for code in plan.codes] == [2, 3, 1, 0]
    assert [code.hz for code in plan.codes] == [574.0, F0, 390.0, F0]
    assert [code.predicted for code in plan.codes] == [True, False, True, False]
    assert plan.window == WINDOW and plan.f0 == F0


@pytest.mark.parametrize("name, text, message", [
    (trim.TRIM_FILE, None, "trim table .* is missing"),
    (trim.TRIM_FILE, "{", "trim table .* is garbled"),
    (trim.FREQUENCY_FILE, None, "frequency file .* is missing"),
    (trim.FREQUENCY_FILE, "[", "frequency file .* is garbled"),
    (trim.FREQUENCY_FILE, '{"points": {}}', "no 'codes' table"),
], ids=["no trim table", "garbled trim table", "no frequency file", "garbled frequency file", "no codes"])
def test_a_missing_or_garbled_input_fails(tmp_path, name, text, message):
    folder = write_sizing(tmp_path)
    if text is None:
        (folder / name).unlink()
    else:
        (folder / name).write_text(text)
    with pytest.raises(ColdstartError, match=message):
        search.read_plan("tt", folder)


def test_a_trim_table_without_a_window_fails(tmp_path):
    folder = write_sizing(tmp_path)
    table = json.loads((folder / trim.TRIM_FILE).read_text())
    del table["window"]
    (folder / trim.TRIM_FILE).write_text(json.dumps(table))
    with pytest.raises(ColdstartError, match="no f0 and window"):
        search.read_plan("tt", folder)


def test_codes_that_the_frequency_file_does_not_predict_fail(tmp_path):
    codes = {name: hz for name, hz in CODES.items() if name != "ring_m3"}
    with pytest.raises(ColdstartError, match="predicts ring_m0, ring_m1, ring_m2 at tt, but the trim table orders"):
        search.read_plan("tt", write_sizing(tmp_path, codes=codes))


def test_an_order_with_a_gap_fails(tmp_path):
    order = ["delay_cell_m2", "delay_cell_m3", "delay_cell_m1"]
    codes = {name: hz for name, hz in CODES.items() if name != "ring_m0"}
    with pytest.raises(ColdstartError, match=r"not m0 to m2 each once"):
        search.read_plan("tt", write_sizing(tmp_path, order=order, codes=codes))


def test_a_corner_missing_from_the_trim_table_fails(tmp_path):
    with pytest.raises(ColdstartError, match="no order of codes at fs"):
        search.read_plan("fs", write_sizing(tmp_path))


# DECK

SCHEMATIC_BLOCK = """.subckt startup_clock vdd vss clk sel_n0 sel_n1 sel0 sel1
xring_m0 rail_m0 vss out_m0 ring_m0
xswitch_m0 vdd vss sel_n0 sel0 rail_m0 out_m0 clk member_supply_switch_m0
xring_m1 rail_m1 vss out_m1 ring_m1
xswitch_m1 vdd vss sel_n1 sel1 rail_m1 out_m1 clk member_supply_switch_m1
.ends startup_clock
"""
EXTRACTED_BLOCK = """* flat extraction
.subckt startup_clock vdd vss clk sel_n0 sel_n1 sel0 sel1
X0 xring_m0_xs1_a xring_m0_n1 rail_m0 rail_m0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X1 xring_m0_n2 xring_m0_n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
X2 xring_m1_xs1_a xring_m1_n1 rail_m1 rail_m1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X3 clk sel_n1 xswitch_m1_path vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
.ends
"""


def two_codes():
    return search.Plan("tt", (search.Code(1, 400.0, True), search.Code(0, F0, False)), WINDOW, F0)


def test_select_levels_power_one_member(tmp_path):
    assert search.select_levels(1, 3, 0.1) == {"level_sel_n0": 0.1, "level_sel0": 0.0, "level_sel_n1": 0.0,
                                               "level_sel1": 0.1, "level_sel_n2": 0.1, "level_sel2": 0.0}


def test_each_code_is_set_by_alterparam_and_reset():
    assert search.alterparam_lines(0, 2, 0.1) == ["alterparam level_sel_n0=0.0", "alterparam level_sel0=0.1",
                                                   "alterparam level_sel_n1=0.1", "alterparam level_sel1=0.0",
                                                   "reset"]


@pytest.mark.parametrize("text, nodes", [
    (SCHEMATIC_BLOCK, ["xblock.xring_m0.n1", "xblock.xring_m1.n1"]),
    (EXTRACTED_BLOCK, ["xblock.xring_m0_n1", "xblock.xring_m1_n1"]),
], ids=["schematic", "extracted"])
def test_the_deck_kicks_n1_of_every_member_and_forces_no_node(tmp_path, text, nodes):
    netlist = tmp_path / "block.spice"
    netlist.write_text(text)
    lines = search.deck(two_codes(), two_codes().codes[0], tmp_path / "header.spice", (netlist,), 0.1, 27.0,
                        17).splitlines()
    kicks = [line for line in lines if line.startswith("ikick")]
    assert [line.split()[2] for line in kicks] == nodes
    # member 0 has no prediction, so its kick takes f0
    assert kicks[0].endswith(f"trrandom(1 {1 / F0!r} 0 {search.kick_current(F0, 27.0)!r} 0)")
    assert kicks[1].endswith(f"trrandom(1 {1 / 400.0!r} 0 {search.kick_current(400.0, 27.0)!r} 0)")
    assert 1e-15 < search.kick_current(400.0, 27.0) < 1e-14

    text = "\n".join(lines).lower()
    assert ".ic" not in text and ".nodeset" not in text and "uic" not in text
    assert lines[1] == ".option seed=17" and lines[2].startswith(".include")
    assert ".param level_sel_n0=0.1" in lines and ".param level_sel_n1=0.0" in lines
    assert f"vsel_n1 sel_n1 0 pwl(0 0 {search.RAMP!r} {{level_sel_n1}})" in lines
    assert "xblock vdd 0 clk sel_n0 sel_n1 sel0 sel1 startup_clock" in lines
    assert f"cload clk 0 {search.CLOCK_LOAD!r}" in lines
    assert "set num_threads=1" in lines


def test_a_block_without_the_kick_node_fails(tmp_path):
    netlist = tmp_path / "block.spice"
    netlist.write_text(SCHEMATIC_BLOCK.replace("xring_m1 ", "xother_m1 "))
    with pytest.raises(ColdstartError, match="neither an instance xring_m1 nor a net xring_m1_n1"):
        search.deck(two_codes(), two_codes().codes[0], tmp_path / "header.spice", (netlist,), 0.1, 27.0, 1)


def test_netlists_without_the_block_fail(tmp_path):
    netlist = tmp_path / "ring.spice"
    netlist.write_text((ROOT / "cells" / "ring_m2.spice").read_text())
    with pytest.raises(ColdstartError, match="no startup_clock subcircuit"):
        search.block_body((netlist,))


def test_a_transient_saves_clk_and_the_supply_current_at_25_points_per_period():
    code = search.Code(2, 400.0, True)
    step = 1 / 400.0 / 25
    assert search.transient_lines(code, 0.1, "search_m2") == [
        "save v(clk) i(vdd)", f"tran {step!r} 0.1 0 {step!r}", "wrdata search_m2.txt v(clk) i(vdd)", "destroy all"]


def test_the_run_covers_the_start_and_the_periods_with_margin():
    code = search.Code(2, 400.0, True)
    stop = search.run_length(code)
    assert stop >= search.RAMP + search.START_TIME + 1.5 * (waveform.LEAST_PERIODS + 1) / 400.0
    assert stop < search.RAMP + search.START_TIME + 1.5 * (waveform.LEAST_PERIODS + 2) / 400.0


def test_devices_are_counted_through_the_hierarchy(tmp_path):
    netlist = tmp_path / "block.spice"
    netlist.write_text(SCHEMATIC_BLOCK + (ROOT / "cells" / "ring_m2.spice").read_text().replace("ring_m2", "ring_m0")
                       + (ROOT / "cells" / "ring_m2.spice").read_text().replace("ring_m2", "ring_m1")
                       + (ROOT / "cells" / "delay_cell_m2.spice").read_text()
                       + ".subckt member_supply_switch_m0 vdd vss sel_n sel rail out clk\n"
                         "XMH rail sel_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35\n.ends\n")
    assert search.device_count((netlist,)) == 2 * 6 * 15 + 1
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(EXTRACTED_BLOCK)
    assert search.device_count((extracted,)) == 4


# SESSION TIMES

def test_load_time_adds_loading_and_expansion():
    text = "Netlist loading time = 10.25\nSubckt and Param expansion time = 19.5\nNetlist parsing time = 9.0\n"
    assert search.load_time(text) == 29.75
    assert math.isnan(search.load_time("nothing"))


def test_a_transient_takes_its_own_times_from_the_last_rusage_lines():
    assert search.transient_figures("Transient analysis time = 1.5\nTransient timepoints = 264\n") == (1.5, 264.0)


FAKE_NGSPICE = """#!{python}
import sys, time
print("Circuit: * fake", flush=True)
for line in sys.stdin:
    line = line.strip()
    if line.startswith("echo "):
        print(line[5:], flush=True)
    elif line == "fail":
        print("Error: no such vector", flush=True)
    elif line == "stall":
        time.sleep(30)
    elif line == "die":
        sys.exit(3)
    elif line == "quit":
        break
    elif line:
        print("ran " + line, flush=True)
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    path = folder / "ngspice"
    path.write_text(FAKE_NGSPICE.format(python=sys.executable))
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}:{Path(sys.executable).parent}:/usr/bin:/bin")
    return tmp_path


def test_a_session_returns_each_command_s_own_output(fake_ngspice):
    with search.Session("* deck\n", fake_ngspice / "run", "fake", timeout=20) as session:
        first, _ = session.command("tran 1 2")
        second, wall = session.command("rusage all")
    assert "ran tran 1 2" in first and "rusage" not in first
    assert "ran rusage all" in second and "tran" not in second
    assert wall >= 0
    assert "ran tran 1 2" in (fake_ngspice / "run" / "fake.log").read_text()


@pytest.mark.parametrize("line, message", [("fail", "failed at fail: Error: no such vector"),
                                           ("stall", "did not finish stall in 2 s"),
                                           ("die", "ended with exit code 3 during die")])
def test_a_session_error_time_out_or_exit_fails(fake_ngspice, line, message):
    with search.Session("* deck\n", fake_ngspice / "run", "fake", timeout=2) as session:
        with pytest.raises(ColdstartError, match=message):
            session.command(line)
