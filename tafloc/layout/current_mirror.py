# ----------------------------------------------------------------------------
# current_mirror.py   common-centroid guard-ringed current mirror
# ----------------------------------------------------------------------------
import pya

from .. import kit, sizing
from .arrangement import cascode_strips, pattern, rows as split_rows
from .draw import Canvas, contacts, grid, snap_up, via_stack
from .tap_ring import clearance, ring
from .mos import Geometry, gate_height, pcell, strap_offset

# ----------------------------------------------------------------------------
# Rows of fingers
# ----------------------------------------------------------------------------
ROW_GAP = 0.3           # poly and Metal1 space between the strap of one row and the bus of the next


def fingers_of(row, l, cascode):
    """Strip nets and finger lengths of one row, without its dummies."""
    if cascode:
        strips = cascode_strips(row)
        lengths = [l if "RAIL" in pair else cascode for pair in zip(strips, strips[1:])]
        return strips, lengths
    strips = []
    for device in row:
        unit = ["RAIL", "IN" if device == "A" else "OUT", "RAIL"]
        strips += unit if not strips else unit[1:]
    return strips, [l] * (len(strips) - 1)


def segments(lengths):
    """Runs of equal finger length, each drawn as one PCell."""
    runs = []
    for length in lengths:
        if runs and runs[-1][0] == length:
            runs[-1][1] += 1
        else:
            runs.append([length, 1])
    return runs


def tracks(nets, height):
    """Metal2 track height of every net that leaves the row.

    IN takes the top track, so that the diode connection to the gate strap
    crosses no other track.
    """
    order = [net for net in ("IN", "XA", "XB", "OUT") if net in nets]
    step = height / len(order)
    return {net: grid(height - step * (index + 0.5)) for index, net in enumerate(order)}


class Piece:
    """One PCell of a row and where it sits."""

    def __init__(self, layout, cell, x, dummy):
        self.cell = cell
        self.x = x
        self.dummy = dummy
        self.shape = Geometry(layout, cell, x)


class Row:
    """PCells of one row, abutted on shared strips, with the net of each strip."""

    def __init__(self, layout, flavour, w, units, l, cascode, dummy_length, base):
        self.base = base
        self.strips, lengths = fingers_of(units, l, cascode)
        cells = [(pcell(layout, flavour, w, length, count), False) for length, count in segments(lengths)]
        if dummy_length:
            dummy = pcell(layout, flavour, w, dummy_length, 1)
            cells = [(dummy, True)] + cells + [(dummy, True)]
            self.strips = ["RAIL"] + self.strips + ["RAIL"]

        self.pieces = []
        for cell, dummy in cells:
            x = self.pieces[-1].shape.after(Geometry(layout, cell)) if self.pieces else 0.0
            self.pieces.append(Piece(layout, cell, x, dummy))

        # neighbours share a strip, which is counted once
        self.geometry = []
        self.gates = []
        for piece in self.pieces:
            self.geometry += piece.shape.strips[1 if self.geometry else 0:]
            if not piece.dummy:
                self.gates += piece.shape.gates
        if len(self.geometry) != len(self.strips):
            raise kit.KitError(f"{len(self.geometry)} drawn strips for {len(self.strips)} planned")

    @property
    def left(self):
        return self.pieces[0].shape.activ.left

    @property
    def right(self):
        return self.pieces[-1].shape.activ.right


# ----------------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------------
def draw(layout, name, flavour, w, l, fingers, ratio=1, dummies=1, ring_kind=None, ring_width=1.0, rows=1, cascode=0.0):
    """Draw a 1:ratio mirror with its input device A diode-connected.

    With cascode set to a gate length, every mirror finger gets two cascode
    fingers of that length between its drain and the port, and the gates of
    both are joined, so that mirror devices of input and output sit at the
    same drain voltage.
    """
    info = kit.flavour(flavour)
    kit.check_device(flavour, w, l, 2)
    ring_kind = ring_kind or info["ring"]
    if ring_kind != info["ring"]:
        raise kit.SizeError(f"a {flavour} mirror needs a {info['ring']} ring, not {ring_kind}")
    if int(ratio) != ratio or ratio < 1:
        raise kit.SizeError(f"ratio must be a whole number of at least 1, not {ratio}")
    if dummies not in (0, 1):
        raise kit.SizeError("one end dummy per side, or none")
    if rows not in (1, 2):
        raise kit.SizeError(f"rows must be 1 or 2, not {rows}")
    if cascode:
        kit.check_device(flavour, w, cascode, 2)
        if int(fingers) != fingers or fingers < 1:
            raise kit.SizeError(f"fingers per input device must be a whole number of at least 1, not {fingers}")
        if w < 2.0:
            raise kit.SizeError(f"finger width {w} um leaves no room for four drain tracks (2.0 um at least)")
        units = (int(fingers), int(fingers * ratio))
    else:
        if fingers % 2 or fingers < 2:
            raise kit.SizeError("fingers per input device must be even, two per unit")
        if w < 1.25:
            raise kit.SizeError(f"finger width {w} um leaves no room for two drain tracks (1.25 um at least)")
        units = (fingers // 2, int(fingers * ratio) // 2)
    rail = kit.rail(flavour)
    dummy_length = cascode or l

    top = Canvas(layout, name)
    offset = strap_offset()
    strap = gate_height()
    pad = snap_up(kit.rule("V1_a") / 2 + kit.rule("V1_c1"))
    order = split_rows(pattern(*units), rows)

    # rows from the top down, each with its bus below and gate strap above
    pitch = w + 2 * (offset + strap) + ROW_GAP
    placed_rows = []
    for index, units_of_row in enumerate(order):
        row = Row(layout, flavour, w, units_of_row, l, cascode, dummy_length if dummies else 0.0, -index * pitch)
        row.bus = (row.base - offset - strap, row.base - offset)
        for piece in row.pieces:
            if not piece.dummy:
                top.place(piece.cell, piece.x, row.base)
        placed_rows.append(row)

    # end dummies, gate and outer strip tied to the rail bus
    if dummies:
        cut = kit.rule("Cnt_d")
        for side, pick in (("left", 0), ("right", -1)):
            part = Canvas(layout, f"{name}_dummy_{side}")
            for row in placed_rows:
                piece = row.pieces[pick]
                shape = piece.shape
                bottom, bus_top = row.bus
                part.place(piece.cell, piece.x, row.base)
                tie = shape.gates[0]
                part.box("GatPoly.drawing", tie[0], bottom, tie[1], row.base)
                contacts(part, tie[0] + cut, bottom + cut, tie[1] - cut, bus_top - cut)
                outer = shape.strips[0] if side == "left" else shape.strips[-1]
                part.box("Metal1.drawing", outer[0], bottom, outer[1], row.base)
                part.box("Metal1.drawing", shape.activ.left, bottom, shape.activ.right, bus_top)
            top.place(part.cell)

    # rail strips to the bus, others onto Metal2 tracks
    nets = {net for row in placed_rows for net in row.strips} - {"RAIL"}
    levels = tracks(nets, w)
    spans = {}
    for number, row in enumerate(placed_rows):
        bottom, bus_top = row.bus
        top.box("Metal1.drawing", row.left, bottom, row.right, bus_top)
        for net, strip in zip(row.strips, row.geometry):
            if net == "RAIL":
                top.box("Metal1.drawing", strip[0], bottom, strip[1], row.base)
                continue
            centre = Geometry.centre(strip)
            via_stack(top, centre, row.base + levels[net])
            low, high = spans.get((number, net), (centre, centre))
            spans[(number, net)] = (min(low, centre), max(high, centre))

    # gate strap over the active fingers, diode to the strap
    cut = kit.rule("Cnt_d")
    for row in placed_rows:
        height = row.base + w
        first, last = row.gates[0][0], row.gates[-1][1]
        for span in row.gates:
            top.box("GatPoly.drawing", span[0], height, span[1], height + offset)
        top.box("GatPoly.drawing", first, height + offset, last, height + offset + strap)
        contacts(top, first + cut, height + offset + cut, last - cut, height + offset + strap - cut)
        top.box("Metal1.drawing", first, height + offset, last, height + offset + strap)
        row.diode = Geometry.centre(row.geometry[row.strips.index("IN")])
        strap_centre = height + offset + strap / 2
        top.box("Metal2.drawing", row.diode - pad, row.base + levels["IN"], row.diode + pad, strap_centre)
        via_stack(top, row.diode, strap_centre)

    # rows joined on Metal3, one column per net
    if len(placed_rows) > 1:
        shared = sorted(net for net in nets if all(net in row.strips for row in placed_rows))
        middle = grid((placed_rows[0].left + placed_rows[0].right) / 2)
        column = snap_up(2 * pad + kit.rule("Mn_b"))
        for index, net in enumerate(shared):
            x = grid(middle + (index - (len(shared) - 1) / 2) * column)
            ends = []
            for number, row in enumerate(placed_rows):
                y = row.base + levels[net]
                low, high = spans[(number, net)]
                spans[(number, net)] = (min(low, x), max(high, x))
                via2(top, x, y, pad)
                ends.append(y)
            top.box("Metal3.drawing", x - pad, min(ends) - pad, x + pad, max(ends) + pad)
    for (number, net), (low, high) in spans.items():
        level = placed_rows[number].base + levels[net]
        top.box("Metal2.drawing", low - pad, level - pad, high + pad, level + pad)

    # guard ring and the buses out to it
    core = top.bbox()
    margin = clearance(ring_kind)
    inner = pya.DBox(grid(core.left - margin), grid(core.bottom - margin), snap_up(core.right + margin), snap_up(core.top + margin))
    guard = ring(layout, f"{name}_guard_ring", ring_kind, inner, ring_width)
    top.place(guard)
    for row in placed_rows:
        bottom, bus_top = row.bus
        top.box("Metal1.drawing", inner.left - ring_width / 2, bottom, inner.right + ring_width / 2, bus_top)

    # pins
    upper = placed_rows[0]
    level_in = upper.base + levels["IN"]
    level_out = upper.base + levels["OUT"]
    last_out = len(upper.strips) - 1 - upper.strips[::-1].index("OUT")
    out_centre = Geometry.centre(upper.geometry[last_out])
    bottom, bus_top = upper.bus
    top.label("Metal2", "IN", upper.diode - pad, level_in - pad, upper.diode + pad, level_in + pad)
    top.label("Metal2", "OUT", out_centre - pad, level_out - pad, out_centre + pad, level_out + pad)
    top.label("Metal1", rail, inner.left - ring_width, bottom, inner.left, bus_top)
    return top.cell


def via2(canvas, x, y, pad):
    """Metal2 to Metal3 through one Via2 centred on (x, y)."""
    half = kit.rule("V1_a") / 2
    canvas.box("Via2.drawing", x - half, y - half, x + half, y + half)
    canvas.box("Metal2.drawing", x - pad, y - pad, x + pad, y + pad)
    canvas.box("Metal3.drawing", x - pad, y - pad, x + pad, y + pad)


# ----------------------------------------------------------------------------
# Cells of tafloc/sizing.py
# ----------------------------------------------------------------------------
def signed_off(layout, name="current_mirror"):
    size = sizing.entry(name)
    return draw(
        layout, name, size["flavour"], size["w"], size["l"], size["fingers"],
        ratio=size["ratio"], dummies=size["dummies"], ring_kind=size["ring"],
        ring_width=size["ring_width"], rows=size["rows"], cascode=size["cascode"],
    )
