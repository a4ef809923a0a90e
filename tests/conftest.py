import csv
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from coldstart import kit, trim
from coldstart.sizing import Branch, CellSizing
from ngspice_sweep import transfer_curves

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "tables"
SIZING = ROOT / "build" / "sizing"
CASES = ROOT / "tests" / "cases" / "cell_model_cases.csv"
SUPPLIES = (0.1, 0.05)
COMMITTED_CELLS = sorted(path.stem for path in (ROOT / "cells").glob("*.spice")
                         if path.stem.startswith(("delay_cell_", "plain_inverter_")))
COMMITTED_SWITCHES = sorted(path.stem for path in (ROOT / "cells").glob("member_supply_switch_*.spice"))
COMMITTED_RINGS = sorted(path.stem for path in (ROOT / "cells").glob("ring_*.spice"))
JOBS = 2

def read_cases(path=CASES):
    rows = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    cases = []
    for row in csv.DictReader(rows):
        sizing = CellSizing(row["name"],
                            Branch(float(row["up_width"]), int(row["up_fingers"]), float(row["up_length"])),
                            Branch(float(row["down_width"]), int(row["down_fingers"]), float(row["down_length"])))
        cases.append((row["corner"], sizing))
    return cases


def built_members():
    """{corner: [the member predicted there, and the same cell with one pull-down finger less and more]}. A member
    of one pull-down finger takes one pull-up finger more for its neighbour of less k."""
    for name in (trim.SIZING_FILE, trim.TRIM_FILE):
        if not (SIZING / name).is_file():
            pytest.fail(f"{name} is missing from {SIZING}: run make sizing first")
    members = {sizing.name: sizing for sizing, _ in trim.read_sizing(SIZING)}
    found = {}
    for corner, (cell, _) in trim.read_trim(SIZING).items():
        if corner not in kit.CORNERS:
            continue
        chosen = members[cell]
        down = chosen.pull_down
        found[corner] = {"chosen": chosen}
        for offset, label in ((-1, "less"), (1, "more")):
            if down.fingers + offset >= 1:
                found[corner][label] = CellSizing(f"{chosen.name}_{label}", chosen.pull_up,
                                                  Branch(down.finger_width, down.fingers + offset, down.length))
            else:
                up = chosen.pull_up
                found[corner][label] = CellSizing(f"{chosen.name}_{label}", Branch(up.finger_width, up.fingers + 1,
                                                                                   up.length), down)
    return found


@pytest.fixture(scope="session")
def corner_tables():
    if not (TABLES / "nfet_tt.npz").is_file():
        pytest.fail(f"device tables are missing from {TABLES}: run make tables first")
    return {corner: trim.load_corner(TABLES, corner) for corner in kit.CORNERS}


@pytest.fixture(scope="session")
def ngspice_crossings(tmp_path_factory):
    """Crossings of every case cell and of the built class with its neighbours, one ngspice run per corner."""
    by_corner = {corner: [] for corner in kit.CORNERS}
    for corner, sizing in read_cases():
        by_corner[corner].append(sizing)
    for corner, sizings in built_members().items():
        by_corner[corner] += list(sizings.values())

    def run(corner):
        return transfer_curves(tmp_path_factory.mktemp(f"transfer_{corner}"), corner, SUPPLIES, by_corner[corner])

    found = {}
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        for corner, crossings in zip(by_corner, pool.map(run, by_corner)):
            found.update({(corner, *key): value for key, value in crossings.items()})
    return found
