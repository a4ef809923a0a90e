# Usage: build/venv/bin/python studies/generator_sizes.py, then in build/studies/generator_sizes
# signoff run signoff/generator_sizes.toml --only drawn
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from coldstart import netlist  # noqa: E402
from coldstart.layout import write_cell  # noqa: E402
from coldstart.sizing import Branch, CellSizing  # noqa: E402

OUT = ROOT / "build" / "studies" / "generator_sizes"

# Wide fingers, odd pull-down counts, two long pull-ups, short devices of one finger, and a pull-down ten times
# the pull-up, whose out link needs a met1 jog in the channel, and the 5 um pull-down fingers of the widest table
SIZINGS = {
    "w1": CellSizing("delay_cell_w1", Branch(1.0, 1, 4.0), Branch(1.0, 2, 0.35)),
    "odd": CellSizing("delay_cell_odd", Branch(0.42, 1, 4.0), Branch(0.42, 3, 0.35)),
    "n2": CellSizing("delay_cell_n2", Branch(0.42, 2, 8.0), Branch(1.0, 5, 0.35)),
    "short": CellSizing("delay_cell_short", Branch(0.42, 1, 0.35), Branch(0.42, 1, 0.35)),
    "k10": CellSizing("delay_cell_k10", Branch(0.42, 1, 0.35), Branch(0.42, 10, 0.35)),
    "w5": CellSizing("delay_cell_w5", Branch(0.42, 1, 4.0), Branch(5.0, 5, 0.35)),
    "w5n9": CellSizing("delay_cell_w5n9", Branch(0.42, 4, 0.35), Branch(5.0, 9, 0.35)),
}


def write_config(out, name, cells):
    """A signoff configuration of the study's cells under out/signoff, with the locked limits of the project."""
    limits = Path("..", "..", "..", "signoff", "startup_clock.limits.toml").as_posix()
    config = [f'include = "{limits}"', "", "[library]", f"cells = {cells!r}".replace("'", '"'),
              'layout = "gds/{cell}.gds"', 'schematic = "cells/{cell}.spice"', "", "[spice]", 'options = "gmin=1e-15"']
    netlist.write(out / "signoff" / f"{name}.toml", "\n".join(config) + "\n")
    print(f"wrote {len(cells)} cells and signoff/{name}.toml under {out}")


def main():
    cells = []
    for tag, sizing in SIZINGS.items():
        inverter = f"plain_inverter_{tag}"
        netlist.write(OUT / "cells" / f"{sizing.name}.spice", netlist.delay_cell(sizing))
        netlist.write(OUT / "cells" / f"{inverter}.spice", netlist.plain_inverter(sizing, inverter))
        write_cell(OUT / "gds" / f"{sizing.name}.gds", sizing.name, sizing.delay_devices())
        write_cell(OUT / "gds" / f"{inverter}.gds", inverter, sizing.inverter_devices())
        cells += [sizing.name, inverter]
    write_config(OUT, "generator_sizes", cells)


if __name__ == "__main__":
    main()
