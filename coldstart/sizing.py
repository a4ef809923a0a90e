from dataclasses import dataclass

from . import ColdstartError
from .kit import DEVICES, MIN_FINGER_WIDTH, MIN_LENGTH

# Node names inside the delay cell
INPUT, OUTPUT, SUPPLY, GROUND = "in", "out", "vdd", "vss"
NODE_A, NODE_B = "a", "b"
PORTS = (INPUT, OUTPUT, SUPPLY, GROUND)

# Ring of delay cells
RING_PORTS = (SUPPLY, GROUND, OUTPUT)
MIN_STAGES = 3


def check_size(what, finger_width, fingers, length):
    if length < MIN_LENGTH - 1e-9:
        raise ColdstartError(f"{what}: length {length} um is under the {MIN_LENGTH} um bin")
    if finger_width < MIN_FINGER_WIDTH - 1e-9:
        raise ColdstartError(f"{what}: finger width {finger_width} um is under the {MIN_FINGER_WIDTH} um bin")
    if fingers < 1 or int(fingers) != fingers:
        raise ColdstartError(f"{what}: finger count {fingers} is not a whole number of one or more")


def ring_name(cell):
    if not cell.startswith("delay_cell_"):
        raise ColdstartError(f"ring: cell {cell} is not a delay cell")
    return cell.replace("delay_cell_", "ring_", 1)


def check_stages(what, stages):
    if isinstance(stages, bool) or not isinstance(stages, int) or stages < MIN_STAGES or stages % 2 == 0:
        raise ColdstartError(f"{what}: stage count {stages!r} is not an odd whole number of {MIN_STAGES} or more")
    return stages


def ring_plan(plans, cell):
    """The RingPlan of a member's ring from {delay cell: RingPlan}, checked."""
    if cell not in plans:
        raise ColdstartError(f"ring: no stage count for {cell}")
    plan = plans[cell]
    if not isinstance(plan, RingPlan):
        plan = RingPlan(check_stages(f"ring {ring_name(cell)}", plan))
    return plan


def stage_nodes(stages):
    """Stage inputs n1 to n<stages>. Stage i drives n<i+1>, and the last stage drives n1."""
    return [f"n{index}" for index in range(1, stages + 1)]


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    finger_width: float
    fingers: int
    length: float
    drain: str
    gate: str
    source: str
    body: str

    @property
    def width(self):
        return round(self.finger_width * self.fingers, 6)

    @property
    def model(self):
        return DEVICES[self.kind]


@dataclass(frozen=True)
class Branch:
    """One device size: finger width, finger count and length, in um."""
    finger_width: float
    fingers: int
    length: float

    def check(self, what):
        check_size(what, self.finger_width, self.fingers, self.length)
        return self

    def times(self, factor):
        return Branch(self.finger_width, self.fingers * factor, self.length)


@dataclass(frozen=True)
class CellSizing:
    """Sizes of the stacked-inverter delay cell.

    pull_up and pull_down are the INV2 devices (M3 and M4). M5 and M2 copy them, and
    M1 and M6 have three times their fingers, as in the cold-start paper, Section III-B.
    """
    name: str
    pull_up: Branch
    pull_down: Branch

    def __post_init__(self):
        self.pull_up.check(f"{self.name} pull-up")
        self.pull_down.check(f"{self.name} pull-down")

    @property
    def ratio(self):
        """Pull-down to pull-up width ratio k."""
        return (self.pull_down.finger_width * self.pull_down.fingers) / (self.pull_up.finger_width * self.pull_up.fingers)

    def delay_devices(self):
        up, down = self.pull_up, self.pull_down
        wide_up, wide_down = up.times(3), down.times(3)
        return [
            _device("M1", "pfet", wide_up, NODE_A, INPUT, SUPPLY, SUPPLY),
            _device("M2", "nfet", down, NODE_A, INPUT, GROUND, GROUND),
            _device("M3", "pfet", up, OUTPUT, INPUT, NODE_A, SUPPLY),
            _device("M4", "nfet", down, OUTPUT, INPUT, NODE_B, GROUND),
            _device("M5", "pfet", up, NODE_B, INPUT, SUPPLY, SUPPLY),
            _device("M6", "nfet", wide_down, NODE_B, INPUT, GROUND, GROUND),
        ]

    def inverter_devices(self):
        """INV2 alone: M3 and M4 with their sources on the rails."""
        return [
            _device("M3", "pfet", self.pull_up, OUTPUT, INPUT, SUPPLY, SUPPLY),
            _device("M4", "nfet", self.pull_down, OUTPUT, INPUT, GROUND, GROUND),
        ]


# STAGE LOAD
LOAD_KIND = "pfet"
LOAD_FINGER = (0.42, 8.0)  # um, width and the longest length of one load finger
LOAD_LENGTHS = (8.0, 4.0, 2.0, 1.0)  # um, the longest that the member's cell has room for is drawn


def load_branch(fingers, length=LOAD_FINGER[1]):
    if length not in LOAD_LENGTHS:
        raise ColdstartError(f"stage load: finger length {length!r} um is not one of {LOAD_LENGTHS}")
    return Branch(LOAD_FINGER[0], fingers, length).check("stage load")


@dataclass(frozen=True)
class RingPlan:
    """Stage count of a member's ring and the load on every stage node: pfet fingers with the gate on the node and
    source, drain and body on the supply, so the load holds charge and draws no current."""
    stages: int
    load: Branch = None

    def __post_init__(self):
        check_stages("ring", self.stages)
        if self.load is not None:
            if not isinstance(self.load, Branch):
                raise ColdstartError(f"ring load {self.load!r} is not a Branch")
            self.load.check("stage load")

    def load_devices(self, node, index):
        """The load on one stage node as a device, or none."""
        if self.load is None:
            return []
        return [_device(f"ML{index}", LOAD_KIND, self.load, SUPPLY, node, SUPPLY, SUPPLY)]


def _device(name, kind, branch, drain, gate, source, body):
    return Device(name, kind, branch.finger_width, branch.fingers, branch.length, drain, gate, source, body)
