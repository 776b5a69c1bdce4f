# ----------------------------------------------------------------------------
# current_mirror.py   common-centroid guard-ringed current mirror
# ----------------------------------------------------------------------------
import pya

from .. import kit, sizing
from .arrangement import cascode_strips, pattern, rows as split_rows
from .draw import Canvas, contacts, grid, snap_up, via_stack
from .guard_ring import clearance, ring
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
    rail = "VDD" if info["polarity"] == "p" else "VSS"
    dummy_length = cascode or l

    top = Canvas(layout, name)
    offset = strap_offset()
    strap = gate_height()
    pad = snap_up(kit.rule("V1_a") / 2 + kit.rule("V1_c1"))
    order = split_rows(pattern(*units), rows)

    # rows from the top down, each with its bus below and gate strap above
    placed_rows = []
    pitch = w + 2 * (offset + strap) + ROW_GAP
    for index, row in enumerate(order):
        base = -index * pitch
        strips, lengths = fingers_of(row, l, cascode)
        cells = [(pcell(layout, flavour, w, length, count), count) for length, count in segments(lengths)]
        if dummies:
            dummy = pcell(layout, flavour, w, dummy_length, 1)
            cells = [(dummy, 0)] + cells + [(dummy, 0)]
            strips = ["RAIL"] + strips + ["RAIL"]
        x = 0.0
        shapes = []
        for cell, count in cells:
            if shapes:
                x = shapes[-1].after(Geometry(layout, cell))
            shape = Geometry(layout, cell, x)
            shape.cell, shape.count, shape.x = cell, count, x
            shapes.append(shape)
        placed_rows.append({"base": base, "strips": strips, "shapes": shapes})

    # strips and gates of every row
    for row in placed_rows:
        base = row["base"]
        bus = (base - offset - strap, base - offset)
        geometry = []
        gates = []
        for shape in row["shapes"]:
            if shape.count == 0:
                continue
            top.place(shape.cell, shape.x, base)
        for shape in row["shapes"]:
            skip = 1 if geometry else 0
            geometry += shape.strips[skip:]
            if shape.count:
                gates += shape.gates
        row["geometry"] = geometry
        row["gates"] = gates
        row["bus"] = bus
        if len(geometry) != len(row["strips"]):
            raise kit.KitError(f"{name}: {len(geometry)} drawn strips for {len(row['strips'])} planned")

    # end dummies, gate and outer strip tied to the rail bus
    if dummies:
        cut = kit.rule("Cnt_d")
        for side, pick in (("left", 0), ("right", -1)):
            part = Canvas(layout, f"{name}_dummy_{side}")
            for row in placed_rows:
                shape = row["shapes"][pick]
                bottom, bus_top = row["bus"]
                base = row["base"]
                part.place(shape.cell, shape.x, base)
                tie = shape.gates[0]
                part.box("GatPoly.drawing", tie[0], bottom, tie[1], base)
                contacts(part, tie[0] + cut, bottom + cut, tie[1] - cut, bus_top - cut)
                outer = shape.strips[0] if side == "left" else shape.strips[-1]
                part.box("Metal1.drawing", outer[0], bottom, outer[1], base)
                part.box("Metal1.drawing", shape.activ.left, bottom, shape.activ.right, bus_top)
            top.place(part.cell)

    # rail strips to the bus, others onto Metal2 tracks
    nets = {net for row in placed_rows for net in row["strips"]} - {"RAIL"}
    levels = tracks(nets, w)
    spans = {}
    for number, row in enumerate(placed_rows):
        base = row["base"]
        bottom, bus_top = row["bus"]
        left = row["shapes"][0].activ.left
        right = row["shapes"][-1].activ.right
        top.box("Metal1.drawing", left, bottom, right, bus_top)
        for net, strip in zip(row["strips"], row["geometry"]):
            if net == "RAIL":
                top.box("Metal1.drawing", strip[0], bottom, strip[1], base)
                continue
            centre = Geometry.centre(strip)
            via_stack(top, centre, base + levels[net])
            low, high = spans.get((number, net), (centre, centre))
            spans[(number, net)] = (min(low, centre), max(high, centre))

    # gate strap over the active fingers, diode to the strap
    cut = kit.rule("Cnt_d")
    for number, row in enumerate(placed_rows):
        base = row["base"]
        height = base + w
        first, last = row["gates"][0][0], row["gates"][-1][1]
        for span in row["gates"]:
            top.box("GatPoly.drawing", span[0], height, span[1], height + offset)
        top.box("GatPoly.drawing", first, height + offset, last, height + offset + strap)
        contacts(top, first + cut, height + offset + cut, last - cut, height + offset + strap - cut)
        top.box("Metal1.drawing", first, height + offset, last, height + offset + strap)
        diode = Geometry.centre(row["geometry"][row["strips"].index("IN")])
        strap_centre = height + offset + strap / 2
        top.box("Metal2.drawing", diode - pad, base + levels["IN"], diode + pad, strap_centre)
        via_stack(top, diode, strap_centre)
        row["diode"] = diode

    # rows joined on Metal3, one column per net
    if len(placed_rows) > 1:
        shared = sorted(net for net in nets if all(net in row["strips"] for row in placed_rows))
        middle = grid((placed_rows[0]["shapes"][0].activ.left + placed_rows[0]["shapes"][-1].activ.right) / 2)
        column = snap_up(2 * pad + kit.rule("Mn_b"))
        for index, net in enumerate(shared):
            x = grid(middle + (index - (len(shared) - 1) / 2) * column)
            ends = []
            for number, row in enumerate(placed_rows):
                y = row["base"] + levels[net]
                low, high = spans[(number, net)]
                spans[(number, net)] = (min(low, x), max(high, x))
                via2(top, x, y, pad)
                ends.append(y)
            top.box("Metal3.drawing", x - pad, min(ends) - pad, x + pad, max(ends) + pad)
    for (number, net), (low, high) in spans.items():
        level = placed_rows[number]["base"] + levels[net]
        top.box("Metal2.drawing", low - pad, level - pad, high + pad, level + pad)

    # guard ring and the buses out to it
    core = top.bbox()
    margin = clearance(ring_kind)
    inner = pya.DBox(grid(core.left - margin), grid(core.bottom - margin), snap_up(core.right + margin), snap_up(core.top + margin))
    guard = ring(layout, f"{name}_guard_ring", ring_kind, inner, ring_width)
    top.place(guard)
    for row in placed_rows:
        bottom, bus_top = row["bus"]
        top.box("Metal1.drawing", inner.left - ring_width / 2, bottom, inner.right + ring_width / 2, bus_top)

    # pins
    upper = placed_rows[0]
    level_in = upper["base"] + levels["IN"]
    level_out = upper["base"] + levels["OUT"]
    out_centre = Geometry.centre(upper["geometry"][len(upper["strips"]) - 1 - upper["strips"][::-1].index("OUT")])
    bottom, bus_top = upper["bus"]
    top.label("Metal2", "IN", upper["diode"] - pad, level_in - pad, upper["diode"] + pad, level_in + pad)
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
