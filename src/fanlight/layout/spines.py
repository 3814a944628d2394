import klayout.db as db

from fanlight import kit
from fanlight.layout.draw import nm, rect, snap

SPINE = 0.6
SPINE_PITCH = 1.2
WIRE = 0.4
GAP = 1.5
CUT_PAD = 0.4
LADDER = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
CUTS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3",
        ("Metal4", "Metal5"): "Via4"}


def cut(cell, name, x, y):
    half = kit.rule("V1_a") / 2
    rect(cell, name, x - half, y - half, x + half, y + half)


def stack(cell, x, y, start, end):
    """Cuts and pads from one metal to another at a point."""
    low, high = sorted((LADDER.index(start), LADDER.index(end)))
    for index in range(low, high):
        cut(cell, CUTS[(LADDER[index], LADDER[index + 1])], x, y)
    for index in range(low + 1, high):
        rect(cell, LADDER[index], x - CUT_PAD / 2, y - CUT_PAD / 2, x + CUT_PAD / 2, y + CUT_PAD / 2)


class Spines:
    """One vertical Metal4 spine per net to the left of x = 0, the first net nearest."""

    def __init__(self, cell, nets):
        self.cell = cell
        self.nets = tuple(nets)
        self.reach = {}

    def x(self, net):
        return -(self.nets.index(net) + 1) * SPINE_PITCH

    def join(self, net, x, y, metal):
        """A Metal3 wire from a point on a net's metal to its spine."""
        if metal != "Metal3":
            stack(self.cell, x, y, metal, "Metal3")
        spine = self.x(net)
        rect(self.cell, "Metal3", spine - WIRE / 2, y - WIRE / 2, x + CUT_PAD / 2, y + WIRE / 2)
        cut(self.cell, "Via3", spine, y)
        self.reach.setdefault(net, []).append(y)

    def middle(self, net):
        points = self.reach[net]
        return (min(points) + max(points)) / 2

    def draw(self):
        for net, points in self.reach.items():
            x = self.x(net)
            rect(self.cell, "Metal4", x - SPINE / 2, min(points) - WIRE / 2, x + SPINE / 2, max(points) + WIRE / 2)


def place_column(cell, parts, spines, top=0.0):
    """Cells stacked downwards from top with their left edges at x = 0, each port joined to its spine at the port's
    left end. Returns the bottom of the column."""
    dbu = cell.layout().dbu
    for part, ports in parts:
        bbox = part.bbox()
        dx, dy = -bbox.left * dbu, top - bbox.top * dbu
        cell.insert(db.CellInstArray(part.cell_index(), db.Trans(nm(dx), nm(dy))))
        for net, metal, (x0, y0, x1, y1) in ports:
            x0, y0, x1, y1 = x0 + dx, y0 + dy, x1 + dx, y1 + dy
            if metal == "Metal3":
                spines.join(net, x0, (y0 + y1) / 2, metal)
            else:
                spines.join(net, x0 + CUT_PAD / 2, (y0 + y1) / 2, metal)
        top = snap(top - bbox.height() * dbu - GAP)
    return top + GAP
