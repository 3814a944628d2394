import pytest

from fanlight.errors import InputError
from fanlight.layout.draw import label, new_layout, rect, write
from fanlight.layout.lef import abstract, subckt_ports


def small_cell(path, shift=0.0, labels=("a", "vss"), bare_label=False):
    layout = new_layout()
    cell = layout.create_cell("small")
    rect(cell, "Metal1", shift, shift, shift + 10, shift + 1)
    rect(cell, "Metal3", shift + 2, shift + 3, shift + 3, shift + 8)
    rect(cell, "Metal3", shift + 5, shift + 3, shift + 6, shift + 8)
    if "vss" in labels:
        label(cell, "Metal1", "vss", shift + 5, shift + 0.5)
    if "a" in labels:
        label(cell, "Metal3", "a", shift + 2.5, shift + 4)
    if bare_label:
        label(cell, "Metal3", "b", shift + 8, shift + 8)
    write(layout, path)
    return path


def test_pins_and_obstructions(tmp_path):
    text = abstract(small_cell(tmp_path / "small.gds"), "small", ["a", "vss"])
    assert "SIZE 10.000 BY 8.000 ;" in text
    pin_a = text[text.index("PIN a"):text.index("END a")]
    assert "LAYER Metal3 ;" in pin_a and "RECT 2.000 3.000 3.000 8.000 ;" in pin_a
    pin_vss = text[text.index("PIN vss"):text.index("END vss")]
    assert "USE GROUND ;" in pin_vss and "RECT 0.000 0.000 10.000 1.000 ;" in pin_vss
    obstructions = text[text.index("  OBS"):]
    assert "RECT 5.000 3.000 6.000 8.000 ;" in obstructions
    assert "2.000 3.000 3.000 8.000" not in obstructions
    assert text.splitlines()[0].startswith("# written by python -m fanlight.layout.lef")


def test_missing_port_label(tmp_path):
    with pytest.raises(InputError) as caught:
        abstract(small_cell(tmp_path / "small.gds", labels=("vss",)), "small", ["a", "vss"])
    assert caught.value.key == "a"


def test_label_without_metal(tmp_path):
    with pytest.raises(InputError) as caught:
        abstract(small_cell(tmp_path / "small.gds", bare_label=True), "small", ["a", "vss", "b"])
    assert caught.value.key == "b"


def test_label_that_is_no_port(tmp_path):
    with pytest.raises(InputError) as caught:
        abstract(small_cell(tmp_path / "small.gds"), "small", ["vss"])
    assert caught.value.key == "a"


def test_origin_must_be_the_corner(tmp_path):
    with pytest.raises(InputError):
        abstract(small_cell(tmp_path / "small.gds", shift=1.0), "small", ["a", "vss"])


def test_missing_files(tmp_path):
    with pytest.raises(InputError):
        abstract(tmp_path / "none.gds", "small", ["a"])
    with pytest.raises(InputError):
        subckt_ports(tmp_path / "none.spice", "small")


def test_subckt_ports(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("* title\n.subckt small a vss w=1\n.ends small\n")
    assert subckt_ports(path, "small") == ["a", "vss"]
    with pytest.raises(InputError):
        subckt_ports(path, "other")
