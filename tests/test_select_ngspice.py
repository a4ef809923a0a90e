from concurrent.futures import ThreadPoolExecutor

import pytest

from coldstart import block, select, spice, trim
from conftest import JOBS, SIZING, TABLES

VDD = 0.1
RAIL_TOLERANCE = 2e-3    # V, the tool's rail against the operating point
CLOCK_TOLERANCE = 5e-3   # V, clk's DC levels, a tenth of half the supply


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
def operating_points(built, tmp_path_factory):
    """ngspice output of the switch decks at sf and fs and the select deck at fs, JOBS runs at a time. The kit's
    models take about 10 s to load in each run, and the fs switch deck expands two rings of 450 devices."""
    sizings, plans, serving, plan = built
    folder = tmp_path_factory.mktemp("select")
    decks = {}
    for corner in ("sf", "fs"):
        switch = next(found for found in plan.switches if found.member == serving[corner])
        decks[f"switch_{corner}"] = select.switch_deck(switch, sizings[switch.member], plans[switch.member], corner,
                                                       VDD)
    decks["select_fs"] = select.select_deck(plan, sizings, plans, plan.members.index(serving["fs"]), "fs", VDD)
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
def test_switch_rail_matches_ngspice(built, operating_points, corner):
    sizings, plans, serving, plan = built
    member = serving[corner]
    switch = next(found for found in plan.switches if found.member == member)
    sizing, stages = sizings[member], plans[member].stages
    tables = trim.load_corner(TABLES, corner)

    found = operating_point(operating_points[f"switch_{corner}"], f"switch_{corner}", "v(rail_on)", "v(rail_off)")
    selected = select.selected_level(switch, select.DrawCurve(sizing, stages, tables, VDD), tables, VDD)[0]
    unloaded = select.resting(switch, sizing, tables, VDD)[0]
    resting = select.loaded_rest(switch, sizing, stages, tables, VDD, unloaded)[0]
    for what, tool, spice_level in (("selected", selected, found["v(rail_on)"]),
                                    ("not selected", resting, found["v(rail_off)"])):
        assert tool == pytest.approx(spice_level, abs=RAIL_TOLERANCE), \
            f"{switch.cell} {what} at {corner}: tool {tool * 1e3:.2f} mV, ngspice {spice_level * 1e3:.2f} mV"


# CLOCK'S DC LEVELS AT FS

def test_clock_levels_at_fs_match_ngspice(built, operating_points):
    sizings, plans, serving, plan = built
    member = serving["fs"]
    selected = plan.members.index(member)
    count = len(plan.switches)
    names = [f"v(clk_{level})" for level in ("high", "low")]
    names += [f"v(rail{index}_{level})" for level in ("high", "low") for index in range(count)]
    found = operating_point(operating_points["select_fs"], "select_fs", *names)

    # The tool solves the select on the rails that ngspice found, so only the select itself is compared
    tables = trim.load_corner(TABLES, "fs")
    for level, high in (("high", True), ("low", False)):
        paths = [select.Path(switch, sizings[switch.member], found[f"v(rail{index}_{level})"], index == selected)
                 for index, switch in enumerate(plan.switches)]
        tool = select.clock_level(paths, tables, VDD, high)
        spice_level = found[f"v(clk_{level})"]
        assert tool == pytest.approx(spice_level, abs=CLOCK_TOLERANCE), \
            f"clk {level} at fs: tool {tool * 1e3:.2f} mV, ngspice {spice_level * 1e3:.2f} mV"
