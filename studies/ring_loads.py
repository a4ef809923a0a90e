# Usage: build/venv/bin/python studies/ring_loads.py, then in build/studies/ring_loads
# signoff run signoff/ring_loads.toml --only drawn
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from coldstart import netlist, trim  # noqa: E402
from coldstart.layout import write_cell, write_ring  # noqa: E402
from coldstart.sizing import Branch, CellSizing, RingPlan, load_branch  # noqa: E402
from generator_sizes import write_config  # noqa: E402

OUT = ROOT / "build" / "studies" / "ring_loads"

# The built members, and a member of 5 um pull-down fingers, each with a 3-finger load at 5 and 7 stages, of the
# longest finger that the member's cell has room for
FINGERS = 3
STAGES = (5, 7)
WIDE = CellSizing("delay_cell_w5n9", Branch(0.42, 4, 0.35), Branch(5.0, 9, 0.35))


def main():
    members = [sizing for sizing, _ in trim.read_sizing(ROOT / "build" / "sizing")] + [WIDE]
    cells = []
    for sizing in members:
        netlist.write(OUT / "cells" / f"{sizing.name}.spice", netlist.delay_cell(sizing))
        write_cell(OUT / "gds" / f"{sizing.name}.gds", sizing.name, sizing.delay_devices())
        cells.append(sizing.name)
        length, most = trim.load_room(sizing)
        if most < FINGERS:
            print(f"{sizing.name} has no room for {FINGERS} load fingers")
            continue
        for stages in STAGES:
            plan = RingPlan(stages, load_branch(FINGERS, length))
            name = sizing.name.replace("delay_cell_", "ring_", 1) + f"_load{FINGERS}_{stages}"
            netlist.write(OUT / "cells" / f"{name}.spice", netlist.ring(sizing, plan, name))
            write_ring(OUT / "gds" / f"{name}.gds", sizing, plan, name)
            cells.append(name)
    write_config(OUT, "ring_loads", cells)


if __name__ == "__main__":
    main()
