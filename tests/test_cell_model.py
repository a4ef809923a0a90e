import dataclasses
import re

import pytest

from coldstart import ColdstartError, cell, kit, netlist, spice
from coldstart.layout.devices import Diffusion
from coldstart.sizing import Device
from conftest import SUPPLIES, read_cases
from ngspice_sweep import check_model

CELL_CASES = read_cases()

# End terminals of lone fingers, 0.42 um wide and 0.28 um long
LONE = {"nfet": [Diffusion(0.1176, 0.1176, 1.4, 1.4)] * 4, "pfet": [Diffusion(0.1176, 0.1176, 1.4, 1.4)] * 3}


# AGAINST NGSPICE

@pytest.mark.parametrize("supply", SUPPLIES)
@pytest.mark.parametrize("corner, sizing", CELL_CASES, ids=[sizing.name for _, sizing in CELL_CASES])
def test_model_matches_an_ngspice_sweep(corner_tables, ngspice_crossings, corner, sizing, supply):
    assert check_model(sizing, corner_tables[corner], supply, ngspice_crossings[corner, sizing.name, supply]) == []


def test_junction_currents_into_a_node_against_ngspice(corner_tables, tmp_path):
    """Each device has its drain and source on one node, so its channel carries nothing and the node sees
    only its junctions: an nfet leaking into vss and a pfet fed from vdd."""
    node = 0.05
    devices = {"nfet": Device("M1", "nfet", 0.42, 4, 0.35, "out", "in", "out", "vss"),
               "pfet": Device("M2", "pfet", 0.42, 3, 0.35, "out", "in", "out", "vdd")}
    lines = ["* junctions of one device on one node", *kit.deck_header("ss"), "vgate in 0 0", "vdd vdd 0 0.1", "vss vss 0 0"]
    for kind, device in devices.items():
        moved = dataclasses.replace(device, drain=kind, source=kind)
        lines += netlist.instance_lines(moved, LONE[kind]) + [f"v{kind} {kind} 0 {node!r}"]
    lines += [".control", "set num_threads=1", "option numdgt=10", "op", "print i(vnfet) i(vpfet)", ".endc", ".end"]
    log = spice.run("\n".join(lines) + "\n", tmp_path, "junctions")

    for kind, device in devices.items():
        found = cell.CellModel([device], corner_tables["ss"], 0.1, {device.name: LONE[kind]}).residual(0.0, [node])[0]
        expected = float(re.search(rf"^i\(v{kind}\) = (\S+)$", log, re.M).group(1))
        print(f"{kind}: model {found:.4e} A into the node, ngspice {expected:.4e} A")
        assert (found < 0) == (kind == "nfet")
        assert found == pytest.approx(expected, rel=0.02, abs=0)


def test_finger_without_junction_geometry_is_refused():
    device = Device("M4", "nfet", 0.42, 2, 0.35, "out", "in", "b", "vss")
    with pytest.raises(ColdstartError, match="M4 finger 0: source of 0 um2 and 0 um is outside the junction tables"):
        cell.junctions(device, [Diffusion(0.0588, 0.0, 0.7, 0.0)] * device.fingers)


@pytest.mark.parametrize("perimeter, refused", [(0.4199, True), (0.42, False)])
def test_junction_perimeter_limit(perimeter, refused):
    device = Device("M6", "nfet", 0.42, 3, 0.35, "b", "in", "vss", "vss")
    shares = [Diffusion(0.0588, 0.0588, 0.7, perimeter)] * device.fingers
    if refused:
        with pytest.raises(ColdstartError, match="M6 finger 0: source of 0.0588 um2 and 0.4199 um"):
            cell.junctions(device, shares)
    else:
        drain, source = cell.junctions(device, shares)
        assert (source.count, source.area, source.perimeter) == (3, pytest.approx(0.1764), pytest.approx(1.26))
