import importlib.util
import json
import math
from pathlib import Path

import numpy as np
import pytest

from coldstart import ColdstartError, netlist, spice, trim, vtc
from coldstart.sizing import Branch, CellSizing
from ngspice_sweep import printed

ROOT = Path(__file__).resolve().parents[1]
CELL, INVERTER = "delay_cell_m1", "plain_inverter_m1"
VDD = 0.05
TOLERANCE = 0.10
FREQUENCY = 0.01  # Hz, well under the output pole of a 50 mV cell

# a member balanced for tt, and one balanced for sf that does not switch at tt
MEMBERS = {CELL: CellSizing(CELL, Branch(0.42, 1, 4.0), Branch(0.42, 2, 0.35)),
           "delay_cell_m0": CellSizing("delay_cell_m0", Branch(0.42, 1, 0.35), Branch(0.42, 4, 0.35))}

loader = importlib.util.spec_from_file_location("gain_bench", ROOT / "benches" / "gain.py")
bench = importlib.util.module_from_spec(loader)
loader.loader.exec_module(bench)


def write_members(folder):
    paths = []
    for name, sizing in MEMBERS.items():
        inverter = name.replace("delay_cell", "plain_inverter")
        paths += [folder / f"{name}.spice", folder / f"{inverter}.spice"]
        netlist.write(paths[-2], netlist.delay_cell(sizing))
        netlist.write(paths[-1], netlist.plain_inverter(sizing, inverter))
    return tuple(paths)


def write_trim(folder, predictions):
    points = [{"point": corner, "ratio": 1.0, "order": [cell], "inverters": [cell.replace("delay_cell", "plain_inverter")],
               "spares": {}} for corner, cell in predictions.items()]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / trim.TRIM_FILE).write_text(json.dumps({"points": points}))
    return folder


def ac_deck(setting, cell_threshold, inverter_threshold):
    lines = ["* gain cross-check: small-signal gain at the switching thresholds"]
    lines += [f".include {path}" for path in (setting.header, *setting.netlists)]
    lines += [
        f"vcellin cell_in 0 dc {cell_threshold!r} ac 1",
        f"vinverterin inverter_in 0 dc {inverter_threshold!r} ac 1",
        f"vcell cell_vdd 0 {setting.vdd!r}",
        f"vinverter inverter_vdd 0 {setting.vdd!r}",
        f"xcell cell_in cell_out cell_vdd 0 {CELL}",
        f"xinverter inverter_in inverter_out inverter_vdd 0 {INVERTER}",
        ".control",
        "op",
    ]
    for name in ("cell", "inverter"):
        lines += [f"let {name}_bias = v({name}_out)", f'echo "{name}_bias = $&{name}_bias"']
    lines.append(f"ac lin 1 {FREQUENCY!r} {FREQUENCY!r}")
    for name in ("cell", "inverter"):
        for part, function in (("real", "real"), ("imaginary", "imag")):
            lines += [f"let {name}_{part} = {function}(v({name}_out))", f'echo "{name}_{part} = $&{name}_{part}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def setting(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gain_ac")
    return bench.Setting(folder, bench.local_header(folder, "tt"), write_members(folder), VDD, "tt")


@pytest.fixture(scope="module")
def table(setting):
    return write_trim(setting.folder / "trim", {"tt": CELL, "ss": "delay_cell_m0", "ff": "delay_cell_m7"})


def arguments_for(setting, table, folder, *more):
    found = ["--trim", str(table), "--folder", str(setting.folder / folder), *more]
    for path in setting.netlists:
        found += ["--netlist", str(path)]
    return found


def test_ac_gain_matches_the_dc_sweep(setting):
    search_curve, cell_curve, inverter_curve = bench.curves(CELL, INVERTER, setting)
    cell, inverter = vtc.measure(*cell_curve), vtc.measure(*inverter_curve)
    text = spice.run(ac_deck(setting, cell.threshold, inverter.threshold), setting.folder, "gain_ac")

    for name, crossing in (("cell", cell), ("inverter", inverter)):
        bias = printed(text, f"{name}_bias")
        real = printed(text, f"{name}_real")
        imaginary = printed(text, f"{name}_imaginary")
        print(f"{name}: threshold {crossing.threshold * 1e3:.4f} mV, output at threshold {bias * 1e3:.4f} mV, "
              f"DC slope {crossing.slope:.5f}, AC gain {real:.5f} {imaginary:+.2e}j, "
              f"ratio {real / crossing.slope:.5f}")
        assert bias == pytest.approx(crossing.threshold, abs=1e-5)
        assert abs(imaginary) < 0.01 * abs(real)
        assert real / crossing.slope == pytest.approx(1.0, abs=TOLERANCE)


def test_bench_prints_every_figure_of_the_predicted_member(setting, table, capsys):
    assert bench.main(arguments_for(setting, table, "bench")) == 0
    lines = capsys.readouterr().out.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert names == ["member", "search_gain", "cell_threshold_mv", "cell_gain", "inverter_threshold_mv",
                     "inverter_gain", "cell_over_inverter"]
    values = dict((name, float(line.split(" = ")[1])) for name, line in zip(names, lines))
    assert values["member"] == 1
    assert values["cell_over_inverter"] == pytest.approx(values["cell_gain"] / values["inverter_gain"], rel=1e-4)


def test_bench_fails_on_a_missing_netlist(tmp_path, table, capsys):
    arguments = ["--trim", str(table), "--folder", str(tmp_path), "--netlist", str(tmp_path / "absent.spice")]
    assert bench.main(arguments) == 1
    assert "netlist not found" in capsys.readouterr().err


def test_bench_fails_on_a_member_missing_from_the_netlists(setting, table, capsys):
    assert bench.main(arguments_for(setting, table, "unknown", "--corner", "ff")) == 1
    assert "gain:" in capsys.readouterr().err


def test_bench_fails_on_a_corner_missing_from_the_trim_table(setting, table, capsys):
    assert bench.main(arguments_for(setting, table, "absent", "--corner", "fs")) == 1
    assert "predicts no member for fs" in capsys.readouterr().err


def test_bench_fails_on_a_missing_or_garbled_trim_table(setting, tmp_path, capsys):
    assert bench.main(arguments_for(setting, tmp_path / "none", "none")) == 1
    assert "trim table" in capsys.readouterr().err
    (tmp_path / trim.TRIM_FILE).write_text('{"points": [{"point": "tt"}]}')
    assert bench.main(arguments_for(setting, tmp_path, "garbled")) == 1
    assert "garbled" in capsys.readouterr().err


def test_bench_fails_on_a_bad_supply(setting, table, capsys):
    assert bench.main(arguments_for(setting, table, "supply", "--vdd", "0.05V")) == 1
    assert "not a number" in capsys.readouterr().err


def test_bench_fails_on_an_unknown_corner(setting, table, capsys):
    assert bench.main(arguments_for(setting, table, "corner", "--corner", "slow")) == 1
    assert "unknown corner" in capsys.readouterr().err


def test_bench_refuses_overrides_under_signoff(setting, table, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(setting.header))
    assert bench.main(["--trim", str(table), "--corner", "ss"]) == 1
    assert "outside signoff" in capsys.readouterr().err


@pytest.mark.parametrize("missing", ["SIGNOFF_DIR", "SIGNOFF_PROCESS"])
def test_bench_fails_on_a_missing_signoff_variable(setting, table, monkeypatch, capsys, missing):
    monkeypatch.setenv("SIGNOFF_HEADER", str(setting.header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(setting.netlists[0]))
    monkeypatch.setenv("SIGNOFF_VDD", "0.05")
    monkeypatch.setenv("SIGNOFF_DIR", str(setting.folder))
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.delenv(missing)
    assert bench.main(["--trim", str(table)]) == 1
    assert missing in capsys.readouterr().err


def test_bench_refuses_a_predicted_member_that_does_not_switch(setting, table, capsys):
    # the sf member at ss, where its pull-down is far too weak
    assert bench.main(arguments_for(setting, table, "refused", "--corner", "ss")) == 1
    assert "delay_cell_m0, the member that the trim table predicts at ss, has a gain of" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["delay_cell_tt", "delay_cell_m", "m3"])
def test_a_member_name_without_its_index_fails(name):
    with pytest.raises(ColdstartError, match="does not end in _m"):
        bench.member_index(name)


LEAST_GAIN = 1 / math.cos(math.pi / bench.LEAST_STAGES)


@pytest.mark.parametrize("gain, expected", [(LEAST_GAIN * 1.001, True), (LEAST_GAIN * 0.999, False)])
def test_selection_limit(gain, expected):
    assert bench.selectable(vtc.Crossing(0.05, -gain)) is expected


def ramp(gain, threshold=0.05, span=0.1):
    vin = np.linspace(0.0, span, 101)
    return vin, np.clip(threshold - gain * (vin - threshold), 0.0, span)


@pytest.mark.parametrize("gain, selectable", [(2.5, True), (1.1, False)])
def test_the_predicted_member_must_meet_equation_one(gain, selectable, monkeypatch):
    def fake(cell, inverter, setting):
        return ramp(gain), ramp(gain / 2, 0.025, 0.05), ramp(1.0, 0.025, 0.05)

    monkeypatch.setattr(bench, "curves", fake)
    setting = bench.Setting(None, None, (), VDD, "tt")
    if selectable:
        values = bench.figures("delay_cell_m3", "plain_inverter_m3", setting)
        assert values["member"] == 3 and values["search_gain"] == pytest.approx(gain)
        assert values["cell_over_inverter"] == pytest.approx(gain / 2)
    else:
        with pytest.raises(ColdstartError, match="under the 1.24 that a 5-stage ring needs"):
            bench.figures("delay_cell_m3", "plain_inverter_m3", setting)
