# Usage: build/venv/bin/python studies/ring_frequency.py, after make wiring
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tests")]

from coldstart import ring, trim  # noqa: E402
from ngspice_ring import ring_frequency  # noqa: E402

SUPPLY = 0.1
STAGES = 5
JOBS = 2
OUT = ROOT / "build" / "studies" / "ring_frequency"
VIEWS = {"schematic": ROOT / "cells", "extracted": ROOT / "build" / "extracted"}


def main():
    members = {sizing.name: sizing for sizing, _ in trim.read_sizing(ROOT / "build" / "sizing")}
    cases = []
    for point, (cell, _) in trim.read_trim(ROOT / "build" / "sizing").items():
        tables = trim.load_corner(ROOT / "build" / "tables", point)
        for view, folder in VIEWS.items():
            wiring = ring.stage_wiring(ROOT / "build" / "sizing", cell) if view == "extracted" else None
            for buffered in (False, True):
                start = time.perf_counter()
                model = ring.frequency(members[cell], tables, SUPPLY, STAGES, wiring, buffered)
                cases.append((point, cell, view, buffered, model, time.perf_counter() - start, folder / f"{cell}.spice"))

    def run(case):
        point, cell, view, buffered, model, _, netlist = case
        name = f"{cell}_{point}_{view}{'_buffered' if buffered else ''}"
        return ring_frequency(OUT / name, "ring", netlist, cell, point, STAGES, SUPPLY, model, buffered)

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        measured = list(pool.map(run, cases))

    print("| point | member | view | buffer | model (Hz) | ngspice (Hz) | model / ngspice | model time (s) |")
    print("| --- | --- | --- | --- | --- | --- | --- | --- |")
    for (point, cell, view, buffered, model, seconds, _), found in zip(cases, measured):
        print(f"| {point} | {cell} | {view} | {'yes' if buffered else 'no'} | {model:.1f} | {found:.1f} | "
              f"{model / found:.3f} | {seconds:.2f} |")


if __name__ == "__main__":
    main()
