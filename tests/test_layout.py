import dataclasses

import gdstk
import pytest

from coldstart import ColdstartError
from coldstart.layout import plan_cell, rules, write_cell
from coldstart.layout.plan import contacts
from coldstart.sizing import PORTS, Branch, CellSizing, Device

SIZING = CellSizing("delay_cell_tt", Branch(0.42, 1, 4.0), Branch(0.42, 3, 0.35))

# Sizes that take the generator's other paths: an odd and an even pull-down count, wide fingers, two long
# pull-ups, a wide pull-down whose out link needs a met1 jog in the channel, and pull-downs of the 5 um finger
SIZINGS = [SIZING,
           CellSizing("delay_cell_wide", Branch(1.0, 1, 4.0), Branch(1.0, 2, 0.35)),
           CellSizing("delay_cell_long", Branch(0.42, 2, 8.0), Branch(1.0, 5, 0.35)),
           CellSizing("delay_cell_short", Branch(0.42, 1, 0.35), Branch(0.42, 1, 0.35)),
           CellSizing("delay_cell_k10", Branch(0.42, 1, 0.35), Branch(0.42, 10, 0.35)),
           CellSizing("delay_cell_w5", Branch(0.42, 1, 4.0), Branch(5.0, 5, 0.35)),
           CellSizing("delay_cell_w5n9", Branch(0.42, 4, 0.35), Branch(5.0, 9, 0.35))]


def polygons(cell, layer):
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


def area(found):
    return sum(polygon.area() for polygon in found)


@pytest.fixture(scope="module", params=[(sizing, kind) for sizing in SIZINGS for kind in ("delay", "inverter")],
                ids=lambda param: f"{param[0].name}-{param[1]}")
def drawn(request, tmp_path_factory):
    sizing, kind = request.param
    devices = sizing.delay_devices() if kind == "delay" else sizing.inverter_devices()
    name = sizing.name if kind == "delay" else sizing.name.replace("delay_cell", "plain_inverter")
    path = write_cell(tmp_path_factory.mktemp("gds") / f"{name}.gds", name, devices)
    library = gdstk.read_gds(path)
    return name, devices, library


def test_top_cell_name(drawn):
    name, _, library = drawn
    assert [cell.name for cell in library.top_level()] == [name]


def metal_labels(cell):
    """{label text: metal} of a cell, where every label lies on its own metal and names one place."""
    metals = {label[0]: metal for metal, label in rules.LABELS.items()}
    found = {}
    for label in cell.labels:
        metal = metals.get((label.layer, label.texttype))
        assert metal, f"label {label.text} is on {label.layer}/{label.texttype}, not on a metal label layer"
        assert any(polygon.contain(label.origin) for polygon in polygons(cell, metal)), f"label {label.text} lies on no metal"
        assert label.text not in found, f"label {label.text} is placed twice"
        found[label.text] = metal
    return found


def test_every_port_labelled_on_metal(drawn):
    _, _, library = drawn
    assert set(metal_labels(library.top_level()[0])) == set(PORTS)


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


@pytest.mark.parametrize("sizing", SIZINGS, ids=lambda sizing: sizing.name)
def test_folded_row_sits_under_terminals_of_the_same_net(sizing):
    plan = plan_cell(sizing.name, sizing.delay_devices())
    first = {terminal.x: terminal.net for chain in plan.chains for terminal in chain.terminals}
    for chain in plan.folded:
        for terminal in chain.terminals:
            assert first.get(terminal.x) == terminal.net
    drawn = {}
    for column in plan.columns:
        drawn.setdefault(column.device.name, []).append(column.finger)
    for chain in plan.chains + plan.folded:
        for gate in chain.gates:
            drawn.setdefault(gate.device.name, []).append(gate.finger)
    for device in sizing.delay_devices():
        assert sorted(drawn[device.name]) == list(range(device.fingers)), device.name


def test_pull_ups_of_different_lengths_are_refused():
    devices = SIZING.delay_devices()
    devices[0] = dataclasses.replace(devices[0], length=2.0)
    with pytest.raises(ColdstartError, match="one gate plate needs one length"):
        plan_cell("bad", devices)


def test_source_net_on_no_drain_is_refused():
    devices = SIZING.inverter_devices() + [Device("M9", "nfet", 0.42, 1, 0.35, "out", "in", "c", "vss")]
    with pytest.raises(ColdstartError, match="source net c on no drain"):
        plan_cell("bad", devices)


@pytest.mark.parametrize("width, count", [(420, 1), (1000, 3), (2000, 6), (5000, 14), (625, 1), (630, 2)])
def test_contacts_fill_a_finger_inside_licon_5c(width, count):
    """As many contacts at licon.1 and licon.2 as fit with licon.5c at both ends; 630 nm is the narrowest
    finger that takes two."""
    found = contacts(width)
    assert len(found) == count
    assert all(rules.on_grid(offset) for offset in found)
    assert all(second - first == rules.CONTACT_PITCH for first, second in zip(found, found[1:]))
    assert found[0] >= rules.DIFF_ENCLOSURE and width - found[-1] - rules.CONTACT >= rules.DIFF_ENCLOSURE
    assert abs(found[0] - (width - found[-1] - rules.CONTACT)) <= rules.GRID
