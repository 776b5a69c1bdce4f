# ----------------------------------------------------------------------------
# resistor_pair.py   interleaved resistor pair with wells and dummies
# ----------------------------------------------------------------------------
import pya

from .. import kit, sizing
from . import bodies
from .arrangement import resistor_chains, resistor_units
from .draw import Canvas, contacts, grid, snap_up
from .tap_ring import ring

# The kit's deck generates nBuLay under every part of an n-well that
# survives an undersize of 1.495 um, less the resistor marker. Wells are kept
# narrower, so that no buried layer lies under the resistors, which the
# models do not know. Wider unit wells leave nBuLay slivers between the
# segments; in one probe those passed DRC at 3.00 and 8.16 um.
NBULAY_WIDTH = 2.99


# ----------------------------------------------------------------------------
# Geometry helpers
# ----------------------------------------------------------------------------
def segment(layout, kind, w, l):
    """One straight kit PCell of w by l um, with its head metals and outline."""
    kit.check_resistor(kind, w, l)
    name = kit.resistor(kind)["pcell"]
    cell = layout.create_cell(name, kit.entry()["pcell_library"], {"w": f"{w:g}u", "l": f"{l:g}u"})
    if cell is None:
        raise kit.KitError(f"PCell {name} of {kit.entry()['pcell_library']} did not load (run under klayout -zz with KLAYOUT_PATH set)")
    metal = layout.layer(*kit.layer("Metal1.drawing"))
    heads = sorted(
        (polygon.bbox().to_dtype(layout.dbu) for polygon in pya.Region(cell.begin_shapes_rec(metal)).merged().each()),
        key=lambda box: box.bottom,
    )
    if len(heads) != 2:
        raise kit.KitError(f"PCell {name}: {len(heads)} head metals, expected 2")
    implant = pya.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("pSD.drawing")))).bbox().to_dtype(layout.dbu)

    # The tie-back step takes the body as w by l from the PCell's origin.
    poly = pya.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("GatPoly.drawing")))).bbox().to_dtype(layout.dbu)
    if abs(poly.left) > 1e-6 or abs(poly.right - w) > 1e-6 or poly.bottom > 1e-6 or poly.top < l - 1e-6:
        raise kit.KitError(f"PCell {name}: poly {poly} does not hold a body of {w:g} by {l:g} um at the origin")
    return cell, heads, cell.dbbox(), implant


def clearance():
    """Space from EXTBlock or n-well to the inner edge of the ptap ring."""
    return snap_up(max(kit.rule("EXTB_c"), kit.rule("NW_d")) + kit.rule("pSD_c"))


def tap_band(heads, implant, side):
    """Bottom and top of the tap row beyond the head metal at the bottom or top end.

    An rppd carries pSD over its heads, which the n+ tap keeps its space from.
    """
    height = kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c")
    if side == "bottom":
        top = heads[0].bottom - kit.rule("M1_b")
        if not implant.empty():
            top = min(top, implant.bottom - kit.rule("pSD_d"))
        return top - height, top
    bottom = heads[1].top + kit.rule("M1_b")
    if not implant.empty():
        bottom = max(bottom, implant.top + kit.rule("pSD_d"))
    return bottom, bottom + height


def positions(order, chains, dummies, w, space, separated):
    """Left edge of every segment body: dummies left, units, dummies right.

    Neighbours are SPACE apart, so that the PCells' blocking layers merge,
    or where a well pushes them further, at least SEPARATED.
    """
    well = {}
    for device, chain in chains.items():
        for position, over in chain:
            well[position] = device if over else None
    pitch = w + space
    apart = kit.rule("NW_b1") + space
    items = [("dummy_left", None)] * dummies + [(index, well[index]) for index in range(len(order))] + [("dummy_right", None)] * dummies
    found = []
    x = 0.0
    ends = {}
    for number, (item, net) in enumerate(items):
        right = x
        if number:
            x += space

        # A unit over a well keeps NW.b1 from the last well of the other
        # resistor, even across units between them that have no well.
        if net:
            for other, end in ends.items():
                if other != net and end + apart > x + 1e-9:
                    x = snap_up(max(end + apart, right + separated))
        if isinstance(item, int):
            found.append((item, net, [x, grid(x + pitch)]))
            x = grid(x + pitch + w)
        else:
            found.append((item, None, [x]))
            x = grid(x + w)
        if net:
            ends[net] = x
    return found


# ----------------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------------
def draw(layout, name, kind, w, l, segments, pattern="interdigitated", dummies=1, well_fraction=0.0, ring_kind="ptap", ring_width=1.0):
    """Draw resistors A and B of SEGMENTS segments each, interleaved by units of two.

    A enters at the top left and leaves at the top right, B enters at the
    bottom right and leaves at the bottom left. The output-end fraction of
    each resistor lies over n-wells tied to WA or WB.
    """
    order = resistor_units(segments, pattern, dummies)
    chains = resistor_chains(order, well_fraction)
    if ring_kind != "ptap":
        raise kit.SizeError(f"a resistor pair sits on the substrate and needs a ptap ring, not {ring_kind}")
    space = kit.rule("Gat_b")
    margin = space / 2
    unit, heads, outline, implant = segment(layout, kind, w, l)

    top = Canvas(layout, name)
    # Blocking layers reach beyond the body on both sides, and apart they
    # keep the widest of their space rules.
    separated = snap_up(outline.width() - w + max(kit.rule("EXTB_b"), kit.rule("Sal_b"), kit.rule("pSD_b")))
    placed = positions(order, chains, int(dummies), w, space, separated)

    # units
    xs = {}
    for item, _, lefts in placed:
        if isinstance(item, int):
            xs[item] = lefts
            for left in lefts:
                top.place(unit, left, 0.0)

    # A's open ends are at the top and its bends at the bottom, B the reverse
    ends = {"A": (1, 0), "B": (0, 1)}
    for device, (open_end, bend_end) in ends.items():
        for position, _ in chains[device]:
            first, second = xs[position]
            head = heads[bend_end]
            top.box("Metal1.drawing", first + head.left, head.bottom, second + head.right, head.top)

    # jumpers on Metal2 between the units of one resistor
    half = kit.rule("V1_a") / 2
    pad = snap_up(half + kit.rule("V1_c1"))
    terminals = {}
    for device, (open_end, _) in ends.items():
        head = heads[open_end]
        y = (head.bottom + head.top) / 2
        stops = []
        for position, _ in chains[device]:
            pair = [x + (head.left + head.right) / 2 for x in xs[position]]
            stops += pair if device == "A" else pair[::-1]
        for x in stops:
            top.box("Via1.drawing", x - half, y - half, x + half, y + half)
            top.box("Metal2.drawing", x - pad, y - pad, x + pad, y + pad)
        for start, stop in zip(stops[1:-1:2], stops[2:-1:2]):
            top.box("Metal2.drawing", min(start, stop) - pad, y - pad, max(start, stop) + pad, y + pad)
        terminals[f"I{device}"] = (stops[0], y, stops[0] - stops[1])
        terminals[f"O{device}"] = (stops[-1], y, stops[-1] - stops[-2])

    # n-wells under the output ends, tapped beyond the bends
    strips = {"A": [], "B": []}
    for device in ("A", "B"):
        for position, over in sorted(chains[device]):
            if over:
                left, right = xs[position][0] - margin, xs[position][1] + w + margin
                if strips[device] and abs(strips[device][-1][1] - left) < 1e-6:
                    strips[device][-1][1] = right
                else:
                    strips[device].append([left, right])
    buses = {}
    for device, found in strips.items():
        if not found:
            continue
        part = Canvas(layout, f"{name}_well_{device.lower()}")
        side = "bottom" if device == "A" else "top"
        low, high = tap_band(heads, implant, side)
        enclosure = kit.rule("NW_e")
        for left, right in found:
            if right - left >= NBULAY_WIDTH - 1e-6:
                raise kit.SizeError(
                    f"well of {right - left:.2f} um under units of {device} would get nBuLay: "
                    f"keep wells under {NBULAY_WIDTH} um (a smaller w or no adjacent units of one resistor)"
                )
            if side == "bottom":
                part.box("NWell.drawing", left, low - enclosure, right, outline.top)
            else:
                part.box("NWell.drawing", left, outline.bottom, right, high + enclosure)
            part.box("Activ.drawing", left + enclosure, low, right - enclosure, high)
            contacts(part, left + enclosure + kit.rule("Cnt_c"), low + kit.rule("Cnt_c"), right - enclosure - kit.rule("Cnt_c"), high - kit.rule("Cnt_c"))
        span = (found[0][0] + enclosure, found[-1][1] - enclosure)
        part.box("Metal1.drawing", span[0], low, span[1], high)
        buses[f"W{device}"] = (span, low, high)
        top.place(part.cell)

    # end dummies, every terminal on the ring
    dummies_at = {}
    for item, _, lefts in placed:
        if not isinstance(item, int):
            dummies_at.setdefault(item, []).append(lefts[0])
    parts = {side: Canvas(layout, f"{name}_{side}") for side in dummies_at}
    for side, lefts in dummies_at.items():
        for left in lefts:
            parts[side].place(unit, left, 0.0)

    # guard ring
    core = top.bbox()
    for part in parts.values():
        core += part.bbox()
    gap = clearance()
    inner = pya.DBox(grid(core.left - gap), grid(core.bottom - gap), snap_up(core.right + gap), snap_up(core.top + gap))
    top.place(ring(layout, f"{name}_guard_ring", ring_kind, inner, ring_width))
    middle = ring_width / 2
    for side, lefts in dummies_at.items():
        for head in heads:
            if side == "dummy_left":
                parts[side].box("Metal1.drawing", inner.left - middle, head.bottom, max(lefts) + head.right, head.top)
            else:
                parts[side].box("Metal1.drawing", min(lefts) + head.left, head.bottom, inner.right + middle, head.top)
        top.place(parts[side].cell)

    # body boxes for the tie-back step, in the order of the current
    def body(left):
        return (left, 0.0, left + w, l)

    chained = {}
    for device, (start, stop) in (("A", ("IA", "OA")), ("B", ("IB", "OB"))):
        lefts = [left for position, _ in chains[device] for left in (xs[position] if device == "A" else xs[position][::-1])]
        chained[device] = (start, stop, [body(left) for left in lefts])
    bodies.record(name, chained, [body(left) for lefts in dummies_at.values() for left in lefts])

    # pins
    # A terminal pad is stretched away from the other head of its unit
    # to the Metal2 area rule.
    length = snap_up(max(2 * pad, kit.rule("Mn_d") / (2 * pad)))
    for net, (x, y, away) in terminals.items():
        if away > 0:
            left, right = x - pad, x - pad + length
        else:
            left, right = x + pad - length, x + pad
        top.box("Metal2.drawing", left, y - pad, right, y + pad)
        top.label("Metal2", net, left, y - pad, right, y + pad)
    for net, (span, low, high) in buses.items():
        size = high - low
        left = span[1] - size if net == "WA" else span[0]
        top.label("Metal1", net, left, low, left + size, high)
    centre = grid((inner.bottom + inner.top) / 2)
    top.label("Metal1", "VSS", inner.left - ring_width, centre - middle, inner.left, centre + middle)
    return top.cell


# ----------------------------------------------------------------------------
# Cells of tafloc/sizing.py
# ----------------------------------------------------------------------------
def from_entry(layout, name, size):
    """Draw cell NAME with the sizes of a resistor_pair entry of tafloc/sizing.py."""
    return draw(
        layout, name, size["resistor"], size["w"], size["l"], size["segments"],
        pattern=size["pattern"], dummies=size["dummies"], well_fraction=size["well_fraction"],
        ring_kind=size["ring"], ring_width=size["ring_width"],
    )


def signed_off(layout, name="resistor_pair"):
    return from_entry(layout, name, sizing.entry(name))
