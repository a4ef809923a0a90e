from dataclasses import dataclass, field

from .. import ColdstartError
from . import rules
from .devices import Diffusion, check, nanometres


@dataclass
class Terminal:
    x: int            # centre, nm
    net: str
    up: bool          # li to the channel
    down: bool        # li towards the rail
    fingers: list = field(default_factory=list)  # (device, finger, side) beside it


@dataclass
class Gate:
    left: int
    right: int
    device: object
    finger: int


@dataclass
class Chain:
    """Pull-down fingers on one diffusion, sources and drains alternating between the gates."""
    left: int
    width: int
    terminals: list = field(default_factory=list)
    gates: list = field(default_factory=list)

    @property
    def right(self):
        return self.terminals[-1].x + rules.TERMINAL // 2


@dataclass
class Column:
    """One pull-up finger: its drain below the gate, its source above."""
    device: object
    finger: int
    left: int
    width: int
    length: int

    @property
    def right(self):
        return self.left + self.width


@dataclass
class Plan:
    """Where every finger of a cell goes. Drains face the channel between the pull-ups and the pull-downs, and
    sources face the rails."""
    name: str
    columns: list
    chains: list       # the pull-down row next to the channel
    folded: list       # the pull-down row under the bar, below the first
    supply: str
    ground: str
    gate: str
    channel: list      # nets that join pull-up drains to pull-down drains, left to right
    upper: dict        # pull-up source net other than the supply: columns that carry it
    lower: list        # pull-down source nets other than the ground, each on a track under the rows

    @property
    def finger_width(self):
        return self.chains[0].width

    def diffusion(self):
        """Drawn source and drain of every finger, by device name, as Magic divides shared diffusion."""
        shares = {}
        for column in self.columns:
            width = column.width / 1000
            area = round(width * rules.TERMINAL / 1000, 6)
            perimeter = round(2 * (width + rules.TERMINAL / 1000), 6)
            shares.setdefault(column.device.name, {})[column.finger] = Diffusion(area, area, perimeter, perimeter)
        for chain in self.chains + self.folded:
            width = chain.width / 1000
            sides = {}
            for terminal in chain.terminals:
                part = 1 / len(terminal.fingers)
                area = part * width * rules.TERMINAL / 1000
                perimeter = part * 2 * (width + rules.TERMINAL / 1000)
                for device, finger, side in terminal.fingers:
                    sides.setdefault((device.name, finger), {})[side] = (round(area, 6), round(perimeter, 6))
            for (name, finger), found in sides.items():
                shares.setdefault(name, {})[finger] = Diffusion(found["drain"][0], found["source"][0],
                                                                found["drain"][1], found["source"][1])
        return {name: [found[finger] for finger in sorted(found)] for name, found in shares.items()}


def load_diffusion(device):
    """Drawn source and drain of every finger of a stage load, each finger on a diffusion of its own with a
    terminal at each end of its gate."""
    width = device.finger_width
    area = round(width * rules.TERMINAL / 1000, 6)
    perimeter = round(2 * (width + rules.TERMINAL / 1000), 6)
    return [Diffusion(area, area, perimeter, perimeter)] * device.fingers


def contacts(width):
    """Offsets of the contacts across a finger of this width, from its edge."""
    count = max(1, (width - 2 * rules.DIFF_ENCLOSURE + rules.CONTACT_SPACE) // rules.CONTACT_PITCH)
    span = count * rules.CONTACT + (count - 1) * rules.CONTACT_SPACE
    start = rules.down((width - span) // 2)
    return [start + index * rules.CONTACT_PITCH for index in range(count)]


def _nets(devices, name):
    pull_up = [device for device in devices if device.kind == "pfet"]
    pull_down = [device for device in devices if device.kind == "nfet"]
    if not pull_up or not pull_down:
        raise ColdstartError(f"layout: cell {name} needs at least one pfet and one nfet")
    gates = {device.gate for device in devices}
    if len(gates) != 1:
        raise ColdstartError(f"layout: cell {name} has gate nets {', '.join(sorted(gates))}: only one shared gate net is drawn")
    supplies = {device.body for device in pull_up}
    grounds = {device.body for device in pull_down}
    if len(supplies) != 1 or len(grounds) != 1 or supplies == grounds:
        raise ColdstartError(f"layout: cell {name} needs one pfet body net and another nfet body net")
    gate = gates.pop()
    if any(gate in (device.drain, device.source) for device in devices):
        raise ColdstartError(f"layout: cell {name} has its gate net {gate} on a source or drain, which is not drawn")
    return pull_up, pull_down, supplies.pop(), grounds.pop(), gate


def first_row(fingers):
    """Fingers of a pull-down in the first row: an even count of about half, so that the drains in each row
    sit between two gates as they would in one row. A device of one or two fingers is not folded."""
    return min(fingers, 2 * -(-fingers // 4))


def _chains(pull_down):
    """Chain the first-row fingers of each pull-down, in the given device order, sharing a terminal wherever the
    nets allow. A device with an even count in the row starts on its source, so that it has fewer drains."""
    chains, left = [], 0
    for device in pull_down:
        width = nanometres(device.finger_width, f"layout: device {device.name} finger width")
        length = nanometres(device.length, f"layout: device {device.name} length")
        count = first_row(device.fingers)
        chain = chains[-1] if chains else None
        shared = chain is not None and chain.width == width and chain.terminals[-1].net in (device.drain, device.source)
        if shared:
            net = chain.terminals[-1].net
        else:
            if chain is not None:
                left = chain.right + rules.DIFF_SPACE
            chain = Chain(left, width)
            chains.append(chain)
            net = device.source if count % 2 == 0 else device.drain
            chain.terminals.append(Terminal(left + rules.TERMINAL // 2, net, False, False))
        for finger in range(count):
            start = chain.terminals[-1]
            gate = start.x + rules.TERMINAL // 2
            chain.gates.append(Gate(gate, gate + length, device, finger))
            other = device.source if start.net == device.drain else device.drain
            chain.terminals.append(Terminal(gate + length + rules.TERMINAL // 2, other, False, False))
    return chains


def _fold(chains):
    """The second row: the rest of each device's fingers under its first places in the first row, on diffusion
    broken wherever a place is empty, so that every terminal sits under one of the same net."""
    folded = []
    for chain in chains:
        segment = None
        for index, gate in enumerate(chain.gates):
            device = gate.device
            first = first_row(device.fingers)
            if gate.finger >= device.fingers - first:
                segment = None
                continue
            if segment is None:
                start = chain.terminals[index]
                segment = Chain(start.x - rules.TERMINAL // 2, chain.width)
                segment.terminals.append(Terminal(start.x, start.net, False, False))
                folded.append(segment)
            end = chain.terminals[index + 1]
            segment.gates.append(Gate(gate.left, gate.right, device, first + gate.finger))
            segment.terminals.append(Terminal(end.x, end.net, False, False))
    return folded


def _sides(chains):
    """Record the fingers beside every terminal, and send drains up to the channel and sources down."""
    for chain in chains:
        for index, gate in enumerate(chain.gates):
            device = gate.device
            for terminal in chain.terminals[index:index + 2]:
                side = "drain" if terminal.net == device.drain else "source"
                terminal.fingers.append((device, gate.finger, side))
                if side == "drain":
                    terminal.up = True
                else:
                    terminal.down = True


def _columns(pull_up):
    columns, left = [], 0
    for device in pull_up:
        width = nanometres(device.finger_width, f"layout: device {device.name} finger width")
        length = nanometres(device.length, f"layout: device {device.name} length")
        for finger in range(device.fingers):
            columns.append(Column(device, finger, left, width, length))
            left += width + rules.DIFF_SPACE
    lengths = {column.length for column in columns}
    if len(lengths) != 1:
        raise ColdstartError(f"layout: the pull-ups have lengths {sorted(lengths)} nm: one gate plate needs one length")
    return columns


def _order(pull_up, pull_down, supply):
    """Pull-ups left to right: the rest, then those whose drain is the source of another pull-up, then the
    pull-ups with a source other than the supply, which end the row so that the source reaches round the plate.
    Pull-downs follow the order of the pull-up drains."""
    upper_sources = {device.source for device in pull_up if device.source != supply}
    last = [device for device in pull_up if device.source != supply]
    middle = [device for device in pull_up if device.source == supply and device.drain in upper_sources]
    first = [device for device in pull_up if device not in last and device not in middle]
    pull_up = first + middle + last
    channel = []
    for device in pull_up:
        if device.drain not in channel:
            channel.append(device.drain)
    place = {net: index for index, net in enumerate(channel)}
    pull_down = sorted(pull_down, key=lambda device: place.get(device.drain, len(place)))
    return pull_up, pull_down, channel


def plan_cell(name, devices):
    devices = [check(device) for device in devices]
    pull_up, pull_down, supply, ground, gate = _nets(devices, name)
    pull_up, pull_down, channel = _order(pull_up, pull_down, supply)
    columns = _columns(pull_up)
    chains = _chains(pull_down)
    folded = _fold(chains)
    _sides(chains + folded)
    if len({chain.width for chain in chains}) != 1:
        raise ColdstartError(f"layout: cell {name} has pull-down finger widths {sorted({c.width for c in chains})} nm: "
                             f"both rows are drawn at one width")
    pull_down_drains = {terminal.net for chain in chains for terminal in chain.terminals if terminal.up}
    if set(channel) != pull_down_drains:
        raise ColdstartError(f"layout: cell {name} has pull-up drains {', '.join(channel)} and pull-down drains "
                             f"{', '.join(sorted(pull_down_drains))}: each drain net must be on both")

    upper = {}
    for column in columns:
        if column.device.source != supply:
            upper.setdefault(column.device.source, []).append(column)
    lower = []
    for chain in chains:
        for terminal in chain.terminals:
            if terminal.down and terminal.net != ground and terminal.net not in lower:
                lower.append(terminal.net)
    for net in [*upper, *lower]:
        if net not in channel:
            raise ColdstartError(f"layout: cell {name} has source net {net} on no drain: it is not drawn")
    for net in lower:
        # Its drains join the track under the rows too, and only the channel link rises
        for chain in chains + folded:
            for terminal in chain.terminals:
                if terminal.net == net:
                    terminal.up, terminal.down = False, True
    return Plan(name, columns, chains, folded, supply, ground, gate, channel, upper, lower)


def cell_diffusion(name, devices):
    """Each finger's drawn source and drain, by device name, as the layout of these devices draws them."""
    return plan_cell(name, devices).diffusion()
