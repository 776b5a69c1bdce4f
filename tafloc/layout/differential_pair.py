# ----------------------------------------------------------------------------
# differential_pair.py   guard-ringed pair with end dummies
# ----------------------------------------------------------------------------
import pya

from .. import kit, sizing
from .arrangement import pair_strips, pair_units
from .draw import Canvas, contacts, grid, snap_up, via_stack
from .tap_ring import clearance, ring
from .mos import Geometry, gate_height, pcell, strap_offset

ROW_GAP = 0.3           # Metal1 space between a gate strap and its rail bus
TRACKS  = ("DA", "TAIL", "DB")


# ----------------------------------------------------------------------------
# Geometry helpers
# ----------------------------------------------------------------------------
def strap_gap():
    """Distance from the Activ edge to a gate strap.

    The strap passes the end caps of the other device's fingers, so it
    keeps the poly space from them as well as the contact rules.
    """
    return snap_up(max(strap_offset(), kit.rule("Gat_c") + kit.rule("Gat_b")))


def minimum_width():
    """Finger width that holds the three Metal2 tracks, one via pad each."""
    pad = snap_up(kit.rule("V1_a") / 2 + kit.rule("V1_c1"))
    return snap_up(len(TRACKS) * (2 * pad + kit.rule("Mn_b")))


def levels(height):
    step = height / len(TRACKS)
    return {net: grid(height - step * (index + 0.5)) for index, net in enumerate(TRACKS)}


def gate_devices(strips):
    """Device letter of every gate, read from the drain strip beside it."""
    devices = []
    for left, right in zip(strips, strips[1:]):
        drain = left if left.startswith("D") else right
        devices.append(drain[1])
    return devices


def tie_to_buses(canvas, shape, inner, buses):
    """Every gate and every strip but the inner one of a dummy to both rail buses."""
    cut = kit.rule("Cnt_d")
    least = kit.rule("Cnt_a") + 2 * cut
    low, high = buses
    for span in shape.gates:
        middle = Geometry.centre(span)
        half = max(span[1] - span[0], least) / 2
        canvas.box("GatPoly.drawing", span[0], low[1], span[1], high[0])
        for bottom, top in buses:
            canvas.box("GatPoly.drawing", middle - half, bottom, middle + half, top)
            contacts(canvas, middle - half + cut, bottom + cut, middle + half - cut, top - cut)
    for index, strip in enumerate(shape.strips):
        if index != inner:
            canvas.box("Metal1.drawing", strip[0], low[0], strip[1], high[1])
    for bottom, top in buses:
        canvas.box("Metal1.drawing", shape.activ.left, bottom, shape.activ.right, top)


# ----------------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------------
def draw(layout, name, flavour, w, l, fingers, pattern="common_centroid", dummies=1, ring_kind=None, ring_width=1.0):
    """Draw a pair of devices A and B that share the source TAIL.

    Every unit is two fingers around one drain strip. Gates of A are joined
    by a strap above the row and gates of B by one below it, and the
    end dummies are off, with gate and outer strips on the rail buses.
    """
    info = kit.flavour(flavour)
    kit.check_device(flavour, w, l, 2)
    ring_kind = ring_kind or info["ring"]
    if ring_kind != info["ring"]:
        raise kit.SizeError(f"a {flavour} pair needs a {info['ring']} ring, not {ring_kind}")
    order = pair_units(fingers, pattern, dummies)
    if w < minimum_width() - 1e-9:
        raise kit.SizeError(f"finger width {w} um leaves no room for three drain and tail tracks ({minimum_width()} um at least)")
    strips = pair_strips(order)
    rail = kit.rail(flavour)

    top = Canvas(layout, name)
    gap = strap_gap()
    strap = gate_height()
    # A rail bus beyond each gate strap keeps the two gates' wiring alike.
    buses = ((-gap - 2 * strap - ROW_GAP, -gap - strap - ROW_GAP), (w + gap + strap + ROW_GAP, w + gap + 2 * strap + ROW_GAP))

    # row of PCells abutted on shared strips
    active = pcell(layout, flavour, w, l, 2 * int(fingers))
    pieces = [(active, None)]
    if dummies:
        dummy = pcell(layout, flavour, w, l, int(dummies))
        pieces = [(dummy, "left")] + pieces + [(dummy, "right")]
    placed = []
    for cell, side in pieces:
        x = placed[-1][1].after(Geometry(layout, cell)) if placed else 0.0
        placed.append((cell, Geometry(layout, cell, x), side, x))
    shape = next(geometry for cell, geometry, side, _ in placed if side is None)
    if len(shape.strips) != len(strips):
        raise kit.KitError(f"{len(shape.strips)} drawn strips for {len(strips)} planned")
    top.place(active, placed[1 if dummies else 0][3], 0.0)

    # end dummies
    for cell, geometry, side, at in placed:
        if side is None:
            continue
        part = Canvas(layout, f"{name}_dummy_{side}")
        part.place(cell, at, 0.0)
        tie_to_buses(part, geometry, len(geometry.strips) - 1 if side == "left" else 0, buses)
        top.place(part.cell)

    # gates to the straps, A above and B below
    cut = kit.rule("Cnt_d")
    first, last = shape.gates[0][0], shape.gates[-1][1]
    straps = {"A": (w + gap, w + gap + strap), "B": (-gap - strap, -gap)}
    for span, device in zip(shape.gates, gate_devices(strips)):
        low, high = (w, w + gap) if device == "A" else (-gap, 0.0)
        top.box("GatPoly.drawing", span[0], low, span[1], high)
    for low, high in straps.values():
        top.box("GatPoly.drawing", first, low, last, high)
        contacts(top, first + cut, low + cut, last - cut, high - cut)
        top.box("Metal1.drawing", first, low, last, high)

    # drains and tail onto Metal2 tracks
    pad = snap_up(kit.rule("V1_a") / 2 + kit.rule("V1_c1"))
    height = levels(w)
    spans = {}
    for net, strip in zip(strips, shape.strips):
        centre = Geometry.centre(strip)
        via_stack(top, centre, height[net])
        low, high = spans.get(net, (centre, centre))
        spans[net] = (min(low, centre), max(high, centre))
    # both drain tracks run the whole row, so that they carry the same wiring
    drains = spans["DA"] + spans["DB"]
    for net in ("DA", "DB"):
        spans[net] = (min(drains), max(drains))
    for net, (low, high) in spans.items():
        top.box("Metal2.drawing", low - pad, height[net] - pad, high + pad, height[net] + pad)

    # guard ring, with the rail buses out to it
    core = top.bbox()
    margin = clearance(ring_kind)
    inner = pya.DBox(grid(core.left - margin), grid(core.bottom - margin), snap_up(core.right + margin), snap_up(core.top + margin))
    top.place(ring(layout, f"{name}_guard_ring", ring_kind, inner, ring_width))
    if dummies:
        for bottom, high in buses:
            top.box("Metal1.drawing", inner.left - ring_width / 2, bottom, inner.right + ring_width / 2, high)

    # pins
    for device, (low, high) in straps.items():
        top.label("Metal1", f"G{device}", first, low, last, high)
    for net, (low, high) in spans.items():
        top.label("Metal2", net, low - pad, height[net] - pad, low + pad, height[net] + pad)
    if dummies:
        top.label("Metal1", rail, inner.left - ring_width, buses[0][0], inner.left, buses[0][1])
    else:
        middle = grid((inner.bottom + inner.top) / 2)
        top.label("Metal1", rail, inner.left - ring_width, middle - strap / 2, inner.left, middle + strap / 2)
    return top.cell


# ----------------------------------------------------------------------------
# Cells of tafloc/sizing.py
# ----------------------------------------------------------------------------
def signed_off(layout, name="differential_pair"):
    size = sizing.entry(name)
    return draw(
        layout, name, size["flavour"], size["w"], size["l"], size["fingers"],
        pattern=size["pattern"], dummies=size["dummies"], ring_kind=size["ring"],
        ring_width=size["ring_width"],
    )
