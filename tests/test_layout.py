import dataclasses

import gdstk
import pytest

from coldstart import ColdstartError
from coldstart.layout import rules, write_cell
from coldstart.sizing import PORTS, Branch, CellSizing

SIZING = CellSizing("delay_cell_tt", Branch(0.42, 1, 4.0), Branch(0.42, 3, 0.35))


def polygons(cell, layer):
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


def area(found):
    return sum(polygon.area() for polygon in found)


@pytest.fixture(scope="module", params=["delay", "inverter"])
def drawn(request, tmp_path_factory):
    devices = SIZING.delay_devices() if request.param == "delay" else SIZING.inverter_devices()
    name = "delay_cell_tt" if request.param == "delay" else "plain_inverter_tt"
    path = write_cell(tmp_path_factory.mktemp("gds") / f"{name}.gds", name, devices)
    library = gdstk.read_gds(path)
    return name, devices, library


def test_top_cell_name(drawn):
    name, _, library = drawn
    assert [cell.name for cell in library.top_level()] == [name]


def test_every_port_labelled_on_metal(drawn):
    _, _, library = drawn
    cell = library.top_level()[0]
    metals = {label[0]: metal for metal, label in rules.LABELS.items()}
    found = {}
    for label in cell.labels:
        metal = metals.get((label.layer, label.texttype))
        assert metal, f"label {label.text} is on {label.layer}/{label.texttype}, not on a metal label layer"
        assert any(polygon.contain(label.origin) for polygon in polygons(cell, metal)), f"label {label.text} lies on no metal"
        found[label.text] = metal
    assert set(found) == set(PORTS)


def test_gates_under_lvtn(drawn):
    _, devices, library = drawn
    cell = library.top_level()[0]
    gates = gdstk.boolean(polygons(cell, rules.POLY), polygons(cell, rules.DIFF), "and")
    assert len(gates) == sum(device.fingers for device in devices)
    assert area(gdstk.boolean(gates, polygons(cell, rules.LVTN), "not")) == pytest.approx(0)


def test_pull_up_row_in_nwell(drawn):
    _, _, library = drawn
    cell = library.top_level()[0]
    pdiff = gdstk.boolean(polygons(cell, rules.DIFF), polygons(cell, rules.PSDM), "and")
    ndiff = gdstk.boolean(polygons(cell, rules.DIFF), polygons(cell, rules.NSDM), "and")
    well = polygons(cell, rules.NWELL)
    assert area(pdiff) > 0
    assert area(gdstk.boolean(pdiff, well, "not")) == pytest.approx(0)
    assert area(gdstk.boolean(ndiff, well, "and")) == pytest.approx(0)


@pytest.mark.parametrize("branch", [Branch(0.3, 1, 0.35), Branch(0.42, 1, 0.2)])
def test_sizing_under_bin_refused(branch):
    with pytest.raises(ColdstartError):
        CellSizing("small", branch, Branch(0.42, 1, 0.35))


@pytest.mark.parametrize("change", [{"finger_width": 0.3}, {"length": 0.2}, {"kind": "resistor"}])
def test_layout_refuses_bad_device(tmp_path, change):
    devices = SIZING.inverter_devices()
    devices[0] = dataclasses.replace(devices[0], **change)
    with pytest.raises(ColdstartError):
        write_cell(tmp_path / "bad.gds", "bad", devices)
    assert not (tmp_path / "bad.gds").exists()
