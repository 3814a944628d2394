import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from fanlight.errors import InputError
from fanlight.layout.layers import DRAWING, METALS, TEXT_DATATYPE

COMMAND = "python -m fanlight.layout.lef (make lef)"
GROUND = {"vss"}
POWER = {"vdd"}


def subckt_ports(netlist, cell):
    path = Path(netlist)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise InputError(path, "(file)", "not found") from None
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise InputError(path, cell, "no .subckt of that name")
    return [port for port in match.group(1).split() if "=" not in port]


def rects(region):
    boxes = []
    for polygon in region.decompose_trapezoids_to_region(db.TrapezoidDecompositionMode.TD_htrapezoids.to_i()).each():
        boxes.append(polygon.bbox())
    return sorted(boxes, key=lambda item: (item.bottom, item.left, item.top, item.right))


def um(value, dbu):
    return f"{value * dbu:.3f}"


def write_rects(lines, boxes, dbu, indent):
    for item in boxes:
        lines.append(f"{indent}RECT {um(item.left, dbu)} {um(item.bottom, dbu)} "
                     f"{um(item.right, dbu)} {um(item.top, dbu)} ;")


def abstract(gds, cell_name, ports):
    gds = Path(gds)
    if not gds.is_file():
        raise InputError(gds, "(file)", "not found")
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(cell_name)
    if cell is None:
        raise InputError(gds, cell_name, "no cell of that name")
    dbu = layout.dbu
    bbox = cell.bbox()
    if bbox.left != 0 or bbox.bottom != 0:
        raise InputError(gds, cell_name, f"the layout's lower-left corner is at {bbox.p1}, not at the origin")

    metal = {}
    for name in METALS:
        number, datatype = DRAWING[name]
        index = layout.find_layer(number, datatype)
        region = db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()
        metal[name] = region.merged()

    pins = {}
    for name in METALS:
        index = layout.find_layer(DRAWING[name][0], TEXT_DATATYPE)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            text = shape.text
            point = db.Point(text.x, text.y)
            touched = metal[name].interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
            if touched.is_empty():
                raise InputError(gds, text.string, f"label on {name} has no {name} under it")
            pins.setdefault(text.string, {}).setdefault(name, db.Region())
            pins[text.string][name] += touched

    missing = [port for port in ports if port not in pins]
    if missing:
        raise InputError(gds, missing[0], "port of the netlist has no label in the layout")
    extra = sorted(set(pins) - set(ports))
    if extra:
        raise InputError(gds, extra[0], "label is not a port of the netlist")

    lines = [
        f"# written by {COMMAND}; generated, do not edit",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell_name}",
        "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell_name} 0 0 ;",
        f"  SIZE {um(bbox.width(), dbu)} BY {um(bbox.height(), dbu)} ;",
        "  SYMMETRY X Y ;",
    ]
    for port in ports:
        use = "GROUND" if port in GROUND else "POWER" if port in POWER else "SIGNAL"
        lines += [f"  PIN {port}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    PORT"]
        for name in METALS:
            if name in pins[port]:
                lines.append(f"      LAYER {name} ;")
                write_rects(lines, rects(pins[port][name].merged()), dbu, "        ")
        lines += ["    END", f"  END {port}"]

    lines.append("  OBS")
    for name in METALS:
        rest = metal[name].dup()
        for port in pins.values():
            if name in port:
                rest -= port[name]
        if rest.is_empty():
            continue
        lines.append(f"    LAYER {name} ;")
        write_rects(lines, rects(rest), dbu, "      ")
    lines += ["  END", f"END {cell_name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="LEF abstract of a cell, read from its GDS")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    from fanlight.files import write_text

    try:
        text = abstract(args.gds, args.cell, subckt_ports(args.netlist, args.cell))
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    write_text(args.out, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
