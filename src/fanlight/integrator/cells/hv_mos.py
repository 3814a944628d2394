import math
from dataclasses import dataclass, field

import klayout.db as db

from fanlight import kit
from fanlight.integrator.cells import sized
from fanlight.integrator.sizes import finger_widths
from fanlight.layout.draw import label, rect, snap
from fanlight.layout.guard_ring import contacted_ring

TIE_WIDTH = 0.5
TIE_GAP = 0.45
BUS = 0.5
BUS_SPACE = 0.3
REACH = 0.8
PAD = 0.4


@dataclass
class Row:
    """A row of gates with one gate net. strips holds the net of each source or drain strip, one more than gates;
    a gate of None breaks the diffusion there. Strips on the lower net are joined below the row on Metal1, the others
    above it on a bus of their own."""
    kind: str
    length: float
    widths: list
    strips: list
    gates: list
    gate: str
    lower: str
    body: str
    upper: list = field(init=False)

    def __post_init__(self):
        if len(self.strips) != len(self.gates) + 1 or len(self.widths) != len(self.gates):
            raise ValueError("a row has one strip more than it has gates, and a width for each gate")
        self.upper = list(dict.fromkeys(net for net in self.strips if net != self.lower))


def column(length, size, space, enclosure):
    """Positions of the cuts of one column along a length, centred, with their enclosure at both ends."""
    count = max(1, math.floor((length - 2 * enclosure + space) / (size + space) + 1e-9))
    used = count * size + (count - 1) * space
    start = math.floor((length - used) / 2 / kit.grid() + 1e-9) * kit.grid()
    return [start + index * (size + space) for index in range(count)]


def via(cell, name, x, y):
    half = kit.rule("V1_a") / 2
    rect(cell, name, x - half, y - half, x + half, y + half)


def pad(cell, layers, x, y, side=PAD):
    for name in layers:
        rect(cell, name, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def draw_row(layout, name, row):
    """A cell of one row of hv fingers inside its own tie ring, and its ports as (net, metal, box in um)."""
    cell = layout.create_cell(name)
    contact, contact_space = kit.rule("Cnt_a"), kit.rule("Cnt_b")
    active_over, poly_over = kit.rule("Cnt_c"), kit.rule("Cnt_d")
    to_gate, endcap = kit.rule("Cnt_f"), kit.rule("Gat_c")
    poly_space = kit.rule("Gat_b")
    cut, cut_space = kit.rule("V1_a"), kit.rule("V1_b")
    via_end = kit.rule("V1_c1")
    strip_metal = max(kit.rule("M1_a"), cut + 2 * kit.rule("V1_c"))
    strip_top = max(kit.rule("Mn_a"), cut + 2 * kit.rule("Vn_c"))

    end = active_over + contact + to_gate
    inner = 2 * to_gate + contact
    pitch = row.length + inner
    count = len(row.gates)
    gate_left = [end + index * pitch for index in range(count)]
    centres = [active_over + contact / 2] + [left + row.length + to_gate + contact / 2 for left in gate_left]
    right = gate_left[-1] + row.length + end
    width = max(row.widths)

    # diffusion at the narrowest finger's width, broken where a gate is None; a finger one grid step wider gets
    # its own box that reaches the kit's source and drain extension past the gate
    base = min(row.widths[index] for index, net in enumerate(row.gates) if net is not None)
    start = 0
    for index, net in enumerate(row.gates):
        if net is None:
            rect(cell, "Activ", start, 0, centres[index] + contact / 2 + active_over, base)
            start = centres[index + 1] - contact / 2 - active_over
        elif row.widths[index] > base:
            extension = kit.rule("Act_c")
            left = gate_left[index]
            rect(cell, "Activ", left - extension, 0, left + row.length + extension, row.widths[index])
    rect(cell, "Activ", start, 0, right, base)

    # contacts and strips
    bar_low = width + endcap + poly_space
    bar_high = bar_low + contact + 2 * poly_over
    lower_high = -(endcap + poly_space)
    lower_low = lower_high - BUS
    contacts = column(base, contact, contact_space, active_over)
    cuts = column(base, cut, cut_space, via_end)
    for x, net in zip(centres, row.strips):
        for y in contacts:
            rect(cell, "Cont", x - contact / 2, y, x + contact / 2, y + contact)
        low = lower_low if net == row.lower else 0
        rect(cell, "Metal1", x - strip_metal / 2, low, x + strip_metal / 2, base)

    # gates and the poly bar above them
    live = [left for left, net in zip(gate_left, row.gates) if net is not None]
    for left in live:
        rect(cell, "GatPoly", left, -endcap, left + row.length, bar_high)
    if live:
        rect(cell, "GatPoly", live[0], bar_low, live[-1] + row.length, bar_high)
        rect(cell, "Metal1", -REACH, bar_low, live[-1] + row.length, bar_high)
        for left in live:
            x = left + row.length / 2
            y = (bar_low + bar_high) / 2
            rect(cell, "Cont", x - contact / 2, y - contact / 2, x + contact / 2, y + contact / 2)
    rect(cell, "Metal1", -REACH, lower_low, right, lower_high)

    # gate and lower net out to Metal2 at the row's left end
    ports = []
    pad_x = -REACH + PAD / 2
    if live:
        y = (bar_low + bar_high) / 2
        via(cell, "Via1", pad_x, y)
        pad(cell, ["Metal2"], pad_x, y)
        ports.append((row.gate, "Metal2", (pad_x - PAD / 2, y - PAD / 2, pad_x + PAD / 2, y + PAD / 2)))
    y = (lower_low + lower_high) / 2
    via(cell, "Via1", pad_x, y)
    pad(cell, ["Metal2"], pad_x, y)
    ports.append((row.lower, "Metal2", (pad_x - PAD / 2, y - PAD / 2, pad_x + PAD / 2, y + PAD / 2)))

    # upper nets: Metal2 strips up to a bus each, on Metal2 for one net and on Metal3 for more
    metal = "Metal2" if len(row.upper) == 1 else "Metal3"
    first_bus = bar_high + BUS_SPACE + (0.2 if metal == "Metal3" else 0)
    buses = {net: first_bus + index * (BUS + BUS_SPACE) for index, net in enumerate(row.upper)}
    for x, net in zip(centres, row.strips):
        if net == row.lower:
            continue
        for y in cuts:
            rect(cell, "Via1", x - cut / 2, y, x + cut / 2, y + cut)
        top = buses[net] + BUS
        rect(cell, "Metal2", x - strip_top / 2, cuts[0] - via_end, x + strip_top / 2, top)
        if metal == "Metal3":
            middle = buses[net] + BUS / 2
            via(cell, "Via2", x, middle)
    for net, low in buses.items():
        rect(cell, metal, -REACH, low, right, low + BUS)
        ports.append((net, metal, (-REACH, low, right, low + BUS)))

    # tie ring, implants, well and thick oxide
    core = cell.bbox()
    dbu = layout.dbu
    inner_box = (snap(core.left * dbu - TIE_GAP), snap(core.bottom * dbu - TIE_GAP),
                 snap(core.right * dbu + TIE_GAP), snap(core.top * dbu + TIE_GAP))
    ring = tie_ring(cell, inner_box, p_plus=row.kind == "nmos")
    ports.append((row.body, "Metal1", (ring[0], ring[1], ring[0] + TIE_WIDTH, ring[1] + TIE_WIDTH)))
    if row.kind == "pmos":
        over_x, over_y = kit.rule("pSD_c"), kit.rule("pSD_i1")
        rect(cell, "pSD", -over_x, -over_y, right + over_x, width + over_y)
        well = kit.rule("NW_e1")
        rect(cell, "NWell", ring[0] - well, ring[1] - well, ring[2] + well, ring[3] + well)
    oxide = kit.rule("TGO_a")
    rect(cell, "ThickGateOx", ring[0] - oxide, ring[1] - oxide, ring[2] + oxide, ring[3] + oxide)
    return cell, ports


def tie_ring(cell, inner, p_plus):
    """A closed ring of contacted diffusion around inner, p+ for the substrate or n+ for a well; its outer box."""
    return contacted_ring(cell, inner, TIE_WIDTH, kit.rule("Cnt_b"), kit.rule("pSD_c1") if p_plus else None)


def transistor(layout, name, device, drain="d", gate="g", source="s", body="b"):
    """One device of ng fingers, drains and sources alternating with sources at both ends."""
    widths = finger_widths(device)
    strips = [source if index % 2 == 0 else drain for index in range(device.ng + 1)]
    row = Row(device.kind, device.l, widths, strips, [gate] * device.ng, gate, source, body)
    return draw_row(layout, name, row)


def alone(layout, name, device, drain="d", gate="g", source="s", body="b"):
    """The device by itself in its tie ring, labelled with its nets, with its lower-left corner at the origin."""
    cell, ports = transistor(layout, name, device, drain, gate, source, body)
    for net, metal, (x0, y0, x1, y1) in ports:
        label(cell, metal, net, (x0 + x1) / 2, (y0 + y1) / 2)
    corner = cell.bbox().p1
    cell.transform(db.Trans(-corner.x, -corner.y))
    return cell


def draw(layout, settings, name, sizes_path=None):
    return alone(layout, name, sized(sizes_path, "m1"))
