import json
import os
import re

import klayout.db as db
import pytest

from fanlight import kit, klvs
from fanlight.errors import InputError
from fanlight.integrator.devices import cell_name, one_device
from fanlight.integrator.sizes import Device, finger_widths
from fanlight.layout import cell as cell_command
from fanlight.layout.draw import write
from fanlight.layout.layers import DRAWING

DEVICE = re.compile(r"^M\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(sg13_hv_\w+)\s+L=(\S+)u\s+W=(\S+)u", re.MULTILINE)


@pytest.fixture(scope="module")
def python():
    """The Python with the klayout module that runs the kit's LVS, as make pytest passes it."""
    if not os.environ.get("PYTHON_EXE"):
        pytest.fail("PYTHON_EXE is not set; make pytest sets it to the Python that make klvs uses")
    return os.environ["PYTHON_EXE"]


def kit_lvs():
    return kit.root() / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"


def extracted(folder):
    """The fingers that the kit's extraction finds, unmerged, as (model, l, w)."""
    [netlist] = folder.glob("*_extracted.cir")
    text = netlist.read_text().replace("\n+", " ")
    return [(model, float(length), float(width)) for model, length, width in DEVICE.findall(text)]


@pytest.mark.parametrize("device", [
    Device("m1", "nmos", 155.3, 0.45, 16),
    Device("stack", "pmos", 23.3, 0.5, 3),
])
def test_one_device_passes_kit_lvs_and_reads_back(tmp_path, python, device):
    layout, netlist = one_device(device)
    name = cell_name(device)
    write(layout, tmp_path / f"{name}.gds")
    (tmp_path / f"{name}.cdl").write_text(netlist)

    status = klvs.run(kit_lvs(), python, tmp_path / f"{name}.gds", tmp_path / f"{name}.cdl", name, tmp_path / "lvs")
    assert status == "PASS"

    klvs.run(kit_lvs(), python, tmp_path / f"{name}.gds", None, name, tmp_path / "fingers",
             ["--net_only", "--no_simplify"])
    fingers = extracted(tmp_path / "fingers")
    assert len(fingers) == device.ng
    assert {model for model, _, _ in fingers} == {device.model}
    assert all(abs(length - device.l) <= 0.01 * device.l for _, length, _ in fingers)
    assert abs(sum(width for _, _, width in fingers) - device.w) <= 0.01 * device.w


@pytest.mark.parametrize("device, key, bound", [
    (Device("m1", "nmos", 10.0, 0.445, 1), "devices.m1.l", "nmosHV_minL"),
    (Device("cascodep", "pmos", 10.0, 0.395, 1), "devices.cascodep.l", "pmosHV_minL"),
    (Device("hold", "nmos", 0.58, 0.45, 2), "devices.hold.w", "nmosHV_minW"),
    (Device("load", "pmos", 80.8, 1.0, 8), "devices.load.w", "pmosHV_maxW"),
])
def test_just_past_a_kit_bound_names_the_device(device, key, bound):
    with pytest.raises(InputError) as caught:
        finger_widths(device)
    assert caught.value.key == key
    assert bound in caught.value.message and device.model in caught.value.message


def test_at_the_kit_bounds_is_drawn():
    assert finger_widths(Device("m1", "nmos", 0.6, 0.45, 2)) == pytest.approx([0.3, 0.3])
    assert finger_widths(Device("load", "pmos", 80.0, 0.4, 8)) == pytest.approx([10.0] * 8)


@pytest.mark.parametrize("w, ng", [(155.3, 16), (23.3, 3), (16.1, 2)])
def test_fingers_add_up_to_w_on_the_grid(w, ng):
    widths = finger_widths(Device("m1", "nmos", w, 0.45, ng))
    grid = kit.grid()
    assert len(widths) == ng
    assert sum(widths) == pytest.approx(w, abs=1e-9)
    assert max(widths) - min(widths) <= grid + 1e-9
    assert all(abs(round(width / grid) * grid - width) < 1e-9 for width in widths)


def test_a_width_off_the_grid_names_the_device():
    with pytest.raises(InputError) as caught:
        finger_widths(Device("reset", "nmos", 3.802, 0.45, 1))
    assert caught.value.key == "devices.reset.w" and "grid" in caught.value.message


def draw_cell(tmp_path, sizes):
    return cell_command.main(["integrator_hv_mos", "--sizes", str(sizes), "--out", str(tmp_path / "out.gds")])


def test_missing_or_garbled_sizes_name_file_and_key(root, tmp_path, capsys):
    missing = tmp_path / "none.json"
    assert draw_cell(tmp_path, missing) == 2
    assert f"{missing}: (file)" in capsys.readouterr().err

    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"devices\": ")
    assert draw_cell(tmp_path, garbled) == 2
    assert f"{garbled}: (file)" in capsys.readouterr().err

    table = json.loads((root / "tests" / "cases" / "integrator" / "sizes.json").read_text())
    del table["devices"]["m1"]["l"]
    partial = tmp_path / "partial.json"
    partial.write_text(json.dumps(table))
    assert draw_cell(tmp_path, partial) == 2
    assert f"{partial}: devices.m1.l" in capsys.readouterr().err
    assert not (tmp_path / "out.gds").exists()


@pytest.mark.parametrize("name, labels", [
    ("integrator_reset", {"out", "rst", "sense", "vss"}),
    ("integrator_autozero", {"gate", "az", "out", "vss"}),
    ("integrator_hold", {"sense", "hold", "vref", "vss"}),
    ("integrator_caz", {"gate", "sense"}),
    ("integrator_decouple", {"pbias", "vdd"}),
    ("integrator_select", {"sel", "bottom", "out", "vref", "vdd", "vss"}),
])
def test_leaf_cells_carry_their_nets(root, tmp_path, name, labels):
    out = tmp_path / f"{name}.gds"
    sizes = root / "tests" / "cases" / "integrator" / "sizes.json"
    assert cell_command.main([name, "--sizes", str(sizes), "--out", str(out)]) == 0
    layout = db.Layout()
    layout.read(str(out))
    found = {shape.text.string for index in layout.layer_indexes()
             for shape in layout.cell(name).shapes(index).each() if shape.is_text()}
    assert found == labels


def test_caz_is_the_bank_units_drawing_at_its_side(root, tmp_path):
    out = tmp_path / "caz.gds"
    sizes = root / "tests" / "cases" / "integrator" / "sizes.json"
    assert cell_command.main(["integrator_caz", "--sizes", str(sizes), "--out", str(out)]) == 0
    layout = db.Layout()
    layout.read(str(out))
    mim = db.Region(layout.cell("integrator_caz").begin_shapes_rec(layout.layer(*DRAWING["MIM"])))
    side = json.loads(sizes.read_text())["capacitors"]["caz"]
    assert mim.bbox().width() * layout.dbu == pytest.approx(side)
    assert mim.bbox().height() * layout.dbu == pytest.approx(side)
