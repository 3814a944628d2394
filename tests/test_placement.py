import pytest

from conftest import write_settings
from fanlight import files
from fanlight.errors import InputError
import fanlight.feedback_bank.plan as bank_plan
from fanlight.feedback_bank.plan import Group, Placement, map_text, place, placement_faults, plan_bank
from fanlight.inputs import read_settings


@pytest.fixture(scope="module")
def bank(root):
    return plan_bank(read_settings(root / files.SETTINGS))


def changed(placement, edits):
    grid = [list(row) for row in placement.grid]
    for (column, row), unit in edits.items():
        grid[row][column] = unit
    return Placement(placement.inner, tuple(tuple(row) for row in grid))


def find(placement, unit):
    return [(column, row) for column, row, value in placement.units() if value == unit]


def inner_dummies(placement):
    last = placement.size - 1
    return [spot for spot in find(placement, None) if 0 < spot[0] < last and 0 < spot[1] < last]


def test_default_placement_is_clean(bank):
    placement = bank.placement
    assert placement.size == 8
    assert placement_faults(bank.groups, placement) == []
    counts = [len(find(placement, index)) for index in range(len(bank.groups))]
    assert counts == [4, 8, 16]
    assert len(find(placement, None)) == 64 - 28
    assert bank.dummies == 36


def test_centroids_on_the_centre(bank):
    placement = bank.placement
    centre = (placement.size - 1) / 2
    for index in range(len(bank.groups)):
        members = find(placement, index)
        assert sum(column for column, _ in members) / len(members) == pytest.approx(centre, abs=1e-12)
        assert sum(row for _, row in members) / len(members) == pytest.approx(centre, abs=1e-12)


def test_ring_is_all_dummies(bank):
    placement = bank.placement
    last = placement.size - 1
    ring = [(c, r) for c, r, _ in placement.units() if c in (0, last) or r in (0, last)]
    assert len(ring) == 4 * last
    assert all(placement.at(c, r) is None for c, r in ring)


def test_unit_moved_by_one_place_moves_the_centroid(bank):
    placement = bank.placement
    unit = find(placement, 2)[0]
    moved = changed(placement, {unit: None, inner_dummies(placement)[0]: 2})
    faults = placement_faults(bank.groups, moved)
    assert len(faults) == 1 and "b600 has its centroid" in faults[0]


@pytest.mark.parametrize("group, expected", [(0, "b150 has 3 units"), (2, "b600 has 15 units")])
def test_one_unit_missing(bank, group, expected):
    placement = bank.placement
    unit = find(placement, group)[-1]
    faults = placement_faults(bank.groups, changed(placement, {unit: None}))
    assert faults == [f"{expected}, not {bank.groups[group].units}"]


def test_one_unit_too_many(bank):
    placement = bank.placement
    spots = inner_dummies(placement)
    assert len(spots) == 8
    faults = placement_faults(bank.groups, changed(placement, {spots[0]: 1}))
    assert faults == ["b300 has 9 units, not 8"]


def test_unit_on_the_ring(bank):
    placement = bank.placement
    # a b150 unit swapped with a ring dummy keeps the count but moves the centroid and breaks the ring
    unit = find(placement, 0)[0]
    faults = placement_faults(bank.groups, changed(placement, {unit: None, (0, 3): 0}))
    assert len(faults) == 2
    assert faults[0].startswith("b150 has its centroid at")
    assert faults[1] == "the dummy ring holds a unit of b150 at column 0, row 3"


def test_symmetric_pair_on_the_ring_keeps_the_centroid_but_fails(bank):
    placement = bank.placement
    # two b600 units moved to mirrored places on the ring keep the centroid, so only the ring rule sees it
    first, second = (2, 1), (5, 6)
    assert placement.at(*first) == 2 and placement.at(*second) == 2
    moved = changed(placement, {first: None, second: None, (2, 0): 2, (5, 7): 2})
    faults = placement_faults(bank.groups, moved)
    assert len(faults) == 2 and all("dummy ring" in fault for fault in faults)


def test_larger_bank_places():
    groups = (Group(150, 4), Group(300, 8), Group(600, 16), Group(1200, 32))
    placement = place(groups, "settings.toml")
    assert placement_faults(groups, placement) == []
    assert placement.inner * placement.inner >= 60


# expected sizes: the smallest even square of at least the units, which the groups fill in whole sets of
# mirrored places, and a ring of dummies around it
@pytest.mark.parametrize("cf_ff, size, dummies", [
    ("[150]", 4, 12),
    ("[600]", 4, 12),
    ("[150, 300]", 6, 24),
    ("[150, 450]", 6, 20),
    ("[150, 300, 600, 1200]", 10, 40),
])
def test_bank_size_and_dummies(tmp_path, cf_ff, size, dummies):
    bank = plan_bank(read_settings(write_settings(tmp_path, cf_ff=cf_ff)))
    placement = bank.placement
    assert (placement.size, bank.dummies, len(find(placement, None))) == (size, dummies, dummies)
    assert placement_faults(bank.groups, placement) == []


def test_one_setting_is_a_unit_square_in_its_ring(tmp_path):
    bank = plan_bank(read_settings(write_settings(tmp_path, cf_ff="[150]")))
    assert [(group.cf_ff, group.units) for group in bank.groups] == [(150, 4)]
    assert sorted(find(bank.placement, 0)) == [(1, 1), (1, 2), (2, 1), (2, 2)]


def test_inner_corners_of_two_settings_are_dummies(tmp_path):
    # 4 and 8 units leave the four corners of the 4 x 4 centre empty
    placement = plan_bank(read_settings(write_settings(tmp_path, cf_ff="[150, 300]"))).placement
    assert sorted(inner_dummies(placement)) == [(1, 1), (1, 4), (4, 1), (4, 4)]


def test_map_text(bank):
    text = map_text(bank)
    lines = text.splitlines()
    assert "8 x 8 units" in lines[0]
    rows = [line for line in lines if line[:3].strip().isdigit()]
    assert len(rows) == 8
    assert sum(row.count("a") for row in rows) == 4
    assert sum(row[5:].count("c") for row in rows) == 16


# errors name the settings file that was read

def test_no_placement_names_the_settings_file(tmp_path, monkeypatch):
    path = write_settings(tmp_path, cf_ff="[150, 300]")
    monkeypatch.setattr(bank_plan, "LARGEST_INNER", 2)
    with pytest.raises(InputError) as caught:
        plan_bank(read_settings(path))
    assert caught.value.path == str(path) and caught.value.key == "cf_ff"
    assert "no common-centroid placement" in caught.value.message


def test_failed_placement_check_is_an_input_error(tmp_path, monkeypatch):
    path = write_settings(tmp_path)
    real_fill = bank_plan.fill

    def short_fill(counts, available):
        chosen = real_fill(counts, available)
        return [chosen[0][:-1]] + chosen[1:] if chosen else chosen

    monkeypatch.setattr(bank_plan, "fill", short_fill)
    with pytest.raises(InputError) as caught:
        plan_bank(read_settings(path))
    assert caught.value.path == str(path)
    assert "the placement fails its checks: b150 has 0 units, not 4" in caught.value.message
