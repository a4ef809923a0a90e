from pathlib import Path

from coldstart import kit, spice
from ngspice_sweep import printed

FIRST_RISE = 3       # rises of n1 left for the start-up
RISES = 6
SLOWEST = 0.6        # of the expected frequency, the slowest ring the transient still measures
POINTS_PER_TURN = 100


def ring_deck(netlist, cell, corner, stages, supply, expected, buffered=False):
    """A ring of the cell as in the ring subcircuit (stage i from n<i> to n<i+1>, the last back on n1, the buffer
    from n1 to out), started from the rails in turn, with the frequency of n1 over RISES periods.

    expected (Hz) sets the time step and the length of the transient.
    """
    ring = cell.replace("delay_cell_", "ring_")
    stop = (FIRST_RISE + RISES + 1) / (SLOWEST * expected)
    step = 1 / (POINTS_PER_TURN * expected)
    lines = [f"* {stages}-stage {ring}{' with its buffer' if buffered else ''} at {corner}, {supply * 1000:g} mV",
             *kit.deck_header(corner), *Path(netlist).read_text().splitlines()]
    for index in range(1, stages + 1):
        lines.append(f"xs{index} n{index} n{index % stages + 1} vdd 0 {cell}")
    if buffered:
        lines.append(f"xbuf n1 out vdd 0 {cell}")
    lines += [f"vdd vdd 0 {supply!r}",
              ".ic " + " ".join(f"v(n{index})={supply * ((index - 1) % 2)!r}" for index in range(1, stages + 1)),
              ".control", "set num_threads=1", "save n1", f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
              f"meas tran early when v(n1)={supply / 2!r} rise={FIRST_RISE}",
              f"meas tran late when v(n1)={supply / 2!r} rise={FIRST_RISE + RISES}",
              f"let hz = {RISES} / (late - early)", "print hz", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_frequency(folder, name, netlist, cell, corner, stages, supply, expected, buffered=False):
    """ngspice frequency of the ring, Hz."""
    deck = ring_deck(netlist, cell, corner, stages, supply, expected, buffered)
    return printed(spice.run(deck, folder, name, timeout=1800), "hz")
