# ----------------------------------------------------------------------------
# ringed_devices.py   signed-off cell of one NMOS and one PMOS in their rings
# ----------------------------------------------------------------------------
import pya

from .. import kit, sizing
from .draw import Canvas, contacts, grid, snap_up
from .tap_ring import clearance, ring
from .mos import Geometry, gate_height, pcell, strap_offset


def ringed_device(layout, top, name, device, drain, gate, rail, x):
    """A single transistor at x with its source tied to the ring."""
    info = kit.flavour(device["flavour"])
    cell = pcell(layout, device["flavour"], device["w"], device["l"], device["fingers"])
    top.place(cell, x, 0)
    shape = Geometry(layout, cell, x)
    offset = strap_offset()
    strap = gate_height()
    height = shape.top
    half = kit.rule("M1_a") / 2

    # source to the rail bus
    source = shape.strips[0]
    top.box("Metal1.drawing", source[0], -offset - strap, source[1], 0)

    # gate pad above the channel
    span = shape.gates[0]
    centre = Geometry.centre(span)
    reach = strap / 2
    top.box("GatPoly.drawing", span[0], height, span[1], height + offset)
    top.box("GatPoly.drawing", centre - reach, height + offset, centre + reach, height + offset + strap)
    cut = kit.rule("Cnt_d")
    contacts(top, centre - reach + cut, height + offset + cut, centre + reach - cut, height + offset + strap - cut)
    # wide enough for the Metal1 minimum area
    across = snap_up(kit.rule("M1_d") / strap / 2 + 0.05)
    pad = (centre - across, height + offset, centre + across, height + offset + strap)
    top.box("Metal1.drawing", *pad)

    # ring around the device
    core = pya.DBox(shape.activ.left, -offset - strap, shape.activ.right, pad[3])
    margin = clearance(info["ring"]) + (kit.rule("NW_c") if info["polarity"] == "p" else 0.0)
    inner = pya.DBox(grid(core.left - margin), grid(core.bottom - margin), snap_up(core.right + margin), snap_up(core.top + margin))
    part = "ptap_ring" if info["ring"] == "ptap" else "ntap_ring"
    guard = ring(layout, f"{top.cell.name}_{part}", info["ring"], inner, sizing.entry(name)["ring_width"])
    top.place(guard)
    width = sizing.entry(name)["ring_width"]
    top.box("Metal1.drawing", inner.left - width / 2, -offset - strap, source[1], -offset)

    # pins
    strip = shape.strips[1]
    top.label("Metal1", drain, strip[0], 0, strip[1], height)
    top.label("Metal1", gate, *pad)
    top.label("Metal1", rail, inner.left - width, -offset - strap, inner.left, -offset)
    return inner.right + width


def signed_off(layout, name="guard_rings"):
    devices = sizing.entry(name)["devices"]
    top = Canvas(layout, name)
    right = ringed_device(layout, top, name, devices["mn"], "DN", "GN", "VSS", 0.0)
    spacing = snap_up(kit.rule("NBL_c"))
    width = sizing.entry(name)["ring_width"]
    start = right + spacing + kit.rule("NW_e") + width + clearance("ntap") + kit.rule("NW_c")
    ringed_device(layout, top, name, devices["mp"], "DP", "GP", "VDD", grid(start))
    return top.cell
