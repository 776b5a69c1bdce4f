# ----------------------------------------------------------------------------
# draw.py   shapes, contact rows and labels on kit layers
# ----------------------------------------------------------------------------
import math

import pya

from .. import kit


def grid(value):
    step = kit.rule("grid")
    return round(math.floor(value / step + 1e-6) * step, 4)


def snap_up(value):
    step = kit.rule("grid")
    return round(math.ceil(value / step - 1e-6) * step, 4)


class Canvas:
    """A cell and its layout, drawn in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def index(self, key):
        layer, datatype = kit.layer(key)
        return self.layout.layer(layer, datatype)

    def box(self, key, left, bottom, right, top):
        box = pya.DBox(min(left, right), min(bottom, top), max(left, right), max(bottom, top))
        self.cell.shapes(self.index(key)).insert(box)
        return box

    def label(self, metal, text, left, bottom, right, top):
        self.box(f"{metal}.pin", left, bottom, right, top)
        centre = pya.DTrans(pya.DVector((left + right) / 2, (bottom + top) / 2))
        self.cell.shapes(self.index(f"{metal}.text")).insert(pya.DText(text, centre))
        self.cell.shapes(self.index(f"{metal}.pin")).insert(pya.DText(text, centre))

    def place(self, child, x=0.0, y=0.0):
        trans = pya.DTrans(pya.DVector(x, y))
        return self.cell.insert(pya.DCellInstArray(child.cell_index(), trans))

    def bbox(self):
        return self.cell.dbbox()


# ----------------------------------------------------------------------------
# Cut rows
# ----------------------------------------------------------------------------
def cut_row(canvas, key, size, space, left, bottom, right, top):
    """Fill a box with a single row or column of square cuts, centred."""
    width = right - left
    height = top - bottom
    horizontal = width >= height
    length = width if horizontal else height
    count = max(1, int((length + space + 1e-6) // (size + space)))
    span = count * size + (count - 1) * space
    start = grid(((left if horizontal else bottom) + (right if horizontal else top) - span) / 2)
    across = grid(((bottom if horizontal else left) + (top if horizontal else right) - size) / 2)
    for number in range(count):
        along = start + number * (size + space)
        if horizontal:
            canvas.box(key, along, across, along + size, across + size)
        else:
            canvas.box(key, across, along, across + size, along + size)
    return count


def contacts(canvas, left, bottom, right, top):
    return cut_row(canvas, "Cont.drawing", kit.rule("Cnt_a"), kit.rule("Cnt_b1"), left, bottom, right, top)


def vias(canvas, left, bottom, right, top):
    return cut_row(canvas, "Via1.drawing", kit.rule("V1_a"), kit.rule("V1_b1"), left, bottom, right, top)


def via_stack(canvas, x, y):
    """Metal1 to Metal2 through one Via1 centred on (x, y)."""
    half = kit.rule("V1_a") / 2
    pad = snap_up(half + kit.rule("V1_c1"))
    canvas.box("Via1.drawing", x - half, y - half, x + half, y + half)
    canvas.box("Metal1.drawing", x - pad, y - pad, x + pad, y + pad)
    canvas.box("Metal2.drawing", x - pad, y - pad, x + pad, y + pad)
