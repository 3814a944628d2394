import klayout.db as db

from fanlight import kit
from fanlight.errors import InputError
from fanlight.feedback_bank.cells.unit_cap import draw_plates, mim_enclosure, top_plate
from fanlight.integrator.cells import sizes_of
from fanlight.integrator.cells.hv_mos import Row, draw_row, transistor
from fanlight.integrator.sizes import devices_of, finger_widths
from fanlight.layout.draw import label, nm, rect, snap
from fanlight.layout.guard_ring import WIDTH as RING_WIDTH
from fanlight.layout.guard_ring import draw_ring
from fanlight.layout.spines import GAP, SPINE, Spines, cut, place_column, stack

PORTS = ("gate", "out", "vref", "ibias", "vdd", "vss")
# the spines from the column outwards; pbias first, because the decoupling capacitor's top plate lands on it
NETS = ("pbias", "bias", "source2", "out", "drain1", "gate", "vref", "receive", "sink", "ibias", "vdd", "vss")
MARGIN = 1.5


def alternating(first, second, gates):
    return [first if index % 2 == 0 else second for index in range(gates + 1)]


def mirror_pair(devices):
    """The receiver and the sink in one diffusion as ABBA groups around shared vss strips, common-centroid."""
    receiver, sink = devices["receiver"], devices["sink"]
    widths = finger_widths(receiver)
    if (sink.ng, sink.l, finger_widths(sink)) != (receiver.ng, receiver.l, widths) or receiver.ng % 2:
        raise InputError(receiver.source, "devices.sink",
                         "the common-centroid pair needs the receiver's and the sink's fingers equal and even in number")
    strips = ["receive"]
    for _ in range(receiver.ng // 2):
        strips += ["vss", "sink", "vss", "receive"]
    return Row("nmos", receiver.l, [widths[0]] * (len(strips) - 1), strips, ["receive"] * (len(strips) - 1), "receive",
               "vss", "vss")


def load_row(devices):
    """The load's fingers split evenly on either side of the diode's, in one row; an odd diode breaks the diffusion
    after its drain."""
    load, diode = devices["load"], devices["diode"]
    widths = finger_widths(load)
    half = load.ng // 2
    if (diode.l, finger_widths(diode)) != (load.l, widths[:diode.ng]) or len(set(widths)) > 1 or load.ng % 4:
        raise InputError(load.source, "devices.load",
                         "the load needs the diode's finger and a multiple of four fingers to sit on both sides of it")
    strips = alternating("vdd", "source2", half)
    strips += alternating("vdd", "pbias", diode.ng)[1:]
    gates = ["pbias"] * (half + diode.ng)
    if diode.ng % 2:
        gates.append(None)
        strips.append("vdd")
    strips += alternating("vdd", "source2", half)[1:]
    gates += ["pbias"] * half
    return Row("pmos", load.l, [widths[0]] * len(gates), strips, gates, "pbias", "vdd", "vdd")


def parts(layout, name, devices):
    """The amplifier's cells from top to bottom, pmos first, each with its ports."""
    single = {
        "stack": ("bias", "bias", "pbias", "vdd"),
        "cascodep": ("out", "bias", "source2", "vdd"),
        "cascoden": ("out", "vref", "drain1", "vss"),
        "m1": ("drain1", "gate", "vss", "vss"),
        "receiver_cascode": ("ibias", "ibias", "receive", "vss"),
        "sink_cascode": ("bias", "ibias", "sink", "vss"),
    }
    order = ["stack", "load", "cascodep", "cascoden", "m1", "pair", "receiver_cascode", "sink_cascode"]
    drawn = []
    for part in order:
        cell_name = f"{name}_{part}"
        if part == "load":
            drawn.append(draw_row(layout, cell_name, load_row(devices)))
        elif part == "pair":
            drawn.append(draw_row(layout, cell_name, mirror_pair(devices)))
        else:
            drain, gate, source, body = single[part]
            drawn.append(transistor(layout, cell_name, devices[part], drain, gate, source, body))
    return drawn


def draw(layout, settings, name, sizes_path=None):
    sizes = sizes_of(sizes_path)
    devices = devices_of(sizes, sizes_path)
    cell = layout.create_cell(name)
    spines = Spines(cell, NETS)
    dbu = layout.dbu

    # devices in one column, each in its own tie ring
    top = place_column(cell, parts(layout, name, devices), spines)

    # decoupling capacitor below: the bottom plate down to a wire, the top plate out on TopMetal1 onto the spine
    side = sizes["capacitors"]["decouple"]
    enclosure = mim_enclosure()
    capacitor = layout.create_cell(f"{name}_decouple")
    draw_plates(capacitor, side)
    cap_x, cap_y = enclosure, top - GAP - enclosure - side
    cell.insert(db.CellInstArray(capacitor.cell_index(), db.Trans(nm(cap_x), nm(cap_y))))
    spines.join("vdd", cap_x + 1.0, cap_y + 1.0, "Metal5")
    low, high = top_plate(side)
    strip = kit.rule("TM1_a")
    middle = cap_y + side / 2
    landing = spines.x("pbias")
    rect(cell, "TopMetal1", landing - strip / 2, middle - strip / 2, cap_x + low + 1.0, middle + strip / 2)
    via = kit.rule("TV1_a")
    rect(cell, "TopVia1", landing - via / 2, middle - via / 2, landing + via / 2, middle + via / 2)
    landing_pad = via + 2 * kit.rule("TV1_c")
    rect(cell, "Metal5", landing - landing_pad / 2, middle - landing_pad / 2, landing + landing_pad / 2,
         middle + landing_pad / 2)
    cut(cell, "Via4", landing, middle)
    spines.reach["pbias"].append(middle)

    # guard ring, with the vss spine down onto its lower side
    content = cell.bbox()
    for x in (spines.x(net) for net in NETS):
        content += db.Box(nm(x - SPINE / 2), content.bottom, nm(x + SPINE / 2), content.top)
    inner = (snap(content.left * dbu - MARGIN), snap(content.bottom * dbu - MARGIN),
             snap(content.right * dbu + MARGIN), snap(content.top * dbu + MARGIN))
    ring = draw_ring(layout, f"{name}_guard_ring", inner)
    cell.insert(db.CellInstArray(ring.cell_index(), db.Trans()))
    ring_y = inner[1] - RING_WIDTH / 2
    stack(cell, spines.x("vss"), ring_y, "Metal1", "Metal4")
    spines.reach["vss"].append(ring_y)
    spines.draw()

    # thick oxide over everything
    over = RING_WIDTH + kit.rule("TGO_a") + 0.1
    rect(cell, "ThickGateOx", inner[0] - over, inner[1] - over, inner[2] + over, inner[3] + over)

    # ports on their spines
    for net in PORTS:
        label(cell, "Metal4", net, spines.x(net), spines.middle(net))

    corner = cell.bbox().p1
    cell.transform(db.Trans(-corner.x, -corner.y))
    return cell
