import functools
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from fanlight import files, kit
from fanlight.errors import InputError
from fanlight.gmid import tables
from fanlight.gmid.lookup import FLOOR, RangeError, Tables, derive, load
from fanlight.gmid.mismatch import coefficients, monte_carlo
from fanlight.gmid.tables import QUANTITIES, WIDTH_UM, TableError, build, parse_name, read_sweep
from fanlight.names import PROCESSES, TEMPERATURES, table_name

from conftest import ROOT
from gmid_points import COMPARED, MISSES, POINTS, operating_points

FOLDER = ROOT / files.TABLES
LOGARITHMIC = {"ids", "gm", "gds", "gmb", "cgg", "sid", "sfl"}
KEYS = ("values", "quantities", "devices", "lengths_um", "source_bulk_v", "drain_v", "gate_v", "width_um", "process",
        "temperature")


@functools.cache
def corners(*names):
    return Tables(list(names), folder=FOLDER)


def write_table(path, **changes):
    process, temperature = parse_name(path.stem)
    arrays = {
        "values": np.ones((2, 2, 2, 2, 3, len(QUANTITIES)), dtype=np.float32),
        "quantities": np.array(QUANTITIES),
        "devices": np.array(("nmos", "pmos")),
        "lengths_um": np.array([0.45, 10.0]),
        "source_bulk_v": np.array([0.0, 2.0]),
        "drain_v": np.array([0.0, 3.3]),
        "gate_v": np.array([0.0, 1.65, 3.3]),
        "width_um": np.array(10.0),
        "process": np.array(process),
        "temperature": np.array(temperature),
    }
    arrays.update(changes)
    np.savez(path, **{key: value for key, value in arrays.items() if value is not None})
    return path


@functools.cache
def stored_table():
    return load(FOLDER / "tt_27.npz")


def stored_curve(device, l_um, vsb, vds):
    """The tt_27 values along the gate axis, taken from the arrays rather than through Tables."""
    table = stored_table()
    index = (list(table["devices"]).index(device), list(table["lengths_um"]).index(l_um),
             list(table["source_bulk_v"]).index(vsb), list(table["drain_v"]).index(vds))
    return table["gate_v"], table["values"][index].astype(np.float64)


def stored(device, l_um, vsb, vds, vgs):
    gates, curve = stored_curve(device, l_um, vsb, vds)
    return curve[list(gates).index(vgs)]


# lookup against a direct operating point

@pytest.fixture(scope="module")
def answers():
    table = corners("tt_27")
    assert table.width == WIDTH_UM
    return {label: table.by_density(device, density, length, vds, vsb)
            for label, (device, length, density, vds, vsb) in POINTS.items()}


@pytest.fixture(scope="module")
def direct(answers, tmp_path_factory):
    devices = [(device, length, float(answers[label]["vgs"][0]), vds, vsb)
               for label, (device, length, density, vds, vsb) in POINTS.items()]
    figures = operating_points(tmp_path_factory.mktemp("direct"), devices)
    return dict(zip(POINTS, figures))


def compared_cases(points, misses):
    cases = []
    for label in points:
        for quantity in COMPARED:
            reason = misses.get((label, quantity))
            marks = [pytest.mark.xfail(strict=True, raises=AssertionError, reason=reason)] if reason else []
            cases.append(pytest.param(label, quantity, marks=marks, id=f"{label}-{quantity}"))
    return cases


@pytest.mark.parametrize("label, quantity", compared_cases(POINTS, MISSES))
def test_lookup_matches_a_direct_operating_point(answers, direct, label, quantity):
    table = float(answers[label][quantity][0])
    simulated = direct[label][quantity]
    error = (table - simulated) / simulated
    assert abs(error) <= 0.01, f"{quantity}: table {table:.5e}, ngspice {simulated:.5e}, error {100 * error:+.2f} %"


# a fixed VGS between grid nodes: device, L (um), VGS, VDS, VSB
FIXED = {
    "nmos-1.0um-vsb": ("nmos", 1.0, 0.9, 1.6, 0.375),
    "pmos-1.0um-vsb": ("pmos", 1.0, 0.9, 1.6, 0.375),
    "pmos-3.5um-weak": ("pmos", 3.5, 0.8, 0.75, 1.1),
}
FIXED_MISSES = {
    ("pmos-1.0um-vsb", "ids"): "at a fixed VGS near threshold the VSB blend leaves ids 1.6 % low",
    ("pmos-1.0um-vsb", "gm"): "at a fixed VGS near threshold the VSB blend leaves gm 1.8 % low",
    ("pmos-1.0um-vsb", "gds"): "at a fixed VGS near threshold the VSB blend leaves gds 1.8 % low",
    ("pmos-1.0um-vsb", "gmb"): "at a fixed VGS near threshold the VSB blend leaves gmb 1.8 % low",
    ("pmos-1.0um-vsb", "sid"): "at a fixed VGS near threshold the VSB blend leaves sid 2.0 % low",
    ("pmos-1.0um-vsb", "sfl"): "at a fixed VGS near threshold the VSB blend leaves sfl 3.3 % low",
    ("pmos-3.5um-weak", "gds"): "in weak inversion between L nodes gds is 1.6 % high",
    ("pmos-3.5um-weak", "sfl"): "in weak inversion between L nodes sfl is 11.7 % high",
}


@pytest.fixture(scope="module")
def fixed_direct(tmp_path_factory):
    figures = operating_points(tmp_path_factory.mktemp("fixed"), list(FIXED.values()))
    return dict(zip(FIXED, figures))


@pytest.mark.parametrize("label, quantity", compared_cases(FIXED, FIXED_MISSES))
def test_fixed_bias_matches_a_direct_operating_point(fixed_direct, label, quantity):
    device, length, vgs, vds, vsb = FIXED[label]
    table = float(corners("tt_27").at(device, length, vgs, vds, vsb)[quantity][0])
    simulated = fixed_direct[label][quantity]
    error = (table - simulated) / simulated
    assert abs(error) <= 0.01, f"{quantity}: table {table:.5e}, ngspice {simulated:.5e}, error {100 * error:+.2f} %"


# the table itself

@pytest.mark.parametrize("device, l_um, vsb, vds, vgs", [
    ("nmos", 1.0, 0.0, 1.6, 0.8),
    ("nmos", 0.45, 2.0, 3.3, 3.3),
    ("pmos", 3.0, 0.25, 0.7, 1.025),
    ("pmos", 10.0, 0.0, 0.1, 0.4),
])
def test_at_a_grid_point_gives_the_stored_value(device, l_um, vsb, vds, vgs):
    values = stored(device, l_um, vsb, vds, vgs)
    result = corners("tt_27").at(device, l_um, vgs, vds, vsb)
    for index, quantity in enumerate(QUANTITIES):
        expected = abs(values[index]) if quantity in LOGARITHMIC else values[index]
        assert result[quantity][0] == pytest.approx(expected, rel=1e-9, abs=1e-300), quantity


@pytest.mark.parametrize("label", POINTS)
def test_by_gmid_and_by_density_agree(label):
    device, length, density, vds, vsb = POINTS[label]
    table = corners("tt_27")
    by_density = table.by_density(device, density, length, vds, vsb)
    by_gmid = table.by_gmid(device, float(by_density["gmid"][0]), length, vds, vsb)
    assert abs(by_gmid["vgs"][0] - by_density["vgs"][0]) <= 1e-3


@pytest.mark.parametrize("names", [("tt_27", "ss_85"), ("ss_85", "tt_27")])
def test_corners_come_in_the_order_named(names):
    both = corners(*names)
    each = [corners(name) for name in names]
    at = both.at("nmos", 1.0, 0.8, 1.6, 0.0)
    solved = both.by_density("pmos", 0.3e-6, 1.1, 1.2, 0.0)
    for quantity in ("ids", "gm", "cgg", "vth"):
        assert at[quantity].shape == (2,)
        assert at[quantity][0] != pytest.approx(at[quantity][1], rel=1e-3, abs=0), quantity
        for position, table in enumerate(each):
            assert at[quantity][position] == table.at("nmos", 1.0, 0.8, 1.6, 0.0)[quantity][0]
    for quantity in ("vgs", "gm"):
        assert solved[quantity][0] != pytest.approx(solved[quantity][1], rel=1e-3, abs=0), quantity
        for position, table in enumerate(each):
            assert solved[quantity][position] == table.by_density("pmos", 0.3e-6, 1.1, 1.2, 0.0)[quantity][0]



# snapping and the figures derived from the quantities

@pytest.mark.parametrize("offset, snapped", [(0.5e-12, True), (2e-12, False), (-0.5e-12, True), (-2e-12, False)])
def test_brackets_snap_to_a_node(offset, snapped):
    axis = np.array([0.0, 1.0, 2.0])
    weights = corners("tt_27").brackets(axis, 1.0 + offset)
    assert (weights == [(1, 1.0)]) == snapped
    assert sum(weight for _, weight in weights) == pytest.approx(1.0)


@pytest.mark.parametrize("offset, snapped", [(0.5e-12, True), (2e-12, False), (-0.5e-12, True), (-2e-12, False)])
def test_quadratic_snaps_to_a_node(offset, snapped):
    axis = np.array([0.0, 0.5, 1.0, 1.5])
    weights = corners("tt_27").quadratic(axis, 1.0 + offset)
    assert (weights == [(2, 1.0)]) == snapped
    assert sum(weight for _, weight in weights) == pytest.approx(1.0)


@pytest.mark.parametrize("held, derived", [
    ({"ids", "gm", "cgg"}, {"id_per_um", "gmid", "ft"}),
    ({"ids"}, {"id_per_um"}),
    ({"gm", "cgg"}, {"ft"}),
    ({"ids", "gm"}, {"id_per_um", "gmid"}),
    ({"vth"}, set()),
])
def test_derived_figures(held, derived):
    values = {"ids": np.array([2e-6]), "gm": np.array([3e-5]), "cgg": np.array([4e-15]), "vth": np.array([0.6])}
    result = derive({quantity: values[quantity] for quantity in held}, 10.0)
    assert set(result) == held | derived
    expected = {"id_per_um": 2e-7, "gmid": 15.0, "ft": 3e-5 / (2 * math.pi * 4e-15)}
    for figure in derived:
        assert result[figure][0] == pytest.approx(expected[figure], rel=1e-12, abs=0), figure


def test_both_paths_derive_alike():
    table = corners("tt_27", "ss_85")
    single = table.by_density("nmos", 0.3e-6, 1.0, 1.6, 0.0)
    vector = table.by_density_vector("nmos", 0.3e-6, 1.0, 1.6, 0.0)
    for figure in ("id_per_um", "gmid", "ft"):
        assert vector[figure] == pytest.approx(single[figure], rel=1e-5, abs=0), figure
    assert single["id_per_um"] == pytest.approx(0.3e-6, rel=1e-6, abs=0)


@pytest.mark.parametrize("vds, vsb, expected", [
    (-0.01, -0.01, (0.0, 0.0)),
    (0.0, 0.0, (0.0, 0.0)),
    (1.6, 1.1, (1.6, 1.1)),
    (3.3, 2.0, (3.3, 2.0)),
    (3.31, 2.01, (3.3, 2.0)),
])
def test_clip_holds_bias_to_the_grid(vds, vsb, expected):
    clipped = corners("tt_27").clip(np.array([vds]), np.array([vsb]))
    assert (float(clipped[0][0]), float(clipped[1][0])) == expected


# range

BIAS = {"l_um": 1.0, "vgs": 0.8, "vds": 1.6, "vsb": 0.0}
EDGES = [
    ("l_um", 0.449, False), ("l_um", 0.45, True), ("l_um", 10.0, True), ("l_um", 10.01, False),
    ("vsb", -0.01, False), ("vsb", 0.0, True), ("vsb", 2.0, True), ("vsb", 2.01, False),
    ("vds", -0.01, False), ("vds", 0.0, True), ("vds", 3.3, True), ("vds", 3.31, False),
    ("vgs", -0.01, False), ("vgs", 0.0, True), ("vgs", 3.3, True), ("vgs", 3.31, False),
    ("l_um", math.nan, False), ("vgs", math.nan, False),
]


@pytest.mark.parametrize("device", ["nmos", "pmos"])
@pytest.mark.parametrize("axis, value, inside", EDGES)
def test_at_range(device, axis, value, inside):
    bias = dict(BIAS, **{axis: value})
    table = corners("tt_27")
    if inside:
        result = table.at(device, **bias)
        values = stored(device, bias["l_um"], bias["vsb"], bias["vds"], bias["vgs"])
        for index, quantity in enumerate(QUANTITIES):
            # the lookup floors the logarithmic quantities, so a currentless corner reads the floor
            expected = max(abs(values[index]), FLOOR) if quantity in LOGARITHMIC else values[index]
            assert result[quantity][0] == pytest.approx(expected, rel=1e-3, abs=0), quantity
    else:
        with pytest.raises(RangeError):
            table.at(device, **bias)


# a solve needs current, so VDS 0 and the VGS axis are left to test_at_range
@pytest.mark.parametrize("method, target", [("by_density", 0.3e-6), ("by_gmid", 15.0)])
@pytest.mark.parametrize("axis, value, inside", [
    case for case in EDGES if case[0] != "vgs" and (case[0], case[1]) != ("vds", 0.0)
])
def test_solve_range(method, target, axis, value, inside):
    bias = {key: value if key == axis else BIAS[key] for key in ("l_um", "vds", "vsb")}
    solve = getattr(corners("tt_27"), method)
    if inside:
        reached = "id_per_um" if method == "by_density" else "gmid"
        assert solve("nmos", target, **bias)[reached][0] == pytest.approx(target, rel=1e-3, abs=0)
    else:
        with pytest.raises(RangeError):
            solve("nmos", target, **bias)


@pytest.mark.parametrize("device", ["nmos", "pmos"])
@pytest.mark.parametrize("factor, inside", [(0.999, True), (1.001, False)])
def test_gmid_past_the_largest(device, factor, inside):
    curve = stored_curve(device, 1.0, 0.0, 1.6)[1]
    largest = float(np.max(np.abs(curve[:, 1]) / np.abs(curve[:, 0])))
    table = corners("tt_27")
    if inside:
        result = table.by_gmid(device, factor * largest, 1.0, 1.6, 0.0)
        assert result["gmid"][0] == pytest.approx(factor * largest, rel=1e-3)
    else:
        with pytest.raises(RangeError):
            table.by_gmid(device, factor * largest, 1.0, 1.6, 0.0)


@pytest.mark.parametrize("device", ["nmos", "pmos"])
@pytest.mark.parametrize("factor, inside", [(0.999, True), (1.001, False)])
def test_density_past_the_largest(device, factor, inside):
    largest = abs(stored(device, 1.0, 0.0, 1.6, 3.3)[0]) / WIDTH_UM
    table = corners("tt_27")
    if inside:
        result = table.by_density(device, factor * largest, 1.0, 1.6, 0.0)
        assert result["id_per_um"][0] == pytest.approx(factor * largest, rel=1e-3)
        assert result["vgs"][0] == pytest.approx(3.3, abs=0.025)
    else:
        with pytest.raises(RangeError):
            table.by_density(device, factor * largest, 1.0, 1.6, 0.0)


@pytest.mark.parametrize("density", [0.0, -0.3e-6, math.nan, 1e-18])
def test_density_that_cannot_be_reached(density):
    with pytest.raises(RangeError):
        corners("tt_27").by_density("nmos", density, 1.0, 1.6, 0.0)


@pytest.mark.parametrize("gmid", [0.0, -15.0, 0.1, 40.0, math.nan])
def test_gmid_that_cannot_be_reached(gmid):
    with pytest.raises(RangeError):
        corners("tt_27").by_gmid("nmos", gmid, 1.0, 1.6, 0.0)


@pytest.mark.parametrize("call", [
    lambda table: table.at("cmos", 1.0, 0.8, 1.6, 0.0),
    lambda table: table.by_density("cmos", 0.3e-6, 1.0, 1.6, 0.0),
    lambda table: table.by_gmid("cmos", 15.0, 1.0, 1.6, 0.0),
    lambda table: table.at("nmos", 1.0, 0.8, 1.6, 0.0, quantities=("vdsat",)),
], ids=["at-device", "by_density-device", "by_gmid-device", "at-quantity"])
def test_unknown_device_or_quantity(call):
    with pytest.raises(RangeError):
        call(corners("tt_27"))


# bad tables

def test_a_small_table_loads(tmp_path):
    write_table(tmp_path / "tt_27.npz")
    result = Tables(["tt_27"], folder=tmp_path).at("pmos", 10.0, 3.3, 3.3, 2.0)
    assert result["ids"][0] == pytest.approx(1.0)
    assert result["cgg"][0] == pytest.approx(1.0)


def garble(path, kind):
    if kind == "random":
        path.write_bytes(np.random.default_rng(1).bytes(4096))
    elif kind == "empty":
        path.write_bytes(b"")
    elif kind == "truncated":
        whole = write_table(path).read_bytes()
        path.write_bytes(whole[: len(whole) // 2])
    elif kind == "array":
        with path.open("wb") as stream:
            np.save(stream, np.ones(3))
    return path


@pytest.mark.parametrize("kind", [
    "random",
    "empty",
    "truncated",
    "array",
])
def test_garbled_table(tmp_path, kind):
    path = garble(tmp_path / "tt_27.npz", kind)
    with pytest.raises(TableError, match=re.escape(str(path))):
        Tables(["tt_27"], folder=tmp_path)


def test_missing_table(tmp_path):
    with pytest.raises(TableError, match=re.escape(str(tmp_path / "tt_27.npz"))):
        Tables(["tt_27"], folder=tmp_path)


def test_no_table_named():
    with pytest.raises(TableError):
        Tables([], folder=FOLDER)


@pytest.mark.parametrize("key", KEYS)
def test_table_missing_a_key(tmp_path, key):
    path = write_table(tmp_path / "tt_27.npz", **{key: None})
    with pytest.raises(TableError, match=re.escape(f"{path}: the table has no {key}")):
        load(path)


def mislabel(path, held):
    process, temperature = parse_name(held)
    return write_table(path, process=np.array(process), temperature=np.array(temperature))


@pytest.mark.parametrize("held, named", [
    ("tt_27", "ss_85"),
    ("ss_85", "tt_27"),
    ("tt_85", "tt_27"),
    ("ss_27", "tt_27"),
])
def test_table_holding_another_corner(tmp_path, held, named):
    path = mislabel(tmp_path / f"{named}.npz", held)
    with pytest.raises(TableError, match=re.escape(f"{path}: holds {held}, not {named}")):
        Tables([named], folder=tmp_path)


@pytest.mark.parametrize("names", [("tt_27", "ss_85"), ("ss_85", "tt_27")])
def test_mislabelled_table_among_others(tmp_path, names):
    write_table(tmp_path / "tt_27.npz")
    path = mislabel(tmp_path / "ss_85.npz", "tt_27")
    with pytest.raises(TableError, match=re.escape(f"{path}: holds tt_27, not ss_85")):
        Tables(list(names), folder=tmp_path)


@pytest.mark.parametrize("changes", [
    {"values": np.ones((2, 2, 2, 2, 2, len(QUANTITIES)), dtype=np.float32)},
    {"values": np.ones((2, 2, 2, 2, 3, len(QUANTITIES) - 1), dtype=np.float32)},
    {"values": np.ones((2, 2, 2, 2, 3), dtype=np.float32)},
    {"quantities": np.array(QUANTITIES[::-1])},
    {"gate_v": np.array([0.0, 3.3])},
], ids=["gates", "quantities", "rank", "quantity-order", "axis"])
def test_table_of_the_wrong_shape(tmp_path, changes):
    path = write_table(tmp_path / "tt_27.npz", **changes)
    with pytest.raises(TableError, match=re.escape(str(path))):
        load(path)


GRIDS = {
    "gate_v": np.array([0.0, 1.5, 3.3]),
    "drain_v": np.array([0.0, 3.0]),
    "lengths_um": np.array([0.5, 10.0]),
    "source_bulk_v": np.array([0.0, 1.0]),
    "width_um": np.array(5.0),
    "devices": np.array(("pmos", "nmos")),
}


@pytest.mark.parametrize("order", [("tt_27", "ss_85"), ("ss_85", "tt_27")])
@pytest.mark.parametrize("key", GRIDS)
def test_tables_on_different_grids(tmp_path, key, order):
    write_table(tmp_path / "tt_27.npz")
    write_table(tmp_path / "ss_85.npz", **{key: GRIDS[key]})
    with pytest.raises(TableError, match=key):
        Tables(list(order), folder=tmp_path)


def test_tables_on_different_grids_name_the_path(tmp_path):
    write_table(tmp_path / "tt_27.npz")
    write_table(tmp_path / "ss_85.npz", gate_v=GRIDS["gate_v"])
    with pytest.raises(TableError, match=re.escape(str(tmp_path / "ss_85.npz"))):
        Tables(["tt_27", "ss_85"], folder=tmp_path)


# the generator

def test_every_table_name_parses():
    assert parse_name("tt_27") == ("tt", 27)
    for process in PROCESSES:
        for temperature in TEMPERATURES:
            assert parse_name(table_name(process, temperature)) == (process, temperature)


@pytest.mark.parametrize("text", [
    "tt",
    "tt_",
    "tt_hot",
    "nokit_27",
    "tt_30",
])
def test_bad_table_name(text):
    with pytest.raises(TableError):
        parse_name(text)


@pytest.mark.parametrize("process, temperature", [("nokit", 27), ("tt", 30), ("tt", "27")])
def test_build_of_an_unknown_table(tmp_path, process, temperature):
    with pytest.raises(TableError):
        build(process, temperature, tmp_path / "out", scratch=tmp_path)
    assert not (tmp_path / "out").exists()


@pytest.fixture
def out(tmp_path):
    folder = tmp_path / "out"
    folder.mkdir()
    (folder / "ff_0.npz").write_bytes(b"kept")
    (tmp_path / "scratch").mkdir()
    return folder


def assert_untouched(out):
    assert sorted(path.name for path in out.iterdir()) == ["ff_0.npz"]
    assert (out / "ff_0.npz").read_bytes() == b"kept"
    assert list((out.parent / "scratch").iterdir()) == []


@pytest.mark.parametrize("program", ["false", "true", "missing"])
def test_build_with_a_broken_ngspice(out, program):
    if program == "missing":
        program = str(out.parent / "nowhere" / "ngspice")
    with pytest.raises(TableError):
        build("tt", 27, out, binary=program, scratch=out.parent / "scratch")
    assert_untouched(out)


def test_build_without_the_kit(out, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(out.parent / "nokit"))
    with pytest.raises(InputError):
        build("tt", 27, out, scratch=out.parent / "scratch")
    assert_untouched(out)


def run_tables(folder, *arguments, **environment):
    paths = [str(ROOT / "src"), os.environ.get("PYTHONPATH", "")]
    settings = dict(os.environ, PYTHONPATH=os.pathsep.join(path for path in paths if path), **environment)
    return subprocess.run([sys.executable, "-m", "fanlight.gmid.tables", *arguments], cwd=folder,
                          capture_output=True, text=True, env=settings)


def test_tables_command_help(tmp_path):
    done = run_tables(tmp_path, "--help")
    assert done.returncode == 0, done.stderr
    assert "PROCESS_TEMP" in done.stdout


# the build's scratch folder follows TMPDIR, so assert_untouched sees it too
def test_tables_command_with_a_bad_name(out):
    done = run_tables(out.parent, "nokit_27", "--out", str(out), TMPDIR=str(out.parent / "scratch"))
    assert done.returncode != 0
    assert "error" in done.stderr and "nokit_27" in done.stderr, done.stderr
    assert_untouched(out)


def test_tables_command_without_the_kit(out):
    empty = out.parent / "pdk"
    empty.mkdir()
    done = run_tables(out.parent, "tt_27", "--out", str(out), PDK_ROOT=str(empty), TMPDIR=str(out.parent / "scratch"))
    assert done.returncode != 0
    assert "error" in done.stderr and "PDK_ROOT" in done.stderr, done.stderr
    assert_untouched(out)


def test_build_of_a_small_grid(out, monkeypatch):
    monkeypatch.setattr(tables, "LENGTHS_UM", (1.0, 2.0))
    monkeypatch.setattr(tables, "SOURCE_BULK_V", (0.0, 1.0))
    monkeypatch.setattr(tables, "GATE_STEP_V", 0.1)
    monkeypatch.setattr(tables, "DRAIN_STEP_V", 0.3)
    target, seconds = build("ss", 85, out, scratch=out.parent / "scratch")
    assert target == out / "ss_85.npz"
    assert seconds > 0
    assert sorted(path.name for path in out.iterdir()) == ["ff_0.npz", "ss_85.npz"]
    assert (out / "ff_0.npz").read_bytes() == b"kept"
    assert list((out.parent / "scratch").iterdir()) == []

    table = load(target)
    assert table["values"].shape == (2, 2, 2, 12, 34, len(QUANTITIES))
    assert str(table["process"]) == "ss" and int(table["temperature"]) == 85
    assert list(table["lengths_um"]) == [1.0, 2.0] and list(table["source_bulk_v"]) == [0.0, 1.0]

    # nmos at L 1 um, VSB 1 V, VDS 1.5 V, VGS 1.2 V and pmos at L 2 um, VSB 0, VDS 0.6 V, VGS 0.9 V
    picks = [(0, 0, 1, 5, 12), (1, 1, 0, 2, 9)]
    devices = [(tables.DEVICES[device], table["lengths_um"][length], float(table["gate_v"][gate]),
                float(table["drain_v"][drain]), float(table["source_bulk_v"][bulk]))
               for device, length, bulk, drain, gate in picks]
    figures = operating_points(out.parent / "op", devices, "ss", 85)
    for pick, simulated in zip(picks, figures):
        for position, quantity in enumerate(QUANTITIES):
            assert table["values"][pick][position] == pytest.approx(simulated[quantity], rel=1e-5, abs=1e-30), quantity


def write_sweep(path, gates, drains, rows=None):
    columns = len(tables.DEVICES) * len(QUANTITIES)
    data = [[gate] + [1000 * drain_index + 100 * gate_index + column for column in range(columns)]
            for drain_index in range(len(drains)) for gate_index, gate in enumerate(gates)]
    lines = [" ".join(f"{value:g}" for value in row) for row in data]
    path.write_text("\n".join(lines if rows is None else rows(lines)) + "\n")
    return path


def test_a_sweep_is_read(tmp_path):
    gates, drains = np.array([0.0, 0.5, 1.0]), np.array([0.0, 1.0])
    values = read_sweep(write_sweep(tmp_path / "sweep.txt", gates, drains), gates, drains)
    assert values.shape == (len(tables.DEVICES), len(drains), len(gates), len(QUANTITIES))
    assert values[1, 1, 2, 3] == 1000 + 200 + len(QUANTITIES) + 3
    assert values[0, 0, 1, 0] == 100


@pytest.mark.parametrize("rows", [
    lambda lines: lines[:-1],
    lambda lines: lines + lines[-1:],
    lambda lines: [],
    lambda lines: [line.rsplit(" ", 1)[0] for line in lines],
    lambda lines: [lines[0].replace(" 5 ", " five ")] + lines[1:],
    lambda lines: [lines[0].replace(" 5 ", " nan ")] + lines[1:],
    lambda lines: [lines[0].replace(" 5 ", " inf ")] + lines[1:],
    lambda lines: ["0.25" + lines[0][1:]] + lines[1:],
], ids=["short", "long", "empty", "columns", "text", "nan", "inf", "gates"])
@pytest.mark.filterwarnings("ignore::UserWarning")
def test_bad_sweep(tmp_path, rows):
    gates, drains = np.array([0.0, 0.5, 1.0]), np.array([0.0, 1.0])
    path = write_sweep(tmp_path / "sweep.txt", gates, drains, rows)
    with pytest.raises(TableError, match=re.escape(str(path))):
        read_sweep(path, gates, drains)


def test_missing_sweep(tmp_path):
    with pytest.raises(TableError, match=re.escape(str(tmp_path / "sweep.txt"))):
        read_sweep(tmp_path / "sweep.txt", np.array([0.0]), np.array([0.0]))


# mismatch

@pytest.mark.parametrize("device, avt, abeta", [("nmos", 7.0, 0.5), ("pmos", 4.5, 0.4)])
def test_mismatch_coefficients(device, avt, abeta):
    mismatch = coefficients(device)
    assert mismatch.avt_mv_um == pytest.approx(avt)
    assert mismatch.abeta_pct_um == pytest.approx(abeta)
    assert mismatch.dw_nm == pytest.approx(3.0)
    assert mismatch.dl_nm == pytest.approx(3.0)
    assert mismatch.sigma_vt_mv(10, 1) == pytest.approx(avt / math.sqrt(10))


@pytest.fixture
def kit_copy(tmp_path, monkeypatch):
    models = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    shutil.copytree(kit.models(), models)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return models / "sg13g2_moshv_mismatch.lib"


@pytest.mark.parametrize("device", ["nmos", "pmos"])
@pytest.mark.parametrize("key", ["delvto_mm", "factuo_mm", "dw_mm", "dl_mm"])
def test_mismatch_parameter_missing(kit_copy, device, key):
    name = f"sg13g2_hv_{device}_{key}"
    lines = kit_copy.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith(f".param {name} ")]
    assert len(kept) == len(lines) - 1
    kit_copy.write_text("".join(kept))
    with pytest.raises(InputError, match=name):
        coefficients(device)
    other = "pmos" if device == "nmos" else "nmos"
    assert coefficients(other).dw_nm == pytest.approx(3.0)


def test_mismatch_parameter_garbled(kit_copy):
    text = kit_copy.read_text()
    line = ".param sg13g2_hv_nmos_delvto_mm  = 0.007\n"
    assert text.count(line) == 1
    kit_copy.write_text(text.replace(line, ".param sg13g2_hv_nmos_delvto_mm  = 0.0.07\n"))
    with pytest.raises(InputError, match="sg13g2_hv_nmos_delvto_mm"):
        coefficients("nmos")


def test_mismatch_library_missing(kit_copy):
    kit_copy.unlink()
    with pytest.raises(InputError, match=re.escape(str(kit_copy))):
        coefficients("nmos")


def test_mismatch_of_an_unknown_device():
    with pytest.raises(InputError):
        coefficients("cmos")


@pytest.fixture(scope="module")
def samples(tmp_path_factory):
    folder = tmp_path_factory.mktemp("monte_carlo")
    return {device: monte_carlo(device, folder / device, samples=30, seed=1) for device in ("nmos", "pmos")}


# a sigma of 30 samples spreads by 1/sqrt(58) = 13 %, and 0.8 to 1.25 holds 90 % of its chi distribution
BAND = (0.8, 1.25)
BETA_MISSES = {"nmos": 1.44, "pmos": 1.32}


def in_band(ratio):
    return BAND[0] <= ratio <= BAND[1]


def vt_ratio(samples, device):
    vth, beta = samples[device]
    assert vth.shape == beta.shape == (30,)
    return 1e3 * np.std(vth, ddof=1) / coefficients(device).sigma_vt_mv(10, 1)


@pytest.mark.parametrize("ratio, inside", [(0.799, False), (0.8, True), (1.25, True), (1.251, False)])
def test_spread_band_edges(ratio, inside):
    assert in_band(ratio) == inside


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_monte_carlo_vt_spread(samples, device):
    ratio = vt_ratio(samples, device)
    assert in_band(ratio), f"VT sigma {ratio:.3f} of the Pelgrom figure"


@pytest.mark.parametrize("device", ["nmos", "pmos"])
@pytest.mark.parametrize("factor", [math.sqrt(2), 1 / math.sqrt(2)])
def test_monte_carlo_band_rejects_a_pair_sigma(samples, device, factor):
    assert not in_band(factor * vt_ratio(samples, device))


@pytest.mark.parametrize("device", [
    pytest.param(device, marks=pytest.mark.xfail(
        strict=True, raises=AssertionError,
        reason=f"the current-factor sigma of sg13_hv_{device} at W 10 um, L 1 um is {ratio} of the Pelgrom figure"))
    for device, ratio in BETA_MISSES.items()
])
def test_monte_carlo_beta_spread(samples, device):
    beta = samples[device][1]
    ratio = 100 * np.std(beta, ddof=1) / np.mean(beta) / coefficients(device).sigma_beta_pct(10, 1)
    assert in_band(ratio), f"current-factor sigma {ratio:.3f} of the Pelgrom figure"


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_monte_carlo_follows_the_seed(samples, device, tmp_path):
    vth, beta = samples[device]
    again_vth, again_beta = monte_carlo(device, tmp_path / "again", samples=30, seed=1)
    other_vth, other_beta = monte_carlo(device, tmp_path / "other", samples=30, seed=2)
    assert np.array_equal(vth, again_vth) and np.array_equal(beta, again_beta)
    assert not np.allclose(vth, other_vth, rtol=0, atol=1e-6)
    assert not np.allclose(beta, other_beta, rtol=1e-6, atol=0)
    assert len(set(vth)) == 30
