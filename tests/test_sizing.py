import tomllib

import pytest

from coldstart import ColdstartError, block, trim
from coldstart.kit import CORNERS
from coldstart.sizing import ring_name
from conftest import ROOT, SIZING, SUPPLIES, built_members
from ngspice_sweep import check_model


def test_garbled_sizing_file_fails(tmp_path):
    (tmp_path / trim.SIZING_FILE).write_text('[{"name": "delay_cell_m0"}]')
    with pytest.raises(ColdstartError, match="garbled"):
        trim.read_sizing(tmp_path)
    with pytest.raises(ColdstartError, match="missing"):
        trim.read_sizing(tmp_path / "absent")


@pytest.mark.parametrize("supply", SUPPLIES)
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("neighbour", ["chosen", "less", "more"])
def test_predicted_member_against_an_ngspice_sweep(corner_tables, ngspice_crossings, corner, neighbour, supply):
    """The member that the trim table predicts at each corner, and one pull-down finger either side."""
    sizings = built_members()[corner]
    if neighbour not in sizings:
        pytest.fail(f"the member at {corner} has no neighbour with one finger {neighbour}")
    sizing = sizings[neighbour]
    assert check_model(sizing, corner_tables[corner], supply, ngspice_crossings[corner, sizing.name, supply]) == []


def test_the_signoff_configuration_names_every_member():
    """signoff reads its cell list from the configuration, so it must follow the members that the tool chose."""
    configuration = tomllib.loads((ROOT / "signoff" / "startup_clock.toml").read_text())
    members = trim.read_sizing(SIZING)
    names = [name for sizing, inverter in members for name in (sizing.name, inverter)]
    rings = [ring_name(sizing.name) for sizing, _ in members]
    blocks = block.cell_names(block.read_block(SIZING))
    assert sorted(configuration["library"]["cells"]) == sorted(names + rings + blocks)
    bench = next(entry for entry in configuration["bench"] if entry["name"] == "gain")
    assert sorted(bench["cell"]) == sorted(names + [block.BLOCK])
    clock = next(entry for entry in configuration["bench"] if entry["name"] == "clock")
    assert clock["cell"] == block.BLOCK
