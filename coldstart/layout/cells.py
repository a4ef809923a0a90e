from dataclasses import dataclass
from pathlib import Path

import gdstk

from .. import ColdstartError
from ..sizing import PORTS
from . import rules
from .devices import Shapes
from .plan import contacts, plan_cell

HALF = rules.CONTACT // 2
PAD = rules.CONTACT + 2 * rules.METAL1_END_ENCLOSURE   # met1 square over one mcon, large enough for m1.6
STRIP = 200                                            # poly from the pull-up plate down to a gate
BAR = 150                                              # poly.1a; the bar widens to GATE_BAR at its contact
ROUND = 240                                            # met1 round the plate's end, clear of its fringe


@dataclass
class CellLayout:
    name: str
    cell: gdstk.Cell
    outline: tuple  # nm: left, bottom, right, top
    ports: dict     # net: (layer, x, y) in nm

    @property
    def size(self):
        left, bottom, right, top = self.outline
        return (right - left) / 1000, (top - bottom) / 1000


def _gap(first, second):
    return max(second[0] - first[1], first[0] - second[1])


class Drawing:
    """The plan of a cell turned into shapes, with y = 0 at the bottom of the second pull-down row."""

    def __init__(self, plan):
        self.plan = plan
        self.shapes = Shapes()
        self.pins = {}
        self.place_columns()

        # VERTICAL STACK: FOLDED ROW, BAR, FIRST ROW, CHANNEL, PULL-UP COLUMNS
        width = plan.finger_width
        across = contacts(width)
        self.bar = width + rules.POLY_TO_DIFF
        self.bar_top = self.bar + BAR
        self.row = self.bar_top + rules.POLY_TO_DIFF
        self.folded_contacts = (across[0], across[-1] + rules.CONTACT)
        self.contact_bottom = self.row + across[0]
        self.contact_top = self.row + across[-1] + rules.CONTACT
        self.strap = self.contact_top + rules.LOCAL_ENCLOSURE + rules.LOCAL_SPACE
        inset = (rules.TERMINAL - rules.CONTACT) // 2
        self.column_bottom = rules.up(max(self.row + width + rules.MIDDLE,
                                          self.strap + rules.LOCAL_WIDTH + rules.LOCAL_SPACE - inset,
                                          self.strap + PAD + rules.METAL1_SPACE - inset))
        self.lower_contact = self.column_bottom + inset
        length = plan.columns[0].length
        self.plate = self.column_bottom + rules.TERMINAL
        self.upper = self.plate + length
        self.upper_contact = self.upper + inset
        self.column_top = self.upper + rules.TERMINAL
        self.supply_rail = self.column_top + rules.DIFF_SPACE + rules.TAP_HEIGHT // 2
        # Without a folded row the bar is the lowest shape
        self.floor = 0 if plan.folded else self.bar
        self.lowest_gate = 0 if plan.folded else self.row
        if plan.lower:
            self.track = self.floor - rules.GATE_EXTENSION - PAD // 2
            self.ground_rail = rules.down(self.track - PAD // 2 - rules.METAL1_SPACE - rules.RAIL // 2)
        else:
            pad_bottom = self.bar + BAR // 2 - rules.GATE_PAD // 2
            self.ground_rail = rules.down(min(self.floor - rules.DIFF_SPACE - rules.TAP_HEIGHT // 2,
                                              pad_bottom - rules.METAL1_SPACE - rules.RAIL // 2))
        self.left = min(min(chain.left for chain in plan.chains), plan.columns[0].left)
        self.right = max(max(chain.right for chain in plan.chains), plan.columns[-1].right)

    def place_columns(self):
        """Move the pull-up columns right, so that the last column sits over the pull-down terminal of its drain
        net as nearly as the plate's strip allows, which lands on a first-row gate."""
        columns, chains = self.plan.columns, self.plan.chains
        net = columns[-1].device.drain
        target = max(terminal.x for terminal in self.terminals(net))
        aim = target - (columns[-1].left + columns[-1].width // 2 - columns[0].left)
        best = None
        for gate in (gate for chain in chains for gate in chain.gates):
            low, high = gate.left + STRIP + rules.POLY_TO_DIFF, gate.right + rules.POLY_TO_DIFF
            if low > high:
                continue
            left = min(max(aim, low), high)
            if best is None or abs(left - aim) < abs(best[0] - aim):
                best = (left, gate)
        if best is None:
            raise ColdstartError(f"layout: cell {self.plan.name}: no first-row gate is long enough for the plate's strip")
        shift = best[0] - columns[0].left
        for column in columns:
            column.left += shift

    # HELPERS
    def box(self, layer, left, bottom, right, top):
        return self.shapes.add(layer, left, bottom, right, top)

    def cut(self, layer, x, y):
        """A contact or mcon with its lower left corner at x, y."""
        return self.box(layer, x, y, x + rules.CONTACT, y + rules.CONTACT)

    def pad(self, x, y):
        """mcon at x, y (lower left) with its met1 square."""
        self.cut(rules.MCON, x, y)
        reach = rules.METAL1_END_ENCLOSURE
        return self.box(rules.METAL1, x - reach, y - reach, x + rules.CONTACT + reach, y + rules.CONTACT + reach)

    def wire(self, points):
        """met1 of the pad's width through Manhattan points, each the lower left corner of an mcon."""
        reach = rules.METAL1_END_ENCLOSURE
        boxes = []
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 != x1 and y0 != y1:
                raise ColdstartError(f"layout: cell {self.plan.name}: met1 from {x0, y0} to {x1, y1} is not Manhattan")
            boxes.append(self.box(rules.METAL1, min(x0, x1) - reach, min(y0, y1) - reach,
                                  max(x0, x1) + rules.CONTACT + reach, max(y0, y1) + rules.CONTACT + reach))
        return boxes

    def column_contacts(self, column):
        return [column.left + offset for offset in contacts(column.width)]

    # PULL-UP COLUMNS
    def draw_columns(self):
        plan, supply = self.plan, self.plan.supply
        for column in plan.columns:
            self.box(rules.DIFF, column.left, self.column_bottom, column.right, self.column_top)
            xs = self.column_contacts(column)
            for x in xs:
                self.cut(rules.LICON, x, self.lower_contact)
                self.cut(rules.LICON, x, self.upper_contact)
            if column.device.source == supply:
                self.box(rules.LOCAL, xs[0] - rules.LOCAL_ENCLOSURE, self.upper_contact,
                         xs[-1] + rules.CONTACT + rules.LOCAL_ENCLOSURE, self.supply_rail + HALF)
        for net, columns in plan.upper.items():
            xs = [x for column in columns for x in self.column_contacts(column)]
            self.box(rules.LOCAL, min(xs) - rules.LOCAL_ENCLOSURE, self.upper_contact,
                     max(xs) + rules.CONTACT + rules.LOCAL_ENCLOSURE, self.upper_contact + rules.CONTACT)

        # GATE PLATE AND ITS STRIP DOWN TO A FIRST-ROW GATE
        first, last = plan.columns[0], plan.columns[-1]
        self.box(rules.POLY, first.left - rules.GATE_EXTENSION, self.plate, last.right + rules.GATE_EXTENSION, self.upper)
        self.strip_right = first.left - rules.POLY_TO_DIFF
        self.box(rules.POLY, self.strip_right - STRIP, self.row + plan.finger_width + rules.POLY_TO_DIFF,
                 self.strip_right, self.plate + STRIP)

    def drain_contacts(self, net):
        return [x for column in self.plan.columns if column.device.drain == net for x in self.column_contacts(column)]

    # PULL-DOWN ROWS: EACH TERMINAL'S LI RUNS THROUGH BOTH ROWS, UP TO THE CHANNEL OR DOWN TOWARDS THE RAIL
    def draw_chains(self):
        plan = self.plan
        below = {gate.left for chain in plan.folded for gate in chain.gates}
        under = {terminal.x for chain in plan.folded for terminal in chain.terminals}
        for chain in plan.folded:
            self.box(rules.DIFF, chain.left, 0, chain.right, chain.width)
        for chain in plan.chains:
            self.box(rules.DIFF, chain.left, self.row, chain.right, self.row + chain.width)
            for gate in chain.gates:
                bottom = -rules.GATE_EXTENSION if gate.left in below else self.bar
                self.box(rules.POLY, gate.left, bottom, gate.right, self.row + chain.width + rules.GATE_EXTENSION)
            for terminal in chain.terminals:
                for y in contacts(chain.width):
                    self.cut(rules.LICON, terminal.x - HALF, self.row + y)
                    if terminal.x in under:
                        self.cut(rules.LICON, terminal.x - HALF, y)
                top = self.strap + rules.LOCAL_WIDTH if terminal.up else self.contact_top + rules.LOCAL_ENCLOSURE
                if not terminal.down:
                    lowest = self.folded_contacts[0] if terminal.x in under else self.contact_bottom
                    bottom = lowest - rules.LOCAL_ENCLOSURE
                elif terminal.net == plan.ground:
                    bottom = self.ground_rail - HALF
                else:
                    bottom = self.track - HALF - rules.LOCAL_ENCLOSURE
                self.box(rules.LOCAL, terminal.x - HALF, bottom, terminal.x + HALF, top)
        last = max(gate.right for chain in plan.chains for gate in chain.gates)
        self.box(rules.POLY, self.gate_left, self.bar, last, self.bar_top)

    def terminals(self, net):
        """First-row terminals of the net, left to right; the second row's share their li."""
        return [terminal for chain in self.plan.chains for terminal in chain.terminals if terminal.net == net]

    def up_terminals(self, net):
        return [terminal for terminal in self.terminals(net) if terminal.up]

    # SOURCE NETS ON THE PULL-DOWN SIDE: A TRACK UNDER THE ROW THROUGH EVERY TERMINAL OF THE NET
    def draw_lower(self):
        for net in self.plan.lower:
            xs = [terminal.x - HALF for terminal in self.terminals(net)]
            for x in xs:
                self.cut(rules.MCON, x, self.track - HALF)
            self.wire([(xs[0], self.track - HALF), (xs[-1], self.track - HALF)])

    # SOURCE NETS ON THE PULL-UP SIDE: MET1 ROUND THE RIGHT END OF THE PLATE TO THE NEAREST DRAIN OF THE NET
    def draw_upper(self):
        self.route_spans = []
        columns = self.plan.columns
        for net, found in self.plan.upper.items():
            if found[-1] is not columns[-1]:
                raise ColdstartError(f"layout: cell {self.plan.name}: the pull-ups with source {net} do not end the row")
            sources = [x for column in found for x in self.column_contacts(column)]
            drain = max(self.drain_contacts(net))
            outside = columns[-1].right + rules.GATE_EXTENSION + ROUND
            self.pad(sources[-1], self.upper_contact)
            self.pad(drain, self.lower_contact)
            self.wire([(sources[-1], self.upper_contact), (outside, self.upper_contact),
                       (outside, self.lower_contact), (drain, self.lower_contact)])
            self.route_spans.append((drain - PAD, outside + PAD))

    # CHANNEL: STRAPS OVER THE DRAINS AND ONE LINK PER NET
    def route_channel(self):
        """Choose the li link of every channel net, growing its straps no closer than li spacing to the others.
        A net on a track under the row rises at one terminal only."""
        plan = self.plan
        upper, lower, links, self.routed = {}, {}, {}, []
        for net in plan.channel:
            xs = self.drain_contacts(net)
            upper[net] = (min(xs) - rules.LOCAL_ENCLOSURE, max(xs) + rules.CONTACT + rules.LOCAL_ENCLOSURE)
            found = self.up_terminals(net)
            if found:
                lower[net] = (found[0].x - HALF, found[-1].x + HALF)
        for net in plan.channel:
            contacts = [(x, x + rules.CONTACT) for x in self.drain_contacts(net)]
            if net in plan.lower:
                candidates = [(link, t) for t in self.terminals(net) for link in [(t.x - HALF, t.x + HALF)] + contacts]
            else:
                candidates = [(link, None) for link in contacts]
                candidates += [((t.x - HALF, t.x + HALF), None) for t in self.up_terminals(net)]
            best = None
            for link, terminal in candidates:
                grown_upper = (min(upper[net][0], link[0]), max(upper[net][1], link[1]))
                reach = lower.get(net, (terminal.x - HALF, terminal.x + HALF) if terminal else link)
                grown_lower = (min(reach[0], link[0]), max(reach[1], link[1]))
                clear = all(_gap(grown_upper, upper[other]) >= rules.LOCAL_SPACE for other in upper if other != net)
                clear = clear and all(_gap(grown_lower, lower[other]) >= rules.LOCAL_SPACE for other in lower if other != net)
                clear = clear and all(_gap(link, other) >= rules.LOCAL_SPACE for other in links.values())
                cost = (grown_upper[1] - grown_upper[0]) + (grown_lower[1] - grown_lower[0])
                if clear and (best is None or cost < best[0]):
                    best = (cost, link, grown_upper, grown_lower, terminal)
            if best is None:
                if net in plan.lower:
                    raise ColdstartError(f"layout: cell {plan.name}: no terminal of {net} can rise to the channel")
                self.routed.append(net)
                continue
            _, links[net], upper[net], lower[net], terminal = best
            if terminal is not None:
                terminal.up = True
        if len(self.routed) > 1:
            raise ColdstartError(f"layout: cell {plan.name}: nets {', '.join(self.routed)} both need a met1 jog in the channel")
        self.links, self.upper_straps, self.lower_straps = links, upper, lower

    def draw_channel(self):
        for net in self.plan.channel:
            upper, lower = self.upper_straps[net], self.lower_straps[net]
            self.box(rules.LOCAL, upper[0], self.lower_contact, upper[1], self.lower_contact + rules.CONTACT)
            self.box(rules.LOCAL, lower[0], self.strap, lower[1], self.strap + rules.LOCAL_WIDTH)
            if net in self.links:
                self.box(rules.LOCAL, self.links[net][0], self.strap, self.links[net][1], self.lower_contact + rules.CONTACT)
        for net in self.routed:
            drains = self.drain_contacts(net)
            terminals = self.up_terminals(net)
            drain, terminal = min(((d, t) for d in drains for t in terminals), key=lambda pair: abs(pair[0] - pair[1].x + HALF))
            if any(span[0] - rules.METAL1_SPACE < drain < span[1] + rules.METAL1_SPACE for span in self.route_spans):
                raise ColdstartError(f"layout: cell {self.plan.name}: the met1 jog of {net} meets the route round the plate")
            self.pins.setdefault(net, self.pad(drain, self.lower_contact))
            self.pad(terminal.x - HALF, self.strap)
            self.wire([(drain, self.lower_contact), (drain, self.strap), (terminal.x - HALF, self.strap)])

    def label_pads(self, ports):
        """A met1 pad on the pull-down strap of every port that has no met1 yet, clear of the route round the plate."""
        for net in ports:
            if net in self.pins or net not in self.plan.channel:
                continue
            strap = self.lower_straps[net]
            x = rules.down((strap[0] + strap[1]) // 2 - HALF)
            if net in self.links:
                x = self.links[net][0]
            self.pins[net] = self.pad(x, self.strap)

    # GATE CONTACT AT THE LEFT END OF THE BAR
    def draw_gate(self):
        contact_right = self.left - rules.POLY_CONTACT_TO_PDIFF
        contact_left = contact_right - rules.CONTACT
        self.gate_left = contact_left - rules.POLY_END_ENCLOSURE
        self.gate_centre = (contact_left + contact_right) // 2
        middle = self.bar + BAR // 2
        bottom = middle - HALF
        self.box(rules.POLY, contact_left - rules.POLY_END_ENCLOSURE, middle - rules.GATE_BAR // 2,
                 contact_right + rules.POLY_END_ENCLOSURE, middle + rules.GATE_BAR // 2)
        self.box(rules.LICON, contact_left, bottom, contact_right, bottom + rules.CONTACT)
        self.box(rules.NPC, contact_left - rules.NPC_ENCLOSURE, bottom - rules.NPC_ENCLOSURE,
                 contact_right + rules.NPC_ENCLOSURE, bottom + rules.CONTACT + rules.NPC_ENCLOSURE)
        self.box(rules.LOCAL, contact_left - rules.LOCAL_ENCLOSURE, middle - rules.GATE_LOCAL // 2,
                 contact_right + rules.LOCAL_ENCLOSURE, middle + rules.GATE_LOCAL // 2)
        self.box(rules.MCON, contact_left, bottom, contact_right, bottom + rules.CONTACT)
        reach = HALF + rules.METAL1_END_ENCLOSURE
        self.pins[self.plan.gate] = self.box(rules.METAL1, self.gate_centre - reach, middle - rules.GATE_PAD // 2,
                                             self.gate_centre + reach, middle + rules.GATE_PAD // 2)

    # TAPS, RAILS, WELL AND IMPLANTS
    def draw_tap(self, centre):
        half_tap = rules.TAP_HEIGHT // 2
        left, right = self.left, self.right
        self.box(rules.TAP, left, centre - half_tap, right, centre + half_tap)
        self.box(rules.LOCAL, left, centre - HALF, right, centre + HALF)
        count = (right - left - 2 * rules.TAP_END_ENCLOSURE - rules.CONTACT) // rules.TAP_CONTACT_PITCH + 1
        first = left + rules.down((right - left - (count - 1) * rules.TAP_CONTACT_PITCH - rules.CONTACT) // 2)
        for index in range(count):
            start = first + index * rules.TAP_CONTACT_PITCH
            for layer in (rules.LICON, rules.MCON):
                self.box(layer, start, centre - HALF, start + rules.CONTACT, centre + HALF)

    def draw_outline(self):
        plan = self.plan
        for centre in (self.supply_rail, self.ground_rail):
            self.draw_tap(centre)
        start, _, stop, _ = self.shapes.extent()
        side = max(rules.HALO, rules.WELL_ENCLOSURE)  # the well reaches past the tap at both ends
        start, stop = start - side, stop + side
        for net, centre in ((plan.supply, self.supply_rail), (plan.ground, self.ground_rail)):
            self.pins[net] = self.box(rules.METAL1, start, centre - rules.RAIL // 2, stop, centre + rules.RAIL // 2)
        _, bottom, _, top = self.shapes.extent()
        self.outline = (start, bottom - rules.HALO, stop, top + rules.HALO)

        half_tap = rules.TAP_HEIGHT // 2
        well_top = self.supply_rail + half_tap + rules.WELL_ENCLOSURE
        self.box(rules.NWELL, start, self.column_bottom - rules.WELL_ENCLOSURE, stop, well_top)
        middle = rules.down((self.row + plan.finger_width + self.column_bottom) // 2)
        upper_split = rules.down((self.column_top + self.supply_rail - half_tap) // 2)
        lower_split = rules.down((self.ground_rail + half_tap + self.floor) // 2)
        self.box(rules.PSDM, start, middle, stop, upper_split)
        self.box(rules.NSDM, start, upper_split, stop, self.supply_rail + half_tap + rules.IMPLANT_ENCLOSURE)
        self.box(rules.NSDM, start, lower_split, stop, middle)
        self.box(rules.PSDM, start, self.ground_rail - half_tap - rules.IMPLANT_ENCLOSURE, stop, lower_split)
        self.box(rules.LVTN, start, self.lowest_gate - rules.LVTN_ENCLOSURE, stop, self.column_top + rules.LVTN_ENCLOSURE)

    def draw(self, ports):
        self.draw_gate()
        self.draw_columns()
        self.route_channel()
        self.draw_chains()
        self.draw_lower()
        self.draw_upper()
        self.draw_channel()
        self.label_pads(ports)
        self.draw_outline()
        places = {}
        rails = (self.plan.supply, self.plan.ground)
        for port in ports:
            if port not in self.pins:
                raise ColdstartError(f"layout: cell {self.plan.name} has no net {port} to label")
            box = self.pins[port]
            x = self.gate_centre if port in rails else (box[0] + box[2]) // 2
            x = rules.down(min(max(x, box[0]), box[2]))
            y = rules.down((box[1] + box[3]) // 2)
            label, pin = rules.LABELS[rules.METAL1]
            self.shapes.label(port, label, x, y)
            self.shapes.add(pin, *box)
            places[port] = (rules.METAL1, x, y)
        return CellLayout(self.plan.name, self.shapes.cell(self.plan.name), self.outline, places)


def draw_cell(name, devices, ports=PORTS):
    """Draw a cell of pfets over nfets that share one gate net; returns a CellLayout."""
    return Drawing(plan_cell(name, devices)).draw(ports)


def write_cell(path, name, devices, ports=PORTS):
    """Write the cell alone, as top cell name, to the GDS file path, and return that path."""
    return save(path, draw_cell(name, devices, ports).cell)


def save(path, cell):
    """Write cell, with the cells it references, as the only top cell of the GDS file path, through a temporary
    name."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    spare = path.with_name(path.name + ".tmp")
    library.write_gds(spare)
    spare.replace(path)
    return path
