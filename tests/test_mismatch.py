import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from coldstart import ColdstartError, spice
from coldstart.kit import DEVICES, deck_header

MODEL = DEVICES["nfet"]
COPIES = 48
FINGERS = 10
SEED = 12


def mismatch_deck():
    """48 copies each of ten fingers, one wide device and one m=10 device, all at vgs = vds = 0.1 V."""
    lines = ["* finger forms under the tt_mm mismatch model",
             f".options seed={SEED}",
             *deck_header("tt_mm"),
             "vgate g 0 0.1",
             "vdrain d 0 0.1"]
    prints = []
    for copy in range(COPIES):
        names = [f"xa{copy}_{finger}" for finger in range(FINGERS)] + [f"xb{copy}", f"xc{copy}"]
        lines += [f"{name} d g 0 0 {MODEL} w=0.42 l=0.35" for name in names[:FINGERS]]
        lines.append(f"xb{copy} d g 0 0 {MODEL} w=4.2 l=0.35")
        lines.append(f"xc{copy} d g 0 0 {MODEL} w=0.42 l=0.35 m=10")
        prints.append("print " + " ".join(f"@m.{name}.m{MODEL}[id]" for name in names))
    lines += [".control", "set num_threads=1", "option numdgt=8", "op", *prints, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def drain_currents(folder):
    log = spice.run(mismatch_deck(), folder, "mismatch")
    found = {match.group(1): float(match.group(2))
             for match in re.finditer(r"^@m\.(x\w+)\.m\S+\[id\] = (\S+)$", log, re.M)}
    if len(found) != COPIES * (FINGERS + 2):
        raise ColdstartError(f"mismatch run printed {len(found)} drain currents instead of {COPIES * (FINGERS + 2)}")
    fingers = np.array([[found[f"xa{copy}_{finger}"] for finger in range(FINGERS)] for copy in range(COPIES)])
    wide = np.array([found[f"xb{copy}"] for copy in range(COPIES)])
    multiplied = np.array([found[f"xc{copy}"] for copy in range(COPIES)])
    return fingers, wide, multiplied


@pytest.fixture(scope="module")
def currents(tmp_path_factory):
    """The same deck twice, side by side."""
    folders = [tmp_path_factory.mktemp("mismatch") for _ in range(2)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        first, second = pool.map(drain_currents, folders)
    return first, second


def spread(values):
    return float(np.std(np.log(values), ddof=1))


def test_draws_are_independent_and_repeatable(currents):
    first, second = currents
    for one, other in zip(first, second):
        assert np.array_equal(one, other), "the fixed seed did not repeat the draws"
    fingers, wide, multiplied = first
    assert np.all(fingers > 0) and np.all(wide > 0) and np.all(multiplied > 0)
    assert np.unique(fingers).size == fingers.size
    assert np.unique(wide).size == COPIES and np.unique(multiplied).size == COPIES
    assert spread(fingers[:, 0]) > 0.05


def test_fingers_match_the_wide_device_and_not_m(currents):
    fingers, wide, multiplied = currents[0]
    summed = spread(fingers.sum(axis=1))
    assert 0.6 < summed / spread(wide) < 1.6
    assert spread(multiplied) / summed > 2
