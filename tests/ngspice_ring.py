from pathlib import Path

from coldstart import kit, netlist, spice
from coldstart.layout.plan import load_diffusion
from coldstart.sizing import MIN_STAGES, RingPlan, ring_name, stage_nodes
from ngspice_sweep import printed

FIRST_RISE = 3       # rises of n1 left for the start-up
RISES = 6
SLOWEST = 0.6        # of the expected frequency, the slowest ring the transient still measures
POINTS_PER_TURN = 100
RAMP_POINTS = 1000   # time points of the gate ramp of a load
RAMP_LEVELS = (0.1, 0.5, 0.9)  # of the swing, where the gate current of a load is read


def ring_deck(netlist, cell, corner, stages, supply, expected, buffered=False):
    """A ring of the cell as in the ring subcircuit (stage i from n<i> to n<i+1>, the last back on n1, the buffer
    from n1 to out), started from the rails in turn, with the frequency of n1 over RISES periods.

    expected (Hz) sets the time step and the length of the transient.
    """
    ring = cell.replace("delay_cell_", "ring_")
    lines = [f"* {stages}-stage {ring}{' with its buffer' if buffered else ''} at {corner}, {supply * 1000:g} mV",
             *kit.deck_header(corner), *Path(netlist).read_text().splitlines()]
    for index in range(1, stages + 1):
        lines.append(f"xs{index} n{index} n{index % stages + 1} vdd 0 {cell}")
    if buffered:
        lines.append(f"xbuf n1 out vdd 0 {cell}")
    lines += [f"vdd vdd 0 {supply!r}",
              ".ic " + " ".join(f"v(n{index})={supply * ((index - 1) % 2)!r}" for index in range(1, stages + 1))]
    return "\n".join(lines + _frequency_lines("n1", supply, expected)) + "\n"


def planned_ring_deck(sizing, plan, corner, supply, expected):
    """The member's ring subcircuit as the ring writer gives it for a RingPlan (its load on every stage node and
    its buffer on n1), started from the rails in turn, with the frequency of n1 over RISES periods."""
    name = ring_name(sizing.name)
    nodes = [f"x{name}.{node}" for node in stage_nodes(plan.stages)]
    loaded = "" if plan.load is None else f", {plan.load.fingers} load fingers on every stage node"
    lines = [f"* {plan.stages}-stage {name}{loaded} at {corner}, {supply * 1000:g} mV", *kit.deck_header(corner),
             *netlist.delay_cell(sizing).splitlines(), *netlist.ring(sizing, plan).splitlines(),
             f"x{name} vdd 0 out {name}", f"vdd vdd 0 {supply!r}",
             ".ic " + " ".join(f"v({node})={supply * (index % 2)!r}" for index, node in enumerate(nodes))]
    return "\n".join(lines + _frequency_lines(nodes[0], supply, expected)) + "\n"


def _frequency_lines(node, supply, expected):
    stop = (FIRST_RISE + RISES + 1) / (SLOWEST * expected)
    step = 1 / (POINTS_PER_TURN * expected)
    return [".control", "set num_threads=1", f"save {node}", f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
            f"meas tran early when v({node})={supply / 2!r} rise={FIRST_RISE}",
            f"meas tran late when v({node})={supply / 2!r} rise={FIRST_RISE + RISES}",
            f"let hz = {RISES} / (late - early)", "print hz", ".endc", ".end"]


def ring_frequency(folder, name, netlist, cell, corner, stages, supply, expected, buffered=False):
    """ngspice frequency of the ring, Hz."""
    deck = ring_deck(netlist, cell, corner, stages, supply, expected, buffered)
    return printed(spice.run(deck, folder, name, timeout=1800), "hz")


def planned_ring_frequency(folder, name, sizing, plan, corner, supply, expected):
    """ngspice frequency of the member's planned ring, Hz."""
    deck = planned_ring_deck(sizing, plan, corner, supply, expected)
    return printed(spice.run(deck, folder, name, timeout=1800), "hz")


def load_deck(load, corner, supply, ramp):
    """One stage load as the ring writer draws it, its gate ramped from 0 to the supply in ramp seconds, with the
    gate charge over the ramp and the gate current at RAMP_LEVELS of it, each as a capacitance (C = I / (dV/dt))."""
    lines = [f"* {load.fingers} load fingers at {corner}, gate ramped to {supply * 1000:g} mV", *kit.deck_header(corner)]
    for device in RingPlan(MIN_STAGES, load).load_devices("gate", 1):
        lines += netlist.instance_lines(device, load_diffusion(device))
    step = ramp / RAMP_POINTS
    lines += [f"vdd vdd 0 {supply!r}", f"vgate gate 0 pwl(0 0 {ramp!r} {supply!r})",
              ".control", "set num_threads=1", f"tran {step:.4g} {ramp!r} 0 {step:.4g}",
              f"meas tran charge integ i(vgate) from=0 to={ramp!r}", f"let mean_farad = -charge / {supply!r}",
              "print mean_farad"]
    for index, level in enumerate(RAMP_LEVELS):
        lines += [f"meas tran gate{index} find i(vgate) at={ramp * level!r}",
                  f"let farad{index} = -gate{index} * {ramp!r} / {supply!r}", f"print farad{index}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def load_capacitance(folder, name, load, corner, supply, ramp):
    """ngspice capacitance of a stage load, F: the mean over the swing, and {gate voltage: F} at RAMP_LEVELS of it."""
    text = spice.run(load_deck(load, corner, supply, ramp), folder, name)
    return printed(text, "mean_farad"), {level * supply: printed(text, f"farad{index}")
                                         for index, level in enumerate(RAMP_LEVELS)}
