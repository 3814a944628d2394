import klayout.db as db

from fanlight.integrator.cells import sizes_of
from fanlight.integrator.cells.hv_mos import transistor
from fanlight.integrator.sizes import devices_of
from fanlight.layout.draw import label
from fanlight.layout.spines import Spines, place_column

PORTS = ("sel", "bottom", "out", "vref", "vdd", "vss")
NETS = ("sel_b", "sel", "bottom", "out", "vref", "vdd", "vss")

# one bank group's switch: the transmission gate from its bottom plate to out, the NMOS to vref, and the local
# inverter that makes sel_b; (device, drain, gate, source, body)
DEVICES = (
    ("inverter_p", "inverter_p", "sel_b", "sel", "vdd", "vdd"),
    ("out_p", "bank_p", "bottom", "sel_b", "out", "vdd"),
    ("inverter_n", "inverter_n", "sel_b", "sel", "vss", "vss"),
    ("out_n", "bank_n", "bottom", "sel", "out", "vss"),
    ("vref_n", "bank_n", "bottom", "sel_b", "vref", "vss"),
)


def draw(layout, settings, name, sizes_path=None):
    devices = devices_of(sizes_of(sizes_path), sizes_path)
    cell = layout.create_cell(name)
    spines = Spines(cell, NETS)
    parts = [transistor(layout, f"{name}_{part}", devices[device], drain, gate, source, body)
             for part, device, drain, gate, source, body in DEVICES]
    place_column(cell, parts, spines)
    spines.draw()
    for net in PORTS:
        label(cell, "Metal4", net, spines.x(net), spines.middle(net))
    corner = cell.bbox().p1
    cell.transform(db.Trans(-corner.x, -corner.y))
    return cell
