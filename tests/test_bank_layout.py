import klayout.db as db
import pytest

from conftest import write_settings
from fanlight import files, kit
from fanlight.feedback_bank.cells import dummy_cap, unit_cap
from fanlight.feedback_bank.layout import build
from fanlight.feedback_bank.plan import plan_bank
from fanlight.inputs import read_settings
from fanlight.layout.draw import new_layout, write
from fanlight.layout.layers import DRAWING, TEXT_DATATYPE


def built(folder, settings):
    for module, name in ((unit_cap, "feedback_bank_unit_cap"), (dummy_cap, "feedback_bank_dummy_cap")):
        layout = new_layout()
        module.draw(layout, settings, name)
        write(layout, folder / "cells" / f"{name}.gds")
    layout, _ = build(plan_bank(settings), folder / "cells")
    return layout, layout.cell("feedback_bank")


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*DRAWING[name]))).merged()


def label_points(layout, cell, metal):
    points = {}
    for shape in cell.shapes(layout.layer(DRAWING[metal][0], TEXT_DATATYPE)).each():
        points[shape.text.string] = db.Point(shape.text.x, shape.text.y)
    return points


def unit_mims(layout, cell, name):
    """MIM boxes of every instance of a leaf cell, in the top cell's coordinates."""
    leaf = layout.cell(name)
    mim = layout.layer(*DRAWING["MIM"])
    boxes = []
    for instance in cell.each_inst():
        if instance.cell_index == leaf.cell_index():
            for shape in leaf.shapes(mim).each():
                boxes.append(shape.box.transformed(instance.trans))
    return boxes


@pytest.fixture(scope="module")
def default_bank(root, tmp_path_factory):
    return built(tmp_path_factory.mktemp("default"), read_settings(root / files.SETTINGS))


def test_layout_units_and_labels(default_bank):
    layout, top = default_bank
    assert top.bbox().p1 == db.Point(0, 0)
    assert region(layout, top, "MIM").count() == 64
    labels = {}
    for name in ("Metal1", "Metal3", "TopMetal1"):
        for text in label_points(layout, top, name):
            labels[text] = name
    assert labels == {"top": "TopMetal1", "b150": "Metal3", "b300": "Metal3", "b600": "Metal3", "vss": "Metal1"}
    assert {cell.name for cell in layout.each_cell()} == {
        "feedback_bank", "feedback_bank_unit_cap", "feedback_bank_dummy_cap", "feedback_bank_guard_ring"}


def top_plate_faults(layout, top):
    """Units whose top plate is not on the TopMetal1 net of the top label, and dummies whose top plate is."""
    metal = region(layout, top, "TopMetal1")
    point = label_points(layout, top, "TopMetal1")["top"]
    net = metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
    faults = []
    for box in unit_mims(layout, top, "feedback_bank_unit_cap"):
        if net.interacting(db.Region(box)).is_empty():
            faults.append(f"unit at {box.p1} is not on top")
    for box in unit_mims(layout, top, "feedback_bank_dummy_cap"):
        if not net.interacting(db.Region(box)).is_empty():
            faults.append(f"dummy at {box.p1} is on top")
    return faults


def test_every_top_plate_reaches_top(default_bank):
    layout, top = default_bank
    assert len(unit_mims(layout, top, "feedback_bank_unit_cap")) == 28
    assert top_plate_faults(layout, top) == []


def test_every_top_plate_reaches_top_in_a_second_bank(tmp_path):
    # four groups put units in rows that the default bank leaves to dummies
    settings = read_settings(write_settings(tmp_path, cf_ff="[150, 300, 600, 750]"))
    layout, top = built(tmp_path, settings)
    assert len(unit_mims(layout, top, "feedback_bank_unit_cap")) == 48
    assert top_plate_faults(layout, top) == []


def test_a_cut_channel_is_seen(default_bank):
    layout, top = default_bank
    cut = layout.dup()
    cell = cut.cell("feedback_bank")
    index = cut.layer(*DRAWING["TopMetal1"])
    channels = [shape for shape in cell.shapes(index).each() if shape.box.width() > 20000]
    assert channels
    cell.shapes(index).erase(channels[0])
    assert top_plate_faults(cut, cell)


def test_vmim_squares_on_the_grid_inside_mim(default_bank):
    layout, _ = default_bank
    leaf = layout.cell("feedback_bank_unit_cap")
    size = round(kit.rule("TV1_a") / layout.dbu)
    grid = round(kit.grid() / layout.dbu)
    enclosure = round(kit.rule("Mim_d") / layout.dbu)
    mim = db.Region(leaf.shapes(layout.layer(*DRAWING["MIM"])))
    vias = list(leaf.shapes(layout.layer(*DRAWING["Vmim"])).each())
    assert len(vias) == 16
    for shape in vias:
        box = shape.box
        assert shape.is_box() and box.width() == size and box.height() == size, box
        assert all(value % grid == 0 for value in (box.left, box.bottom, box.right, box.top)), box
        assert mim.bbox().enlarged(-enclosure, -enclosure).contains(box.p1), box
        assert mim.bbox().enlarged(-enclosure, -enclosure).contains(box.p2), box
    assert db.Region([shape.box for shape in vias]).merged().count() == 16
