# ----------------------------------------------------------------------------
# tap_ring.py   ptap and ntap guard rings around a box
# ----------------------------------------------------------------------------
from .. import kit
from .draw import Canvas, contacts, snap_up

KINDS = ("ptap", "ntap")


def clearance(kind):
    """Space kept between the ring's inner edge and the devices inside."""
    if kind not in KINDS:
        raise kit.SizeError(f"unknown guard ring '{kind}': use ptap or ntap")
    return snap_up(max(kit.rule("pSD_c"), kit.rule("NW_c")) + kit.rule("Act_b") + kit.rule("M1_b"))


def ring(layout, name, kind, inner, width):
    """Draw a closed ring of tap diffusion around the box inner (um).

    The ntap ring carries a filled NWell over its whole inside, so that
    PMOS devices placed within it share one well without notches.
    """
    if kind not in KINDS:
        raise kit.SizeError(f"unknown guard ring '{kind}': use ptap or ntap")
    minimum = kit.rule("ntap1_minLW") if kind == "ntap" else kit.rule("ptap1_minLW")
    if width < minimum - 1e-9:
        raise kit.SizeError(f"{kind} ring width {width} um is under the kit's {minimum} um")

    canvas = Canvas(layout, name)
    left, bottom, right, top = inner.left, inner.bottom, inner.right, inner.top
    outer = (left - width, bottom - width, right + width, top + width)
    sides = [
        (outer[0], outer[1], outer[2], bottom),
        (outer[0], top, outer[2], outer[3]),
        (outer[0], bottom, left, top),
        (right, bottom, outer[2], top),
    ]
    for side in sides:
        canvas.box("Activ.drawing", *side)
        canvas.box("Metal1.drawing", *side)

    # cuts
    enclosure = kit.rule("Cnt_c")
    gap = kit.rule("Cnt_b1")
    for number, (x0, y0, x1, y1) in enumerate(sides):
        if number < 2:
            contacts(canvas, x0 + enclosure, y0 + enclosure, x1 - enclosure, y1 - enclosure)
        else:
            contacts(canvas, x0 + enclosure, y0 + gap, x1 - enclosure, y1 - gap)

    # implant and well
    if kind == "ptap":
        grow = kit.rule("pSD_c")
        inside = (left + grow, bottom + grow, right - grow, top - grow)
        canvas.box("pSD.drawing", outer[0] - grow, outer[1] - grow, outer[2] + grow, inside[1])
        canvas.box("pSD.drawing", outer[0] - grow, inside[3], outer[2] + grow, outer[3] + grow)
        canvas.box("pSD.drawing", outer[0] - grow, inside[1], inside[0], inside[3])
        canvas.box("pSD.drawing", inside[2], inside[1], outer[2] + grow, inside[3])
    else:
        grow = kit.rule("NW_e")
        canvas.box("NWell.drawing", outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
    return canvas.cell
