"""Small drawing helpers in um on top of klayout.db."""

import math

import klayout.db as db

from . import tech


def index(layout: db.Layout, name: str, purpose: str = "drawing") -> int:
    number, datatype = tech.layer(name, purpose)
    return layout.layer(number, datatype)


def rect(cell: db.Cell, name: str, x1: float, y1: float, x2: float, y2: float, purpose: str = "drawing") -> db.Box:
    box = db.Box(tech.to_dbu(min(x1, x2)), tech.to_dbu(min(y1, y2)), tech.to_dbu(max(x1, x2)), tech.to_dbu(max(y1, y2)))
    cell.shapes(index(cell.layout(), name, purpose)).insert(box)
    return box


def label(cell: db.Cell, name: str, text: str, x: float, y: float, purpose: str = "text") -> None:
    cell.shapes(index(cell.layout(), name, purpose)).insert(db.Text(text, db.Trans(tech.to_dbu(x), tech.to_dbu(y))))


def cut_count(span: float, size: float, space: float) -> int:
    return max(0, int(math.floor((span + space) / (size + space) + 1e-9)))


def cuts(cell: db.Cell, cut: str, x1: float, y1: float, x2: float, y2: float) -> int:
    """Fill the box (already shrunk by the enclosures) with a centred array of cuts; return how many."""
    values = tech.cut_rules(cut)
    size, space = values["size"], values["space"]
    columns = cut_count(x2 - x1, size, space)
    rows = cut_count(y2 - y1, size, space)
    if columns == 0 or rows == 0:
        return 0
    if columns > 4 and rows > 4 and cut == "Cont":
        space = tech.rule("Cnt_b1")
        columns = cut_count(x2 - x1, size, space)
        rows = cut_count(y2 - y1, size, space)
    if columns > 3 and rows > 3 and cut in ("Via1", "Via2", "Via3", "Via4"):
        space = tech.rule("V1_b1") if cut == "Via1" else tech.rule("Vn_b1")
        columns = cut_count(x2 - x1, size, space)
        rows = cut_count(y2 - y1, size, space)
    width = columns * size + (columns - 1) * space
    height = rows * size + (rows - 1) * space
    left = tech.snap((x1 + x2 - width) / 2)
    bottom = tech.snap((y1 + y2 - height) / 2)
    for column in range(columns):
        for row in range(rows):
            x = left + column * (size + space)
            y = bottom + row * (size + space)
            rect(cell, cut, x, y, x + size, y + size)
    return columns * rows


def region(cell: db.Cell, name: str, purpose: str = "drawing") -> db.Region:
    """Every shape of one layer in the cell and below it, merged."""
    layout = cell.layout()
    number, datatype = tech.layer(name, purpose)
    found = layout.find_layer(number, datatype)
    if found is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(found)).merged()
