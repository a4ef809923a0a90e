import re
from pathlib import Path

from coldstart import ColdstartError, kit, netlist, spice, trim, vtc

STEPS = 1000

# The agreement that doc/cells.md states for the cell model against ngspice
THRESHOLD_TOLERANCE = 0.3e-3  # V
GAIN_TOLERANCE = 0.02


def transfer_curves(folder, corner, supplies, sizings):
    """DC transfer curves of the delay cell and plain inverter of each sizing at each supply, from one ngspice run.

    Returns {(sizing name, supply): (cell crossing, inverter crossing)}.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"* transfer curves of {len(sizings)} cells at {corner}", *kit.deck_header(corner)]
    for sizing in sizings:
        lines += netlist.delay_cell(sizing).splitlines()
        lines += netlist.plain_inverter(sizing, f"{sizing.name}_inverter").splitlines()
    lines += ["vin in 0 0", f"vdd vdd 0 {supplies[0]!r}"]
    for sizing in sizings:
        lines += [f"x{sizing.name} in {sizing.name}_cell vdd 0 {sizing.name}",
                  f"x{sizing.name}_inverter in {sizing.name}_inverter vdd 0 {sizing.name}_inverter"]
    lines += [".control", "set num_threads=1", "option numdgt=10"]
    files = {}
    for step, supply in enumerate(supplies):
        lines += [f"alter vdd dc = {supply!r}", f"dc vin 0 {supply!r} {supply / STEPS!r}"]
        for sizing in sizings:
            for part in ("cell", "inverter"):
                path = folder / f"{sizing.name}_{part}_{step}.txt"
                path.unlink(missing_ok=True)
                files[sizing.name, supply, part] = path
                lines.append(f"wrdata {path.name} v({sizing.name}_{part})")
    lines += [".endc", ".end"]
    spice.run("\n".join(lines) + "\n", folder, f"transfer_{corner}")

    return {(sizing.name, supply): tuple(
                vtc.measure(*vtc.read_curve(files[sizing.name, supply, part], (0.0, supply)),
                            what=f"{sizing.name} {part} at {supply:g} V")
                for part in ("cell", "inverter"))
            for sizing in sizings for supply in supplies}


def check_model(sizing, tables, supply, crossings):
    """Compare the model's threshold and gain of the cell and its inverter with the ngspice crossings."""
    misses = []
    for inverter, crossing in zip((False, True), crossings):
        level, gain = trim.gain_at(sizing, tables, supply, inverter=inverter)
        part = "inverter" if inverter else "cell"
        print(f"{sizing.name} {part} at {supply:g} V: model {level * 1e3:.3f} mV, gain {gain:.4f}; "
              f"ngspice {crossing.threshold * 1e3:.3f} mV, gain {crossing.gain:.4f}")
        if abs(level - crossing.threshold) > THRESHOLD_TOLERANCE:
            misses.append(f"{part} threshold {level * 1e3:.3f} mV against {crossing.threshold * 1e3:.3f} mV")
        if abs(gain / crossing.gain - 1) > GAIN_TOLERANCE:
            misses.append(f"{part} gain {gain:.4f} against {crossing.gain:.4f}")
    return misses


def printed(text, name):
    """The number that an ngspice deck printed as name = value."""
    found = re.search(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
    if not found:
        raise ColdstartError(f"{name} is missing from the ngspice output")
    return float(found.group(1))
