from pathlib import Path

import klayout.db as db

from fanlight import kit
from fanlight.layout.layers import DBU, layer, pin_layer, text_layer


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def snap(value):
    grid = kit.grid()
    return round(value / grid) * grid


def nm(value):
    step = int(round(kit.grid() / DBU))
    return int(round(value / DBU / step)) * step


def box(x0, y0, x1, y1):
    return db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1)))


def rect(cell, name, x0, y0, x1, y1):
    cell.shapes(layer(cell.layout(), name)).insert(box(x0, y0, x1, y1))


def via_array(cell, name, cx, cy, size, pitch, columns, rows):
    x0 = cx - (columns - 1) * pitch / 2
    y0 = cy - (rows - 1) * pitch / 2
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * pitch
            y = y0 + row * pitch
            rect(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, metal, text, x, y, pin_box=None):
    layout = cell.layout()
    cell.shapes(text_layer(layout, metal)).insert(db.Text(text, db.Trans(nm(x), nm(y))))
    if pin_box is not None:
        cell.shapes(pin_layer(layout, metal)).insert(box(*pin_box))


def write(layout, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.stem}.part{path.suffix}")
    layout.write(str(temporary))
    temporary.replace(path)
