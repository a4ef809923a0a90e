import importlib.util
import json
from pathlib import Path

import pytest

from coldstart import ColdstartError, netlist, search, spice, trim, vtc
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
    """Trim table and frequency file in which each corner tries its member first, then the others."""
    members = sorted({cell for cell in predictions.values()})
    points = []
    for corner, cell in predictions.items():
        order = [cell] + [other for other in members if other != cell]
        points.append({"point": corner, "ratio": 1.0, "order": order, "inverters": [trim.inverter_of(name)
                                                                                     for name in order],
                       "spares": {}})
    folder.mkdir(parents=True, exist_ok=True)
    (folder / trim.TRIM_FILE).write_text(json.dumps({"points": points, "f0": 500.0, "window": [353.6, 707.1]}))
    rings = {cell.replace("delay_cell", "ring"): 500.0 for cell in members}
    codes = {corner: rings for corner in ("tt", "ss", "ff", "sf", "fs")}
    (folder / trim.FREQUENCY_FILE).write_text(json.dumps({"points": {}, "codes": codes}))
    return folder


def selecting(monkeypatch, member):
    """The trim search, replaced by one that selects member, or none."""
    def fake_search(plan, header, netlists, folder, vdd, temperature, seed, name="search"):
        assert vdd == bench.SEARCH_SUPPLY
        if member is None:
            return [search.Trial(plan.codes[0], 0.01, None, None, 0.1)], None
        code = next(code for code in plan.codes if code.member == member)
        chosen = search.Trial(code, 0.9, 500.0, None, 0.1)
        return [chosen], chosen

    monkeypatch.setattr(search, "search", fake_search)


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
    return write_trim(setting.folder / "trim", {"tt": CELL, "ss": "delay_cell_m0"})


def arguments_for(setting, table, folder, *more):
    found = ["--sizing", str(table), "--folder", str(setting.folder / folder), *more]
    for path in setting.netlists:
        found += ["--netlist", str(path)]
    return found


def test_ac_gain_matches_the_dc_sweep(setting):
    cell_curve, inverter_curve = bench.curves(CELL, INVERTER, setting)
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


def test_bench_prints_every_figure_of_the_selected_member(setting, table, monkeypatch, capsys):
    selecting(monkeypatch, 1)
    assert bench.main(arguments_for(setting, table, "bench")) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    names = [line.split(" = ")[0] for line in lines]
    assert names == ["member", "cell_threshold_mv", "cell_gain", "inverter_threshold_mv", "inverter_gain",
                     "cell_over_inverter"]
    values = dict((name, float(line.split(" = ")[1])) for name, line in zip(names, lines))
    assert values["member"] == 1
    assert values["cell_over_inverter"] == pytest.approx(values["cell_gain"] / values["inverter_gain"], rel=1e-4)


def test_the_bench_sweeps_the_member_that_the_search_selects(setting, table, monkeypatch):
    selecting(monkeypatch, 0)
    swept = []
    monkeypatch.setattr(bench, "figures", lambda cell, inverter, setting: swept.append((cell, inverter)) or {})
    assert bench.main(arguments_for(setting, table, "selected")) == 0
    assert swept == [("delay_cell_m0", "plain_inverter_m0")]


def test_no_oscillating_code_fails_the_bench(setting, table, monkeypatch, capsys):
    selecting(monkeypatch, None)
    assert bench.main(arguments_for(setting, table, "none")) == 1
    assert "no code of startup_clock oscillates at tt" in capsys.readouterr().err


def test_bench_fails_on_a_missing_netlist(tmp_path, table, capsys):
    arguments = ["--sizing", str(table), "--folder", str(tmp_path), "--netlist", str(tmp_path / "absent.spice")]
    assert bench.main(arguments) == 1
    assert "netlist not found" in capsys.readouterr().err


def test_bench_fails_on_a_member_missing_from_the_netlists(setting, tmp_path, monkeypatch, capsys):
    selecting(monkeypatch, 1)
    table = write_trim(tmp_path / "trim", {"tt": "delay_cell_m1", "ss": "delay_cell_m0", "ff": "delay_cell_m2"})
    arguments = ["--sizing", str(table), "--folder", str(tmp_path / "run"), "--corner", "ff"]
    for path in setting.netlists:
        arguments += ["--netlist", str(path)]
    # the ff order tries m2, which the netlists lack, and the fake search selects m1 after it
    assert bench.main(arguments) == 0
    selecting(monkeypatch, 2)
    assert bench.main(arguments) == 1
    assert "gain:" in capsys.readouterr().err


def test_bench_fails_on_a_corner_missing_from_the_trim_table(setting, table, capsys):
    assert bench.main(arguments_for(setting, table, "absent", "--corner", "fs")) == 1
    assert "no order of codes at fs" in capsys.readouterr().err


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
    assert bench.main(["--sizing", str(table), "--corner", "ss"]) == 1
    assert "outside signoff" in capsys.readouterr().err


@pytest.mark.parametrize("missing", ["SIGNOFF_DIR", "SIGNOFF_PROCESS"])
def test_bench_fails_on_a_missing_signoff_variable(setting, table, monkeypatch, capsys, missing):
    monkeypatch.setenv("SIGNOFF_HEADER", str(setting.header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(setting.netlists[0]))
    monkeypatch.setenv("SIGNOFF_VDD", "0.05")
    monkeypatch.setenv("SIGNOFF_DIR", str(setting.folder))
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.delenv(missing)
    assert bench.main(["--sizing", str(table)]) == 1
    assert missing in capsys.readouterr().err


@pytest.mark.parametrize("name", ["delay_cell_tt", "delay_cell_m", "m3"])
def test_a_member_name_without_its_index_fails(name):
    with pytest.raises(ColdstartError, match="does not end in _m"):
        bench.member_index(name)
