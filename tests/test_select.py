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


# SELECT PATH CHOICE

def fake_edges(monkeypatch, shares):
    """_slowest_edge from a table of (kind, fingers): share of the period."""
    def slowest(switch, sizing, serving, levels, tables, hz, vdd):
        return shares.get((switch.path_kind, switch.path), 10.0), "tt"
    monkeypatch.setattr(select, "_slowest_edge", slowest)


def test_paths_within_the_edge_share_are_kept_and_one_just_past_is_not(monkeypatch):
    fake_edges(monkeypatch, {("pfet", 2): select.EDGE_SHARE - 1e-6, ("nfet", 3): select.EDGE_SHARE + 1e-6})
    choices, limited = select.path_choices(Switch(MEMBERS[0], 1, 1, 1), None, ["tt"], {}, {}, {}, VDD)
    assert not limited
    assert {(found.path_kind, found.path) for found in choices} == {("pfet", 2)}


def test_a_buffer_limited_member_keeps_paths_within_the_bound_of_its_fastest_edge(monkeypatch):
    fastest = 2 * select.EDGE_SHARE
    fake_edges(monkeypatch, {("nfet", 8): fastest, ("nfet", 6): select.BUFFER_BOUND * fastest - 1e-6,
                             ("nfet", 4): select.BUFFER_BOUND * fastest + 1e-6})
    choices, limited = select.path_choices(Switch(MEMBERS[0], 1, 1, 1), None, ["tt"], {}, {}, {}, VDD)
    assert limited
    assert {found.path for found in choices} == {6, 8}


def test_path_choices_are_the_table_sizes_only(monkeypatch):
    fake_edges(monkeypatch, {})
    seen = []
    monkeypatch.setattr(select, "_slowest_edge",
                        lambda switch, *rest: (seen.append(switch) or 0.0, "tt"))
    select.path_choices(Switch(MEMBERS[0], 1, 1, 1), None, ["tt"], {}, {}, {}, VDD)
    assert {(found.path_kind, found.path_width, found.path_length) for found in seen} == {
        ("pfet", 0.42, 1.0), ("pfet", 0.42, 2.0), ("nfet", 5.0, 0.35)}
    assert {found.path for found in seen} == set(select.PATH_FINGERS)


def test_fewest_fingers_first_and_a_pfet_on_a_tie():
    options = [Switch(MEMBERS[0], 1, 1, 3, path_kind="nfet", path_width=5.0),
               Switch(MEMBERS[0], 1, 1, 2, path_kind="nfet", path_width=5.0),
               Switch(MEMBERS[0], 1, 1, 2, path_length=1.0)]
    assert select._fewest(options) == options[2]
    assert select._fewest(list(reversed(options))) == options[2]


@pytest.mark.parametrize("better", [0, 1])
def test_path_search_takes_the_option_that_raises_the_worst_swing(monkeypatch, better):
    options = [Switch(MEMBERS[0], 1, 1, fingers, path_kind="nfet", path_width=5.0) for fingers in (1, 2, 3)]
    monkeypatch.setattr(select, "path_choices", lambda switch, *rest: (options, False))
    rank = {1: 0.40, 2: 0.55 if better == 0 else 0.50, 3: 0.50 if better == 0 else 0.55}

    def worst(trials):
        return [rank[trial[MEMBERS[0]].path] for trial in trials]
    chosen, limited = select.choose_paths([MEMBERS[0]], {MEMBERS[0]: options[0]}, {MEMBERS[0]: None},
                                          {MEMBERS[0]: {}}, {"tt": MEMBERS[0]}, {}, {}, VDD, worst)
    assert chosen[MEMBERS[0]].path == (2 if better == 0 else 3)
    assert limited == []


def test_path_search_keeps_the_fewest_fingers_where_nothing_gains_a_step(monkeypatch):
    options = [Switch(MEMBERS[0], 1, 1, fingers, path_kind="nfet", path_width=5.0) for fingers in (1, 2)]
    monkeypatch.setattr(select, "path_choices", lambda switch, *rest: (options, True))

    def worst(trials):
        return [0.5 + (select.SWING_STEP / 2 if trial[MEMBERS[0]].path == 2 else 0) for trial in trials]
    chosen, limited = select.choose_paths([MEMBERS[0]], {MEMBERS[0]: options[0]}, {MEMBERS[0]: None},
                                          {MEMBERS[0]: {}}, {"tt": MEMBERS[0]}, {}, {}, VDD, worst)
    assert chosen[MEMBERS[0]].path == 1 and limited == [MEMBERS[0]]


@pytest.mark.parametrize("change", [
    {"path_kind": "nokind"},
    {"path_kind": "nfet", "path_width": 5.0, "path_length": 1.0},
    {"path_kind": "pfet", "path_width": 5.0},
    {"path_kind": "pfet", "path_length": 4.0},
    {"path_length": True},
])
def test_a_select_path_outside_the_tables_is_refused(change):
    with pytest.raises(ColdstartError, match="select"):
        Switch(MEMBERS[0], 1, 1, 1, **change)


def test_nfet_path_is_gated_by_sel_with_its_body_on_vss():
    devices = [device for device in Switch(MEMBERS[0], 1, 1, 2, path_kind="nfet", path_width=5.0).devices()
               if device.name.startswith("MP")]
    assert {(device.kind, device.gate, device.body, device.finger_width, device.fingers) for device in devices} == {
        ("nfet", "sel", "vss", 5.0, 2)}


def test_edge_time_is_infinite_where_the_path_pushes_the_wrong_way(monkeypatch):
    monkeypatch.setattr(select, "device_current", lambda *rest: 1e-12)
    monkeypatch.setattr(select, "_solve", lambda model, start, what: start)
    monkeypatch.setattr(select, "_path_devices", lambda path, index, tables, vdd, high: (
        [Switch(MEMBERS[0], 1, 1, 1).devices()[-1]], {}, {"sel_n": 0.0, "path": 0.05, "vdd": VDD}, []))
    monkeypatch.setattr(select, "_network", lambda *rest: type("Model", (), {
        "voltages": lambda self, vin, values: {}})())
    path = select.Path(Switch(MEMBERS[0], 1, 1, 1), None, 0.09, True)
    # MP2 has clk on its drain, so a positive drain-to-source current leaves clk
    assert select.edge_time(path, None, VDD, rising=True) == math.inf
    assert select.edge_time(path, None, VDD, rising=False) == pytest.approx(
        select.CLOCK_LOAD * VDD / 2 / 1e-12, rel=1e-12)


# BLOCK REPORT AND SESSION LOAD

def test_session_load_fails_where_ngspice_prints_no_time(monkeypatch, tmp_path):
    from coldstart import load_time, spice
    monkeypatch.setattr(spice, "run", lambda deck, folder, name, timeout=0: "Netlist loading time = 10.2\n")
    with pytest.raises(ColdstartError, match="no expansion time"):
        load_time.session_load(tmp_path / "block.spice", "startup_clock", ("vdd", "vss", "clk"), tmp_path)


def test_session_load_reads_both_times(monkeypatch, tmp_path):
    from coldstart import load_time, spice
    text = "Netlist loading time = 10.5\nSubckt and Param expansion time = 24.75\n"
    monkeypatch.setattr(spice, "run", lambda deck, folder, name, timeout=0: text)
    assert load_time.session_load(tmp_path / "block.spice", "startup_clock", ("vdd", "vss"), tmp_path) == (10.5, 24.75)


def test_block_report_refuses_a_plan_without_figures(tmp_path, capsys):
    from coldstart.__main__ import main
    block.write_block(Block(tuple(Switch(name, 2, 1, 1) for name in MEMBERS)), tmp_path)
    assert main(["block-report", "--sizing", str(tmp_path), "--extracted", str(tmp_path),
                 "--out", str(tmp_path / "block.md")]) == 1
    assert "has no figures" in capsys.readouterr().err
