from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from .. import ColdstartError
from ..sizing import PORTS
from . import rules
from .devices import Frame, Shapes, check, place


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


@dataclass
class Row:
    """One side of the gate bar: the pull-up row in the n-well or the pull-down row, with its tap and rail."""
    placed: list          # FingerRow of each device
    frame: Frame
    rail_net: str
    tracks: dict = field(default_factory=dict)  # net: local y of its met1 track centre
    rail: int = 0         # local y of the tap and rail centre

    @property
    def widest(self):
        return max(device_row.width for device_row in self.placed)

    @property
    def left(self):
        return min(device_row.left for device_row in self.placed)

    @property
    def right(self):
        return max(device_row.right for device_row in self.placed)

    def terminals(self):
        return [terminal for device_row in self.placed for terminal in device_row.terminals]

    def plan(self):
        """Stack one met1 track for each net but the rail's from the diffusion edge, then the tap above them all."""
        for terminal in self.terminals():
            if terminal.net != self.rail_net and terminal.net not in self.tracks:
                self.tracks[terminal.net] = len(self.tracks) * rules.TRACK_PITCH + rules.TRACK // 2
        needed = [self.widest + rules.DIFF_SPACE + rules.TAP_HEIGHT // 2]
        for terminal in self.terminals():
            if terminal.net != self.rail_net:
                top = max(terminal.top, self.tracks[terminal.net] + rules.CONTACT // 2)
                needed.append(top + rules.LOCAL_SPACE + rules.LOCAL_WIDTH // 2)
        if self.tracks:
            needed.append(max(self.tracks.values()) + rules.TRACK // 2 + rules.METAL1_SPACE + rules.RAIL // 2)
        self.rail = rules.up(max(needed))

    def track_span(self, net):
        places = [terminal.x for terminal in self.terminals() if terminal.net == net]
        reach = rules.CONTACT // 2 + rules.METAL1_END_ENCLOSURE
        return min(places) - reach, max(places) + reach

    def draw(self, shapes, bar, left, right):
        frame, half = self.frame, rules.CONTACT // 2
        for device_row in self.placed:
            device_row.draw(shapes, frame, bar)
            bottom = device_row.contacts()[0] - rules.LOCAL_ENCLOSURE
            for terminal in device_row.terminals:
                start, stop = terminal.x - half, terminal.x + half
                if terminal.net == self.rail_net:
                    frame.add(shapes, rules.LOCAL, start, bottom, stop, self.rail)
                    continue
                centre = self.tracks[terminal.net]
                frame.add(shapes, rules.LOCAL, start, min(bottom, centre - half), stop, max(terminal.top, centre + half))
                frame.add(shapes, rules.MCON, start, centre - half, stop, centre + half)

        # TAP
        half_tap = rules.TAP_HEIGHT // 2
        frame.add(shapes, rules.TAP, left, self.rail - half_tap, right, self.rail + half_tap)
        frame.add(shapes, rules.LOCAL, left, self.rail - half, right, self.rail + half)
        count = (right - left - 2 * rules.TAP_END_ENCLOSURE - rules.CONTACT) // rules.TAP_CONTACT_PITCH + 1
        first = left + rules.down((right - left - (count - 1) * rules.TAP_CONTACT_PITCH - rules.CONTACT) // 2)
        for index in range(count):
            start = first + index * rules.TAP_CONTACT_PITCH
            for layer in (rules.LICON, rules.MCON):
                frame.add(shapes, layer, start, self.rail - half, start + rules.CONTACT, self.rail + half)

    def implant_split(self):
        """Local y where the device implant meets the tap implant, midway between them."""
        return rules.down((self.widest + self.rail - rules.TAP_HEIGHT // 2) // 2)


def draw_cell(name, devices, ports=PORTS):
    """Draw a cell of pfets over nfets that share one gate net; returns a CellLayout."""
    devices = [check(device) for device in devices]
    pull_up = [device for device in devices if device.kind == "pfet"]
    pull_down = [device for device in devices if device.kind == "nfet"]
    if not pull_up or not pull_down:
        raise ColdstartError(f"layout: cell {name} needs at least one pfet and one nfet")
    gates = {device.gate for device in devices}
    if len(gates) != 1:
        raise ColdstartError(f"layout: cell {name} has gate nets {', '.join(sorted(gates))}: only one shared gate net is drawn")
    gate = gates.pop()
    supplies = {device.body for device in pull_up}
    grounds = {device.body for device in pull_down}
    if len(supplies) != 1 or len(grounds) != 1 or supplies == grounds:
        raise ColdstartError(f"layout: cell {name} needs one pfet body net and another nfet body net")
    if any(gate in (device.drain, device.source) for device in devices):
        raise ColdstartError(f"layout: cell {name} has its gate net {gate} on a source or drain, which is not drawn")

    half = rules.MIDDLE // 2
    rows = [Row(place(pull_up), Frame(half, 1), supplies.pop()),
            Row(place(pull_down), Frame(-half, -1), grounds.pop())]
    for row in rows:
        row.plan()
    left, right = min(row.left for row in rows), max(row.right for row in rows)
    shapes = Shapes()
    for row in rows:
        row.draw(shapes, -half, left, right)

    # GATE BAR AND ITS CONTACT
    contact_right = left - rules.POLY_CONTACT_TO_PDIFF
    contact_left = contact_right - rules.CONTACT
    centre = (contact_left + contact_right) // 2
    contact_half = rules.CONTACT // 2
    gate_right = max(gate[1] for row in rows for device_row in row.placed for gate in device_row.gates)
    shapes.add(rules.POLY, contact_left - rules.POLY_END_ENCLOSURE, -rules.GATE_BAR // 2, gate_right, rules.GATE_BAR // 2)
    shapes.add(rules.LICON, contact_left, -contact_half, contact_right, contact_half)
    shapes.add(rules.NPC, contact_left - rules.NPC_ENCLOSURE, -contact_half - rules.NPC_ENCLOSURE,
               contact_right + rules.NPC_ENCLOSURE, contact_half + rules.NPC_ENCLOSURE)
    shapes.add(rules.LOCAL, contact_left - rules.LOCAL_ENCLOSURE, -rules.GATE_LOCAL // 2,
               contact_right + rules.LOCAL_ENCLOSURE, rules.GATE_LOCAL // 2)
    shapes.add(rules.MCON, contact_left, -contact_half, contact_right, contact_half)
    pad_half = contact_half + rules.METAL1_END_ENCLOSURE
    gate_pad = shapes.add(rules.METAL1, centre - pad_half, -rules.GATE_PAD // 2, centre + pad_half, rules.GATE_PAD // 2)
    pins = {gate: gate_pad}

    # TRACKS AND COLUMNS
    points = {}
    for row in rows:
        for net, local in row.tracks.items():
            points.setdefault(net, []).append(row.frame.y(local))
        points.setdefault(row.rail_net, []).append(row.frame.y(row.rail))
    columns = [net for net, found in points.items() if len(found) > 1]
    column_x = {net: right + index * rules.COLUMN_PITCH + rules.COLUMN // 2 for index, net in enumerate(columns)}
    via_half = rules.VIA_SIDE // 2
    for row in rows:
        for net, local in row.tracks.items():
            start, stop = row.track_span(net)
            if net in column_x:
                stop = max(stop, column_x[net] + via_half + rules.VIA_END_ENCLOSURE)
            box = row.frame.add(shapes, rules.METAL1, start, local - rules.TRACK // 2, stop, local + rules.TRACK // 2)
            pins.setdefault(net, box)
    for net, x in column_x.items():
        reach = via_half + rules.VIA_END_ENCLOSURE
        shapes.add(rules.METAL2, x - rules.COLUMN // 2, min(points[net]) - reach, x + rules.COLUMN // 2, max(points[net]) + reach)
        for y in points[net]:
            shapes.add(rules.VIA, x - via_half, y - via_half, x + via_half, y + via_half)

    # OUTLINE, RAILS, WELL AND IMPLANTS
    start, _, stop, _ = shapes.extent()
    start, stop = start - rules.HALO, stop + rules.HALO
    for row in rows:
        pins[row.rail_net] = row.frame.add(shapes, rules.METAL1, start, row.rail - rules.RAIL // 2, stop, row.rail + rules.RAIL // 2)
    _, bottom, _, top = shapes.extent()
    outline = (start, bottom - rules.HALO, stop, top + rules.HALO)
    up, down = rows
    tap_edge = rules.TAP_HEIGHT // 2
    up.frame.add(shapes, rules.NWELL, start, -rules.WELL_ENCLOSURE, stop, up.rail + tap_edge + rules.WELL_ENCLOSURE)
    up.frame.add(shapes, rules.PSDM, start, -half, stop, up.implant_split())
    up.frame.add(shapes, rules.NSDM, start, up.implant_split(), stop, up.rail + tap_edge + rules.IMPLANT_ENCLOSURE)
    down.frame.add(shapes, rules.NSDM, start, -half, stop, down.implant_split())
    down.frame.add(shapes, rules.PSDM, start, down.implant_split(), stop, down.rail + tap_edge + rules.IMPLANT_ENCLOSURE)
    shapes.add(rules.LVTN, start, down.frame.y(down.widest + rules.LVTN_ENCLOSURE),
               stop, up.frame.y(up.widest + rules.LVTN_ENCLOSURE))

    # PORT LABELS
    places = {}
    for port in ports:
        if port not in pins:
            raise ColdstartError(f"layout: cell {name} has no net {port} to label")
        box = pins[port]
        x = centre if port in (up.rail_net, down.rail_net) else column_x.get(port, (box[0] + box[2]) // 2)
        x = rules.down(min(max(x, box[0]), box[2]))
        y = rules.down((box[1] + box[3]) // 2)
        label, pin = rules.LABELS[rules.METAL1]
        shapes.label(port, label, x, y)
        shapes.add(pin, *box)
        places[port] = (rules.METAL1, x, y)
    return CellLayout(name, shapes.cell(name), outline, places)


def write_cell(path, name, devices, ports=PORTS):
    """Write the cell alone, as top cell name, to the GDS file path, and return that path."""
    layout = draw_cell(name, devices, ports)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(layout.cell)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    spare = path.with_name(path.name + ".tmp")
    library.write_gds(spare)
    spare.replace(path)
    return path
