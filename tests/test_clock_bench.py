import importlib.util
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from coldstart import ColdstartError, search, trim, waveform
from test_search import CODES, F0, ORDER, WINDOW, write_sizing

ROOT = Path(__file__).resolve().parents[1]
BLOCK_CELLS = ("startup_clock", "member_supply_switch_m{}", "ring_m{}", "delay_cell_m{}")

loader = importlib.util.spec_from_file_location("clock_bench", ROOT / "benches" / "clock.py")
bench = importlib.util.module_from_spec(loader)
loader.loader.exec_module(bench)


# INPUTS

def write_schematics(folder, members=4):
    """Schematic block files in two folders: the top and switches in one, the rings and cells in the other."""
    first, second = folder / "first", folder / "second"
    for place in (first, second):
        place.mkdir(parents=True, exist_ok=True)
    (first / "startup_clock.spice").write_text(".subckt startup_clock vdd vss clk\n.ends\n")
    for member in range(members):
        (first / f"member_supply_switch_m{member}.spice").write_text("* switch\n")
        (second / f"ring_m{member}.spice").write_text("* ring\n")
        (second / f"delay_cell_m{member}.spice").write_text("* cell\n")
    return first, second


@pytest.fixture
def inputs(tmp_path):
    folder = write_sizing(tmp_path / "sizing")
    write_schematics(tmp_path / "schematic")
    return folder


@pytest.fixture
def plan(inputs):
    return search.read_plan("tt", inputs)


def options(tmp_path, *more):
    return ["--sizing", str(tmp_path / "sizing"), "--schematic", str(tmp_path / "schematic" / "first"),
            "--schematic", str(tmp_path / "schematic" / "second"), *more]


def local_setting(folder, sample=False, netlists=()):
    schematics = (folder / "schematic" / "first", folder / "schematic" / "second")
    return bench.Setting(folder, folder / "header.spice", tuple(netlists), schematics, 0.1, "tt", 27.0, 1, sample)


def signoff_environment(monkeypatch, folder, netlist, seed):
    header = bench.local_header(folder, "fs")
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_DIR", folder),
                        ("SIGNOFF_VDD", "0.1"), ("SIGNOFF_PROCESS", "fs"), ("SIGNOFF_CORNER", "fs"),
                        ("SIGNOFF_TEMP", "27"), ("SIGNOFF_SEED", seed)):
        monkeypatch.setenv(name, str(value))


# SCHEMATIC BLOCK

def test_the_schematic_block_takes_each_file_from_the_first_folder_that_holds_it(plan, tmp_path):
    first, second = write_schematics(tmp_path / "schematic")
    (first / "ring_m1.spice").write_text("* ring in the first folder\n")
    found = bench.schematic_netlists(plan, (first, second))
    assert found[0] == (first / "startup_clock.spice").resolve()
    assert len(found) == 1 + 3 * 4
    assert (first / "ring_m1.spice").resolve() in found and (second / "ring_m1.spice").resolve() not in found
    assert found[1:4] == tuple((folder / f"{name.format(0)}.spice").resolve()
                               for folder, name in zip((first, second, second), BLOCK_CELLS[1:]))


def test_a_missing_schematic_fails(plan, tmp_path):
    first, second = write_schematics(tmp_path / "schematic")
    (second / "delay_cell_m3.spice").unlink()
    with pytest.raises(ColdstartError, match="schematic delay_cell_m3.spice not found"):
        bench.schematic_netlists(plan, (first, second))


# ARGUMENTS

@pytest.mark.parametrize("text, expected", [("", (1, False)), (None, (1, False)), (" ", (1, False)),
                                            ("3", (3, True)), ("40", (40, True))])
def test_an_empty_seed_is_a_corner_run(text, expected):
    assert bench.seed_of(text) == expected


@pytest.mark.parametrize("text", ["0", "-1", "1.5", "seed"])
def test_a_bad_seed_fails(text):
    with pytest.raises(ColdstartError, match="not a whole number"):
        bench.seed_of(text)


@pytest.mark.parametrize("seed, sample", [("", False), ("2", True)])
def test_signoff_runs_tell_a_sample_by_its_seed(tmp_path, monkeypatch, seed, sample):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* block\n")
    signoff_environment(monkeypatch, tmp_path, netlist, seed)
    setting = bench.setting_from(bench.parser().parse_args(["--schematic", str(tmp_path)]))
    assert (setting.sample, setting.seed) == (sample, int(seed or 1))
    assert setting.netlists == (netlist.resolve(),) and setting.process == "fs" and setting.vdd == 0.1
    assert setting.schematics == (tmp_path.resolve(),)


def test_signoff_refuses_local_options(tmp_path, monkeypatch, inputs, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* block\n")
    signoff_environment(monkeypatch, tmp_path, netlist, "")
    assert bench.main(options(tmp_path, "--corner", "tt")) == 1
    assert "for runs outside signoff" in capsys.readouterr().err


def test_a_missing_signoff_variable_fails(tmp_path, monkeypatch, inputs, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* block\n")
    signoff_environment(monkeypatch, tmp_path, netlist, "")
    monkeypatch.delenv("SIGNOFF_VDD")
    assert bench.main(options(tmp_path)) == 1
    assert "SIGNOFF_VDD" in capsys.readouterr().err


@pytest.mark.parametrize("more, message", [
    (["--corner", "slow"], "unknown corner"),
    (["--vdd", "0.1V"], "not a number"),
    (["--vdd", "-0.1"], "above zero"),
    (["--seed", "0"], "not a whole number"),
    (["--netlist", "absent.spice"], "netlist not found"),
])
def test_bad_local_options_fail(inputs, tmp_path, capsys, more, message):
    assert bench.main(options(tmp_path, "--folder", str(tmp_path / "run"), *more)) == 1
    assert message in capsys.readouterr().err


def test_a_garbled_frequency_file_fails_before_any_simulation(inputs, tmp_path, monkeypatch, capsys):
    (inputs / trim.FREQUENCY_FILE).write_text("{")
    monkeypatch.setattr(search, "Session", lambda *arguments, **options: pytest.fail("ngspice ran"))
    assert bench.main(options(tmp_path, "--folder", str(tmp_path / "run"))) == 1
    err = capsys.readouterr().err
    assert "frequency file" in err and "garbled" in err


def test_a_failed_session_fails_the_bench(inputs, tmp_path, monkeypatch, capsys):
    def failing(*arguments, **options):
        raise ColdstartError("ngspice session run/search.sp failed at its load: Error: unknown subckt")

    monkeypatch.setattr(search, "open_session", failing)
    monkeypatch.setattr(search, "deck", lambda *arguments: "")
    monkeypatch.setattr(search, "device_count", lambda paths: 800)
    assert bench.main(options(tmp_path, "--folder", str(tmp_path / "run"))) == 1
    assert "unknown subckt" in capsys.readouterr().err


# FIGURES

def canned(hz, start=2e-3, swing=0.9, current=-1e-9):
    return waveform.Oscillation(start, np.arange(21) / hz, hz, swing, current)


def selected_trial(plan, member, hz, stop=0.2):
    code = next(code for code in plan.codes if code.member == member)
    return search.Trial(code, 0.9, hz, canned(hz), stop)


def fake_runs(monkeypatch, plan, selected, rerun_hz=400.0):
    calls = []

    def fake_search(plan, header, netlists, folder, vdd, temperature, seed, name="search"):
        calls.append(("search", netlists, None))
        first = search.Trial(plan.codes[0], 0.02, None, None, 0.1)
        return [first] if selected is None else [first, selected], selected

    def fake_rerun(plan, code, header, netlists, folder, vdd, temperature, seed, stop, name):
        calls.append((name, netlists, stop))
        found = None if rerun_hz is None else canned(rerun_hz)
        return search.Trial(code, 0.9 if found else 0.01, rerun_hz, found, stop)

    monkeypatch.setattr(search, "search", fake_search)
    monkeypatch.setattr(search, "rerun", fake_rerun)
    monkeypatch.setattr(search, "device_count", lambda paths: 800)
    return calls


def test_a_corner_run_reruns_the_selected_code_on_the_schematic(plan, tmp_path, monkeypatch):
    calls = fake_runs(monkeypatch, plan, selected_trial(plan, 1, 300.0))
    block = (tmp_path / "extracted.spice",)
    values = bench.figures(plan, local_setting(tmp_path, netlists=block))

    assert list(values) == ["member", "start_ms", "hz", "swing_ratio", "predicted_ratio", "trimmed_hz", "supply_na",
                            "extracted_ratio"]
    assert values["member"] == 1 and values["start_ms"] == pytest.approx(2.0)
    assert values["hz"] == values["trimmed_hz"] == 300.0
    assert values["predicted_ratio"] == pytest.approx(CODES["ring_m1"] / 300.0)
    assert values["extracted_ratio"] == pytest.approx(300.0 / 400.0)
    assert values["supply_na"] == pytest.approx(1.0)
    assert calls[0] == ("search", block, None)
    assert calls[1][0] == "schematic" and calls[1][2] == 0.2
    assert calls[1][1] == bench.schematic_netlists(plan, local_setting(tmp_path).schematics)


def test_a_sample_has_no_schematic_rerun(plan, tmp_path, monkeypatch):
    calls = fake_runs(monkeypatch, plan, selected_trial(plan, 2, 500.0))
    values = bench.figures(plan, local_setting(tmp_path, sample=True, netlists=(tmp_path / "cells.spice",)))
    assert "extracted_ratio" not in values
    assert [call[0] for call in calls] == ["search"]


def test_a_local_run_without_netlists_searches_the_schematic(plan, tmp_path, monkeypatch):
    calls = fake_runs(monkeypatch, plan, selected_trial(plan, 2, 500.0))
    bench.figures(plan, local_setting(tmp_path))
    assert calls[0][1] == calls[1][1] == bench.schematic_netlists(plan, local_setting(tmp_path).schematics)


def test_no_oscillating_code_prints_only_the_first_code_s_swing(plan, tmp_path, monkeypatch):
    calls = fake_runs(monkeypatch, plan, None)
    assert bench.figures(plan, local_setting(tmp_path)) == {"swing_ratio": 0.02}
    assert [call[0] for call in calls] == ["search"]


def test_a_code_without_a_prediction_has_no_predicted_ratio(plan, tmp_path, monkeypatch, capsys):
    fake_runs(monkeypatch, plan, selected_trial(plan, 3, 450.0))
    values = bench.figures(plan, local_setting(tmp_path))
    assert "predicted_ratio" not in values and values["member"] == 3
    assert "predicts no oscillation of member 3" in capsys.readouterr().out


def test_a_schematic_that_does_not_oscillate_has_no_extracted_ratio(plan, tmp_path, monkeypatch, capsys):
    fake_runs(monkeypatch, plan, selected_trial(plan, 2, 500.0), rerun_hz=None)
    values = bench.figures(plan, local_setting(tmp_path))
    assert "extracted_ratio" not in values
    assert "does not oscillate on the schematic" in capsys.readouterr().out


def test_the_bench_prints_the_figures_after_the_search(inputs, tmp_path, monkeypatch, capsys):
    plan = search.read_plan("tt", inputs)
    fake_runs(monkeypatch, plan, selected_trial(plan, 2, 500.0))
    assert bench.main(options(tmp_path, "--folder", str(tmp_path / "run"))) == 0
    out = capsys.readouterr().out
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", out))
    assert figures["member"] == "2" and float(figures["trimmed_hz"]) == 500.0
    assert "codes m2 574 Hz, m3 500 Hz (f0, no prediction)" in out
    assert "the search session holds 800 devices" in out


# ONE CODE OF A SMALL BLOCK IN NGSPICE

SMALL_BLOCK = """.subckt startup_clock vdd vss clk sel_n0 sel_n1 sel0 sel1
xring_m0 rail_m0 vss out_m0 ring_m0
xswitch_m0 vdd vss sel_n0 sel0 rail_m0 out_m0 clk small_switch
xring_m1 rail_m1 vss out_m1 ring_m1
xswitch_m1 vdd vss sel_n1 sel1 rail_m1 out_m1 clk small_switch
.ends startup_clock
"""


def small_switch(fingers=10):
    """A wide header of 0.42/0.35 um pfet fingers, one instance per finger, and an ideal switch from the member's
    output to clk, so that an unselected member's path cannot pull clk as the placeholder paths do."""
    header = [f"XMH_{index} rail sel_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35" for index in range(fingers)]
    return "\n".join([".subckt small_switch vdd vss sel_n sel rail out clk", *header,
                      "XMC vss sel rail vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35",
                      "spath out clk sel vss ideal_path", ".model ideal_path sw vt=0.05 vh=0.01 ron=1e3 roff=1e15",
                      ".ends small_switch"]) + "\n"


def test_a_small_block_searches_two_codes_in_one_session(tmp_path, monkeypatch, capsys):
    """Member 0 is the tt member's ring and member 1 the sf member's; the table tries member 1 first, so the
    search resets once to member 0. Both rings come from the committed schematics under new names."""
    folder = tmp_path / "run"
    folder.mkdir()
    netlist = folder / "block.spice"
    rings = {0: "ring_m2", 1: "ring_m0"}
    text = SMALL_BLOCK + small_switch()
    for member, ring in rings.items():
        text += (ROOT / "cells" / f"{ring}.spice").read_text().replace(ring, f"ring_m{member}")
    text += (ROOT / "cells" / "delay_cell_m2.spice").read_text() + (ROOT / "cells" / "delay_cell_m0.spice").read_text()
    netlist.write_text(text)
    predicted = json.loads((ROOT / "build" / "sizing" / trim.FREQUENCY_FILE).read_text())["codes"]["tt"]["ring_m2"]
    # Both codes carry a prediction, so the search keeps the table's order and tries member 1 first
    sizing = write_sizing(tmp_path / "sizing", order=["delay_cell_m1", "delay_cell_m0"],
                          codes={"ring_m0": predicted, "ring_m1": F0}, f0=F0, window=WINDOW)
    plan = search.read_plan("tt", sizing)
    header = bench.local_header(folder, "tt")

    trials, selected = search.search(plan, header, (netlist,), folder, 0.1, 27.0, 1)
    out = capsys.readouterr().out
    print(out)
    assert [trial.code.member for trial in trials] == [1, 0]
    assert trials[0].hz is None and trials[0].swing < 0.1
    assert selected is trials[1] and trials[1].swing > 0.5
    assert 0.67 * predicted < trials[1].hz < 1.5 * predicted
    assert re.search(r"search session load \S+ s, ngspice \S+ s", out)
    assert re.search(r"search reset to member 0 \S+ s, ngspice \S+ s", out)
    transients = re.findall(r"search transient (search_m\d) .* over (\d+) time points", out)
    assert [name for name, _ in transients] == ["search_m1", "search_m0"]
    assert all(int(points) > 100 for _, points in transients)
    saved = (folder / "search_m0.txt").read_text().splitlines()[0].split()
    assert saved == ["time", "v(clk)", "i(vdd)"]
