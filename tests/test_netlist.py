import re

import gdstk
import pytest

from coldstart import netlist
from coldstart.layout import rules, write_cell
from coldstart.sizing import Branch, CellSizing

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
