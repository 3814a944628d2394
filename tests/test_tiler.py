import klayout.db as db
import pytest

from fanlight.bank import Bank, Group, plan_bank
from fanlight.inputs import read_settings
from fanlight.layout.layers import DRAWING
from fanlight.layout.tiler import Placement, map_text, place, placement_faults


@pytest.fixture(scope="module")
def bank(root):
    return plan_bank(read_settings(root / "inputs" / "settings.toml"))


def changed(placement, edits):
    grid = [list(row) for row in placement.grid]
    for (column, row), unit in edits.items():
        grid[row][column] = unit
    return Placement(placement.inner, tuple(tuple(row) for row in grid))


def find(placement, unit):
    return [(column, row) for column, row, value in placement.units() if value == unit]


def test_default_placement_is_clean(bank):
    placement = place(bank)
    assert placement.size == 8
    assert placement_faults(bank, placement) == []
    counts = [len(find(placement, index)) for index in range(len(bank.groups))]
    assert counts == [4, 8, 16]
    assert len(find(placement, None)) == 64 - 28


def test_centroids_on_the_centre(bank):
    placement = place(bank)
    centre = (placement.size - 1) / 2
    for index in range(len(bank.groups)):
        members = find(placement, index)
        assert sum(column for column, _ in members) / len(members) == pytest.approx(centre, abs=1e-12)
        assert sum(row for _, row in members) / len(members) == pytest.approx(centre, abs=1e-12)


def test_ring_is_all_dummies(bank):
    placement = place(bank)
    last = placement.size - 1
    ring = [(c, r) for c, r, _ in placement.units() if c in (0, last) or r in (0, last)]
    assert len(ring) == 4 * last
    assert all(placement.at(c, r) is None for c, r in ring)


def test_unit_moved_by_one_place_moves_the_centroid(bank):
    placement = place(bank)
    dummies = [spot for spot in find(placement, None) if 0 < spot[0] < 7 and 0 < spot[1] < 7]
    unit = find(placement, 2)[0]
    moved = changed(placement, {unit: None, dummies[0]: 2})
    faults = placement_faults(bank, moved)
    assert len(faults) == 1 and "b600 has its centroid" in faults[0]


@pytest.mark.parametrize("group, expected", [(0, "b150 has 3 units"), (2, "b600 has 15 units")])
def test_one_unit_missing(bank, group, expected):
    placement = place(bank)
    unit = find(placement, group)[-1]
    faults = placement_faults(bank, changed(placement, {unit: None}))
    assert faults == [f"{expected}, not {bank.groups[group].units}"]


def test_one_unit_too_many(bank):
    placement = place(bank)
    inner_dummies = [spot for spot in find(placement, None) if 0 < spot[0] < 7 and 0 < spot[1] < 7]
    faults = placement_faults(bank, changed(placement, {inner_dummies[0]: 1}))
    assert faults == ["b300 has 9 units, not 8"]


def test_unit_on_the_ring(bank):
    placement = place(bank)
    inner_dummies = [spot for spot in find(placement, None) if 0 < spot[0] < 7 and 0 < spot[1] < 7]
    # swap a dummy of the ring with a b150 unit: the count stays, the ring and the centroid do not
    unit = find(placement, 0)[0]
    faults = placement_faults(bank, changed(placement, {unit: None, (0, 3): 0}))
    assert any("dummy ring holds a unit of b150 at column 0, row 3" in fault for fault in faults)
    assert inner_dummies


def test_symmetric_pair_on_the_ring_keeps_the_centroid_but_fails(bank):
    placement = place(bank)
    # two b600 units moved to mirrored places on the ring keep the centroid, so only the ring rule sees it
    first, second = (2, 1), (5, 6)
    assert placement.at(*first) == 2 and placement.at(*second) == 2
    moved = changed(placement, {first: None, second: None, (2, 0): 2, (5, 7): 2})
    faults = placement_faults(bank, moved)
    assert len(faults) == 2 and all("dummy ring" in fault for fault in faults)


def test_larger_bank_places(bank):
    larger = Bank(unit_ff=37.5, side_um=bank.side_um, groups=(Group(150, 4), Group(300, 8), Group(600, 16), Group(1200, 32)))
    placement = place(larger)
    assert placement_faults(larger, placement) == []
    assert placement.inner * placement.inner >= 60


def test_map_text(bank):
    text = map_text(bank, place(bank))
    lines = text.splitlines()
    assert "8 x 8 units" in lines[0]
    rows = [line for line in lines if line[:3].strip().isdigit()]
    assert len(rows) == 8
    assert sum(row.count("a") for row in rows) == 4
    assert sum(row[5:].count("c") for row in rows) == 16


def test_layout_units_and_labels(root, bank, tmp_path):
    from fanlight.layout.cells import dummy_cap, guard_ring, unit_cap
    from fanlight.layout.draw import new_layout, write
    from fanlight.layout.tiler import build

    for module in (unit_cap, dummy_cap, guard_ring):
        layout = new_layout()
        module.draw(layout, bank)
        write(layout, tmp_path / "cells" / f"{module.__name__.rsplit('.', 1)[1]}.gds")
    layout, geometry = build(bank, tmp_path / "cells")
    top = layout.cell("feedback_bank")
    assert top.bbox().p1 == db.Point(0, 0)
    mim = db.Region(top.begin_shapes_rec(layout.layer(*DRAWING["MIM"])))
    assert mim.count() == 64
    labels = {}
    for name in ("Metal1", "Metal3", "TopMetal1"):
        index = layout.layer(DRAWING[name][0], 25)
        for shape in top.shapes(index).each():
            labels[shape.text.string] = name
    assert labels == {"top": "TopMetal1", "b150": "Metal3", "b300": "Metal3", "b600": "Metal3", "vss": "Metal1"}
