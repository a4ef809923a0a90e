import importlib.util
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from coldstart import ColdstartError, kit, trim, waveform
from conftest import SIZING
from test_waveform import synthetic, write_wrdata

ROOT = Path(__file__).resolve().parents[1]
PREDICTED = {"tt": ("delay_cell_m1", 438.0), "ss": ("delay_cell_m1", 45.0), "ff": ("delay_cell_m2", 417.0),
             "sf": ("delay_cell_m0", 781.0), "fs": ("delay_cell_m2", 270.0)}

loader = importlib.util.spec_from_file_location("clock_bench", ROOT / "benches" / "clock.py")
bench = importlib.util.module_from_spec(loader)
loader.loader.exec_module(bench)


# INPUTS

def write_inputs(folder, predicted=PREDICTED, stages=5):
    """Trim table, ring file, frequency file and a schematic folder of the committed rings and delay cells."""
    folder.mkdir(parents=True, exist_ok=True)
    points = [{"point": point, "ratio": 1.0, "order": [cell], "inverters": [trim.inverter_of(cell)], "spares": {}}
              for point, (cell, _) in predicted.items()]
    (folder / trim.TRIM_FILE).write_text(json.dumps({"points": points}))
    indices = sorted(int(path.stem.removeprefix("ring_m")) for path in (ROOT / "cells").glob("ring_m*.spice"))
    rings = [{"name": f"ring_m{index}", "cell": f"delay_cell_m{index}", "stages": stages} for index in indices]
    (folder / "rings.json").write_text(json.dumps({"supply": 0.1, "rings": rings}))
    frequency = {point: {"ring": cell.replace("delay_cell_", "ring_"), "stages": stages, "hz": hz}
                 for point, (cell, hz) in predicted.items()}
    (folder / "frequency.json").write_text(json.dumps({"supply": 0.1, "points": frequency}))
    schematics = folder / "schematic"
    schematics.mkdir(exist_ok=True)
    for index in indices:
        for name in (f"ring_m{index}.spice", f"delay_cell_m{index}.spice"):
            (schematics / name).write_text((ROOT / "cells" / name).read_text())
    return folder


def options(folder, *more):
    return ["--trim", str(folder), "--rings", str(folder / "rings.json"), "--frequency", str(folder / "frequency.json"),
            "--schematic", str(folder / "schematic"), *more]


@pytest.fixture
def inputs(tmp_path):
    return write_inputs(tmp_path / "inputs")


@pytest.fixture
def member(inputs):
    return bench.predicted("tt", inputs, inputs / "rings.json", inputs / "frequency.json")


def local_setting(folder, seed=1, sample=False, netlists=()):
    return bench.Setting(folder, folder / "header.spice", tuple(netlists), folder / "schematic", 0.1, "tt", 27.0, seed,
                         sample)


def signoff_environment(monkeypatch, folder, netlist, seed):
    header = bench.local_header(folder, "fs")
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_DIR", folder),
                        ("SIGNOFF_VDD", "0.1"), ("SIGNOFF_PROCESS", "fs"), ("SIGNOFF_CORNER", "fs"),
                        ("SIGNOFF_TEMP", "27"), ("SIGNOFF_SEED", seed)):
        monkeypatch.setenv(name, str(value))


# PREDICTED MEMBER

def test_member_comes_from_the_trim_table(inputs, member):
    assert member == bench.Member("delay_cell_m1", "ring_m1", 5, 438.0)


def test_a_point_missing_from_the_trim_table_fails(tmp_path):
    folder = write_inputs(tmp_path, {"tt": ("delay_cell_m1", 438.0)})
    with pytest.raises(ColdstartError, match="predicts no member for fs"):
        bench.predicted("fs", folder, folder / "rings.json", folder / "frequency.json")


def test_a_frequency_file_that_names_another_ring_fails(inputs):
    table = json.loads((inputs / "frequency.json").read_text())
    table["points"]["tt"]["ring"] = "ring_m2"
    (inputs / "frequency.json").write_text(json.dumps(table))
    with pytest.raises(ColdstartError, match="predicts ring_m2 of 5 stages at tt, but .* give ring_m1 of 5"):
        bench.predicted("tt", inputs, inputs / "rings.json", inputs / "frequency.json")


def test_stage_counts_that_disagree_fail(inputs):
    table = json.loads((inputs / "rings.json").read_text())
    table["rings"][1]["stages"] = 7
    (inputs / "rings.json").write_text(json.dumps(table))
    with pytest.raises(ColdstartError, match="ring_m1 of 7"):
        bench.predicted("tt", inputs, inputs / "rings.json", inputs / "frequency.json")


def test_a_ring_missing_from_the_ring_file_fails(inputs):
    table = json.loads((inputs / "rings.json").read_text())
    table["rings"] = table["rings"][:1]
    (inputs / "rings.json").write_text(json.dumps(table))
    with pytest.raises(ColdstartError, match="has no ring_m1"):
        bench.predicted("tt", inputs, inputs / "rings.json", inputs / "frequency.json")


@pytest.mark.parametrize("name, text, message", [
    ("rings.json", None, "ring file .* is missing"),
    ("rings.json", "{", "ring file .* is garbled"),
    ("rings.json", '{"rings": [{"stages": 5}]}', "ring file .* is garbled"),
    ("rings.json", '{"rings": [{"name": "ring_m1", "stages": "5"}]}', "has '5' stages"),
    ("frequency.json", None, "frequency file .* is missing"),
    ("frequency.json", "[1, 2]", "has no prediction at tt"),
    ("frequency.json", '{"points": {"tt": {"ring": "ring_m1", "stages": 5}}}', "has no prediction at tt"),
    ("frequency.json", '{"points": {"tt": {"ring": "ring_m1", "stages": 5, "hz": 0}}}', "above zero"),
    ("frequency.json", '{"points": {"tt": {"ring": "ring_m1", "stages": 5, "hz": "fast"}}}', "not a number"),
])
def test_a_missing_or_garbled_input_fails(inputs, name, text, message):
    if text is None:
        (inputs / name).unlink()
    else:
        (inputs / name).write_text(text)
    with pytest.raises(ColdstartError, match=message):
        bench.predicted("tt", inputs, inputs / "rings.json", inputs / "frequency.json")


# DECK

def deck_lines(member, tmp_path, seed=1, stop=0.1):
    setting = local_setting(tmp_path, seed)
    return bench.deck(member, setting, (tmp_path / "ring.spice",), stop, "block").splitlines()


def test_the_deck_forces_no_node(member, tmp_path):
    lines = deck_lines(member, tmp_path)
    text = "\n".join(lines).lower()
    assert ".ic" not in text and ".nodeset" not in text and "uic" not in text
    sources = [line for line in lines if line[:1].lower() == "v"]
    assert sources == [f"vdd vdd 0 pwl(0 0 {bench.RAMP!r} 0.1)"]
    assert "xring vdd 0 out ring_m1" in lines
    assert f"cload out 0 {bench.CLOCK_LOAD!r}" in lines


def test_the_kick_is_a_seeded_trrandom_current_on_n1(member, tmp_path):
    lines = deck_lines(member, tmp_path, seed=17)
    kicks = [line for line in lines if "trrandom" in line]
    assert len(kicks) == 1
    match = re.fullmatch(r"ikick 0 xring\.n1 dc 0 trrandom\(1 (\S+) 0 (\S+) 0\)", kicks[0])
    assert match
    assert float(match.group(1)) == pytest.approx(1 / 438.0)
    # kT/C of the kick capacitance, delivered once per step
    sigma = math.sqrt(1.380649e-23 * 300.15 * bench.KICK_CAPACITANCE) * 438.0
    assert float(match.group(2)) == pytest.approx(sigma)
    assert 1e-15 < sigma < 1e-14

    # the first seed option of a deck counts, so it leads the includes
    seeds = [index for index, line in enumerate(lines) if line.startswith(".option seed")]
    includes = [index for index, line in enumerate(lines) if line.startswith(".include")]
    assert [lines[index] for index in seeds] == [".option seed=17"]
    assert seeds[0] < includes[0]


def test_the_deck_saves_only_the_ring_and_the_supply_current(member, tmp_path):
    lines = deck_lines(member, tmp_path)
    vectors = "v(out) v(xring.n1) v(xring.n2) v(xring.n3) v(xring.n4) v(xring.n5) i(vdd)"
    assert [line for line in lines if line.startswith("save")] == [f"save {vectors}"]
    assert f"wrdata block.txt {vectors}" in lines
    assert lines.index(f"save {vectors}") < next(index for index, line in enumerate(lines) if line.startswith("tran"))


def test_the_deck_takes_25_points_per_predicted_period(member, tmp_path):
    lines = deck_lines(member, tmp_path, stop=0.125)
    step = 1 / 438.0 / 25
    assert [line for line in lines if line.startswith("tran")] == [f"tran {step!r} 0.125 0 {step!r}"]


def test_the_run_covers_the_start_and_the_periods_with_margin(member):
    stop = bench.run_length(member)
    assert stop >= bench.RAMP + bench.START_TIME + 1.5 * (waveform.LEAST_PERIODS + 1) / member.hz
    assert stop < bench.RAMP + bench.START_TIME + 1.5 * (waveform.LEAST_PERIODS + 2) / member.hz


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
    netlist.write_text((ROOT / "cells" / "ring_m2.spice").read_text())
    signoff_environment(monkeypatch, tmp_path, netlist, seed)
    setting = bench.setting_from(bench.parser().parse_args([]))
    assert (setting.sample, setting.seed) == (sample, int(seed or 1))
    assert setting.netlists == (netlist.resolve(),) and setting.process == "fs" and setting.vdd == 0.1


def test_signoff_refuses_local_options(tmp_path, monkeypatch, inputs, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "cells" / "ring_m2.spice").read_text())
    signoff_environment(monkeypatch, tmp_path, netlist, "")
    assert bench.main(options(inputs, "--corner", "tt")) == 1
    assert "for runs outside signoff" in capsys.readouterr().err


def test_a_missing_signoff_variable_fails(tmp_path, monkeypatch, inputs, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "cells" / "ring_m2.spice").read_text())
    signoff_environment(monkeypatch, tmp_path, netlist, "")
    monkeypatch.delenv("SIGNOFF_VDD")
    assert bench.main(options(inputs)) == 1
    assert "SIGNOFF_VDD" in capsys.readouterr().err


@pytest.mark.parametrize("more, message", [
    (["--corner", "slow"], "unknown corner"),
    (["--vdd", "0.1V"], "not a number"),
    (["--vdd", "-0.1"], "above zero"),
    (["--seed", "0"], "not a whole number"),
    (["--netlist", "absent.spice"], "netlist not found"),
])
def test_bad_local_options_fail(inputs, tmp_path, capsys, more, message):
    assert bench.main(options(inputs, "--folder", str(tmp_path / "run"), *more)) == 1
    assert message in capsys.readouterr().err


def test_a_failed_simulation_fails_the_bench(inputs, tmp_path, monkeypatch, capsys):
    def failing(deck, folder, name, timeout=600):
        raise ColdstartError(f"ngspice run {folder}/{name}.sp failed: Error: unknown subckt: xring vdd 0 out ring_m1")

    monkeypatch.setattr(bench.spice, "run", failing)
    assert bench.main(options(inputs, "--folder", str(tmp_path / "run"))) == 1
    assert "unknown subckt" in capsys.readouterr().err


def test_a_waveform_cut_short_fails_the_bench(inputs, tmp_path, monkeypatch, capsys):
    def cut_short(deck, folder, name, timeout=600):
        stop = float(re.search(r"(?m)^tran \S+ (\S+)", deck).group(1))
        time = np.linspace(0, stop / 2, 50)
        columns = {vector: np.zeros_like(time) for vector in re.search(r"(?m)^save (.*)$", deck).group(1).split()}
        write_wrdata(Path(folder) / f"{name}.txt", time, columns)
        return ""

    monkeypatch.setattr(bench.spice, "run", cut_short)
    assert bench.main(options(inputs, "--folder", str(tmp_path / "run"))) == 1
    assert "before the" in capsys.readouterr().err


def test_a_missing_waveform_fails_the_bench(inputs, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bench.spice, "run", lambda deck, folder, name, timeout=600: "")
    assert bench.main(options(inputs, "--folder", str(tmp_path / "run"))) == 1
    assert "waveform file not found" in capsys.readouterr().err


def test_a_missing_schematic_ring_fails(inputs, tmp_path, capsys):
    (inputs / "schematic" / "ring_m1.spice").unlink()
    assert bench.main(options(inputs, "--folder", str(tmp_path / "run"))) == 1
    assert "schematic ring not found" in capsys.readouterr().err


# FIGURES

def canned(hz, start=2e-3, swing=0.9, current=-1e-9):
    return waveform.Oscillation(start, np.arange(21) / hz, hz, swing, current)


def test_a_corner_run_reruns_the_schematic_with_the_same_run_length(member, inputs, tmp_path, monkeypatch):
    calls = []

    def oscillation(member, setting, netlists, name, stop):
        calls.append((name, netlists, stop))
        return (canned(300.0), 0.2) if name == "block" else (canned(400.0), stop)

    monkeypatch.setattr(bench, "oscillation", oscillation)
    block = (tmp_path / "extracted.spice",)
    setting = bench.Setting(tmp_path, tmp_path / "header.spice", block, inputs / "schematic", 0.1, "tt", 27.0, 1,
                            False)
    values = bench.figures(member, setting)

    assert list(values) == ["member", "start_ms", "hz", "swing_ratio", "predicted_ratio", "trimmed_hz", "supply_na",
                            "extracted_ratio"]
    assert values["member"] == 1 and values["start_ms"] == pytest.approx(2.0)
    assert values["hz"] == values["trimmed_hz"] == 300.0
    assert values["predicted_ratio"] == pytest.approx(438.0 / 300.0)
    assert values["extracted_ratio"] == pytest.approx(300.0 / 400.0)
    assert values["supply_na"] == pytest.approx(1.0)
    assert calls[0] == ("block", block, bench.run_length(member))
    schematic = (inputs / "schematic" / "ring_m1.spice", inputs / "schematic" / "delay_cell_m1.spice")
    assert calls[1] == ("schematic", schematic, 0.2)


def test_a_sample_has_no_schematic_rerun(member, inputs, tmp_path, monkeypatch):
    names = []

    def oscillation(member, setting, netlists, name, stop):
        names.append(name)
        return canned(300.0), stop

    monkeypatch.setattr(bench, "oscillation", oscillation)
    setting = bench.Setting(tmp_path, tmp_path / "header.spice", (tmp_path / "cells.spice",), inputs / "schematic",
                            0.1, "tt", 27.0, 4, True)
    assert "extracted_ratio" not in bench.figures(member, setting)
    assert names == ["block"]


def test_a_local_run_without_netlists_runs_the_schematic(member, inputs, tmp_path, monkeypatch):
    used = []

    def oscillation(member, setting, netlists, name, stop):
        used.append(netlists)
        return canned(300.0), stop

    monkeypatch.setattr(bench, "oscillation", oscillation)
    setting = bench.Setting(tmp_path, tmp_path / "header.spice", (), inputs / "schematic", 0.1, "tt", 27.0, 1, False)
    bench.figures(member, setting)
    assert used[0] == used[1] == (inputs / "schematic" / "ring_m1.spice", inputs / "schematic" / "delay_cell_m1.spice")


def synthetic_wave(periods, hz):
    time, values, _ = synthetic([1 / hz] * (periods + 1))
    return waveform.Waveform(Path("synthetic"), time, {"v(out)": values, "i(vdd)": np.full_like(time, -1e-9)})


def test_a_short_run_is_extended_once(member, tmp_path, monkeypatch, capsys):
    stops = []

    def simulate(member, setting, netlists, stop, name):
        stops.append((name, stop))
        return synthetic_wave(12 if len(stops) == 1 else 20, 500.0)

    monkeypatch.setattr(bench, "simulate", simulate)
    found, stop = bench.oscillation(member, local_setting(tmp_path), (), "block", 0.03)
    assert found.periods == 20 and stop == stops[1][1]
    assert [name for name, _ in stops] == ["block", "block_longer"]

    # the least periods with the margin after the start, at the measured period
    short = synthetic_wave(12, 500.0)
    start = waveform.start_time(short.time, short["v(out)"], 0.1, after=bench.RAMP)
    assert stop == pytest.approx(start + (waveform.LEAST_PERIODS + 1) * bench.PERIOD_MARGIN / 500.0)
    assert "12 periods after its start" in capsys.readouterr().out


def test_a_run_still_short_after_the_extension_fails(member, tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "simulate", lambda *arguments: synthetic_wave(12, 500.0))
    with pytest.raises(waveform.TooFewPeriods, match="block_longer"):
        bench.oscillation(member, local_setting(tmp_path), (), "block", 0.1)


def test_session_times_come_from_rusage():
    text = ("Netlist loading time = 9.5\nSubckt and Param expansion time = 3.0\nNetlist parsing time = 1.25\n"
            "Transient timepoints = 1024\nTransient analysis time = 8.75\n")
    assert bench.session_times(text) == (12.5, 8.75, 1024.0)
    load, transient, points = bench.session_times("no times here")
    assert math.isnan(load) and math.isnan(transient) and math.isnan(points)


def test_a_transient_over_budget_says_by_how_much(capsys):
    bench.report(bench.Session("block", 0.1, 40.0, 12.0, 31.5, 2000))
    assert "6.5 s over the 25 s budget" in capsys.readouterr().out
    bench.report(bench.Session("block", 0.1, 30.0, 12.0, 24.5, 900))
    assert "budget" not in capsys.readouterr().out


# ONE SAMPLE IN NGSPICE

def test_a_sample_at_fs_runs_end_to_end(tmp_path, monkeypatch, capsys):
    """The fs member of the build, with its committed ring and stage count, run as a mismatch sample."""
    cell = trim.read_trim(SIZING)["fs"][0]
    plan = trim.read_rings(SIZING)[cell]
    predicted = json.loads((SIZING / trim.FREQUENCY_FILE).read_text())["points"]["fs"]["hz"]
    inputs = write_inputs(tmp_path / "inputs", {"fs": (cell, predicted)}, plan.stages)
    folder = tmp_path / "fs_sample"
    folder.mkdir()
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "cells" / f"{name}.spice").read_text()
                               for name in (cell.replace("delay_cell_", "ring_"), cell)))
    signoff_environment(monkeypatch, folder, netlist, "1")

    assert bench.main(options(inputs)) == 0
    out = capsys.readouterr().out
    print(out)
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", out))
    assert list(figures) == ["member", "start_ms", "hz", "swing_ratio", "predicted_ratio", "trimmed_hz", "supply_na"]
    values = {name: float(value) for name, value in figures.items()}
    assert values["member"] == int(cell.removeprefix("delay_cell_m"))
    assert 0.67 * predicted < values["hz"] < 1.5 * predicted and values["trimmed_hz"] == values["hz"]
    assert values["predicted_ratio"] == pytest.approx(predicted / values["hz"], rel=1e-5)
    assert values["swing_ratio"] > 0.5
    assert 1 < values["start_ms"] < 1 + bench.START_TIME * 1e3
    assert values["supply_na"] > 0
    assert re.search(r"block session .* load .* transient", out) and "bench" in out
    assert "block_longer" not in out
    assert (folder / "block.txt").is_file()
