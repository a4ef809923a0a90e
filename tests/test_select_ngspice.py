from concurrent.futures import ThreadPoolExecutor

import pytest

from coldstart import block, operating_points, select, spice, trim
from conftest import JOBS, SIZING, TABLES

VDD = 0.1
RAIL_TOLERANCE = 2e-3    # V, the tool's rail against the operating point
CLOCK_TOLERANCE = 5e-3   # V, clk's DC levels, a tenth of half the supply
LEAK_TOLERANCE = 0.1     # of an unselected switch's leak
EDGE_TOLERANCE = 0.1     # of the current that the selected path pushes into clk at half the supply


@pytest.fixture(scope="module")
def built():
    for name in (trim.SIZING_FILE, trim.RINGS_FILE, trim.TRIM_FILE, block.BLOCK_FILE):
        if not (SIZING / name).is_file():
            pytest.fail(f"{name} is missing from {SIZING}: run make sizing first")
    if not (TABLES / "pfet_fs.npz").is_file():
        pytest.fail(f"device tables are missing from {TABLES}: run make tables first")
    sizings = {sizing.name: sizing for sizing, _ in trim.read_sizing(SIZING)}
    plans = trim.read_rings(SIZING)
    serving = {point: cell for point, (cell, _) in trim.read_trim(SIZING).items()}
    return sizings, plans, serving, block.read_block(SIZING)


@pytest.fixture(scope="module")
def spice_points(built, tmp_path_factory):
    """ngspice output of the switch decks at sf and fs, the select deck at fs and the edge decks at tt, JOBS runs
    at a time. The kit's models take about 10 s to load in each run, and the fs switch deck expands two rings of
    450 devices."""
    sizings, plans, serving, plan = built
    folder = tmp_path_factory.mktemp("select")
    decks = {}
    for corner in ("sf", "fs"):
        switch = next(found for found in plan.switches if found.member == serving[corner])
        decks[f"switch_{corner}"] = operating_points.switch_deck(switch, sizings[switch.member],
                                                                 plans[switch.member], corner, VDD)
    decks["select_fs"] = operating_points.select_deck(plan, sizings, plans, plan.members.index(serving["fs"]), "fs",
                                                      VDD)
    switch = next(found for found in plan.switches if found.member == serving["tt"])
    for rising in (True, False):
        decks[f"edge_tt_{'rise' if rising else 'fall'}"] = operating_points.edge_deck(
            switch, sizings[switch.member], plans[switch.member], "tt", VDD, rising)
    with ThreadPoolExecutor(JOBS) as pool:
        texts = pool.map(lambda name: spice.run(decks[name], folder, name), decks)
        return dict(zip(decks, texts))


def operating_point(text, name, *vectors):
    values = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in vectors:
            values[parts[0].strip()] = float(parts[1])
    missing = [vector for vector in vectors if vector not in values]
    if missing:
        pytest.fail(f"{name}: ngspice printed no {', '.join(missing)}")
    return values


# SUPPLY SWITCH, BOTH STATES, WITH THE RING AS LOAD

@pytest.mark.parametrize("corner", ["sf", "fs"])
def test_switch_rail_matches_ngspice(built, spice_points, corner):
    sizings, plans, serving, plan = built
    member = serving[corner]
    switch = next(found for found in plan.switches if found.member == member)
    sizing, stages = sizings[member], plans[member].stages
    tables = trim.load_corner(TABLES, corner)

    found = operating_point(spice_points[f"switch_{corner}"], f"switch_{corner}", "v(rail_on)", "v(rail_off)",
                            "i(vdd_off)")
    selected = select.selected_level(switch, select.DrawCurve(sizing, stages, tables, VDD), tables, VDD)[0]
    unloaded = select.resting(switch, sizing, tables, VDD)[0]
    resting, _, leak = select.loaded_rest(switch, sizing, stages, tables, VDD, unloaded)
    for what, tool, spice_level in (("selected", selected, found["v(rail_on)"]),
                                    ("not selected", resting, found["v(rail_off)"])):
        assert tool == pytest.approx(spice_level, abs=RAIL_TOLERANCE), \
            f"{switch.cell} {what} at {corner}: tool {tool * 1e3:.2f} mV, ngspice {spice_level * 1e3:.2f} mV"

    # The unselected switch's supply current is its header's leak; ngspice counts it into the source as negative
    assert leak == pytest.approx(-found["i(vdd_off)"], rel=LEAK_TOLERANCE), \
        f"{switch.cell} leak at {corner}: tool {leak:.4g} A, ngspice {-found['i(vdd_off)']:.4g} A"


# CLOCK'S DC LEVELS AT FS

def test_clock_levels_at_fs_match_ngspice(built, spice_points):
    sizings, plans, serving, plan = built
    member = serving["fs"]
    selected = plan.members.index(member)
    count = len(plan.switches)
    names = [f"v(clk_{level})" for level in ("high", "low")]
    names += [f"v(rail{index}_{level})" for level in ("high", "low") for index in range(count)]
    found = operating_point(spice_points["select_fs"], "select_fs", *names)

    # The tool solves the select on the rails that ngspice found, so only the select itself is compared
    tables = trim.load_corner(TABLES, "fs")
    for level, high in (("high", True), ("low", False)):
        paths = [select.Path(switch, sizings[switch.member], found[f"v(rail{index}_{level})"], index == selected)
                 for index, switch in enumerate(plan.switches)]
        tool = select.clock_level(paths, tables, VDD, high)
        spice_level = found[f"v(clk_{level})"]
        assert tool == pytest.approx(spice_level, abs=CLOCK_TOLERANCE), \
            f"clk {level} at fs: tool {tool * 1e3:.2f} mV, ngspice {spice_level * 1e3:.2f} mV"


# SELECTED PATH INTO CLK AT HALF THE SUPPLY, AT TT

@pytest.mark.parametrize("rising", [True, False])
def test_edge_current_at_tt_matches_ngspice(built, spice_points, rising):
    sizings, plans, serving, plan = built
    switch = next(found for found in plan.switches if found.member == serving["tt"])
    name = f"edge_tt_{'rise' if rising else 'fall'}"
    found = operating_point(spice_points[name], name, "v(rail)", "i(vclk)")
    tables = trim.load_corner(TABLES, "tt")
    path = select.Path(switch, sizings[switch.member], found["v(rail)"], True)
    seconds = select.edge_time(path, tables, VDD, rising)
    current = select.CLOCK_LOAD * (VDD / 2) / seconds
    # i(vclk) is the current from clk into the holding source, the path's push
    pushed = found["i(vclk)"] if rising else -found["i(vclk)"]
    assert pushed > 0, f"{name}: the path pushes clk the wrong way in ngspice ({found['i(vclk)']:.4g} A)"
    assert current == pytest.approx(pushed, rel=EDGE_TOLERANCE), \
        f"{name}: tool {current:.4g} A, ngspice {pushed:.4g} A"
