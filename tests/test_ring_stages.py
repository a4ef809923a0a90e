import re
from pathlib import Path

import pytest

from coldstart import ColdstartError

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "cells"
CASES = ROOT / "tests" / "cases"
STAGE_CELL = "delay_cell_"


def ring_loop(text, name):
    """Stage instances of the loop through n1 of ring subcircuit name, in order, from its netlist text."""
    body = re.search(rf"^\.subckt {re.escape(name)}\b(.*?)$(.*?)^\.ends\b", text, re.M | re.S | re.I)
    if not body:
        raise ColdstartError(f"no subcircuit {name} in its netlist")
    ports = set(body.group(1).split())
    drives = {}
    for line in body.group(2).splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if not fields[0].lower().startswith("x") or len(fields) != 6:
            raise ColdstartError(f"{name}: line {line.strip()!r} is not an instance of a four-port cell")
        instance, node_in, node_out, _, _, cell = fields
        # the buffer drives a port, the stages drive inner nodes
        if cell.startswith(STAGE_CELL) and node_out not in ports:
            drives.setdefault(node_in, []).append((instance, node_out))
    loop, node = [], "n1"
    while True:
        stages = drives.get(node, [])
        if len(stages) != 1:
            raise ColdstartError(f"{name}: node {node} drives {len(stages)} stages of the loop instead of one")
        instance, node = stages[0]
        if instance in loop:
            raise ColdstartError(f"{name}: the loop through n1 does not close on n1")
        loop.append(instance)
        if node == "n1":
            return loop


def odd_ring_faults(folder):
    paths = sorted(Path(folder).glob("ring_*.spice"))
    if not paths:
        raise ColdstartError(f"no ring netlists in {folder}: run make schematics first")
    faults = []
    for path in paths:
        stages = len(ring_loop(path.read_text(), path.stem))
        if stages % 2 == 0:
            faults.append(f"{path.stem} has an even ring of {stages} stages")
    return faults


def test_every_built_ring_has_an_odd_stage_count():
    faults = odd_ring_faults(BUILT)
    assert not faults, "; ".join(faults)


@pytest.mark.parametrize("stages", [5, 6, 7])
def test_the_loop_is_counted_through_n1(tmp_path, stages):
    lines = [f".subckt ring_m9 vdd vss out"]
    lines += [f"xs{index} n{index} n{index % stages + 1} vdd vss delay_cell_m9" for index in range(1, stages + 1)]
    lines += ["xbuf n1 out vdd vss delay_cell_m9", ".ends ring_m9"]
    (tmp_path / "ring_m9.spice").write_text("\n".join(lines) + "\n")
    assert len(ring_loop((tmp_path / "ring_m9.spice").read_text(), "ring_m9")) == stages
    assert odd_ring_faults(tmp_path) == ([] if stages % 2 else [f"ring_m9 has an even ring of {stages} stages"])


@pytest.mark.parametrize("damage, word", [
    ("open", "node n3 drives 0 stages"),
    ("two", "node n2 drives 2 stages"),
    ("resistor", "is not an instance of a four-port cell"),
    ("name", "no subcircuit ring_m9"),
])
def test_a_broken_ring_netlist_fails(tmp_path, damage, word):
    lines = [".subckt ring_m9 vdd vss out",
             "xs1 n1 n2 vdd vss delay_cell_m9", "xs2 n2 n3 vdd vss delay_cell_m9", "xs3 n3 n1 vdd vss delay_cell_m9",
             "xbuf n1 out vdd vss delay_cell_m9", ".ends ring_m9"]
    if damage == "open":
        lines[3] = "xs3 n4 n1 vdd vss delay_cell_m9"
    elif damage == "two":
        lines.insert(3, "xs2b n2 n3 vdd vss delay_cell_m9")
    elif damage == "resistor":
        lines.insert(2, "r1 n1 n2 1k")
    elif damage == "name":
        lines[0], lines[-1] = ".subckt ring_m8 vdd vss out", ".ends ring_m8"
    (tmp_path / "ring_m9.spice").write_text("\n".join(lines) + "\n")
    with pytest.raises(ColdstartError, match=word):
        odd_ring_faults(tmp_path)


def test_no_ring_netlists_fail(tmp_path):
    with pytest.raises(ColdstartError, match="no ring netlists"):
        odd_ring_faults(tmp_path)
