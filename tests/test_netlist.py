import re
from pathlib import Path

import gdstk
import pytest

from coldstart import netlist
from coldstart.layout import rules, write_cell
from coldstart.sizing import Branch, CellSizing
from conftest import COMMITTED_CELLS, COMMITTED_SWITCHES, ROOT

SIZING = CellSizing("delay_cell_x", Branch(0.42, 2, 4.0), Branch(1.0, 3, 0.35))
INSTANCE = re.compile(r"^X(M\d)(?:_(\d+))? (\S+) (\S+) (\S+) (\S+) (\S+)((?: \w+=\S+)*)$")


def instances(text):
    found = []
    for line in text.splitlines():
        if line.startswith("*") or line.startswith("."):
            continue
        match = INSTANCE.match(line)
        assert match, f"unexpected netlist line: {line}"
        parameters = dict(item.split("=") for item in match.group(8).split())
        found.append((match.group(1), match.group(2), parameters))
    return found


@pytest.mark.parametrize("write, devices", [
    (lambda: netlist.delay_cell(SIZING), SIZING.delay_devices()),
    (lambda: netlist.plain_inverter(SIZING, "plain_inverter_x"), SIZING.inverter_devices()),
])
def test_one_instance_per_finger_and_no_m(write, devices):
    found = instances(write())
    for device in devices:
        fingers = [(finger, parameters) for name, finger, parameters in found if name == device.name]
        assert len(fingers) == device.fingers, device.name
        for finger, parameters in fingers:
            assert set(parameters) == {"w", "l", "ad", "as", "pd", "ps"}, device.name
            assert float(parameters["w"]) == device.finger_width
            assert float(parameters["l"]) == device.length
        if device.fingers > 1:
            assert sorted(int(finger) for finger, _ in fingers) == list(range(device.fingers))


def test_junctions_add_up_to_the_drawn_diffusion(tmp_path):
    """Source and drain of every finger, summed, against the drawn diffusion outside the gates."""
    devices = SIZING.delay_devices()
    path = write_cell(tmp_path / "delay_cell_x.gds", "delay_cell_x", devices)
    cell = gdstk.read_gds(path).top_level()[0]
    diffusion = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == rules.DIFF]
    poly = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == rules.POLY]
    terminals = gdstk.boolean(diffusion, poly, "not")

    parameters = [parameters for _, _, parameters in instances(netlist.delay_cell(SIZING))]
    area = sum(float(item["ad"]) + float(item["as"]) for item in parameters)
    perimeter = sum(float(item["pd"]) + float(item["ps"]) for item in parameters)
    assert area == pytest.approx(sum(piece.area() for piece in terminals), rel=1e-6)
    assert perimeter == pytest.approx(sum(piece.perimeter() for piece in terminals), rel=1e-6)


def junction_sums(path):
    """Drain and source area and perimeter of every net, summed over the device lines of a netlist."""
    sums = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        drain, source = words[1], words[3]
        parameters = dict(word.split("=") for word in words[6:])
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            found = sums.setdefault(net, [0.0, 0.0])
            found[0] += float(parameters[area])
            found[1] += float(parameters[perimeter])
    return sums


@pytest.mark.parametrize("cell", COMMITTED_CELLS + COMMITTED_SWITCHES)
def test_schematic_junctions_match_the_extraction_per_net(cell):
    extracted = ROOT / "build" / "extracted" / f"{cell}.spice"
    if not extracted.is_file():
        pytest.fail(f"{cell} has not been extracted: run make first")
    schematic, magic = junction_sums(ROOT / "cells" / f"{cell}.spice"), junction_sums(extracted)
    assert set(schematic) == set(magic)
    for net in schematic:
        assert schematic[net] == pytest.approx(magic[net], rel=1e-6), net
