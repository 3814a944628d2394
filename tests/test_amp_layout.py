import json

import klayout.db as db
import pytest

from fanlight.errors import InputError
from fanlight.integrator.cells import amp
from fanlight.integrator.sizes import devices_of
from fanlight.layout import cell as cell_command
from fanlight.layout.layers import DRAWING, TEXT_DATATYPE


@pytest.fixture()
def sizes(root):
    return json.loads((root / "tests" / "cases" / "integrator" / "sizes.json").read_text())


def centroid(row, net):
    """The mean gate position of the fingers whose drain strip is on net."""
    places = [index for index, gate in enumerate(row.gates)
              if gate is not None and net in (row.strips[index], row.strips[index + 1])]
    return sum(places) / len(places), len(places)


def test_mirror_pair_is_common_centroid(sizes):
    row = amp.mirror_pair(devices_of(sizes, "sizes.json"))
    receive, receivers = centroid(row, "receive")
    sink, sinks = centroid(row, "sink")
    assert receive == sink
    assert receivers == sizes["devices"]["receiver"]["ng"]
    assert sinks == sizes["devices"]["sink"]["ng"]


def test_load_sits_evenly_about_the_diode(sizes):
    row = amp.load_row(devices_of(sizes, "sizes.json"))
    loads = [index for index, gate in enumerate(row.gates) if gate is not None and "source2" in row.strips[index:index + 2]]
    diodes = [index for index, gate in enumerate(row.gates) if gate is not None and "pbias" in row.strips[index:index + 2]]
    assert len(loads) == sizes["devices"]["load"]["ng"]
    assert len(diodes) == sizes["devices"]["diode"]["ng"]
    left = [index for index in loads if index < diodes[0]]
    assert len(left) == len(loads) - len(left)


@pytest.mark.parametrize("device, fingers, key", [("sink", 4, "devices.sink"), ("receiver", 3, "devices.sink"),
                                                   ("load", 6, "devices.load")])
def test_pairs_that_cannot_match_name_the_device(sizes, device, fingers, key):
    sizes["devices"][device]["ng"] = fingers
    devices = devices_of(sizes, "sizes.json")
    with pytest.raises(InputError) as caught:
        amp.mirror_pair(devices) if device != "load" else amp.load_row(devices)
    assert caught.value.key == key


def test_ports_are_labelled_on_their_spines(root, tmp_path):
    out = tmp_path / "amp.gds"
    sizes = root / "tests" / "cases" / "integrator" / "sizes.json"
    assert cell_command.main(["integrator_amp", "--sizes", str(sizes), "--out", str(out)]) == 0
    layout = db.Layout()
    layout.read(str(out))
    top = layout.cell("integrator_amp")
    assert top.bbox().p1 == db.Point(0, 0)
    labels = {}
    for name, (number, _) in DRAWING.items():
        index = layout.find_layer(number, TEXT_DATATYPE)
        if index is not None:
            for shape in top.shapes(index).each():
                labels[shape.text.string] = name
    assert labels == {net: "Metal4" for net in amp.PORTS}
