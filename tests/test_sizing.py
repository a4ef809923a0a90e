import pytest

from coldstart import ColdstartError, trim
from conftest import BUILT_CORNERS, SUPPLIES, built_neighbours
from ngspice_sweep import check_model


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


@pytest.mark.parametrize("supply", SUPPLIES)
@pytest.mark.parametrize("corner", BUILT_CORNERS)
@pytest.mark.parametrize("neighbour", ["chosen", "less", "more"])
def test_built_class_against_an_ngspice_sweep(corner_tables, ngspice_crossings, corner, neighbour, supply):
    """The chosen sizes from build/sizing and one pull-down finger either side."""
    sizings = built_neighbours()
    if neighbour not in sizings:
        pytest.fail(f"the built class has no neighbour with one finger {neighbour}")
    sizing = sizings[neighbour]
    assert check_model(sizing, corner_tables[corner], supply, ngspice_crossings[corner, sizing.name, supply]) == []
