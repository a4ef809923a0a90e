import re
from pathlib import Path

import numpy as np
import pytest

from coldstart import ColdstartError, spice
from coldstart.kit import CORNERS, DEVICES, model_library
from coldstart.tables import FORMAT, QUANTITIES, load_table, load_tables, write_table

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "tables"
SIZE = {"length": 0.35, "finger_width": 0.42}


def synthetic_arrays(device="nfet", corner="tt"):
    """A small valid table with id = 1e-9 (1 + 2 vgs + 3 vds + 4 vsb), exact under trilinear interpolation."""
    grids = {
        "lengths": np.array([0.35, 1.0]),
        "finger_widths": np.array([0.42, 1.0]),
        "vsb": np.array([-0.05, 0.0, 0.1]),
        "vgs": np.array([-0.1, 0.0, 0.05, 0.1]),
        "vds": np.array([-0.1, 0.0, 0.1]),
    }
    vsb, vgs, vds = np.meshgrid(grids["vsb"], grids["vgs"], grids["vds"], indexing="ij")
    plane = 1e-9 * (1 + 2 * vgs + 3 * vds + 4 * vsb)
    shape = (2, 2) + plane.shape
    arrays = dict(grids)
    for name in QUANTITIES:
        arrays[name] = np.broadcast_to(plane, shape).copy()
    arrays.update(model=np.array(DEVICES[device]), corner=np.array(corner), kit=np.array("sky130"),
                  temperature=np.array(27.0), simulator=np.array("ngspice-45"), format=np.array(FORMAT))
    return arrays


@pytest.fixture(scope="module")
def tables():
    missing = [f"{device}_{corner}.npz" for device in DEVICES for corner in CORNERS
               if not (TABLES / f"{device}_{corner}.npz").is_file()]
    if missing:
        pytest.fail(f"device tables missing in {TABLES}: {', '.join(missing)}; "
                    f"build them with python -m coldstart tables")
    return load_tables(TABLES)


# SYNTHETIC TABLES

def test_synthetic_table_interpolates_a_plane(tmp_path):
    write_table(tmp_path / "nfet_tt.npz", synthetic_arrays())
    table = load_table("nfet", "tt", folder=tmp_path)
    vgs = np.array([-0.0731, 0.0125, 0.0999])
    found = table.id(vgs, 0.0375, -0.02, length=1.0, finger_width=0.42)
    assert found == pytest.approx(1e-9 * (1 + 2 * vgs + 3 * 0.0375 + 4 * -0.02), rel=1e-12)
    assert isinstance(table.gm(0.01, 0.02, length=0.35, finger_width=1.0), float)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ColdstartError, match=re.escape(str(tmp_path / "nfet_tt.npz"))):
        load_table("nfet", "tt", folder=tmp_path)


@pytest.mark.parametrize("damage", ["bytes", "npy", "truncated"])
def test_garbled_file_fails(tmp_path, damage):
    path = tmp_path / "pfet_ss.npz"
    if damage == "bytes":
        path.write_bytes(b"\x00\xffnot a table\x93" * 40)
    elif damage == "npy":
        np.save(path.with_suffix(".npy"), np.zeros(4))
        path.with_suffix(".npy").rename(path)
    else:
        write_table(path, synthetic_arrays("pfet", "ss"))
        path.write_bytes(path.read_bytes()[:1500])
    with pytest.raises(ColdstartError, match=f"{re.escape(str(path))} is garbled"):
        load_table("pfet", "ss", folder=tmp_path)


@pytest.mark.parametrize("name", ["gm", "vsb", "lengths", "format", "model"])
def test_missing_array_fails(tmp_path, name):
    arrays = synthetic_arrays()
    del arrays[name]
    np.savez(tmp_path / "nfet_tt.npz", **arrays)
    with pytest.raises(ColdstartError, match=f"'{name}' is missing"):
        load_table("nfet", "tt", folder=tmp_path)


def test_wrong_shape_fails(tmp_path):
    arrays = synthetic_arrays()
    arrays["cgd"] = arrays["cgd"][:, :, :, :, :2]
    write_table(tmp_path / "nfet_tt.npz", arrays)
    with pytest.raises(ColdstartError, match="'cgd' has shape"):
        load_table("nfet", "tt", folder=tmp_path)


def test_nan_value_fails(tmp_path):
    arrays = synthetic_arrays()
    arrays["gds"][1, 0, 2, 1, 1] = np.nan
    write_table(tmp_path / "nfet_tt.npz", arrays)
    with pytest.raises(ColdstartError, match="'gds' holds NaN"):
        load_table("nfet", "tt", folder=tmp_path)


def test_table_of_another_corner_fails(tmp_path):
    write_table(tmp_path / "nfet_ff.npz", synthetic_arrays(corner="ss"))
    with pytest.raises(ColdstartError, match="corner is 'ss' instead of 'ff'"):
        load_table("nfet", "ff", folder=tmp_path)


@pytest.mark.parametrize("device, corner, kit, word", [
    ("nfet", "typical", "sky130", "unknown corner 'typical'"),
    ("zfet", "tt", "sky130", "unknown device 'zfet'"),
    ("nfet", "tt", "nokit", "unknown kit 'nokit'"),
])
def test_unknown_names_fail(tmp_path, device, corner, kit, word):
    write_table(tmp_path / "nfet_tt.npz", synthetic_arrays())
    with pytest.raises(ColdstartError, match=word):
        load_table(device, corner, folder=tmp_path, kit=kit)


# LOOK-UP LIMITS

@pytest.mark.parametrize("bias, name", [
    ({"vgs": 0.1501}, "vgs"),
    ({"vgs": -0.1501}, "vgs"),
    ({"vds": 0.1501}, "vds"),
    ({"vds": -0.1501}, "vds"),
    ({"vsb": 0.1501}, "vsb"),
    ({"vsb": -0.0501}, "vsb"),
])
def test_look_up_past_the_grid_fails(tables, bias, name):
    point = {"vgs": 0.1, "vds": 0.1, "vsb": 0.0} | bias
    with pytest.raises(ColdstartError, match=rf"{name} = {bias[name]} V is outside the table range"):
        tables["nfet", "tt"].id(**point, **SIZE)


def test_look_up_on_the_grid_edges(tables):
    table = tables["pfet", "tt"]
    edges = table.gds(np.array([-0.15, 0.15]), np.array([-0.15, 0.15]), np.array([-0.05, 0.15]), **SIZE)
    assert np.all(np.isfinite(edges)) and np.all(edges > 0)


def test_one_bad_point_in_an_array_fails(tables):
    vgs = np.linspace(0.0, 0.15, 7)
    vgs[4] = 0.2
    with pytest.raises(ColdstartError, match="vgs = 0.2 V"):
        tables["nfet", "tt"].id(vgs, 0.05, **SIZE)


@pytest.mark.parametrize("size, word", [
    ({"length": 0.36, "finger_width": 0.42}, "length 0.36 um is not in the table"),
    ({"length": 3.0, "finger_width": 1.0}, "length 3.0 um is not in the table"),
    ({"length": 0.35, "finger_width": 0.5}, "finger width 0.5 um is not in the table"),
])
def test_size_off_the_grid_fails(tables, size, word):
    with pytest.raises(ColdstartError, match=word):
        tables["nfet", "tt"].id(0.1, 0.1, **size)


# AGAINST NGSPICE

OPERATING_POINTS = {
    "nfet": {"vgs": 0.0925, "vds": 0.0675, "vsb": 0.03, "length": 0.35, "finger_width": 0.42},
    "pfet": {"vgs": 0.0925, "vds": 0.0675, "vsb": 0.03, "length": 4.0, "finger_width": 0.42},
}


def direct_operating_points(folder):
    """One ngspice run with each device biased by its node voltages, source at ground."""
    lines = ["* device tables against a direct operating point",
             f".lib {model_library()} tt",
             ".temp 27"]
    prints = []
    for device, point in OPERATING_POINTS.items():
        sign = 1 if device == "nfet" else -1
        name = f"x{device}"
        lines += [f"{name} {device}_d {device}_g 0 {device}_b {DEVICES[device]} "
                  f"w={point['finger_width']:g} l={point['length']:g}",
                  f"v{device}_g {device}_g 0 {sign * point['vgs']:g}",
                  f"v{device}_d {device}_d 0 {sign * point['vds']:g}",
                  f"v{device}_b {device}_b 0 {-sign * point['vsb']:g}"]
        prints += [f"print @m.{name}.m{DEVICES[device]}[{quantity}]" for quantity in ("id", "gm", "gds")]
    lines += [".control", "set num_threads=1", "option numdgt=8", "op", *prints, ".endc", ".end"]
    log = spice.run("\n".join(lines) + "\n", folder, "direct")

    found = {}
    for match in re.finditer(r"^@m\.x(\w+)\.m\S+\[(\w+)\] = (\S+)$", log, re.M):
        found[match.group(1), match.group(2)] = float(match.group(3))
    if len(found) != 6:
        raise ColdstartError(f"direct operating point printed {sorted(found)} instead of id, gm and gds of both devices")
    return found


def test_table_matches_a_direct_operating_point(tables, tmp_path):
    direct = direct_operating_points(tmp_path)
    for device, point in OPERATING_POINTS.items():
        table = tables[device, "tt"]
        for quantity in ("id", "gm", "gds"):
            expected = abs(direct[device, quantity])
            found = table.value(quantity, **point)
            assert found == pytest.approx(expected, rel=0.03), f"{device} {quantity}"


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("length", [0.35, 4.0])
def test_conductances_agree_with_the_slope_of_id(tables, device, length):
    """Also covers negative vds, where BSIM4 reports the swapped device."""
    table = tables[device, "tt"]
    i = int(np.flatnonzero(table.lengths == length)[0])
    vsb, vgs, vds = table.grid["vsb"], table.grid["vgs"], table.grid["vds"]
    for j in range(table.finger_widths.size):
        data = {name: table.data[name][i, j].astype(float) for name in ("id", "gm", "gds", "gmbs")}
        away = np.abs(vds) >= 0.02
        gm = (np.gradient(data["id"], vgs, axis=1) / data["gm"])[:, 1:-1][..., away]
        gmbs = (-np.gradient(data["id"], vsb, axis=0) / data["gmbs"])[1:-1][..., away]
        gds = (np.gradient(data["id"], vds, axis=2) / data["gds"])[..., np.abs(vds) >= 0.01][..., 1:-1]
        for name, ratio in (("gm", gm), ("gmbs", gmbs), ("gds", gds)):
            assert ratio.min() > 0.97 and ratio.max() < 1.03, f"{name} at finger width {table.finger_widths[j]}"


# CORNER ORDERING

@pytest.mark.parametrize("corner, ratio", [("tt", 890), ("fs", 87000)])
def test_pfet_over_nfet_current(tables, corner, ratio):
    size = {"length": 0.35, "finger_width": 1.0}
    found = tables["pfet", corner].id(0.1, 0.1, **size) / tables["nfet", corner].id(0.1, 0.1, **size)
    assert ratio / 1.5 < found < ratio * 1.5
