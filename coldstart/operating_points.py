from . import kit
from .block import switch_netlist
from .netlist import delay_cell, ring
from .sizing import ring_name

# The one-point checks and the switch study run these decks. The switch and the ring come from the netlist writer,
# one instance per finger.

STATES = {True: "on", False: "off"}


def _switch_line(switch, tag, rail, out, clock, selected, supply="vdd"):
    return (f"xswitch{tag} {supply} 0 {'0' if selected else supply} {supply if selected else '0'} {rail} {out} {clock} "
            f"{switch.cell}")


def switch_deck(switch, sizing, plan, corner, vdd):
    """The member's switch in both states, each copy on its own supply source with its own ring and buffer as
    load, printing v(rail_on), v(rail_off), i(vdd_on) and i(vdd_off)."""
    name = ring_name(sizing.name)
    lines = [f"* {switch.cell} in both states at {corner}, {vdd * 1e3:g} mV, with {name} as load",
             *kit.deck_header(corner), *switch_netlist(switch).splitlines(), *delay_cell(sizing).splitlines(),
             *ring(sizing, plan).splitlines()]
    for selected, state in STATES.items():
        lines += [f"vdd_{state} vdd_{state} 0 {vdd!r}",
                  f"xring_{state} rail_{state} 0 out_{state} {name}",
                  _switch_line(switch, f"_{state}", f"rail_{state}", f"out_{state}", f"clk_{state}", selected,
                               f"vdd_{state}"),
                  f"cclk_{state} clk_{state} 0 100f"]
    lines += [".control", "set num_threads=1", "op", "print v(rail_on) v(rail_off) i(vdd_on) i(vdd_off)", ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def select_deck(block, sizings, plans, selected, corner, vdd):
    """The block's select at DC in two copies, clk high (the selected buffer's input at vss) and clk low (its
    input at its rail). In each, every member's ring rests as (stages) cells with input tied to output, the
    selected buffer's input is forced and every unselected buffer takes its ring's rest. clk has no DC load.
    Prints v(clk_high), v(clk_low) and every rail of both."""
    lines = [f"* select of {block.members[selected]} at {corner}, both clock levels", *kit.deck_header(corner)]
    for switch in block.switches:
        lines += switch_netlist(switch).splitlines() + delay_cell(sizings[switch.member]).splitlines()
    lines.append(f"vdd vdd 0 {vdd!r}")
    printed = []
    for level in ("high", "low"):
        clock = f"clk_{level}"
        printed.append(f"v({clock})")
        for index, switch in enumerate(block.switches):
            cell, stages = switch.member, plans[switch.member].stages
            rail, out, rest = f"rail{index}_{level}", f"out{index}_{level}", f"rest{index}_{level}"
            printed.append(f"v({rail})")
            lines.append(_switch_line(switch, f"{index}_{level}", rail, out, clock, index == selected))
            lines.append(f"xrest{index}_{level} {rest} {rest} {rail} 0 {cell} m={stages}")
            if index != selected:
                lines.append(f"xbuffer{index}_{level} {rest} {out} {rail} 0 {cell}")
                continue
            lines.append(f"xbuffer{index}_{level} in{index}_{level} {out} {rail} 0 {cell}")
            lines.append(f"vin{index}_{level} in{index}_{level} 0 0" if level == "high"
                         else f"ein{index}_{level} in{index}_{level} 0 {rail} 0 1")
    lines += [".control", "set num_threads=1", "op", "print " + " ".join(printed), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def edge_deck(switch, sizing, plan, corner, vdd, rising):
    """The selected member's switch, its ring at rest as (stages) cells with input tied to output, and its buffer
    with the input at vss (rising) or at the rail, driving clk held at half the supply. Prints v(rail) and the
    current i(vclk) that the path pushes into clk."""
    cell = sizing.name
    lines = [f"* edge of {switch.cell} at {corner}, {'rising' if rising else 'falling'}", *kit.deck_header(corner),
             *switch_netlist(switch).splitlines(), *delay_cell(sizing).splitlines(),
             f"vdd vdd 0 {vdd!r}", _switch_line(switch, "", "rail", "out", "clk", True),
             f"xrest rest rest rail 0 {cell} m={plan.stages}", f"xbuffer in out rail 0 {cell}",
             "vin in 0 0" if rising else "ein in 0 rail 0 1", f"vclk clk 0 {vdd / 2!r}",
             ".control", "set num_threads=1", "op", "print v(rail) i(vclk)", ".endc", ".end"]
    return "\n".join(lines) + "\n"
