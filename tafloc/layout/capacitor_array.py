# ----------------------------------------------------------------------------
# capacitor_array.py   common-centroid cap_cmim pair with dummies
# ----------------------------------------------------------------------------
import pya

from .. import kit, sizing
from .arrangement import capacitor_dummies, capacitor_units, separators
from .draw import Canvas, grid, snap_up
from .tap_ring import ring

BUS_METAL5  = 1.0           # width of the bottom-plate buses
BUS_METAL4  = 0.6           # width of a guarded top-plate bus
GUARD_SPACE = 0.7           # from a guarded bus to its Metal4 guards
GUARD_WIDTH = 0.3
STITCH      = 4.0           # pitch of the vias from the guards to the sheets
REACH       = 2.0           # guarded Metal5 beyond a plate's own, toward the other sheet

# sheets and buses of every guarded array drawn, for the level above
GEOMETRY = {}


# ----------------------------------------------------------------------------
# Geometry helpers
# ----------------------------------------------------------------------------
class Plate:
    """One cap_cmim PCell with the outlines of its MIM, Metal5 and TopMetal1."""

    def __init__(self, layout, w, l):
        kit.check_capacitor(w, l)
        name = "cmim"
        self.cell = layout.create_cell(name, kit.entry()["pcell_library"], {"w": f"{w:g}u", "l": f"{l:g}u"})
        if self.cell is None:
            raise kit.KitError(f"PCell {name} of {kit.entry()['pcell_library']} did not load (run under klayout -zz with KLAYOUT_PATH set)")
        self.w, self.l = w, l
        self.metal5 = self.outline(layout, "Metal5.drawing")
        self.top = self.outline(layout, "TopMetal1.drawing")
        if self.top.width() < kit.rule("TM1_a") - 1e-6 or self.top.height() < kit.rule("TM1_a") - 1e-6:
            raise kit.SizeError(
                f"cap_cmim of {w:g} x {l:g} um gets a TopMetal1 plate of {self.top.width():.2f} x {self.top.height():.2f} um, "
                f"under the kit's {kit.rule('TM1_a')} um: make the plate wider"
            )

    def outline(self, layout, key):
        region = pya.Region(self.cell.begin_shapes_rec(layout.layer(*kit.layer(key))))
        if region.is_empty():
            raise kit.KitError(f"PCell cmim draws no {key}")
        return region.bbox().to_dtype(layout.dbu)


def plate_gap(plates):
    """Space between the MIM edges of neighbouring plates of other nets.

    The Metal5 plates are wide lines with a long parallel run, so they keep
    the wide-line space of M5.f rather than the plain one.
    """
    metal5 = max(-plate.metal5.left for plate in plates)
    top = max(-plate.top.left for plate in plates)
    return snap_up(max(kit.rule("Mim_b"), 2 * metal5 + wide_space(), 2 * top + kit.rule("TM1_b"), top + kit.rule("Mim_e")))


def wide_space():
    return max(kit.rule("Mn_b"), kit.rule("Mn_f"))


def stack(canvas, x, y):
    """Via1 to Via4 centred on (x, y), with Metal2 to Metal4 pads of the area rule."""
    size = kit.rule("Vn_a")
    pad = snap_up(max(size + 2 * kit.rule("Vn_c1"), kit.rule("Mn_d") ** 0.5))
    for via in ("Via1", "Via2", "Via3", "Via4"):
        canvas.box(f"{via}.drawing", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    for metal in ("Metal2", "Metal3", "Metal4"):
        canvas.box(f"{metal}.drawing", x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def top_via(canvas, x, y):
    """TopVia1 centred on (x, y) with its Metal5 and TopMetal1 pads."""
    half = kit.rule("TV1_a") / 2
    metal5 = snap_up(half + kit.rule("TV1_c"))
    top = snap_up(max(half + kit.rule("TV1_d"), kit.rule("TM1_a") / 2))
    canvas.box("TopVia1.drawing", x - half, y - half, x + half, y + half)
    canvas.box("Metal5.drawing", x - metal5, y - metal5, x + metal5, y + metal5)
    canvas.box("TopMetal1.drawing", x - top, y - top, x + top, y + top)
    return top


# ----------------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------------
def draw(layout, name, w, l, units, pattern="common_centroid", dummies="strip", strip=2.4, shield=False, ring_kind="ptap", ring_width=1.0, guarded=False):
    """Draw capacitors A and B of UNITS cap_cmim plates of w by l um each, in one row.

    The plates of A are joined above the row, top plates on a TopMetal1 bus
    and bottom plates on a Metal5 bus, and those of B below it. Dummies at
    the row ends have both plates on the ptap ring (VSS). A guarded array
    is drawn by draw_guarded instead.
    """
    kit.check_capacitor(w, l)
    order = capacitor_units(units, pattern)
    capacitor_dummies(dummies)
    if ring_kind != "ptap":
        raise kit.SizeError(f"a capacitor array sits on the substrate and needs a ptap ring, not {ring_kind}")
    if guarded:
        return draw_guarded(layout, name, w, l, order, dummies, strip, shield, ring_width)
    unit = Plate(layout, w, l)
    end = None
    if dummies == "strip":
        end = Plate(layout, strip, l)
    elif dummies == "unit":
        end = unit
    plates = [unit] + ([end] if end else [])
    gap = plate_gap(plates)

    top = Canvas(layout, name)

    # plates along the row
    xs = []
    ends = {}
    x = 0.0
    if end:
        ends["dummy_left"] = x
        x = grid(x + end.w + gap)
    for _ in order:
        xs.append(x)
        x = grid(x + w + gap)
    if end:
        ends["dummy_right"] = x
    for left in xs:
        top.place(unit.cell, left, 0.0)

    # buses of A above the row and of B below it
    metal5 = unit.metal5
    plate_top = unit.top
    above = {
        "metal5": snap_up(metal5.top + wide_space()),
        "top": snap_up(max(plate_top.top + kit.rule("TM1_b"), l + kit.rule("Mim_e"))),
    }
    height5 = BUS_METAL5
    height_top = kit.rule("TM1_a")
    buses = {}
    for device, sign in (("A", 1), ("B", -1)):
        # Both buses run the whole row, so that A and B carry the same
        # bus-to-bus and bus-to-ring capacitance whatever the order.
        lefts = [left for left, item in zip(xs, order) if item == device]
        span = (min(xs), max(xs) + w)
        if sign > 0:
            rows5 = (above["metal5"], above["metal5"] + height5)
            rows_top = (above["top"], above["top"] + height_top)
        else:
            rows5 = (l - above["metal5"] - height5, l - above["metal5"])
            rows_top = (l - above["top"] - height_top, l - above["top"])
        for left in lefts:
            # straps the width of the plates, so that no notch faces the MIM
            if sign > 0:
                top.box("Metal5.drawing", left + metal5.left, metal5.top, left + metal5.right, rows5[1])
                top.box("TopMetal1.drawing", left + plate_top.left, plate_top.top, left + plate_top.right, rows_top[1])
            else:
                top.box("Metal5.drawing", left + metal5.left, rows5[0], left + metal5.right, metal5.bottom)
                top.box("TopMetal1.drawing", left + plate_top.left, rows_top[0], left + plate_top.right, plate_top.bottom)
        top.box("Metal5.drawing", span[0] + metal5.left, rows5[0], span[1] + metal5.right - w, rows5[1])
        top.box("TopMetal1.drawing", span[0] + plate_top.left, rows_top[0], span[1] + plate_top.right - w, rows_top[1])
        buses[device] = (span[0] + metal5.left, rows5, span[0] + plate_top.left, rows_top)

    # guard ring around plates and buses
    core = top.bbox()
    dummy_parts = {}
    for side, left in ends.items():
        part = Canvas(layout, f"{name}_{side}")
        part.place(end.cell, left, 0.0)
        dummy_parts[side] = (part, left)
        core += part.bbox()
    inner = pya.DBox(grid(core.left), grid(core.bottom), snap_up(core.right), snap_up(core.top))
    top.place(ring(layout, f"{name}_guard_ring", "ptap", inner, ring_width))
    middle = ring_width / 2

    # dummy plates to the ring: Metal5 and TopMetal1 out to the side, joined
    # by a TopVia1 and taken down to Metal1 over the ring
    centre = grid(l / 2)
    for side, (part, left) in dummy_parts.items():
        x = inner.left - middle if side == "dummy_left" else inner.right + middle
        outer = left + (end.metal5.left if side == "dummy_left" else end.metal5.right)
        reach = top_via(part, x, centre)
        part.box("Metal5.drawing", min(x, outer), centre - reach, max(x, outer), centre + reach)
        inside = left + (end.top.left if side == "dummy_left" else end.top.right)
        part.box("TopMetal1.drawing", min(x, inside), centre - reach, max(x, inside), centre + reach)
        stack(part, x, centre)
        top.place(part.cell)

    # shield under the plates, joined to the ring at the top and bottom
    if shield:
        part = Canvas(layout, f"{name}_shield")
        for left, plate in [(left, unit) for left in xs] + [(left, end) for left in ends.values()]:
            part.box("Metal1.drawing", left + plate.metal5.left, inner.bottom, left + plate.metal5.right, inner.top)
        top.place(part.cell)

    # pins
    for device, (left5, rows5, left_top, rows_top) in buses.items():
        top.label("Metal5", f"B{device}", left5, rows5[0], left5 + height5, rows5[1])
        top.label("TopMetal1", f"T{device}", left_top, rows_top[0], left_top + height_top, rows_top[1])
    top.label("Metal1", "VSS", inner.left - ring_width, centre - middle, inner.left, centre + middle)
    return top.cell


# ----------------------------------------------------------------------------
# Guarded array
# ----------------------------------------------------------------------------
# Every top plate sees only its own bottom-plate net. A strip stands in
# every gap between plates and a dummy at each row end, each tied to the
# bottom-plate net of the plate beside it, and each top-plate bus runs on
# Metal4 between a Metal5 and a Metal3 sheet of that net: A above the row,
# B below it.
def zone_height():
    """Height of the Metal5 sheet that holds a top-plate bus and its via holes."""
    hole = 2 * snap_up(kit.rule("TV1_a") / 2 + kit.rule("TV1_c")) + 2 * wide_space()
    return snap_up(hole + 2 * wide_space())


def draw_guarded(layout, name, w, l, order, dummies, strip, shield, ring_width):
    unit = Plate(layout, w, l)
    end = Plate(layout, strip, l) if dummies == "strip" else unit if dummies == "unit" else None
    narrow = Plate(layout, strip, l)
    plates = [unit, narrow] + ([end] if end else [])
    gap = plate_gap(plates)
    top = Canvas(layout, name)

    # row: end dummies, plates and the separator strips between A and B
    items = separators(order)
    if end:
        items = [("dummy_left", order[0], "end")] + items + [("dummy_right", order[-1], "end")]
    kinds = {"plate": unit, "strip": narrow, "end": end}
    row = []
    x = 0.0
    for part, device, kind in items:
        row.append((part, device, kinds[kind], x))
        x = grid(x + kinds[kind].w + gap)

    # Metal5 sheets of the two bottom-plate nets, A above and B below
    height = zone_height()
    space = wide_space()
    left = min(x0 + plate.metal5.left for _, _, plate, x0 in row)
    right = max(x0 + plate.metal5.right for _, _, plate, x0 in row)
    lower = unit.metal5.bottom - REACH
    upper = unit.metal5.top + REACH
    zones = {
        "A": (snap_up(upper + space), snap_up(upper + space) + height),
        "B": (grid(lower - space) - height, grid(lower - space)),
    }
    centre = {device: round((low + high) / 2, 4) for device, (low, high) in zones.items()}

    # Metal5 of every item from its sheet to REACH beyond the far side of
    # its plate, merged with a neighbour of the same net
    spans = {"A": (lower, zones["A"][0]), "B": (zones["B"][1], upper)}
    for part, device, plate, x0 in row:
        top.box("Metal5.drawing", x0 + plate.metal5.left, spans[device][0], x0 + plate.metal5.right, spans[device][1])
    for (_, first, plate_a, x_a), (_, second, plate_b, x_b) in zip(row, row[1:]):
        if first == second:
            top.box("Metal5.drawing", x_a + plate_a.metal5.right, spans[first][0], x_b + plate_b.metal5.left, spans[first][1])

    # top-plate straps and the holes they drop through
    pad5 = snap_up(kit.rule("TV1_a") / 2 + kit.rule("TV1_c"))
    hole = pad5 + space
    holes = {"A": pya.Region(), "B": pya.Region()}
    drops = {"A": [], "B": []}
    reach_top = snap_up(max(kit.rule("TV1_a") / 2 + kit.rule("TV1_d"), kit.rule("TM1_a") / 2))
    for part, device, plate, x0 in row:
        middle = grid(x0 + plate.w / 2)
        y = centre[device]
        if device == "A":
            strap = (x0 + plate.top.left, plate.top.top, x0 + plate.top.right, y + reach_top)
        else:
            strap = (x0 + plate.top.left, y - reach_top, x0 + plate.top.right, plate.top.bottom)
        if part is None:
            top.place(plate.cell, x0, 0.0)
            top.box("TopMetal1.drawing", *strap)
            holes[device].insert(pya.DBox(middle - hole, y - hole, middle + hole, y + hole).to_itype(layout.dbu))
            drops[device].append(middle)
        else:
            # strips and dummies tie their top plate to the sheet beneath
            canvas = Canvas(layout, f"{name}_{part}")
            canvas.place(plate.cell, x0, 0.0)
            canvas.box("TopMetal1.drawing", *strap)
            top_via(canvas, middle, y)
            top.place(canvas.cell)

    # sheets with holes, buses on Metal4 and a Metal3 sheet under each
    cut = kit.rule("Vn_a") / 2
    buses = {}
    for device, (low, high) in zones.items():
        sheet = pya.Region(pya.DBox(left, low, right, high).to_itype(layout.dbu)) - holes[device]
        top.cell.shapes(top.index("Metal5.drawing")).insert(sheet)
        top.box("Metal3.drawing", left, low, right, high)
        y = centre[device]
        bus = (left + space, y - BUS_METAL4 / 2, right - space, y + BUS_METAL4 / 2)
        top.box("Metal4.drawing", *bus)
        for x0 in drops[device]:
            top.box("TopVia1.drawing", x0 - kit.rule("TV1_a") / 2, y - kit.rule("TV1_a") / 2, x0 + kit.rule("TV1_a") / 2, y + kit.rule("TV1_a") / 2)
            top.box("Metal5.drawing", x0 - pad5, y - pad5, x0 + pad5, y + pad5)
            top.box("Via4.drawing", x0 - cut, y - cut, x0 + cut, y + cut)

        # Metal4 guards beside the bus, stitched to both sheets. A bus with no
        # neighbour on its own metal gets its whole fringe to the substrate in
        # Magic's extraction, however wide the sheets beneath.
        middle = BUS_METAL4 / 2 + GUARD_SPACE + GUARD_WIDTH / 2
        for y_guard in (y - middle, y + middle):
            top.box("Metal4.drawing", bus[0], y_guard - GUARD_WIDTH / 2, bus[2], y_guard + GUARD_WIDTH / 2)
            x_via = bus[0] + GUARD_WIDTH
            while x_via < bus[2] - GUARD_WIDTH:
                for via in ("Via3", "Via4"):
                    top.box(f"{via}.drawing", x_via - cut, y_guard - cut, x_via + cut, y_guard + cut)
                x_via = round(x_via + STITCH, 4)
        buses[device] = (bus, (left, low, right, high))
    GEOMETRY[name] = {device: {"bus": bus, "sheet": sheet, "guard": middle} for device, (bus, sheet) in buses.items()}

    # guard ring
    core = top.bbox()
    inner = pya.DBox(grid(core.left), grid(core.bottom), snap_up(core.right), snap_up(core.top))
    top.place(ring(layout, f"{name}_guard_ring", "ptap", inner, ring_width))
    middle = ring_width / 2

    # shield under the plates, joined to the ring at the top and bottom
    if shield:
        part = Canvas(layout, f"{name}_shield")
        for _, _, plate, x0 in row:
            part.box("Metal1.drawing", x0 + plate.metal5.left, inner.bottom, x0 + plate.metal5.right, inner.top)
        top.place(part.cell)

    # pins at the left end
    for device, (bus, sheet) in buses.items():
        size = BUS_METAL4
        top.label("Metal4", f"T{device}", bus[0], bus[1], bus[0] + size, bus[3])
        edge = sheet[3] - space if device == "A" else sheet[1]
        top.label("Metal5", f"B{device}", sheet[0], edge, sheet[0] + space, edge + space)
    y_vss = grid(l / 2)
    top.label("Metal1", "VSS", inner.left - ring_width, y_vss - middle, inner.left, y_vss + middle)
    return top.cell


# ----------------------------------------------------------------------------
# Cells of tafloc/sizing.py
# ----------------------------------------------------------------------------
def from_entry(layout, name, size):
    """Draw cell NAME with the sizes of a capacitor_array entry of tafloc/sizing.py."""
    return draw(
        layout, name, size["w"], size["l"], size["units"],
        pattern=size["pattern"], dummies=size["dummies"], strip=size["strip"],
        shield=size["shield"], ring_kind=size["ring"], ring_width=size["ring_width"],
        guarded=size["guarded"],
    )


def signed_off(layout, name="capacitor_array"):
    return from_entry(layout, name, sizing.entry(name))
