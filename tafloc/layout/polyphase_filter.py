# ----------------------------------------------------------------------------
# polyphase_filter.py   RC poly-phase filter from the resistor and capacitor cells
# ----------------------------------------------------------------------------
import pya

from .. import kit, sizing
from ..netlist import entries
from . import bodies, capacitor_array, resistor_pair
from .capacitor_array import GUARD_WIDTH, STITCH, wide_space
from .draw import Canvas, grid, snap_up

ROUTE        = 0.4          # width of the risers
SEPARATION   = 1.1          # from a drive riser to the output riser beside it
STRIP_MARGIN = 0.3          # drive-node strip beyond the guards of a riser
PIN_METALS   = ("Metal1", "Metal2", "Metal4", "Metal5", "TopMetal1")


# ----------------------------------------------------------------------------
# Geometry helpers
# ----------------------------------------------------------------------------
def pins(layout, cell):
    """Metal and pin box of every label drawn in CELL itself: {text: (metal, box in um)}."""
    found = {}
    for metal in PIN_METALS:
        texts = cell.shapes(layout.layer(*kit.layer(f"{metal}.text")))
        boxes = [shape.dbox for shape in cell.shapes(layout.layer(*kit.layer(f"{metal}.pin"))).each() if shape.is_box()]
        for shape in texts.each():
            if not shape.is_text():
                continue
            point = pya.DPoint(shape.dtext.x, shape.dtext.y)
            under = [box for box in boxes if box.contains(point)]
            if len(under) != 1 or shape.dtext.string in found:
                raise kit.KitError(f"{cell.name}: label {shape.dtext.string} on {metal} has no single pin box")
            found[shape.dtext.string] = (metal, under[0])
    return found


def ring_outline(layout, cell):
    """Outer edge of the tap diffusion of a guard ring cell."""
    return pya.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("Activ.drawing")))).bbox().to_dtype(layout.dbu)


def cut(canvas, via, x, y, size):
    half = size / 2
    canvas.box(f"{via}.drawing", x - half, y - half, x + half, y + half)


def pad(canvas, metal, x, y, side):
    half = side / 2
    canvas.box(f"{metal}.drawing", x - half, y - half, x + half, y + half)


def via_pad():
    """Half the side of a Metal3 or Metal4 pad around one via."""
    return snap_up(max(kit.rule("Vn_a") / 2 + kit.rule("Vn_c1"), kit.rule("Mn_d") ** 0.5 / 2))


def shifted(box, x, y):
    """A (left, bottom, right, top) tuple moved by x and y."""
    return (round(box[0] + x, 4), round(box[1] + y, 4), round(box[2] + x, 4), round(box[3] + y, 4))


def stitches(low, high):
    """Via positions at the guards' pitch from LOW to HIGH."""
    found = []
    position = low
    while position <= high + 1e-9:
        found.append(round(position, 4))
        position += STITCH
    return found


# ----------------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------------
def draw(layout, name, resistors="resistor_pair", capacitors="capacitor_array"):
    """Draw the filter from the cells RESISTORS and CAPACITORS of tafloc/sizing.py.

    The resistor pair is placed at the origin and the guarded capacitor
    array on top of it, rings abutting. OB rises at the left to the bus of
    capacitor B and OA at the right to that of A, each on Metal4 between
    guards of its capacitor's bottom-plate net over a Metal3 strip of that
    net, which IA and IB join.
    """
    resistor_cell = resistor_pair.from_entry(layout, f"{name}_resistors", entries.part(name, "resistors", resistors))
    capacitor_cell = capacitor_array.from_entry(layout, f"{name}_capacitors", entries.part(name, "capacitors", capacitors))
    top = Canvas(layout, name)

    # capacitors on top of the resistors, rings abutting and centred
    lower = ring_outline(layout, layout.cell(f"{name}_resistors_guard_ring"))
    upper = ring_outline(layout, layout.cell(f"{name}_capacitors_guard_ring"))
    x = grid(lower.center().x - upper.center().x)
    y = round(lower.top - upper.bottom, 4)
    top.place(resistor_cell)
    top.place(capacitor_cell, x, y)

    # pins of both parts, in the filter's frame
    resistor = pins(layout, resistor_cell)
    capacitor = {text: (metal, box.moved(pya.DVector(x, y))) for text, (metal, box) in pins(layout, capacitor_cell).items()}
    missing = ({"IA", "OA", "IB", "OB", "VSS"} - set(resistor)) | ({"TA", "BA", "TB", "BB"} - set(capacitor))
    if missing:
        raise kit.KitError(f"{name}: the parts have no pins {', '.join(sorted(missing))}")

    # Each well is tapped at the open end of the other resistor, so it is
    # joined there to that resistor's input.
    nets = entries.FILTER_NETS
    for well, terminal in (("WA", "IB"), ("WB", "IA")):
        if well in resistor and nets["resistors"][well] != nets["resistors"][terminal]:
            raise kit.KitError(f"{name}: well {well} must share the net of {terminal}")

    # Each capacitor has its bottom plate (Metal5) on a drive node and its
    # top plate on an output, because the bottom plate carries the larger
    # parasitic to the substrate and a drive node is driven hard while an
    # output is not.
    plates = {net: plate for plate, net in nets["capacitors"].items()}
    if any(capacitor[plates[net]][0] != "Metal5" for net in ("DP", "DN")):
        raise kit.KitError(f"{name}: a bottom plate is not on a drive node")

    geometry = capacitor_array.GEOMETRY.get(capacitor_cell.name)
    if geometry is None:
        raise kit.KitError(f"{name}: capacitors '{capacitors}' are not a guarded array, so the outputs would load on VSS and each other")
    size_via = kit.rule("V1_a")
    half_pad = snap_up(size_via / 2 + kit.rule("V1_c1"))
    half_route = ROUTE / 2

    # IA and the well of B, joined on Metal2 left of IA
    ia, wb = resistor["IA"][1], resistor.get("WB")
    x_ia = grid(ia.left - 2 * half_pad)
    if wb:
        band = wb[1]
        via_y = grid(band.center().y)
        top.box("Metal1.drawing", x_ia - half_pad, band.bottom, band.right, band.top)
        cut(top, "Via1", x_ia, via_y, size_via)
        top.box("Metal2.drawing", x_ia - half_pad, ia.bottom, ia.right, via_y + half_pad)
    else:
        top.box("Metal2.drawing", x_ia - half_pad, ia.bottom, ia.right, ia.top)

    # IB and the well of A, joined on Metal2 right of IB
    ib, wa = resistor["IB"][1], resistor.get("WA")
    x_ib = snap_up(ib.right + 2 * half_pad)
    top.box("Metal2.drawing", ib.left, ib.bottom, x_ib + half_route, ib.top)
    if wa:
        band = wa[1]
        via_y = grid(band.center().y)
        top.box("Metal1.drawing", band.left, band.bottom, x_ib + half_pad, band.top)
        cut(top, "Via1", x_ib, via_y, size_via)
        top.box("Metal2.drawing", x_ib - half_pad, via_y - half_pad, x_ib + half_pad, ib.top)

    # Each output rises on Metal4 between guards of the drive node that its
    # capacitor returns to, over a Metal3 strip of that node, and turns into
    # the capacitor's bus. The strip carries the drive node to the sheets.
    x_ob = grid(x_ia - SEPARATION)
    x_oa = snap_up(x_ib + SEPARATION)
    outputs = {
        "OB": (resistor["OB"][1], x_ob, x_ia, "B", -1),
        "OA": (resistor["OA"][1], x_oa, x_ib, "A", 1),
    }
    for terminal, (pad_box, x_out, x_drive, device, side) in outputs.items():
        output = nets["resistors"][terminal]
        drive = nets["capacitors"][f"B{device}"]
        zone = {key: shifted(value, x, y) for key, value in geometry[device].items() if key != "guard"}
        offset = geometry[device]["guard"]
        y_pad = grid(pad_box.center().y)
        y_bus = round((zone["bus"][1] + zone["bus"][3]) / 2, 4)
        half_bus = (zone["bus"][3] - zone["bus"][1]) / 2
        half_strip = snap_up(offset + GUARD_WIDTH / 2 + STRIP_MARGIN)

        # stub from the terminal out to the riser, and up to Metal4
        if side > 0:
            top.box("Metal2.drawing", pad_box.left, pad_box.bottom, x_out + half_pad, pad_box.top)
        else:
            top.box("Metal2.drawing", x_out - half_pad, pad_box.bottom, pad_box.right, pad_box.top)
        cut(top, "Via2", x_out, y_pad, kit.rule("Vn_a"))
        pad(top, "Metal3", x_out, y_pad, 2 * via_pad())
        cut(top, "Via3", x_out, y_pad, kit.rule("Vn_a"))
        pad(top, "Metal4", x_out, y_pad, 2 * via_pad())

        # drive-node strip from above the stub to the sheet, and the drive
        # riser from its terminal into the strip
        y_strip = snap_up(y_pad + via_pad() + wide_space())
        strip = (x_out - half_strip, y_strip, x_out + half_strip, zone["sheet"][1])
        top.box("Metal3.drawing", *strip)
        start = ia if terminal == "OB" else ib
        y_start = grid(start.center().y)
        cut(top, "Via2", x_drive, y_start, kit.rule("Vn_a"))
        top.box("Metal3.drawing", x_drive - half_route, min(y_start, y_strip) - half_route, x_drive + half_route, max(y_start, y_strip) + half_route)

        # sheets and bus carried out over the ring to the riser
        far = x_out + side * half_strip
        reach_x = zone["sheet"][0] if side < 0 else zone["sheet"][2]
        for metal in ("Metal3", "Metal5"):
            top.box(f"{metal}.drawing", far, zone["sheet"][1], reach_x, zone["sheet"][3])
        bus_end = zone["bus"][0] if side < 0 else zone["bus"][2]
        top.box("Metal4.drawing", x_out + side * half_route, y_bus - half_bus, bus_end, y_bus + half_bus)
        top.box("Metal4.drawing", x_out - half_route, y_pad, x_out + half_route, y_bus + half_bus)

        # guards: the inner one turns under the bus, the outer one over it
        for turn in (1, -1):
            x_guard = round(x_out - side * turn * offset, 4)
            y_guard = round(y_bus - turn * offset, 4)
            top.box("Metal4.drawing", x_guard - GUARD_WIDTH / 2, y_strip, x_guard + GUARD_WIDTH / 2, y_guard)
            top.box("Metal4.drawing", x_guard, y_guard - GUARD_WIDTH / 2, bus_end, y_guard + GUARD_WIDTH / 2)
            for y_via in stitches(y_strip + GUARD_WIDTH, zone["sheet"][1] - GUARD_WIDTH):
                cut(top, "Via3", x_guard, y_via, kit.rule("Vn_a"))
            for x_via in stitches(min(x_guard, bus_end) + GUARD_WIDTH, max(x_guard, bus_end) - GUARD_WIDTH):
                cut(top, "Via3", x_via, y_guard, kit.rule("Vn_a"))
                cut(top, "Via4", x_via, y_guard, kit.rule("Vn_a"))

        # pins on the riser and on the strip
        y_label = grid((y_strip + zone["sheet"][1]) / 2)
        top.label("Metal4", output, x_out - half_route, y_label - half_route, x_out + half_route, y_label + half_route)
        top.label("Metal3", drive, x_drive - half_route, y_start - half_route, x_drive + half_route, y_start + half_route)

    # VSS pin on the resistors' ring
    vss = resistor["VSS"][1]
    top.box("Metal1.drawing", vss.left, vss.bottom, vss.right, vss.top)
    top.label("Metal1", "VSS", vss.left, vss.bottom, vss.right, vss.top)

    # resistor bodies in the filter's frame
    chains, dummies = bodies.placed(resistor_cell.name, name, 0.0, 0.0, nets["resistors"])
    bodies.record(name, chains, dummies)
    return top.cell


# ----------------------------------------------------------------------------
# Cells of tafloc/sizing.py
# ----------------------------------------------------------------------------
def signed_off(layout, name="polyphase_filter"):
    size = sizing.entry(name)
    return draw(layout, name, size.get("resistors"), size.get("capacitors"))
