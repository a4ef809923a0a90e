import json
import math

import pytest

from coldstart import ColdstartError, block, select
from coldstart.block import Block, Switch
from coldstart.select import SwitchLevels

VDD = 0.1
MEMBERS = [f"delay_cell_m{index}" for index in range(4)]


def levels(selected=0.095, resting=0.035, gain=0.5):
    return SwitchLevels(selected, resting, 1e-10, 1e-9, gain, resting, resting / 2)


# SWITCH RULES

def test_a_selected_level_just_over_its_bound_meets():
    assert select.meets(levels(selected=select.SELECTED_LEVEL * VDD + 1e-6), VDD) == []


def test_a_selected_level_just_under_its_bound_fails():
    found = select.meets(levels(selected=select.SELECTED_LEVEL * VDD - 1e-6), VDD)
    assert len(found) == 1 and "selected level" in found[0]


def test_a_resting_gain_just_under_one_meets_and_just_over_fails():
    assert select.meets(levels(gain=0.999), VDD) == []
    assert "cell gain" in select.meets(levels(gain=1.001), VDD)[0]


def test_a_cell_with_no_threshold_at_rest_is_no_pass():
    assert "cell gain" in select.meets(levels(gain=math.nan), VDD)[0]


def test_an_unselectable_point_judges_the_rest_only():
    assert select.meets(levels(selected=math.nan), VDD) == []


def test_least_count_search_finds_the_edge_and_refuses_none():
    assert select._least(lambda count: count >= 13, 96) == 13
    assert select._least(lambda count: count >= 1, 96) == 1
    assert select._least(lambda count: count >= 97, 96) is None


# SELECT NODE

def fake_swings(monkeypatch, table):
    """clock_swing from a table of (selected member, unselected member or None, copies): swing."""
    def swing(paths, tables, vdd):
        selected = next(path for path in paths if path.selected)
        others = [path for path in paths if not path.selected]
        key = (selected.switch.member, others[0].switch.member if others else None,
               others[0].copies if others else 0)
        return table(*key), math.nan, math.nan
    monkeypatch.setattr(select, "clock_swing", swing)


def node_inputs():
    serving = {"tt": MEMBERS[0], "fs": MEMBERS[1]}
    found = {name: {point: levels() for point in serving} for name in MEMBERS[:2]}
    switches = {name: Switch(name, 1, 1, 1) for name in MEMBERS[:2]}
    sizings = {name: None for name in MEMBERS[:2]}
    return serving, found, sizings, switches, {point: None for point in serving}


@pytest.mark.parametrize("margin, expected", [(1e-6, 3), (-1e-6, 2)])
def test_paths_per_node_at_a_swing_just_past_its_bound(monkeypatch, margin, expected):
    def table(selected, other, copies):
        return select.LEAST_SWING + (margin if copies == 2 else 0.1 if copies < 2 else -0.1)
    fake_swings(monkeypatch, table)
    assert select.paths_per_node(*node_inputs(), VDD) == expected


@pytest.mark.parametrize("weak", MEMBERS[:2])
def test_paths_per_node_takes_the_worst_unselected_member_in_either_order(monkeypatch, weak):
    # the member named weak pulls clk harder as an unselected path; both orders of the two give P = 1
    serving, found, sizings, switches, tables = node_inputs()
    serving = {"tt": MEMBERS[2]}
    found = {name: {"tt": levels()} for name in MEMBERS[:3]}
    switches = {name: Switch(name, 1, 1, 1) for name in MEMBERS[:3]}

    def table(selected, other, copies):
        return 0.9 if other is None else 0.3 if other == weak else 0.9
    fake_swings(monkeypatch, table)
    assert select.paths_per_node(serving, found, {name: None for name in switches}, switches, {"tt": None}, VDD) == 1


def test_groups_leave_a_bank_that_one_node_holds_ungrouped():
    assert select.groups(MEMBERS, 4) == ()


def test_groups_split_in_balance_order():
    assert select.groups(MEMBERS, 2) == ((MEMBERS[0], MEMBERS[1]), (MEMBERS[2], MEMBERS[3]))


def test_a_bank_that_no_grouping_serves_fails_with_a_message():
    five = MEMBERS + ["delay_cell_m4"]
    with pytest.raises(select.Unreachable, match="5 members need 3 groups of at most 2 paths"):
        select.groups(five, 2)
    with pytest.raises(select.Unreachable, match="even with one path"):
        select.groups(MEMBERS, 0)


# CURRENT AND AREA

def test_block_current_adds_every_unselected_leak_and_not_the_selected_one():
    found = {name: {"fs": SwitchLevels(0.09, 0.035, (index + 1) * 1e-10, (index + 1) * 1e-9, 0.5)}
             for index, name in enumerate(MEMBERS)}
    current = select.block_current(MEMBERS, {"fs": MEMBERS[3]}, found)["fs"]
    assert current["leak"] == pytest.approx(6e-9, rel=1e-12)
    assert current["ring"] == pytest.approx(4e-10, rel=1e-12)
    assert current["total"] == pytest.approx(6.4e-9, rel=1e-12)


def test_header_area_counts_both_headers_of_a_two_header_switch():
    one = select.switch_area(Switch(MEMBERS[0], 3, 1, 1))
    two = select.switch_area(Switch(MEMBERS[0], 3, 1, 1, headers=2))
    assert one == pytest.approx(3 * 0.42 * 0.35, rel=1e-12)
    assert two == pytest.approx(2 * one, rel=1e-12)


# PLAN FILE AND NETLISTS

def test_block_plan_round_trip(tmp_path):
    plan = Block(tuple(Switch(name, index + 1, 2, 1) for index, name in enumerate(MEMBERS)))
    block.write_block(plan, tmp_path, {"paths_per_node": 4})
    assert block.read_block(tmp_path) == plan


def test_missing_block_plan_fails(tmp_path):
    with pytest.raises(ColdstartError, match="is missing"):
        block.read_block(tmp_path)


@pytest.mark.parametrize("change", [
    lambda table: table["switches"][0].update(header=0),
    lambda table: table["switches"][0].update(header=1.5),
    lambda table: table["switches"][0].pop("clamp"),
    lambda table: table["switches"].reverse(),
    lambda table: table.update(finger={"width": 1.0, "length": 0.35}),
    lambda table: table.update(groups="none"),
    lambda table: table["switches"][1].update(member="delay_cell_m0"),
    lambda table: table["switches"][0].update(headers=3),
])
def test_garbled_block_plan_fails(tmp_path, change):
    plan = Block(tuple(Switch(name, 2, 1, 1) for name in MEMBERS))
    block.write_block(plan, tmp_path)
    table = json.loads((tmp_path / block.BLOCK_FILE).read_text())
    change(table)
    (tmp_path / block.BLOCK_FILE).write_text(json.dumps(table))
    with pytest.raises(ColdstartError, match="garbled"):
        block.read_block(tmp_path)


def test_unparsable_block_plan_fails(tmp_path):
    (tmp_path / block.BLOCK_FILE).write_text("{")
    with pytest.raises(ColdstartError, match="garbled"):
        block.read_block(tmp_path)


def test_a_grouped_plan_is_refused_until_it_is_built():
    with pytest.raises(ColdstartError, match="grouped select"):
        Block(tuple(Switch(name, 2, 1, 1) for name in MEMBERS), ((MEMBERS[0], MEMBERS[1]), (MEMBERS[2], MEMBERS[3])))


def test_switch_netlist_has_one_instance_per_finger_on_its_nets():
    text = block.switch_netlist(Switch(MEMBERS[1], 3, 2, 1))
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert len(lines) == 3 + 2 + 1 + 1
    assert all("sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35" in line and " m=" not in line for line in lines)
    headers = [line.split()[1:5] for line in lines if line.startswith("XMH")]
    assert headers == [["rail", "sel_n", "vdd", "vdd"]] * 3
    assert [line.split()[1:5] for line in lines if line.startswith("XMC")] == [["vss", "sel", "rail", "vdd"]] * 2
    assert [line.split()[1:5] for line in lines if line.startswith("XMP")] == [["path", "sel_n", "out", "vdd"],
                                                                              ["clk", "sel_n", "path", "vdd"]]


def test_two_header_switch_clamps_its_middle_node():
    text = block.switch_netlist(Switch(MEMBERS[0], 2, 1, 1, headers=2))
    nets = [line.split()[1:4] for line in text.splitlines() if line.startswith("X")]
    assert ["middle", "sel_n", "vdd"] in nets and ["rail", "sel_n", "middle"] in nets
    assert ["vss", "sel", "middle"] in nets and ["vss", "sel", "rail"] in nets


def test_block_netlist_joins_each_ring_to_its_switch():
    plan = Block(tuple(Switch(name, 2, 1, 1) for name in MEMBERS))
    lines = block.block_netlist(plan).splitlines()
    assert lines[2] == ".subckt startup_clock vdd vss clk sel_n0 sel_n1 sel_n2 sel_n3 sel0 sel1 sel2 sel3"
    assert "xring_m2 rail_m2 vss out_m2 ring_m2" in lines
    assert "xswitch_m2 vdd vss sel_n2 sel2 rail_m2 out_m2 clk member_supply_switch_m2" in lines
