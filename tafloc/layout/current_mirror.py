# ----------------------------------------------------------------------------
# current_mirror.py   interdigitated guard-ringed current mirror
# ----------------------------------------------------------------------------
import pya

from .. import kit, sizing
from .draw import Canvas, contacts, grid, snap_up, via_stack
from .guard_ring import clearance, ring
from .mos import Geometry, gate_height, pcell, strap_offset


def pattern(units_in, units_out):
    """Mirror-symmetric order of two-finger units, input A and output B.

    A device with an odd number of units puts one of them in the centre,
    so at most one of the two counts may be odd.
    """
    if units_in % 2 and units_out % 2:
        raise kit.SizeError(
            f"{units_in} input and {units_out} output units have no symmetric order: make one count even"
        )
    counts = {"A": units_in // 2, "B": units_out // 2}
    placed = {"A": 0, "B": 0}
    half = []
    for _ in range(counts["A"] + counts["B"]):
        device = min(
            (key for key in counts if placed[key] < counts[key]),
            key=lambda key: ((placed[key] + 0.5) / counts[key], key),
        )
        placed[device] += 1
        half.append(device)
    centre = ["A"] if units_in % 2 else ["B"] if units_out % 2 else []
    return half + centre + half[::-1]


def draw(layout, name, flavour, w, l, fingers, ratio=1, dummies=1, ring_kind=None, ring_width=1.0):
    """Draw a 1:ratio mirror with its input device A diode-connected.

    Ports: IN (drain and gate of A), OUT (drain of B) and the rail, VDD for
    PMOS or VSS for NMOS, which also carries the guard ring.
    """
    info = kit.flavour(flavour)
    kit.check_device(flavour, w, l, 2)
    ring_kind = ring_kind or info["ring"]
    if ring_kind != info["ring"]:
        raise kit.SizeError(f"a {flavour} mirror needs a {info['ring']} ring, not {ring_kind}")
    if fingers % 2 or fingers < 2:
        raise kit.SizeError("fingers per input device must be even, two per unit")
    if int(ratio) != ratio or ratio < 1:
        raise kit.SizeError(f"ratio must be a whole number of at least 1, not {ratio}")
    if dummies not in (0, 1):
        raise kit.SizeError("one end dummy per side, or none")
    if w < 1.25:
        raise kit.SizeError(f"finger width {w} um leaves no room for two drain tracks (1.25 um at least)")
    rail = "VDD" if info["polarity"] == "p" else "VSS"

    top = Canvas(layout, name)
    unit = pcell(layout, flavour, w, l, 2)
    unit_shape = Geometry(layout, unit)
    order = pattern(fingers // 2, fingers * ratio // 2)
    offset = strap_offset()
    strap = gate_height()
    bus_top = -offset
    bus_bottom = -offset - strap
    half = kit.rule("M1_a") / 2
    height = unit_shape.top

    # row of units between the end dummies
    row = (["dummy"] if dummies else []) + order + (["dummy"] if dummies else [])
    dummy = pcell(layout, flavour, w, l, 1) if dummies else None
    dummy_shape = Geometry(layout, dummy) if dummies else None
    placed = []
    x = 0.0
    for number, device in enumerate(row):
        cell, shape = (dummy, dummy_shape) if device == "dummy" else (unit, unit_shape)
        if placed:
            x = placed[-1][1].after(shape)
        placed.append((device, Geometry(layout, cell, x), cell, x))
    row_left = placed[0][1].activ.left
    row_right = placed[-1][1].activ.right

    drains = {"A": [], "B": []}
    sources = []
    gates = []
    for device, shape, cell, x in placed:
        if device == "dummy":
            continue
        top.place(cell, x, 0)
        sources += [shape.strips[0], shape.strips[2]]
        drains[device].append(shape.strips[1])
        gates += shape.gates

    # end dummies, gate and outer strip tied to the rail bus
    if dummies:
        for side, (device, shape, cell, x) in (("left", placed[0]), ("right", placed[-1])):
            part = Canvas(layout, f"{name}_dummy_{side}")
            part.place(cell, 0, 0)
            local = Geometry(layout, cell)
            tie = local.gates[0]
            part.box("GatPoly.drawing", tie[0], bus_bottom, tie[1], 0)
            cut = kit.rule("Cnt_d")
            contacts(part, tie[0] + cut, bus_bottom + cut, tie[1] - cut, bus_top - cut)
            outer = local.strips[0] if side == "left" else local.strips[-1]
            part.box("Metal1.drawing", outer[0], bus_bottom, outer[1], 0)
            part.box("Metal1.drawing", local.activ.left, bus_bottom, local.activ.right, bus_top)
            top.place(part.cell, x, 0)

    # source bus
    for strip in sources:
        top.box("Metal1.drawing", strip[0], bus_bottom, strip[1], 0)
    top.box("Metal1.drawing", row_left, bus_bottom, row_right, bus_top)

    # gate strap over the active fingers
    first, last = gates[0][0], gates[-1][1]
    for span in gates:
        top.box("GatPoly.drawing", span[0], height, span[1], height + offset)
    top.box("GatPoly.drawing", first, height + offset, last, height + offset + strap)
    cut = kit.rule("Cnt_d")
    contacts(top, first + cut, height + offset + cut, last - cut, height + offset + strap - cut)
    top.box("Metal1.drawing", first, height + offset, last, height + offset + strap)

    # drain tracks
    pad = snap_up(kit.rule("V1_a") / 2 + kit.rule("V1_c1"))
    track_b = grid(height * 0.3)
    track_a = grid(height * 0.7)
    for device, level in (("A", track_a), ("B", track_b)):
        centres = [Geometry.centre(strip) for strip in drains[device]]
        for centre in centres:
            via_stack(top, centre, level)
        top.box("Metal2.drawing", min(centres) - pad, level - pad, max(centres) + pad, level + pad)
    diode = Geometry.centre(drains["A"][0])
    strap_centre = height + offset + strap / 2
    top.box("Metal2.drawing", diode - pad, track_a, diode + pad, strap_centre)
    via_stack(top, diode, strap_centre)

    # guard ring
    core = top.bbox()
    margin = clearance(ring_kind)
    inner = pya.DBox(grid(core.left - margin), grid(core.bottom - margin), snap_up(core.right + margin), snap_up(core.top + margin))
    guard = ring(layout, f"{name}_guard_ring", ring_kind, inner, ring_width)
    top.place(guard)
    top.box("Metal1.drawing", inner.left - ring_width / 2, bus_bottom, inner.right + ring_width / 2, bus_top)

    # pins
    out_centre = Geometry.centre(drains["B"][-1])
    top.label("Metal2", "IN", diode - pad, track_a - pad, diode + pad, track_a + pad)
    top.label("Metal2", "OUT", out_centre - pad, track_b - pad, out_centre + pad, track_b + pad)
    top.label("Metal1", rail, inner.left - ring_width, bus_bottom, inner.left, bus_top)
    return top.cell


def signed_off(layout, name="current_mirror"):
    size = sizing.CELLS[name]
    return draw(
        layout, name, size["flavour"], size["w"], size["l"], size["fingers"],
        ratio=size["ratio"], dummies=size["dummies"], ring_kind=size["ring"],
        ring_width=size["ring_width"],
    )
