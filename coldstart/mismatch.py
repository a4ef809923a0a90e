import json
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ColdstartError, spice
from .kit import DEVICES, KIT, TEMPERATURE, check_kit, deck_header, device_model

FORMAT = 2
FILE_NAME = "mismatch.json"
SECTION = "tt_mm"
SEED = 11
# Copies of each size, drawn in DRAWS decks of their own seeds and pooled into one standard deviation. The
# standard error of a sample standard deviation is about sigma / sqrt(2 (n - 1)), 2.9% for 600 copies, and no size
# rests on the draws of one seed.
COPIES = 600
DRAWS = 3
BIAS = 0.05  # vgs = vds in the device's own polarity, V, with the body at the source
PRINTS_PER_LINE = 10

# A deck's time is nearly all set-up: about 9 s to read the kit's library, then the instances, each device
# subcircuit of the kit carrying its own model cards. On one core of this machine a deck takes about 19 s for 600
# instances, 24 s for 800, 31 s for 1,000 and 43 s for 1,200, so the time per instance is least from about 600 to
# 1,000 and grows past that. The draws are therefore packed into decks of at most this many instances.
MOST_INSTANCES = 800


@dataclass(frozen=True)
class MismatchDeck:
    name: str
    seed: int
    copies: int  # of each size in this deck
    sizes: tuple  # (device, length, finger width), um


def table_path(folder):
    return Path(folder) / FILE_NAME


def plan(sizes, copies=COPIES, seed=SEED, draws=DRAWS):
    """Split the copies of every size into draws of copies / draws and pack the draws into decks of at most
    MOST_INSTANCES instances, seeds seed, seed + 1, ..., with no size twice in one deck, so each size is drawn
    under draws seeds. sizes maps a device to its (length, finger width) pairs."""
    if copies < 2:
        raise ColdstartError(f"mismatch: {copies} copies cannot give a standard deviation")
    if draws < 1 or copies % draws:
        raise ColdstartError(f"mismatch: {copies} copies do not split evenly into {draws} draws")
    listed = []
    for device, pairs in sizes.items():
        device_model(device)
        for length, width in pairs:
            size = (device, float(length), float(width))
            if size in listed:
                raise ColdstartError(f"mismatch: {device} {width:g}/{length:g} um is listed twice")
            listed.append(size)
    if not listed:
        raise ColdstartError("mismatch: no sizes to run")
    per_draw = copies // draws
    per_deck = max(1, MOST_INSTANCES // per_draw)
    packed = [[]]
    for _ in range(draws):
        for size in listed:
            if len(packed[-1]) == per_deck or size in packed[-1]:
                packed.append([])
            packed[-1].append(size)
    return [MismatchDeck(f"mismatch_{index}", seed + index, per_draw, tuple(deck_sizes))
            for index, deck_sizes in enumerate(packed)]


def instance(deck_index, copy):
    return f"xm{deck_index}_{copy}"


def deck_text(deck, kit=KIT):
    lines = [f"* {deck.name}: {deck.copies} copies of {len(deck.sizes)} sizes at {SECTION}",
             f".options seed={deck.seed}",
             *deck_header(SECTION, kit),
             f"vgate g 0 {BIAS:g}", f"vdrain d 0 {BIAS:g}",
             f"vgatep gp 0 {-BIAS:g}", f"vdrainp dp 0 {-BIAS:g}"]
    vectors = []
    for index, (device, length, width) in enumerate(deck.sizes):
        drain, gate = ("d", "g") if device == "nfet" else ("dp", "gp")
        for copy in range(deck.copies):
            name = instance(index, copy)
            lines.append(f"{name} {drain} {gate} 0 0 {device_model(device)} w={width:g} l={length:g}")
            vectors.append(f"@m.{name}.m{device_model(device)}[id]")
    prints = [f"print {' '.join(vectors[start:start + PRINTS_PER_LINE])}"
              for start in range(0, len(vectors), PRINTS_PER_LINE)]
    lines += [".control", "set num_threads=1", "option numdgt=8", "version -s", "op", *prints, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_deck(deck, folder, kit=KIT):
    """Drain currents (A, own polarity) of every copy of every size of one deck, and the simulator version."""
    log = spice.run(deck_text(deck, kit), folder, deck.name)
    version = re.search(r"\bngspice-\S+", log)
    if not version:
        raise ColdstartError(f"no ngspice version line in the log of {Path(folder) / deck.name}.sp")
    found = {match.group(1): float(match.group(2))
             for match in re.finditer(r"^@m\.(xm\w+)\.m\S+\[id\] = (\S+)$", log, re.M)}
    expected = deck.copies * len(deck.sizes)
    if len(found) != expected:
        raise ColdstartError(f"{deck.name} printed {len(found)} drain currents instead of {expected}")

    currents = {}
    for index, (device, length, width) in enumerate(deck.sizes):
        # BSIM4 reports id in the device's own polarity
        values = np.array([found[instance(index, copy)] for copy in range(deck.copies)])
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise ColdstartError(f"{deck.name}: {device} {width:g}/{length:g} has a drain current that is not "
                                 "positive in its own polarity")
        currents[device, length, width] = values
    return deck, version.group(0), currents


def record(results, kit=KIT):
    """The mismatch table from the results of run_deck over every deck of one plan: the draws of each size under
    all its seeds pooled into one standard deviation of ln(id) and one median."""
    if not results:
        raise ColdstartError("mismatch: no deck results")
    versions = {version for _, version, _ in results}
    if len(versions) != 1:
        raise ColdstartError(f"mismatch decks ran on more than one simulator: {', '.join(sorted(versions))}")
    pooled = {}
    for deck, _, currents in results:
        for size, values in currents.items():
            seeds, draws = pooled.setdefault(size, ([], []))
            if deck.seed in seeds:
                raise ColdstartError(f"mismatch: {size[0]} {size[2]:g}/{size[1]:g} um is drawn twice under seed "
                                     f"{deck.seed}")
            seeds.append(deck.seed)
            draws.append(values)
    rows = []
    for (device, length, width), (seeds, draws) in pooled.items():
        logs = np.log(np.concatenate(draws))
        rows.append({"device": device, "length": length, "finger_width": width, "copies": int(logs.size),
                     "seeds": seeds, "sigma_ln_id": float(np.std(logs, ddof=1)),
                     "median_id": float(np.exp(np.median(logs)))})
    counts = {row["copies"] for row in rows}
    if len(counts) != 1:
        raise ColdstartError(f"mismatch: the sizes have different copy counts ({', '.join(map(str, sorted(counts)))})")
    return {"format": FORMAT, "kit": check_kit(kit), "section": SECTION, "copies": counts.pop(),
            "seeds": sorted({deck.seed for deck, _, _ in results}), "vgs": BIAS, "vds": BIAS, "vsb": 0.0,
            "temperature": TEMPERATURE, "simulator": versions.pop(), "sizes": rows}


def write_record(path, data):
    """Write through a temporary name, so a failed run leaves the last good table."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    spare = path.with_name(path.name + ".tmp")
    spare.write_text(json.dumps(data, indent=1) + "\n")
    os.replace(spare, path)


def measure(sizes, folder, copies=COPIES, seed=SEED, draws=DRAWS, kit=KIT):
    """Run every deck of one plan in turn and return its table."""
    results = [run_deck(deck, folder, kit) for deck in plan(sizes, copies, seed, draws)]
    return MismatchTable(folder, record(results, kit))


# LOADING

class MismatchTable:
    def __init__(self, path, data):
        self.path = Path(path)
        self.seeds = data["seeds"]
        self.copies = data["copies"]
        self.section = data["section"]
        self.bias = (data["vgs"], data["vds"], data["vsb"])
        self.simulator = data["simulator"]
        self.rows = data["sizes"]

    def find(self, device, length, finger_width):
        device_model(device)
        for row in self.rows:
            if (row["device"] == device and abs(row["length"] - length) <= 1e-6
                    and abs(row["finger_width"] - finger_width) <= 1e-6):
                return row
        listed = ", ".join(f"{row['finger_width']:g}/{row['length']:g}" for row in self.rows if row["device"] == device)
        raise ColdstartError(f"mismatch table {self.path}: {device} {finger_width:g}/{length:g} um is not in the "
                             f"table ({listed or 'no sizes'})")

    def sigma(self, device, length, finger_width):
        """Standard deviation of ln(id) of one finger."""
        return self.find(device, length, finger_width)["sigma_ln_id"]

    def median_id(self, device, length, finger_width):
        return self.find(device, length, finger_width)["median_id"]


def check_record(path, data, kit):
    def fault(text):
        return ColdstartError(f"mismatch table {path}: {text}")

    def whole(value):
        return isinstance(value, int) and not isinstance(value, bool)

    def seed_list(value):
        return (isinstance(value, list) and value and all(whole(seed) for seed in value)
                and len(set(value)) == len(value))

    if not isinstance(data, dict):
        raise fault("is garbled: not an object")
    for name in ("format", "kit", "section", "seeds", "copies", "vgs", "vds", "vsb", "simulator", "sizes"):
        if name not in data:
            raise fault(f"entry '{name}' is missing")
    if data["format"] != FORMAT:
        raise fault(f"format {data['format']} is not {FORMAT}; rebuild with python -m coldstart tables")
    for name, expected in (("kit", kit), ("section", SECTION)):
        if data[name] != expected:
            raise fault(f"{name} is '{data[name]}' instead of '{expected}'")
    if not whole(data["copies"]) or data["copies"] < 2:
        raise fault(f"copies {data['copies']!r} is not a whole number of two or more")
    if not seed_list(data["seeds"]):
        raise fault(f"seeds {data['seeds']!r} is not a list of distinct whole numbers")
    if not isinstance(data["sizes"], list) or not data["sizes"]:
        raise fault("holds no sizes")
    seen = set()
    for index, row in enumerate(data["sizes"]):
        if not isinstance(row, dict) or row.get("device") not in DEVICES:
            raise fault(f"size {index} is garbled")
        for name in ("length", "finger_width", "sigma_ln_id", "median_id"):
            value = row.get(name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise fault(f"size {index} has {name} {value!r}, not a positive number")
        if row.get("copies") != data["copies"] or not whole(row.get("copies")):
            raise fault(f"size {index} has copies {row.get('copies')!r} instead of the table's {data['copies']}")
        seeds = row.get("seeds")
        if not seed_list(seeds) or not set(seeds) <= set(data["seeds"]):
            raise fault(f"size {index} has seeds {seeds!r}, not distinct seeds of the table's {data['seeds']}")
        size = (row["device"], row["length"], row["finger_width"])
        if size in seen:
            raise fault(f"size {index} repeats {row['device']} {row['finger_width']:g}/{row['length']:g} um")
        seen.add(size)


def load_mismatch(folder, kit=KIT):
    check_kit(kit)
    path = table_path(folder)
    if not path.is_file():
        raise ColdstartError(f"mismatch table not found: {path} (build it with python -m coldstart tables)")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise ColdstartError(f"mismatch table {path} is garbled: {error}") from None
    check_record(path, data, kit)
    return MismatchTable(path, data)
