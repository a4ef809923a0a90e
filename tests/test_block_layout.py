import dataclasses
import math

import gdstk
import pytest

from coldstart import ColdstartError, block as plan
from coldstart.block import SWITCH_PORTS, Block, Switch
from coldstart.layout import rules
from coldstart.layout.block import draw_block, write_block
from coldstart.layout.ring import ACROSS, ALONG, LATCHUP
from coldstart.layout.switch import ROWS, draw_switch, write_switch
from coldstart.sizing import GROUND
from coldstart.sizing import Branch, CellSizing, OUTPUT, SUPPLY
from conftest import SIZING as BUILT_SIZING
from test_layout import metal_labels
from test_ring_layout import containing, gate_count, polygons

MEMBERS = {sizing.name: sizing for sizing in (CellSizing("delay_cell_m0", Branch(0.42, 1, 4.0), Branch(0.42, 3, 0.35)),
                                               CellSizing("delay_cell_m1", Branch(1.0, 1, 4.0), Branch(1.0, 2, 0.35)))}
STAGES = {"delay_cell_m0": 3, "delay_cell_m1": 5}
BLOCK = Block((Switch("delay_cell_m0", 2, 1, 1), Switch("delay_cell_m1", 11, 3, 2, headers=2)))
NFET_BLOCK = Block((Switch("delay_cell_m0", 78, 20, 8, path_kind="nfet", path_width=5.0),
                    Switch("delay_cell_m1", 3, 2, 1, path_length=1.0)))

# header, clamp, path, headers: the placeholder plan, one finger each, a column wrap, two headers, the design range
COUNTS = [(2, 1, 1, 1), (1, 1, 1, 1), (ROWS + 1, 1, 1, 1), (1, 9, 5, 2), (11, 3, 2, 2), (20, 20, 20, 1), (20, 20, 20, 2)]

# kind, width, length, header, clamp, path, headers: the built plans, a column wrap, every size in PATH_SIZES
PATHS = [("nfet", 5.0, 0.35, 78, 20, 8, 1), ("nfet", 5.0, 0.35, 1, 1, 6, 1), ("nfet", 0.42, 0.35, 2, 1, ROWS + 1, 1),
         ("nfet", 1.0, 0.35, 11, 3, 5, 2), ("nfet", 2.0, 0.35, 1, 9, 3, 2), ("pfet", 0.42, 1.0, 3, 2, 1, 1),
         ("pfet", 0.42, 2.0, 20, 20, 20, 1)]


def pins(cell):
    return [polygon for layer in (rules.METAL1_PIN, rules.METAL2_PIN) for polygon in polygons(cell, layer)]


# SWITCH CELL
@pytest.fixture(scope="module", params=COUNTS, ids=lambda counts: "-".join(map(str, counts)))
def switch(request):
    header, clamp, path, headers = request.param
    found = Switch("delay_cell_m2", header, clamp, path, headers)
    return found, draw_switch(found)


def test_switch_draws_one_gate_per_finger(switch):
    found, layout = switch
    assert gate_count(layout.cell) == found.device_count
    drawn = {}
    for column in layout.columns:
        drawn[column.device.name] = drawn.get(column.device.name, 0) + column.fingers
        assert column.fingers <= ROWS
    assert drawn == {device.name: device.fingers for device in found.devices()}


def test_switch_labels_every_port_on_its_pin(switch):
    _, layout = switch
    labels = metal_labels(layout.cell)
    assert set(labels) == set(SWITCH_PORTS)
    assert labels[SUPPLY] == rules.METAL1
    for label in layout.cell.labels:
        assert any(polygon.contain(label.origin) for polygon in pins(layout.cell)), f"{label.text} has no pin"


def test_switch_has_only_lvt_pfets_in_its_well(switch):
    _, layout = switch
    gates = gdstk.boolean(polygons(layout.cell, rules.POLY), polygons(layout.cell, rules.DIFF), "and")
    for layer in (rules.NWELL, rules.LVTN, rules.PSDM):
        assert not gdstk.boolean(gates, polygons(layout.cell, layer), "not"), f"a gate lies outside {layer}"
    assert not gdstk.boolean(polygons(layout.cell, rules.DIFF), polygons(layout.cell, rules.NSDM), "and")


def test_every_finger_lies_within_latchup_reach_of_a_tap_contact(switch):
    _, layout = switch
    taps = gdstk.boolean(polygons(layout.cell, rules.LICON), polygons(layout.cell, rules.TAP), "and")
    centres = [((box[0][0] + box[1][0]) / 2, (box[0][1] + box[1][1]) / 2)
               for box in (tap.bounding_box() for tap in taps)]
    assert centres
    for diffusion in polygons(layout.cell, rules.DIFF):
        for x, y in diffusion.points:
            assert min(math.hypot(x - cx, y - cy) for cx, cy in centres) < LATCHUP / 1000


# SELECT PATHS
@pytest.fixture(scope="module", params=PATHS, ids=lambda case: "-".join(map(str, case)))
def path_switch(request):
    kind, width, length, header, clamp, path, headers = request.param
    found = Switch("delay_cell_m1", header, clamp, path, headers, path_kind=kind, path_width=width,
                   path_length=length)
    return found, draw_switch(found)


def box_of(polygon):
    return tuple(round(value * 1000) for corner in polygon.bounding_box() for value in corner)


def within(inner, outer):
    return outer[0] <= inner[0] and outer[1] <= inner[1] and inner[2] <= outer[2] and inner[3] <= outer[3]


def centres(boxes):
    return [((box[0][0] + box[1][0]) / 2, (box[0][1] + box[1][1]) / 2) for box in boxes]


def gate_boxes(cell):
    return [box_of(gate) for gate in gdstk.boolean(polygons(cell, rules.POLY), polygons(cell, rules.DIFF), "and")]


def test_path_columns_draw_every_select_finger_at_its_size(path_switch):
    found, layout = path_switch
    width, length = round(found.path_width * 1000), round(found.path_length * 1000)
    gates = gate_boxes(layout.cell)
    assert len(gates) == found.device_count
    for name in ("MP1", "MP2"):
        columns = [column for column in layout.columns if column.device.name == name]
        assert sum(column.fingers for column in columns) == found.path
        for column in columns:
            assert column.device.kind == found.path_kind
            assert (column.width, column.length) == (width, length)
            assert 1 <= column.fingers <= ROWS
            inside = [box for box in gates if column.left <= box[0] and box[2] <= column.right]
            assert len(inside) == column.fingers
            assert all((box[2] - box[0], box[3] - box[1]) == (length, width) for box in inside)


def test_path_gates_sit_in_the_well_and_implant_of_their_kind(path_switch):
    found, layout = path_switch
    cell = layout.cell
    gates = gdstk.boolean(polygons(cell, rules.POLY), polygons(cell, rules.DIFF), "and")
    wells = polygons(cell, rules.NWELL)
    nfet_gates = gdstk.boolean(gates, wells, "not")
    pfet_gates = gdstk.boolean(gates, wells, "and")
    nfets = sum(device.fingers for device in found.devices() if device.kind == "nfet")
    assert len(nfet_gates) == nfets
    assert len(pfet_gates) == found.device_count - nfets
    for found_gates, implant, other in ((nfet_gates, rules.NSDM, rules.PSDM), (pfet_gates, rules.PSDM, rules.NSDM)):
        assert not gdstk.boolean(found_gates, polygons(cell, implant), "not")
        assert not gdstk.boolean(found_gates, polygons(cell, other), "and")
        assert not gdstk.boolean(found_gates, polygons(cell, rules.LVTN), "not")
    ndiff = gdstk.boolean(polygons(cell, rules.DIFF), wells, "not")
    grown = gdstk.offset(wells, rules.NDIFF_TO_WELL / 1000 - 0.001, join="miter")
    assert not gdstk.boolean(ndiff, grown, "and"), "an nfet lies within difftap.9 of the n-well"


def test_nfet_bodies_reach_vss_through_a_p_tap(path_switch):
    found, layout = path_switch
    cell = layout.cell
    if found.path_kind == "pfet":
        assert layout.ground_tap is None
        assert not gdstk.boolean(polygons(cell, rules.TAP), polygons(cell, rules.NWELL), "not")
        return
    tap = layout.ground_tap
    assert tap in [box_of(polygon) for polygon in polygons(cell, rules.TAP)]
    shape = gdstk.rectangle((tap[0] / 1000, tap[1] / 1000), (tap[2] / 1000, tap[3] / 1000))
    assert not gdstk.boolean(shape, polygons(cell, rules.PSDM), "not")
    assert not gdstk.boolean(shape, polygons(cell, rules.NWELL), "and")
    cuts = [box_of(polygon) for polygon in polygons(cell, rules.MCON) if within(box_of(polygon), tap)]
    licons = {box_of(polygon) for polygon in polygons(cell, rules.LICON)}
    assert cuts and all(cut in licons for cut in cuts)
    points = centres(((cut[0] / 1000, cut[1] / 1000), (cut[2] / 1000, cut[3] / 1000)) for cut in cuts)
    rails = [polygon for polygon in polygons(cell, rules.METAL1) if all(polygon.contain(point) for point in points)]
    assert len(rails) == 1
    _, bus = layout.pins[GROUND]
    vias = centres(polygon.bounding_box() for polygon in polygons(cell, rules.VIA))
    assert any(rails[0].contain(via) and within((round(via[0] * 1000), round(via[1] * 1000)) * 2, bus)
               for via in vias), "the p-tap's met1 has no via to the vss bus"


def test_every_diffusion_lies_within_latchup_reach_of_its_own_tap(path_switch):
    _, layout = path_switch
    cell = layout.cell
    wells = polygons(cell, rules.NWELL)
    contacts = gdstk.boolean(polygons(cell, rules.LICON), polygons(cell, rules.TAP), "and")
    for operation in ("and", "not"):
        taps = centres(polygon.bounding_box() for polygon in gdstk.boolean(contacts, wells, operation))
        diffusion = gdstk.boolean(polygons(cell, rules.DIFF), wells, operation)
        if operation == "and":
            assert diffusion
        assert taps or not diffusion
        for polygon in diffusion:
            for x, y in polygon.points:
                assert min(math.hypot(x - cx, y - cy) for cx, cy in taps) < LATCHUP / 1000


def test_select_lines_reach_the_gates_of_their_devices(path_switch):
    found, layout = path_switch
    vias = centres(polygon.bounding_box() for polygon in polygons(layout.cell, rules.VIA))
    for column in layout.columns:
        _, box = layout.pins[column.device.gate]
        gate = (column.left + rules.TERMINAL, column.left + rules.TERMINAL + column.length)
        assert any(gate[0] <= x * 1000 <= gate[1] and box[1] <= y * 1000 <= box[3] for x, y in vias), \
            f"{column.device.name} at {column.left} nm has no via to {column.device.gate}"
    if found.path_kind == "nfet":
        assert {column.device.gate for column in layout.columns if column.device.kind == "nfet"} == {plan.SELECT}


def assert_refused(change, message):
    """The change is refused when the plan is made, and again by the generator when it is forced onto a plan."""
    with pytest.raises(ColdstartError, match=message):
        dataclasses.replace(Switch("delay_cell_m0", 2, 1, 1), **change)
    changed = Switch("delay_cell_m0", 2, 1, 1)
    for name, value in change.items():
        object.__setattr__(changed, name, value)
    with pytest.raises(ColdstartError, match=message):
        draw_switch(changed)


PATH_CHANGES = [{"path_kind": "nmos"}, {"path_kind": "nfet", "path_width": 3.0},
                {"path_kind": "nfet", "path_width": 5.0, "path_length": 1.0}, {"path_width": 5.0},
                {"path_length": 0.5}, {"path_length": True}, {"path_width": "0.42"}]


@pytest.mark.parametrize("change", PATH_CHANGES)
def test_bad_path_kind_or_size_is_refused(change):
    assert_refused(change, "switch of delay_cell_m0: select")


def test_switch_writes_one_top_cell(tmp_path):
    found = Switch("delay_cell_m3", 2, 1, 1)
    library = gdstk.read_gds(write_switch(tmp_path / f"{found.cell}.gds", found))
    assert [cell.name for cell in library.top_level()] == ["member_supply_switch_m3"]


@pytest.mark.parametrize("change", [{"header": 0}, {"clamp": -1}, {"path": 1.5}, {"headers": 3}, {"header": True}])
def test_bad_count_is_refused(change):
    assert_refused(change, "switch of delay_cell_m0")


def test_switch_of_no_switch_is_refused():
    with pytest.raises(ColdstartError, match="not a member switch"):
        draw_switch({"member": "delay_cell_m0", "header": 2, "clamp": 1, "path": 1, "headers": 1})


# BLOCK
@pytest.fixture(scope="module", params=[BLOCK, NFET_BLOCK], ids=["pfet-paths", "nfet-path"])
def drawn(request):
    return draw_block(request.param, MEMBERS, STAGES)


def test_block_labels_every_port_and_member_output_in_the_top_cell(drawn):
    labels = metal_labels(drawn.cell)
    outputs = {f"out_m{index}" for index in range(len(BLOCK.switches))}
    assert set(BLOCK.ports) | outputs <= set(labels)
    for label in drawn.cell.labels:
        pinned = any(polygon.contain(label.origin) for polygon in pins(drawn.cell))
        assert pinned == (label.text in BLOCK.ports), f"{label.text}: pin {pinned}"


def test_block_places_each_ring_and_switch_once(drawn):
    names = sorted(reference.cell.name for reference in drawn.cell.references)
    assert names == ["member_supply_switch_m0", "member_supply_switch_m1", "ring_m0", "ring_m1"]


def test_member_output_runs_from_the_ring_to_the_switch(drawn):
    for member in drawn.members:
        _, x, y = member.ring.ports[OUTPUT]
        start = (x + member.ring_at[0], y + member.ring_at[1])
        _, box = member.switch_layout.pins[OUTPUT]
        end = (box[0] + member.switch_at[0] + ALONG, (box[1] + box[3]) // 2 + member.switch_at[1])
        label = drawn.probes[plan.output_net(member.switch.member)]
        wire = containing(drawn.cell, rules.METAL2, label[1], label[2])
        assert len(wire) == 1
        assert wire[0].contain((start[0] / 1000, start[1] / 1000)) and wire[0].contain((end[0] / 1000, end[1] / 1000))
        assert containing(drawn.cell, rules.VIA, *start)


def test_rail_bus_lies_in_line_with_the_ring_supply(drawn):
    for member in drawn.members:
        supply = member.ring.ports[SUPPLY][2] + member.ring_at[1]
        _, box = member.switch_layout.pins[plan.RAIL]
        assert (box[1] + box[3]) // 2 + member.switch_at[1] == supply
        assert box[3] - box[1] == 2 * ACROSS


def test_block_writes_its_cells_under_one_top(tmp_path):
    library = gdstk.read_gds(write_block(tmp_path / "startup_clock.gds", BLOCK, MEMBERS, STAGES))
    assert [cell.name for cell in library.top_level()] == ["startup_clock"]
    assert len(library.cells) == 5


def test_block_without_a_member_sizing_is_refused():
    with pytest.raises(ColdstartError, match="no sizing for member delay_cell_m1"):
        draw_block(BLOCK, {"delay_cell_m0": MEMBERS["delay_cell_m0"]}, STAGES)


def test_built_block_labels_every_port():
    from coldstart import trim
    for name in (plan.BLOCK_FILE, trim.SIZING_FILE, trim.RINGS_FILE):
        if not (BUILT_SIZING / name).is_file():
            pytest.fail(f"{name} is missing from {BUILT_SIZING}: run make sizing first")
    block = plan.read_block(BUILT_SIZING)
    layout = draw_block(block, {sizing.name: sizing for sizing, _ in trim.read_sizing(BUILT_SIZING)},
                        trim.read_rings(BUILT_SIZING))
    labels = metal_labels(layout.cell)
    assert set(block.ports) | {plan.output_net(member) for member in block.members} <= set(labels)
