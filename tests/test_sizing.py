import importlib.util
from pathlib import Path

import pytest

from coldstart import ColdstartError, trim, vtc
from coldstart.sizing import Branch, CellSizing

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "tables"

loader = importlib.util.spec_from_file_location("gain_bench", ROOT / "benches" / "gain.py")
bench = importlib.util.module_from_spec(loader)
loader.loader.exec_module(bench)


def fake_gains(monkeypatch, gains):
    def gain_at(sizing, tables, supply, inverter=False):
        return 0.05, gains[sizing.pull_down.fingers - 1]
    monkeypatch.setattr(trim, "gain_at", gain_at)


@pytest.mark.parametrize("gains, fingers", [
    ([2.0, 3.0, 4.0, 3.5, 3.0, 2.5], 3),
    ([2.0, 4.0, 3.0, 3.5, 3.0, 2.5, 2.0], 2),
    ([4.0, 3.0, 2.0, 1.0], 1),
])
def test_tt_class_takes_the_peak(monkeypatch, gains, fingers):
    fake_gains(monkeypatch, gains)
    chosen, sweep = trim.tt_class(None)
    assert chosen.pull_down.fingers == fingers


def test_tt_class_without_a_peak_fails(monkeypatch):
    fake_gains(monkeypatch, [float(n) for n in range(1, trim.MOST_FINGERS + 1)])
    with pytest.raises(ColdstartError, match="did not peak"):
        trim.tt_class(None)


def test_garbled_sizing_file_fails(tmp_path):
    (tmp_path / trim.SIZING_FILE).write_text('[{"name": "delay_cell_tt"}]')
    with pytest.raises(ColdstartError, match="garbled"):
        trim.read_sizing(tmp_path)
    with pytest.raises(ColdstartError, match="missing"):
        trim.read_sizing(tmp_path / "absent")


@pytest.fixture(scope="module")
def tt_tables():
    if not (TABLES / "nfet_tt.npz").is_file():
        pytest.fail(f"device tables are missing from {TABLES}: run make tables first")
    return trim.load_corner(TABLES, "tt")


@pytest.mark.parametrize("supply", [0.1, 0.05])
def test_cell_model_against_an_ngspice_sweep(tt_tables, tmp_path, supply):
    sizing = CellSizing("delay_cell_tt", Branch(0.42, 1, 4.0), Branch(0.42, 2, 0.35))
    level, gain = trim.gain_at(sizing, tt_tables, supply)
    inverter_level, inverter_gain = trim.gain_at(sizing, tt_tables, supply, inverter=True)

    from coldstart import netlist
    netlist.write(tmp_path / "cell.spice", netlist.delay_cell(sizing))
    netlist.write(tmp_path / "inverter.spice", netlist.plain_inverter(sizing, "inverter"))
    setting = bench.Setting(tmp_path, bench.local_header(tmp_path, "tt"),
                            (tmp_path / "cell.spice", tmp_path / "inverter.spice"), supply)
    search_curve, cell_curve, inverter_curve = bench.curves("delay_cell_tt", "inverter", setting)
    cell = vtc.measure(*cell_curve)
    inverter = vtc.measure(*inverter_curve)
    print(f"{supply} V: model {level * 1e3:.2f} mV gain {gain:.3f}, ngspice {cell.threshold * 1e3:.2f} mV gain {cell.gain:.3f}; "
          f"inverter model {inverter_level * 1e3:.2f} mV {inverter_gain:.3f}, ngspice {inverter.threshold * 1e3:.2f} mV {inverter.gain:.3f}")
    assert level == pytest.approx(cell.threshold, abs=0.002 * supply / 0.1)
    assert gain == pytest.approx(cell.gain, rel=0.08)
    assert inverter_gain == pytest.approx(inverter.gain, rel=0.08)
