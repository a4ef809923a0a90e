# Usage: build/venv/bin/python studies/session_load.py [copies], after make wiring
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from coldstart import kit, load_time, spice  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted"
PATTERNS = {**load_time.LOAD_PATTERNS, "parsing": re.compile(r"Netlist parsing time\s*=\s*(\S+)")}
OUT = ROOT / "build" / "studies" / "session_load"
RINGS = ("ring_m0", "ring_m1", "ring_m2")
COPIES = 2          # two copies of the three rings hold 1,860 devices
SUPPLY = 0.1


def deck(copies):
    """The extracted member rings written into the deck, each instantiated copies times, and no analysis."""
    lines = [f"* session load: {copies} copies of {', '.join(RINGS)}, extracted", *kit.deck_header("tt")]
    # ngspice refuses a deck without an element, so the supply and its load are in every deck
    lines += [f"vdd vdd 0 {SUPPLY!r}", "rdd vdd 0 1meg"]
    if copies:
        for ring in RINGS:
            lines += (EXTRACTED / f"{ring}.spice").read_text().splitlines()
        for copy in range(1, copies + 1):
            lines += [f"x{copy}_{ring} vdd 0 out{copy}_{ring} {ring}" for ring in RINGS]
    # quit ends the batch run before ngspice asks for an analysis
    lines += [".control", "set num_threads=1", "rusage all", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def times(text):
    found = {}
    for key in ("loading", "expansion", "parsing"):
        match = PATTERNS[key].search(text)
        if not match:
            raise SystemExit(f"session load: ngspice printed no {key} time")
        found[key] = float(match.group(1))
    return found


def main():
    copies = int(sys.argv[1]) if len(sys.argv) > 1 else COPIES
    rows = []
    # The kit's model sections load whatever the deck holds, so a deck of the header alone gives that share.
    for count in (0, copies):
        name = f"rings_x{count}"
        OUT.mkdir(parents=True, exist_ok=True)
        (OUT / f"{name}.sp").write_text(deck(count))
        devices = load_time.extracted_devices(OUT / f"{name}.sp")
        start = time.monotonic()
        found = times(spice.run(deck(count), OUT, name, timeout=1200))
        rows.append((name, devices, found, time.monotonic() - start))

    # ngspice times the parsing inside the expansion span, so the load is loading plus expansion
    print("| deck | kit devices | loading (s) | expansion (s) | of it parsing (s) | load (s) | wall (s) "
          "| load over the header alone (s) | load_seconds (s) |")
    print("| --- | --- | --- | --- | --- | --- | --- | --- | --- |")
    base = rows[0][2]["loading"] + rows[0][2]["expansion"]
    for name, devices, found, wall in rows:
        load = found["loading"] + found["expansion"]
        print(f"| {name} | {devices} | {found['loading']:.1f} | {found['expansion']:.1f} | {found['parsing']:.1f} "
              f"| {load:.1f} | {wall:.1f} | {load - base:.1f} | {load_time.load_seconds(devices):.1f} |")


if __name__ == "__main__":
    main()
