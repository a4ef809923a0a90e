import json
from dataclasses import asdict, dataclass
from pathlib import Path

from . import ColdstartError
from .layout.plan import load_diffusion
from .netlist import GENERATOR, instance_lines, write
from .sizing import GROUND, OUTPUT, SUPPLY, Device, ring_name

BLOCK_FILE = "block.json"
BLOCK = "startup_clock"
CLOCK = "clk"

# Every switch and select device is one 0.42/0.35 um pfet finger with its n-well on vdd. The tables hold that finger
# at all nine process points, and one finger width keeps the pfet ratios off the corner (design review R13).
FINGER_WIDTH = 0.42
FINGER_LENGTH = 0.35
# The select devices follow the member's class. A 0.35 um lvt pfet passes a quarter of its on current when off at
# fs, where a 1 um one passes a ninth, and the nfet holds about 19 at every corner. Sizes are those the tables hold.
PATH_SIZES = {"pfet": ((FINGER_WIDTH,), (0.35, 1.0, 2.0)), "nfet": ((0.42, 1.0, 2.0, 5.0), (0.35,))}

# Nets of the member supply switch
RAIL = "rail"            # the member's switched supply
MIDDLE = "middle"        # between the two headers of a two-header switch
PATH_MIDDLE = "path"     # between the two select pfets
SELECT_N, SELECT = "sel_n", "sel"
SWITCH_PORTS = (SUPPLY, GROUND, SELECT_N, SELECT, RAIL, OUTPUT, CLOCK)


@dataclass(frozen=True)
class Switch:
    """Finger counts of one member's supply switch and select path. A two-header switch has a second header in
    series and a second clamp on the node between them (design review R12)."""
    member: str
    header: int
    clamp: int
    path: int
    headers: int = 1
    path_kind: str = "pfet"              # of the two select devices in series
    path_width: float = FINGER_WIDTH     # um, of one select finger
    path_length: float = FINGER_LENGTH   # um

    def __post_init__(self):
        for what in ("header", "clamp", "path"):
            count = getattr(self, what)
            if isinstance(count, bool) or not isinstance(count, int) or count < 1:
                raise ColdstartError(f"switch of {self.member}: {what} finger count {count!r} is not a whole number "
                                     f"of one or more")
        if self.headers not in (1, 2):
            raise ColdstartError(f"switch of {self.member}: {self.headers!r} headers, where 1 or 2 are built")
        ring_name(self.member)
        if self.path_kind not in PATH_SIZES:
            raise ColdstartError(f"switch of {self.member}: select device {self.path_kind!r} is not one of "
                                 f"{', '.join(PATH_SIZES)}")
        widths, lengths = PATH_SIZES[self.path_kind]
        for what, value, allowed in (("width", self.path_width, widths), ("length", self.path_length, lengths)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value not in allowed:
                raise ColdstartError(f"switch of {self.member}: select {self.path_kind} {what} {value!r} um is not one "
                                     f"of {', '.join(f'{size:g}' for size in allowed)} um")

    @property
    def cell(self):
        return switch_name(self.member)

    @property
    def index(self):
        return member_index(self.member)

    def devices(self):
        """Header, clamp and the two select pfets, in the switch cell's own nets."""
        def pfet(name, fingers, drain, gate, source):
            return Device(name, "pfet", FINGER_WIDTH, fingers, FINGER_LENGTH, drain, gate, source, SUPPLY)

        if self.headers == 1:
            found = [pfet("MH", self.header, RAIL, SELECT_N, SUPPLY)]
        else:
            found = [pfet("MH1", self.header, MIDDLE, SELECT_N, SUPPLY),
                     pfet("MC1", self.clamp, GROUND, SELECT, MIDDLE),
                     pfet("MH", self.header, RAIL, SELECT_N, MIDDLE)]
        if self.path_kind == "pfet":
            gate, body = SELECT_N, SUPPLY
        else:
            gate, body = SELECT, GROUND
        select = [Device(name, self.path_kind, self.path_width, self.path, self.path_length, drain, gate, source, body)
                  for name, drain, source in (("MP1", PATH_MIDDLE, OUTPUT), ("MP2", CLOCK, PATH_MIDDLE))]
        return found + [pfet("MC", self.clamp, GROUND, SELECT, RAIL)] + select

    @property
    def device_count(self):
        return sum(device.fingers for device in self.devices())


@dataclass(frozen=True)
class Block:
    switches: tuple      # Switch of every member, in member order
    groups: tuple = ()   # member lists of a grouped select; empty where every path meets clk

    def __post_init__(self):
        if not self.switches:
            raise ColdstartError("block: no member switches")
        names = [switch.member for switch in self.switches]
        if len(set(names)) != len(names):
            raise ColdstartError(f"block: a member has two switches ({', '.join(names)})")
        if [switch.index for switch in self.switches] != list(range(len(names))):
            raise ColdstartError(f"block: members {', '.join(names)} are not m0 to m{len(names) - 1} in order")
        if self.groups:
            raise ColdstartError("block: a grouped select is planned, and neither its netlist nor its layout is built")

    @property
    def members(self):
        return [switch.member for switch in self.switches]

    @property
    def ports(self):
        count = len(self.switches)
        return ((SUPPLY, GROUND, CLOCK) + tuple(f"{SELECT_N}{index}" for index in range(count))
                + tuple(f"{SELECT}{index}" for index in range(count)))


SWITCH_FIELDS = {"member", "header", "clamp", "path", "headers", "path_kind", "path_width", "path_length"}


def member_index(cell):
    prefix, _, index = cell.rpartition("_m")
    if not prefix or not index.isdigit():
        raise ColdstartError(f"member name {cell!r} does not end in _m and its index")
    return int(index)


def switch_name(member):
    return f"member_supply_switch_m{member_index(member)}"


def rail_net(member):
    return f"rail_m{member_index(member)}"


def output_net(member):
    return f"out_m{member_index(member)}"


# PLAN FILE

def write_block(block, out, figures=None):
    table = {"generated_by": "python -m coldstart size (coldstart/select.py)", "block": BLOCK,
             "finger": {"width": FINGER_WIDTH, "length": FINGER_LENGTH},
             "switches": [asdict(switch) for switch in block.switches],
             "groups": [list(group) for group in block.groups]}
    if figures is not None:
        table["figures"] = figures
    write(Path(out) / BLOCK_FILE, json.dumps(table, indent=2) + "\n")


def read_block(folder):
    path = Path(folder) / BLOCK_FILE
    if not path.is_file():
        raise ColdstartError(f"block plan {path} is missing: run python -m coldstart size first")
    try:
        table = json.loads(path.read_text())
        finger = table["finger"]
        if (finger["width"], finger["length"]) != (FINGER_WIDTH, FINGER_LENGTH):
            raise ColdstartError(f"switch finger {finger['width']}/{finger['length']} um, where "
                                 f"{FINGER_WIDTH}/{FINGER_LENGTH} um is built")
        entries = table["switches"]
        if not isinstance(entries, list):
            raise ColdstartError("'switches' is not a list")
        switches = []
        for entry in entries:
            if not isinstance(entry, dict) or set(entry) != SWITCH_FIELDS:
                raise ColdstartError(f"switch {entry!r} does not hold exactly {', '.join(sorted(SWITCH_FIELDS))}")
            switches.append(Switch(**entry))
        groups = table["groups"]
        if not isinstance(groups, list):
            raise ColdstartError("'groups' is not a list")
        return Block(tuple(switches), tuple(tuple(group) for group in groups))
    except (OSError, UnicodeDecodeError, ValueError, KeyError, TypeError, ColdstartError) as error:
        raise ColdstartError(f"block plan {path} is garbled: {error}") from None


# NETLISTS

def switch_netlist(switch):
    kind = "two-header" if switch.headers == 2 else "one-header"
    lines = [f"* {switch.cell}: {kind} supply switch of {switch.member} and its select path to clk",
             f"* Generated by {GENERATOR}. Do not edit.",
             f".subckt {switch.cell} {' '.join(SWITCH_PORTS)}"]
    for device in switch.devices():
        lines += instance_lines(device, load_diffusion(device))
    lines.append(f".ends {switch.cell}")
    return "\n".join(lines) + "\n"


def block_netlist(block):
    lines = [f"* {BLOCK}: {len(block.switches)} member rings, each behind its supply switch and select path to clk",
             f"* Generated by {GENERATOR}. Do not edit.",
             f".subckt {BLOCK} {' '.join(block.ports)}"]
    for switch in block.switches:
        index, rail, out = switch.index, rail_net(switch.member), output_net(switch.member)
        lines.append(f"xring_m{index} {rail} {GROUND} {out} {ring_name(switch.member)}")
        lines.append(f"xswitch_m{index} {SUPPLY} {GROUND} {SELECT_N}{index} {SELECT}{index} {rail} {out} {CLOCK} "
                     f"{switch.cell}")
    lines.append(f".ends {BLOCK}")
    return "\n".join(lines) + "\n"


def write_block_netlists(block, out):
    for switch in block.switches:
        write(Path(out) / f"{switch.cell}.spice", switch_netlist(switch))
    write(Path(out) / f"{BLOCK}.spice", block_netlist(block))


def cell_names(block):
    return [switch.cell for switch in block.switches] + [BLOCK]
