import functools
import math
import re

import numpy as np
import pytest

from fanlight import files
from fanlight.gmid.lookup import FLOOR, LOGARITHMIC, RangeError, Tables, load
from fanlight.gmid.tables import QUANTITIES, WIDTH_UM, TableError

from conftest import ROOT
from gmid_points import COMPARED, MISSES, POINTS, operating_points

FOLDER = ROOT / files.TABLES
CORNERS = ("ss_85", "tt_27", "ff_0")
RATIOS = LOGARITHMIC | {"id_per_um", "gmid", "ft"}

# the vector path keeps its logarithms in float32: against the single path the logarithmic quantities and their
# ratios were off by at most 1.85e-6 (fT) over 1,356 answered points at four corners and 1.8e-6 over the points
# drawn here, the others by rounding alone, 2.5e-13 in cgd near zero and 5e-15 V in VGS
RATIO_TOLERANCE = 1e-5
LINEAR_TOLERANCE = 1e-9
LINEAR_FLOOR = 1e-27
VGS_TOLERANCE = 1e-9


@functools.cache
def corners(*names):
    return Tables(list(names), folder=FOLDER)


def coordinate(rng, axis):
    """A grid node, the middle between two, or anywhere along the axis."""
    choice = rng.integers(3)
    if choice == 0:
        return float(rng.choice(axis))
    lower = int(rng.integers(len(axis) - 1))
    if choice == 1:
        return float((axis[lower] + axis[lower + 1]) / 2)
    return float(rng.uniform(axis[0], axis[-1]))


def middle(axis, index):
    return float((axis[index] + axis[index + 1]) / 2)


@functools.cache
def draws(device, kind, count=30, seed=7):
    """(target, L, VDS, VSB) between every kind of node, then at random with a fixed seed."""
    table = corners(*CORNERS)
    lengths, bulk, drain = np.log(table.lengths), table.bulk, table.drain
    target = 0.2e-6 if kind == "density" else 12.0
    # most pmos gm/ID points sit at VSB 0, the rest near the leakage peaks that test_some_points_are_near_leakage counts
    grounded = 0.75 if (device, kind) == ("pmos", "gmid") else 0.2
    low = bulk[0] if grounded > 0.5 else bulk[2]
    points = [
        (target, 1.0, 1.6, low),
        (target, math.exp(middle(lengths, 5)), 1.6, low),
        (target, 1.0, 0.8, middle(bulk, 0)),
        (target, 1.0, middle(drain, 16), low),
        (target, math.exp(middle(lengths, 9)), middle(drain, 7), middle(bulk, 4)),
    ]
    rng = np.random.default_rng(seed + (device == "pmos") + 2 * (kind == "gmid"))
    for _ in range(count):
        length = math.exp(coordinate(rng, lengths))
        vds = float(rng.uniform(0.0, drain[1])) if rng.random() < 0.1 else coordinate(rng, drain)
        vsb = 0.0 if rng.random() < grounded else coordinate(rng, bulk)
        if kind == "density":
            target = float(np.exp(rng.uniform(np.log(1e-10), np.log(1e-5))))
        else:
            target = float(rng.uniform(2.0, 30.0))
        points.append((target, length, vds, vsb))
    return tuple(points)


@functools.cache
def leakage_peaks(name, device):
    """Curves whose largest |gm|/ID lies where gm is negative."""
    table = load(FOLDER / f"{name}.npz")
    values = table["values"][list(table["devices"]).index(device)].astype(np.float64)
    gm = values[..., QUANTITIES.index("gm")]
    ratio = np.abs(gm) / np.maximum(np.abs(values[..., QUANTITIES.index("ids")]), FLOOR)
    top = np.argmax(ratio, axis=-1)[..., None]
    return np.take_along_axis(gm, top, axis=-1)[..., 0] < 0


def near_leakage(device, l_um, vds, vsb):
    """Whether the single path's gm/ID search meets such a curve, on the L and VSB nodes it blends and the VDS
    nodes within a step."""
    table = corners(*CORNERS)
    lengths = [index for index, _ in table.brackets(np.log(table.lengths), np.log(l_um))]
    bulk = [index for index, _ in table.quadratic(table.bulk, vsb)]
    drain = np.flatnonzero(np.abs(table.drain - vds) <= 0.1 + 1e-9)
    return any(leakage_peaks(name, device)[np.ix_(lengths, bulk, drain)].any() for name in CORNERS)


@functools.cache
def single_answers(device, kind):
    table = corners(*CORNERS)
    answers = []
    for point in draws(device, kind):
        try:
            answers.append(getattr(table, f"by_{kind}")(device, *point))
        except RangeError:
            answers.append(None)
    return answers


def vector_answer(device, kind, point):
    try:
        return getattr(corners(*CORNERS), f"by_{kind}_vector")(device, *point)
    except RangeError:
        return None


def assert_close(vector, single, where):
    assert set(vector) == set(single), where
    for quantity, expected in single.items():
        got = np.asarray(vector[quantity])
        expected = np.asarray(expected)
        assert got.shape == expected.shape, f"{where} {quantity}"
        if quantity == "vgs":
            error = np.abs(got - expected)
            assert np.all(error <= VGS_TOLERANCE), f"{where} vgs off by {error.max():.3g} V"
        elif quantity in RATIOS:
            error = np.abs(got / expected - 1)
            assert np.all(error <= RATIO_TOLERANCE), f"{where} {quantity} off by {error.max():.3g}"
        else:
            error = np.abs(got - expected)
            limit = LINEAR_TOLERANCE * np.abs(expected) + LINEAR_FLOOR
            assert np.all(error <= limit), f"{where} {quantity} off by {error.max():.3g}"


def compare(device, kind, pairs):
    answered = 0
    for point, single in pairs:
        vector = vector_answer(device, kind, point)
        only = "single" if single else "vector"
        assert (vector is None) == (single is None), f"{point}: only the {only} path answers"
        if single is not None:
            assert_close(vector, single, point)
            answered += 1
    return answered


def split(device, kind):
    clean, leaky = [], []
    for point, single in zip(draws(device, kind), single_answers(device, kind)):
        _, l_um, vds, vsb = point
        side = leaky if kind == "gmid" and near_leakage(device, l_um, vds, vsb) else clean
        side.append((point, single))
    return clean, leaky


# against the single path

@pytest.mark.parametrize("kind", ["density", "gmid"])
@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_vector_matches_the_single_path(device, kind):
    clean, _ = split(device, kind)
    answered = compare(device, kind, clean)
    assert answered >= 10, f"only {answered} of {len(clean)} points were answered"




def test_some_points_are_near_leakage():
    _, leaky = split("pmos", "gmid")
    assert len(leaky) >= 10
    assert not split("nmos", "gmid")[1]


def test_vector_matches_the_single_path_near_leakage():
    compare("pmos", "gmid", split("pmos", "gmid")[1])


@pytest.mark.parametrize("kind", ["density", "gmid"])
@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_one_call_answers_as_point_by_point(device, kind):
    clean, _ = split(device, kind)
    points = [point for point, single in clean if single is not None]
    batch = getattr(corners(*CORNERS), f"by_{kind}_vector")(device, *np.array(points).T)
    for index, point in enumerate(points):
        alone = vector_answer(device, kind, point)
        for quantity, values in alone.items():
            assert batch[quantity][:, index] == pytest.approx(values, rel=1e-12, abs=0), (point, quantity)


# against ngspice

@pytest.fixture(scope="module")
def vector_points():
    table = corners(*CORNERS)
    corner = CORNERS.index("tt_27")
    answers = {}
    for device in ("nmos", "pmos"):
        labels = [label for label, point in POINTS.items() if point[0] == device]
        bias = np.array([POINTS[label][1:] for label in labels]).T
        length, density, vds, vsb = bias
        result = table.by_density_vector(device, density, length, vds, vsb, corner=corner)
        for index, label in enumerate(labels):
            answers[label] = {quantity: float(values[index]) for quantity, values in result.items()}
    return answers


@pytest.fixture(scope="module")
def vector_direct(vector_points, tmp_path_factory):
    devices = [(device, length, vector_points[label]["vgs"], vds, vsb)
               for label, (device, length, density, vds, vsb) in POINTS.items()]
    figures = operating_points(tmp_path_factory.mktemp("vector"), devices)
    return dict(zip(POINTS, figures))


PASSING = [(label, quantity) for label in POINTS for quantity in COMPARED if (label, quantity) not in MISSES]


@pytest.mark.parametrize("label, quantity", PASSING, ids=[f"{label}-{quantity}" for label, quantity in PASSING])
def test_vector_matches_a_direct_operating_point(vector_points, vector_direct, label, quantity):
    table = vector_points[label][quantity]
    simulated = vector_direct[label][quantity]
    error = (table - simulated) / simulated
    assert abs(error) <= 0.01, f"{quantity}: table {table:.5e}, ngspice {simulated:.5e}, error {100 * error:+.2f} %"


# pmos at VSB 0.5 V, on the grid in L, VDS and VSB, where every tt_27 curve from VDS 1.6 V up peaks in leakage
LEAKAGE_POINT = ("pmos", 15.0, 1.0, 1.6, 0.5)


@pytest.fixture(scope="module")
def leakage_direct(tmp_path_factory):
    device, gmid, length, vds, vsb = LEAKAGE_POINT
    answer = corners("tt_27").by_gmid_vector(device, gmid, length, vds, vsb, corner=0)
    figures = operating_points(tmp_path_factory.mktemp("leakage"), [(device, length, float(answer["vgs"]), vds, vsb)])
    return answer, figures[0]


def test_the_leakage_point_is_near_leakage():
    device, _, length, vds, vsb = LEAKAGE_POINT
    assert leakage_peaks("tt_27", device)[list(corners("tt_27").lengths).index(length), 2, 16]
    assert near_leakage(device, length, vds, vsb)
    assert not near_leakage(device, length, vds, 0.0)
    assert not near_leakage("nmos", length, vds, vsb)


@pytest.mark.parametrize("quantity", COMPARED + ("gmid",))
def test_vector_gmid_near_leakage_matches_a_direct_operating_point(leakage_direct, quantity):
    answer, simulated = leakage_direct
    simulated = dict(simulated, gmid=simulated["gm"] / simulated["ids"])
    table = float(answer[quantity])
    expected = simulated[quantity]
    error = (table - expected) / expected
    assert abs(error) <= 0.01, f"{quantity}: table {table:.5e}, ngspice {expected:.5e}, error {100 * error:+.2f} %"


def test_single_gmid_near_leakage_matches_the_vector_path(leakage_direct):
    device, gmid, length, vds, vsb = LEAKAGE_POINT
    answer, _ = leakage_direct
    single = corners("tt_27").by_gmid(device, gmid, length, vds, vsb)
    assert abs(single["vgs"][0] - float(answer["vgs"])) <= 1e-3


# shapes

BIAS = {"l_um": 1.0, "vds": 1.6, "vsb": 0.0}
TARGETS = {"density": 0.3e-6, "gmid": 15.0}


def vector(kind, device="nmos", names=CORNERS, corner=None, **changes):
    bias = {"target": TARGETS[kind], **BIAS, **changes}
    method = getattr(corners(*names), f"by_{kind}_vector")
    return method(device, bias["target"], bias["l_um"], bias["vds"], bias["vsb"], corner=corner)


@pytest.mark.parametrize("kind", ["density", "gmid"])
def test_every_quantity_answers(kind):
    result = vector(kind)
    assert set(result) == set(QUANTITIES) | {"vgs", "gmid", "id_per_um", "ft"}
    assert result["ft"] == pytest.approx(result["gm"] / (2 * np.pi * result["cgg"]), rel=1e-12)
    assert result["id_per_um"] == pytest.approx(result["ids"] / WIDTH_UM, rel=1e-12, abs=0)


@pytest.mark.parametrize("kind", ["density", "gmid"])
def test_scalar_shapes(kind):
    every = vector(kind)
    assert every["vgs"].shape == (len(CORNERS),)
    for corner in range(len(CORNERS)):
        one = vector(kind, corner=corner)
        assert one["vgs"].shape == ()
        for quantity, values in one.items():
            assert values == pytest.approx(every[quantity][corner], rel=1e-12, abs=0), quantity


@pytest.mark.parametrize("kind", ["density", "gmid"])
def test_one_dimensional_shapes(kind):
    lengths = np.array([0.5, 1.0, 2.2, 7.0])
    corner = np.array([2, 0, 1, 0])
    every = vector(kind, l_um=lengths)
    picked = vector(kind, l_um=lengths, corner=corner)
    spread = vector(kind, corner=corner)
    assert every["vgs"].shape == (len(CORNERS), len(lengths))
    assert picked["vgs"].shape == spread["vgs"].shape == (len(lengths),)
    scalar = vector(kind)
    for index, number in enumerate(corner):
        for quantity in every:
            assert picked[quantity][index] == pytest.approx(every[quantity][number, index], rel=1e-12, abs=0)
            assert spread[quantity][index] == pytest.approx(scalar[quantity][number], rel=1e-12, abs=0)


@pytest.mark.parametrize("kind", ["density", "gmid"])
def test_two_dimensional_shapes(kind):
    targets = {"density": np.array([[0.1e-6], [0.5e-6]]), "gmid": np.array([[10.0], [16.0]])}[kind]
    drains = np.array([0.6, 1.65, 3.0])
    every = vector(kind, target=targets, vds=drains)
    picked = vector(kind, target=targets, vds=drains, corner=np.array([[1], [2]]))
    assert every["vgs"].shape == (len(CORNERS), 2, 3)
    assert picked["vgs"].shape == (2, 3)
    for row in range(2):
        for column in range(3):
            alone = vector(kind, target=float(targets[row, 0]), vds=float(drains[column]))
            for quantity in every:
                assert every[quantity][:, row, column] == pytest.approx(alone[quantity], rel=1e-12, abs=0)
                assert picked[quantity][row, column] == pytest.approx(alone[quantity][row + 1], rel=1e-12, abs=0)


def test_no_points():
    result = vector("density", l_um=np.array([]))
    assert result["vgs"].shape == (len(CORNERS), 0)


@pytest.mark.parametrize("names", [("tt_27", "ss_85"), ("ss_85", "tt_27")])
@pytest.mark.parametrize("kind", ["density", "gmid"])
def test_corners_come_in_the_order_named(names, kind):
    both = vector(kind, device="pmos", names=names, l_um=1.1, vds=1.2)
    picked = vector(kind, device="pmos", names=names, l_um=1.1, vds=1.2, corner=[1, 0])
    for quantity in ("vgs", "gm", "cgg", "vth"):
        assert both[quantity][0] != pytest.approx(both[quantity][1], rel=1e-3, abs=0), quantity
        assert picked[quantity] == pytest.approx(both[quantity][::-1], rel=1e-12, abs=0), quantity
        for position, name in enumerate(names):
            alone = vector(kind, device="pmos", names=(name,), l_um=1.1, vds=1.2)
            assert both[quantity][position] == pytest.approx(alone[quantity][0], rel=1e-12, abs=0), quantity


# range

EDGES = [
    ("l_um", 0.449, False), ("l_um", 0.45, True), ("l_um", 10.0, True), ("l_um", 10.01, False),
    ("vsb", -0.01, False), ("vsb", 0.0, True), ("vsb", 2.0, True), ("vsb", 2.01, False),
    ("vds", -0.01, False), ("vds", 0.1, True), ("vds", 3.3, True), ("vds", 3.31, False),
    ("l_um", math.nan, False), ("vds", math.nan, False), ("vsb", math.nan, False),
]


@pytest.mark.parametrize("device", ["nmos", "pmos"])
@pytest.mark.parametrize("kind", ["density", "gmid"])
@pytest.mark.parametrize("axis, value, inside", EDGES)
def test_vector_range(device, kind, axis, value, inside):
    if inside:
        result = vector(kind, device=device, **{axis: value})
        reached = "id_per_um" if kind == "density" else "gmid"
        assert result[reached] == pytest.approx(TARGETS[kind], rel=RATIO_TOLERANCE, abs=0)
        bias = dict(BIAS, **{axis: value})
        if kind == "density" or not near_leakage(device, bias["l_um"], bias["vds"], bias["vsb"]):
            single = getattr(corners(*CORNERS), f"by_{kind}")(device, TARGETS[kind], **bias)
            assert_close(result, single, (axis, value))
    else:
        with pytest.raises(RangeError, match={"l_um": r"L \(um\)", "vds": r"VDS \(V\)", "vsb": r"VSB \(V\)"}[axis]):
            vector(kind, device=device, **{axis: value})


# at VDS 0 there is no current to solve for
@pytest.mark.parametrize("kind", ["density", "gmid"])
def test_no_current_at_vds_zero(kind):
    with pytest.raises(RangeError, match="is outside"):
        vector(kind, vds=0.0)


def stored_curve(device):
    """The tt_27 curve at L 1 um, VSB 0, VDS 1.6 V, from the arrays rather than through Tables."""
    table = load(FOLDER / "tt_27.npz")
    index = (list(table["devices"]).index(device), list(table["lengths_um"]).index(1.0), 0,
             list(table["drain_v"]).index(1.6))
    return table["values"][index].astype(np.float64)


@pytest.mark.parametrize("device", ["nmos", "pmos"])
@pytest.mark.parametrize("end, factor, inside", [
    ("largest", 0.999, True), ("largest", 1.001, False), ("smallest", 1.001, True), ("smallest", 0.999, False),
])
def test_density_past_each_end(device, end, factor, inside):
    curve = np.abs(stored_curve(device)[:, QUANTITIES.index("ids")]) / WIDTH_UM
    density = factor * (curve[-1] if end == "largest" else curve[0])
    if inside:
        result = vector("density", device=device, names=("tt_27",), target=density)
        assert result["id_per_um"][0] == pytest.approx(density, rel=RATIO_TOLERANCE, abs=0)
    else:
        with pytest.raises(RangeError, match=re.escape(f"ID/W (A/um) = {density:g} is outside")):
            vector("density", device=device, names=("tt_27",), target=density)


@pytest.mark.parametrize("device", ["nmos", "pmos"])
@pytest.mark.parametrize("end, factor, inside", [
    ("peak", 0.999, True), ("peak", 1.001, False), ("end", 1.001, True), ("end", 0.999, False),
])
def test_gmid_past_each_end(device, end, factor, inside):
    curve = stored_curve(device)
    gm, ids = curve[:, QUANTITIES.index("gm")], np.abs(curve[:, QUANTITIES.index("ids")])
    gmid = factor * (np.max(np.where(gm >= 0, gm / ids, 0.0)) if end == "peak" else gm[-1] / ids[-1])
    if inside:
        result = vector("gmid", device=device, names=("tt_27",), target=gmid)
        assert result["gmid"][0] == pytest.approx(gmid, rel=RATIO_TOLERANCE)
    else:
        with pytest.raises(RangeError, match=re.escape(f"gm/ID (1/V) = {gmid:g} is outside")):
            vector("gmid", device=device, names=("tt_27",), target=gmid)


# the top density at L 1 um and VSB 0 is out of reach at L 1.2 um and at VSB 0.25 V, so a point a hair
# beyond either node must be taken as the node, as the single path takes it
@pytest.mark.parametrize("device", ["nmos", "pmos"])
@pytest.mark.parametrize("changes", [{"l_um": 1.0 + 1e-13}, {"vsb": 1e-13}], ids=["l_um", "vsb"])
def test_a_hair_from_a_node_is_the_node(device, changes):
    density = 0.999 * np.abs(stored_curve(device)[-1, QUANTITIES.index("ids")]) / WIDTH_UM
    for name, value in changes.items():
        nudged = dict(BIAS, **{name: value + 0.01})
        with pytest.raises(RangeError):
            corners("tt_27").by_density(device, density, **nudged)
    result = vector("density", device=device, names=("tt_27",), target=density, **changes)
    node = vector("density", device=device, names=("tt_27",), target=density)
    for quantity, values in node.items():
        assert result[quantity] == pytest.approx(values, rel=1e-9, abs=0), quantity


@pytest.mark.parametrize("kind", ["density", "gmid"])
@pytest.mark.parametrize("target", [0.0, -1.0, math.nan])
def test_target_that_is_not_positive(kind, target):
    with pytest.raises(RangeError, match="must be positive"):
        vector(kind, target=target)


@pytest.mark.parametrize("kind", ["density", "gmid"])
def test_target_of_infinity(kind):
    with pytest.raises(RangeError, match="inf is outside"):
        vector(kind, target=math.inf)


@pytest.mark.parametrize("lengths, named", [([1.0, 0.3, 12.0], "0.3"), ([1.0, 12.0, 0.3], "12")])
def test_first_point_outside_is_named(lengths, named):
    with pytest.raises(RangeError, match=re.escape(f"L (um) = {named} is outside the table's 0.45 to 10 (index (1,))")):
        vector("density", l_um=np.array(lengths))


@pytest.mark.parametrize("gmid, corner, named", [
    ([15.0, 40.0, 45.0], None, "40"),
    ([15.0, 45.0, 40.0], None, "45"),
    ([40.0, 45.0], [1, 0], "40"),
    ([45.0, 40.0], [0, 1], "45"),
])
def test_first_point_unreached_is_named(gmid, corner, named):
    with pytest.raises(RangeError, match=re.escape(f"gm/ID (1/V) = {named} is outside")):
        vector("gmid", target=np.array(gmid), corner=corner)


def test_an_array_with_nan_inside():
    with pytest.raises(RangeError, match=re.escape("VDS (V) = nan is outside the table's 0 to 3.3 (index (2,))")):
        vector("gmid", vds=np.array([1.0, 1.6, math.nan]))


@pytest.mark.parametrize("kind", ["density", "gmid"])
def test_unknown_device(kind):
    with pytest.raises(RangeError, match="cmos"):
        vector(kind, device="cmos")


@pytest.mark.parametrize("corner", [3, -1, [0, 3], 1.0, True, "tt_27"])
def test_bad_corner(corner):
    with pytest.raises(RangeError, match="corner"):
        vector("density", corner=corner)


@pytest.mark.parametrize("changes", [{"l_um": "long"}, {"vds": None}, {"target": [1e-7, "x"]}],
                         ids=["text", "none", "mixed"])
def test_garbled_input(changes):
    with pytest.raises(RangeError):
        vector("density", **changes)


def test_shapes_that_do_not_broadcast():
    with pytest.raises(RangeError, match="broadcast"):
        vector("density", l_um=np.array([1.0, 2.0, 3.0]), vds=np.array([1.0, 2.0]))


# the tables it can take

def synthetic(path, peaks=(6, 7, 7), change=None, bulk=(0.0, 0.5, 1.0)):
    """A table of 2 L, 3 VSB, 3 VDS and 20 VGS nodes whose curves rise in current and peak once in gm/ID, at the
    gate nodes given for each VDS."""
    gates = np.linspace(0.0, 1.9, 20)
    values = np.ones((2, 2, len(bulk), 3, len(gates), len(QUANTITIES)))
    for drain, peak in enumerate(peaks):
        ids = 1e-9 * np.exp(3 * gates) * (1 + drain)
        ratio = 30.0 - 2.0 * np.abs(np.arange(len(gates)) - peak)
        values[:, :, :, drain, :, QUANTITIES.index("ids")] = ids
        values[:, :, :, drain, :, QUANTITIES.index("gm")] = ids * ratio
    if change:
        change(values)
    np.savez(path, values=values.astype(np.float32), quantities=np.array(QUANTITIES),
             devices=np.array(("nmos", "pmos")), lengths_um=np.array([1.0, 2.0]), source_bulk_v=np.array(bulk),
             drain_v=np.array([0.5, 1.0, 1.5]), gate_v=gates, width_um=np.array(10.0), process=np.array("tt"),
             temperature=np.array(27))
    return Tables(["tt_27"], folder=path.parent)


def test_a_synthetic_table_answers_as_the_single_path(tmp_path):
    table = synthetic(tmp_path / "tt_27.npz")
    for kind, target in (("density", 1e-9), ("gmid", 25.0)):
        single = getattr(table, f"by_{kind}")("pmos", target, 1.4, 0.8, 0.3)
        assert_close(getattr(table, f"by_{kind}_vector")("pmos", target, 1.4, 0.8, 0.3), single, kind)


def set_at(quantity, drain, gate, value):
    def change(values):
        values[0, 1, 1, drain, gate, QUANTITIES.index(quantity)] = value
    return change


@pytest.mark.parametrize("peaks, change, message", [
    ((6, 8, 7), None, "peaks in gm/ID far from the curve at the next VDS"),
    ((6, 7, 9), None, "peaks in gm/ID far from the curve at the next VDS"),
    ((6, 7, 7), set_at("ids", 1, 10, math.nan), "not finite"),
    ((6, 7, 7), set_at("gm", 1, 10, math.inf), "not finite"),
    ((6, 7, 7), set_at("ids", 1, 10, 1e-12), "current that does not rise"),
    ((6, 7, 7), set_at("gm", 1, 15, -1e-9), "negative gm above a positive one"),
    ((6, 7, 7), set_at("gm", 1, 15, 1e-3), "more than one gm/ID peak"),
    ((6, 7, 7), set_at("gm", 1, 3, 1e-3), "more than one gm/ID peak"),
], ids=["peaks-2-apart", "peaks-2-apart-above", "nan", "inf", "falling-current", "negative-gm", "second-peak",
        "early-peak"])
def test_a_table_the_vector_path_cannot_take(tmp_path, peaks, change, message):
    table = synthetic(tmp_path / "tt_27.npz", peaks, change)
    with pytest.raises(TableError, match=re.escape(message)):
        table.by_gmid_vector("nmos", 25.0, 1.0, 1.0, 0.5)


def test_a_table_of_two_vsb_nodes(tmp_path):
    table = synthetic(tmp_path / "tt_27.npz", bulk=(0.0, 1.0))
    assert table.at("nmos", 1.0, 1.0, 1.0, 0.0)["ids"].shape == (1,)
    with pytest.raises(TableError, match="needs 3 VSB nodes or more, the table has 2"):
        table.by_density_vector("nmos", 1e-8, 1.0, 1.0, 0.0)


def test_a_curve_without_positive_gm(tmp_path):
    def change(values):
        values[0, 1, 1, 1, :, QUANTITIES.index("gm")] = -1e-9
    with pytest.raises(TableError, match="has no positive gm"):
        synthetic(tmp_path / "tt_27.npz", change=change).by_density_vector("nmos", 1e-8, 1.0, 1.0, 0.5)


# at VDS 0.9 V the blend weighs the second VDS node 0.8, so its peak node is the higher: 29.6 against 28.4
@pytest.mark.parametrize("peaks", [(6, 7, 7), (7, 6, 7), (6, 6, 6)])
@pytest.mark.parametrize("gmid", [29.0, 25.0])
def test_peaks_one_node_apart_are_taken(tmp_path, peaks, gmid):
    table = synthetic(tmp_path / "tt_27.npz", peaks)
    assert table.prepare() > 0
    single = table.by_gmid("nmos", gmid, 1.5, 0.9, 0.4)
    assert_close(table.by_gmid_vector("nmos", gmid, 1.5, 0.9, 0.4), single, peaks)



def test_prepare_counts_the_device_it_names(tmp_path):
    table = synthetic(tmp_path / "tt_27.npz")
    first, second = table.devices
    held = table.prepare(first)
    assert table.prepare(second) == held > 0
    assert table.prepare() == 2 * held
    assert table.prepare(first) == held
