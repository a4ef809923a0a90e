import math
import re
from pathlib import Path

from . import ColdstartError

# ngspice 45 on one core, flat lvt nfets at tt: loading, subcircuit expansion and parsing (architecture, Budgets)
MEASURED = ((500, 8.0), (1000, 33.0), (2000, 127.0))   # devices, s

# Least squares through zero of the seconds over N^2, 3.18e-5 s: the law gives 8.0, 31.8 and 127.3 s
SECONDS_PER_SQUARED_DEVICE = (sum(seconds * devices ** 2 for devices, seconds in MEASURED)
                              / sum(devices ** 4 for devices, _ in MEASURED))

KIT_PRIMITIVE = "sky130_fd_pr__"   # the kit's devices are subcircuits of its model library


def load_seconds(devices):
    """Expected ngspice load time (s) of a flat netlist of this many kit devices, on one core."""
    if isinstance(devices, bool) or not isinstance(devices, (int, float)) or not math.isfinite(devices) \
            or devices < 0:
        raise ColdstartError(f"device count {devices!r} is not a number of zero or more")
    return SECONDS_PER_SQUARED_DEVICE * devices ** 2


def _statements(path):
    """(line number, words) of every statement, continuation lines joined and comments dropped."""
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("$")[0].split(";")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not found:
                raise ColdstartError(f"{path}:{number}: continuation line without a statement before it")
            found[-1][1].extend(text[1:].split())
        else:
            found.append((number, text.split()))
    return found


def _instance_target(words):
    """The subcircuit an X line instantiates: its last word that is not a parameter."""
    names = [word for word in words[1:] if "=" not in word]
    return names[-1] if len(names) >= 2 else None


def extracted_devices(netlist_path):
    """Count of kit device instances in a netlist, through its subcircuits as often as they are instantiated.

    The count is that of the top level where it instantiates anything, else the sum of the subcircuits that no
    other instantiates, which is how an extracted netlist holds its top cell.
    """
    path = Path(netlist_path)
    if not path.is_file():
        raise ColdstartError(f"device count: netlist {path} is missing")
    try:
        statements = _statements(path)
    except (OSError, UnicodeDecodeError) as error:
        raise ColdstartError(f"device count: netlist {path} cannot be read: {error}") from None
    if not statements:
        raise ColdstartError(f"device count: netlist {path} holds no statement")

    # INSTANCES OF EACH SUBCIRCUIT AND OF THE TOP LEVEL
    bodies, top, current = {}, [], None
    for number, words in statements:
        keyword = words[0].lower()
        where = f"{path}:{number}"
        if keyword == ".subckt":
            if current is not None:
                raise ColdstartError(f"{where}: .subckt inside subcircuit {current}")
            if len(words) < 2:
                raise ColdstartError(f"{where}: .subckt line without a name")
            current = words[1].lower()
            if current in bodies:
                raise ColdstartError(f"{where}: subcircuit {words[1]} is defined twice")
            bodies[current] = []
        elif keyword == ".ends":
            if current is None:
                raise ColdstartError(f"{where}: .ends outside a subcircuit")
            current = None
        elif keyword[0] == "x":
            target = _instance_target(words)
            if target is None:
                raise ColdstartError(f"{where}: instance {words[0]} names no subcircuit")
            (top if current is None else bodies[current]).append((where, target.lower()))
    if current is not None:
        raise ColdstartError(f"{path}: subcircuit {current} has no .ends")

    # DEVICES OF EACH SUBCIRCUIT, DEPTH FIRST
    counts, open_now = {}, []

    def count(name, where):
        if name.startswith(KIT_PRIMITIVE):
            return 1
        if name not in bodies:
            raise ColdstartError(f"{where}: subcircuit {name} is neither defined in {path.name} nor a kit device")
        if name in open_now:
            raise ColdstartError(f"{where}: subcircuit {name} instantiates itself through "
                                 f"{' -> '.join(open_now + [name])}")
        if name not in counts:
            open_now.append(name)
            counts[name] = sum(count(target, place) for place, target in bodies[name])
            open_now.pop()
        return counts[name]

    if top or not bodies:
        return sum(count(target, where) for where, target in top)
    used = {target for body in bodies.values() for _, target in body}
    tops = [name for name in bodies if name not in used]
    if not tops:
        raise ColdstartError(f"device count: every subcircuit of {path} is instantiated by another, so it has no "
                             f"top cell")
    return sum(count(name, str(path)) for name in tops)


# MEASURED SESSION LOAD

LOAD_PATTERNS = {"loading": re.compile(r"Netlist loading time\s*=\s*(\S+)"),
                 "expansion": re.compile(r"Subckt and Param expansion time\s*=\s*(\S+)")}


def session_load(netlist_path, cell, ports, folder, supply=0.1):
    """(loading, expansion) seconds of one ngspice session that loads the netlist and instantiates cell on a supply
    with every other port grounded, with no analysis. Loading includes the kit's model section."""
    from . import kit, spice
    connections = " ".join("vdd" if port == "vdd" else "0" if port in ("vss", "gnd") else f"n_{port}" for port in ports)
    lines = [f"* session load of {cell}", *kit.deck_header("tt"), f".include {Path(netlist_path).resolve()}",
             f"vdd vdd 0 {supply!r}", f"xblock {connections} {cell}",
             ".control", "set num_threads=1", "rusage all", "quit", ".endc", ".end"]
    text = spice.run("\n".join(lines) + "\n", folder, f"session_load_{cell}", timeout=1200)
    found = []
    for key, pattern in LOAD_PATTERNS.items():
        match = pattern.search(text)
        if not match:
            raise ColdstartError(f"session load of {cell}: ngspice printed no {key} time")
        found.append(float(match.group(1)))
    return tuple(found)
