import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

from coldstart import ColdstartError, netlist, spice, vtc
from coldstart.sizing import Branch, CellSizing

ROOT = Path(__file__).resolve().parents[1]
CELL, INVERTER = "delay_cell_tt", "plain_inverter_tt"
VDD = 0.05
TOLERANCE = 0.10
FREQUENCY = 0.01  # Hz, well under the output pole of a 50 mV cell

loader = importlib.util.spec_from_file_location("gain_bench", ROOT / "benches" / "gain.py")
bench = importlib.util.module_from_spec(loader)
loader.loader.exec_module(bench)


def schematic_netlists(folder):
    """The committed cells, or the starting sizing where cells/ has none yet."""
    committed = [ROOT / "cells" / f"{name}.spice" for name in (CELL, INVERTER)]
    if all(path.is_file() for path in committed):
        return tuple(committed)
    sizing = CellSizing(CELL, Branch(0.42, 1, 4.0), Branch(0.42, 3, 0.35))
    written = (folder / f"{CELL}.spice", folder / f"{INVERTER}.spice")
    netlist.write(written[0], netlist.delay_cell(sizing))
    netlist.write(written[1], netlist.plain_inverter(sizing, INVERTER))
    return written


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


def printed(text, name):
    found = re.search(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
    if not found:
        raise ColdstartError(f"{name} is missing from the ngspice output")
    return float(found.group(1))


@pytest.fixture(scope="module")
def setting(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gain_ac")
    return bench.Setting(folder, bench.local_header(folder, "tt"), schematic_netlists(folder), VDD)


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


def test_bench_prints_every_figure(setting, capsys):
    arguments = [CELL, INVERTER, "--folder", str(setting.folder / "bench")]
    for path in setting.netlists:
        arguments += ["--netlist", str(path)]
    assert bench.main(arguments) == 0
    lines = capsys.readouterr().out.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert names == ["search_gain", "cell_threshold_mv", "cell_gain", "inverter_threshold_mv", "inverter_gain", "cell_over_inverter"]
    values = dict((name, float(line.split(" = ")[1])) for name, line in zip(names, lines))
    assert values["cell_over_inverter"] == pytest.approx(values["cell_gain"] / values["inverter_gain"], rel=1e-4)


def test_bench_fails_on_a_missing_netlist(tmp_path, capsys):
    arguments = [CELL, INVERTER, "--folder", str(tmp_path), "--netlist", str(tmp_path / "absent.spice")]
    assert bench.main(arguments) == 1
    assert "netlist not found" in capsys.readouterr().err


def test_bench_fails_on_an_unknown_cell(setting, capsys):
    arguments = ["no_such_cell", INVERTER, "--folder", str(setting.folder / "unknown")]
    for path in setting.netlists:
        arguments += ["--netlist", str(path)]
    assert bench.main(arguments) == 1
    assert "gain:" in capsys.readouterr().err


def test_bench_fails_on_a_bad_supply(tmp_path, capsys):
    assert bench.main([CELL, INVERTER, "--folder", str(tmp_path), "--vdd", "0.05V"]) == 1
    assert "not a number" in capsys.readouterr().err


def test_bench_fails_on_an_unknown_corner(tmp_path, capsys):
    assert bench.main([CELL, INVERTER, "--folder", str(tmp_path), "--corner", "slow"]) == 1
    assert "unknown corner" in capsys.readouterr().err


def test_bench_refuses_overrides_under_signoff(setting, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(setting.header))
    assert bench.main([CELL, INVERTER, "--corner", "ss"]) == 1
    assert "outside signoff" in capsys.readouterr().err


def test_bench_fails_on_a_missing_signoff_variable(setting, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(setting.header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(setting.netlists[0]))
    monkeypatch.setenv("SIGNOFF_VDD", "0.05")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main([CELL, INVERTER]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_bench_refuses_a_member_that_does_not_switch_at_sf(tmp_path, capsys):
    arguments = [CELL, INVERTER, "--folder", str(tmp_path), "--corner", "sf"]
    assert bench.main(arguments) == 1
    assert "no member can be selected" in capsys.readouterr().err


LEAST_GAIN = 1 / math.cos(math.pi / bench.LEAST_STAGES)


@pytest.mark.parametrize("gain, expected", [(LEAST_GAIN * 1.001, True), (LEAST_GAIN * 0.999, False)])
def test_selection_limit(gain, expected):
    assert bench.selectable(vtc.Crossing(0.05, -gain)) is expected


def ramp(gain, threshold=0.05, span=0.1):
    vin = np.linspace(0.0, span, 101)
    return vin, np.clip(threshold - gain * (vin - threshold), 0.0, span)


@pytest.mark.parametrize("order", [("weak", "strong"), ("strong", "weak")])
def test_first_selectable_member_in_the_given_order(order, monkeypatch):
    gains = {"weak": 1.1, "strong": 2.5}

    def fake(cell, inverter, setting):
        return ramp(gains[cell]), ramp(gains[cell] / 2, 0.025, 0.05), ramp(1.0, 0.025, 0.05)

    monkeypatch.setattr(bench, "curves", fake)
    values = bench.figures([(name, "inverter") for name in order], None)
    assert values["search_gain"] == pytest.approx(gains["strong"])
    assert values["cell_over_inverter"] == pytest.approx(gains["strong"] / 2)


def test_no_selectable_member_fails(monkeypatch):
    monkeypatch.setattr(bench, "curves", lambda *member: (ramp(1.1),) * 3)
    with pytest.raises(ColdstartError, match="no member can be selected"):
        bench.figures([("weak", "inverter")], None)
