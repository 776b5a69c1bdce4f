# ----------------------------------------------------------------------------
# polyphase_filter.py   RC poly-phase filter from the resistor and capacitor cells
# ----------------------------------------------------------------------------
import pya

from .. import kit, sizing
from ..netlist import entries
from . import bodies, capacitor_array, resistor_pair
from .draw import Canvas, grid, snap_up

ROUTE      = 0.4            # width of the Metal3 risers
SEPARATION = 1.1            # between the centres of two risers on one side
PIN_METALS = ("Metal1", "Metal2", "Metal5", "TopMetal1")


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


def reach(metal):
    """Half the side of the pad that a riser ends in on METAL."""
    if metal == "Metal5":
        return snap_up(max(kit.rule("Vn_a") / 2 + kit.rule("Vn_c1"), kit.rule("Mn_d") ** 0.5 / 2))
    if metal == "TopMetal1":
        return snap_up(kit.rule("TV1_a") / 2 + kit.rule("TV1_d"))
    raise kit.KitError(f"a riser ends on Metal5 or TopMetal1, not {metal}")


def riser_top(canvas, x, y, metal):
    """Via3 and Via4 from a Metal3 riser at (x, y) up to Metal5, and TopVia1 on to TopMetal1."""
    cut(canvas, "Via3", x, y, kit.rule("Vn_a"))
    pad(canvas, "Metal4", x, y, 2 * reach("Metal5"))
    cut(canvas, "Via4", x, y, kit.rule("Vn_a"))
    if metal == "Metal5":
        pad(canvas, "Metal5", x, y, 2 * reach("Metal5"))
        return
    cut(canvas, "TopVia1", x, y, kit.rule("TV1_a"))
    pad(canvas, "Metal5", x, y, 2 * snap_up(kit.rule("TV1_a") / 2 + kit.rule("TV1_c")))


# ----------------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------------
def draw(layout, name, resistors="resistor_pair", capacitors="capacitor_array"):
    """Draw the filter from the cells RESISTORS and CAPACITORS of tafloc/sizing.py.

    The resistor pair is placed at the origin and the capacitor array on top
    of it, rings abutting. The nets of IA and OB rise on Metal3 at the left
    and those of IB and OA at the right, each from its resistor terminal to
    its capacitor bus.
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

    size_via = kit.rule("V1_a")
    half_pad = snap_up(size_via / 2 + kit.rule("V1_c1"))
    half_route = ROUTE / 2
    risers = {}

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
    risers["IA"] = (x_ia, grid(ia.center().y))

    # OB, out to the left
    ob = resistor["OB"][1]
    x_ob = grid(x_ia - SEPARATION)
    top.box("Metal2.drawing", x_ob - half_route, ob.bottom, ob.right, ob.top)
    risers["OB"] = (x_ob, grid(ob.center().y))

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
    risers["IB"] = (x_ib, grid(ib.center().y))

    # OA, out to the right
    oa = resistor["OA"][1]
    x_oa = snap_up(x_ib + SEPARATION)
    top.box("Metal2.drawing", oa.left, oa.bottom, x_oa + half_route, oa.top)
    risers["OA"] = (x_oa, grid(oa.center().y))

    # risers up to the capacitor buses, and runs along them
    for terminal, (x_riser, y_start) in risers.items():
        net = nets["resistors"][terminal]
        metal, bus = capacitor[plates[net]]
        y_end = grid(bus.center().y)
        cut(top, "Via2", x_riser, y_start, kit.rule("Vn_a"))
        top.box("Metal3.drawing", x_riser - half_route, min(y_start, y_end) - half_route, x_riser + half_route, max(y_start, y_end) + half_route)
        riser_top(top, x_riser, y_end, metal)
        end = x_riser - reach(metal) if x_riser < bus.left else x_riser + reach(metal)
        top.box(f"{metal}.drawing", min(end, bus.left), bus.bottom, max(end, bus.right), bus.top)

        # pin half-way up
        y_label = grid((y_start + y_end) / 2)
        top.label("Metal3", net, x_riser - half_route, y_label - half_route, x_riser + half_route, y_label + half_route)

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
