import math

import pytest

from coldstart import ColdstartError, load_time
from conftest import ROOT

CASE = ROOT / "tests" / "cases" / "load_time_netlist.spice"


def test_top_level_instances_count_through_the_subcircuits():
    assert load_time.extracted_devices(CASE) == 12


def test_without_a_top_level_every_top_cell_counts_once(tmp_path):
    # pair (5 devices) and spare (1) are instantiated by no other subcircuit; unit is inside pair
    path = tmp_path / "cells.spice"
    path.write_text("\n".join(line for line in CASE.read_text().splitlines() if not line.startswith("x")) + "\n")
    assert load_time.extracted_devices(path) == 6


@pytest.mark.parametrize("text, message", [
    ("", "holds no statement"),
    ("* only a comment\n", "holds no statement"),
    ("x1 a b nosuch\n", "nosuch is neither defined"),
    (".subckt loop a\nx0 a loop\n.ends loop\n.subckt top a\nx0 a loop\n.ends top\n", "instantiates itself"),
    (".subckt first a\nx0 a second\n.ends first\n.subckt second a\nx0 a first\n.ends second\n", "no top cell"),
    (".subckt open a\nX0 a a a a sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35\n", "has no .ends"),
    (".ends stray\n", "outside a subcircuit"),
    (".subckt twice a\n.ends twice\n.subckt twice a\n.ends twice\n", "defined twice"),
    ("x1 w=1\n", "names no subcircuit"),
    ("+ w=1\n", "continuation line without a statement"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    path = tmp_path / "deck.spice"
    path.write_text(text)
    with pytest.raises(ColdstartError, match=message):
        load_time.extracted_devices(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ColdstartError, match="is missing"):
        load_time.extracted_devices(tmp_path / "none.spice")


def test_load_time_grows_with_the_square_of_the_devices():
    assert load_time.SECONDS_PER_SQUARED_DEVICE == pytest.approx(3.18e-5, rel=1e-3, abs=0)
    assert load_time.load_seconds(1000) == pytest.approx(33.0, rel=0.05, abs=0)
    assert load_time.load_seconds(2000) == pytest.approx(4 * load_time.load_seconds(1000), rel=1e-12, abs=0)
    assert load_time.load_seconds(0) == 0.0


@pytest.mark.parametrize("devices", [-1, math.nan, math.inf, "1000", True, None])
def test_bad_device_count_fails(devices):
    with pytest.raises(ColdstartError, match="is not a number of zero or more"):
        load_time.load_seconds(devices)
