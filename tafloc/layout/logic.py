# ----------------------------------------------------------------------------
# logic.py   lv inverter and transmission gate on abutting rows
# ----------------------------------------------------------------------------
import pya

from .. import kit, sizing
from .draw import Canvas, contacts, grid, snap_up, via_stack
from .mos import Geometry, gate_height, pcell, strap_offset


# ----------------------------------------------------------------------------
# Row frame
# ----------------------------------------------------------------------------
class Row:
    """Heights of a logic row, from the VSS rail at 0 up to the VDD rail.

    Cells drawn on the same finger widths get the same heights whatever
    their strength, so that they abut on shared rails, wells and implants.
    The gap between the devices always holds two gate bars, so that an
    inverter is as tall as a transmission gate.
    """

    def __init__(self, wn, wp):
        tap = snap_up(kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c"))
        self.edge = snap_up(kit.rule("NW_e"))
        self.rail = grid(self.edge + tap)
        clearance = snap_up(max(
            kit.rule("pSD_c1") + kit.rule("pSD_j"),
            kit.rule("pSD_i") + kit.rule("pSD_d1"),
            kit.rule("Gat_c") + kit.rule("Gat_d"),
            kit.rule("M1_e"),
        ))

        # gate bars and the space between them
        self.offset = strap_offset()
        self.bar = gate_height()
        space = snap_up(max(kit.rule("Gat_b"), kit.rule("M1_b") - 2 * (kit.rule("Cnt_d") - kit.rule("M1_c1"))))
        gap = max(
            grid(2 * (self.offset + self.bar) + space),
            snap_up(kit.rule("NW_c") + kit.rule("NW_d")),
            snap_up(kit.rule("pSD_i") + kit.rule("pSD_j")),
        )

        self.wn = wn
        self.wp = wp
        self.nmos = grid(self.rail + clearance)
        self.pmos = grid(self.nmos + wn + gap)
        self.height = grid(self.pmos + wp + clearance + self.rail)
        self.middle = grid((self.nmos + wn + self.pmos) / 2)
        self.well = grid(self.pmos - snap_up(kit.rule("NW_c")))

    def gate_bar(self, where):
        """Bottom and top of the poly bar of the lower, middle or upper gates."""
        if where == "lower":
            bottom = grid(self.nmos + self.wn + self.offset)
        elif where == "upper":
            bottom = grid(self.pmos - self.offset - self.bar)
        else:
            bottom = grid(self.middle - self.bar / 2)
        return bottom, grid(bottom + self.bar)


def margin():
    """Space from the cell edge to the Activ of the devices.

    NWell, pSD and the rails run to the cell edge and merge with a
    neighbour's, so the devices keep the well enclosure from it.
    """
    return snap_up(max(kit.rule("NW_c"), kit.rule("Act_b") / 2))


def via_pad():
    return snap_up(kit.rule("V1_a") / 2 + kit.rule("V1_c1"))


# ----------------------------------------------------------------------------
# Shared drawing
# ----------------------------------------------------------------------------
def check(nmos, pmos, wn, wp, l, strength, least, purpose):
    kit.check_logic(nmos, pmos, strength)
    kit.check_device(nmos, wn, l, strength)
    kit.check_device(pmos, wp, l, strength)
    for key, w in (("wn", wn), ("wp", wp)):
        if w < least - 1e-9:
            raise kit.SizeError(f"{key} = {w} um leaves no room for {purpose} ({least} um at least)")


def devices(layout, top, row, nmos, pmos, l, strength):
    """NMOS and PMOS on the row, their strips aligned; returns both shapes and the cell width."""
    left = margin()
    shapes = {}
    for key, flavour, w, y in (("n", nmos, row.wn, row.nmos), ("p", pmos, row.wp, row.pmos)):
        cell = pcell(layout, flavour, w, l, strength)
        top.place(cell, left, y)
        shapes[key] = Geometry(layout, cell, left)
    if shapes["n"].strips != shapes["p"].strips:
        raise kit.KitError(f"{top.cell.name}: NMOS and PMOS strips are not aligned")
    width = snap_up(max(shape.activ.right for shape in shapes.values()) + left)
    return shapes["n"], shapes["p"], width


def taps(layout, top, row, width):
    """ptap strip under the VSS rail and ntap strip under the VDD rail, each a part cell."""
    name = top.cell.name
    cut = kit.rule("Cnt_c")

    # The ptap keeps the ntap's NWell enclosure from the cell edge as well,
    # so that both rails are equally wide.
    strips = {
        "ptap": (row.edge, row.rail, 0.0, row.rail),
        "ntap": (grid(row.height - row.rail), grid(row.height - row.edge), grid(row.height - row.rail), row.height),
    }
    for part, (low, high, rail_bottom, rail_top) in strips.items():
        strip = Canvas(layout, f"{name}_{part}")
        strip.box("Activ.drawing", row.edge, low, width - row.edge, high)
        contacts(strip, row.edge + cut, low + cut, width - row.edge - cut, high - cut)
        strip.box("Metal1.drawing", 0.0, rail_bottom, width, rail_top)
        if part == "ptap":
            strip.box("pSD.drawing", 0.0, 0.0, width, grid(high + kit.rule("pSD_c1")))
        else:
            strip.box("NWell.drawing", 0.0, grid(low - snap_up(kit.rule("NW_e"))), width, row.height)
        top.place(strip.cell)


def wells(top, row, width):
    """NWell and pSD over the PMOS from edge to edge, so that neighbours merge."""
    top.box("NWell.drawing", 0.0, row.well, width, row.height)
    implant = kit.rule("pSD_i")
    top.box("pSD.drawing", 0.0, grid(row.pmos - implant), width, snap_up(row.pmos + row.wp + implant))


def gate_bar(top, gates, bottom, high):
    """Poly bar over GATES between BOTTOM and HIGH with a contact row and Metal1."""
    first, last = gates[0][0], gates[-1][1]
    enclosure = kit.rule("Cnt_d")
    metal_height = kit.rule("Cnt_a") + 2 * kit.rule("M1_c1")
    across = max(last - first, snap_up(kit.rule("M1_d") / metal_height), snap_up(kit.rule("Cnt_a") + 2 * enclosure))
    centre = (first + last) / 2
    left, right = grid(centre - across / 2), snap_up(centre + across / 2)
    top.box("GatPoly.drawing", left, bottom, right, high)
    contacts(top, left + enclosure, bottom + enclosure, right - enclosure, high - enclosure)
    metal = grid(bottom + enclosure - kit.rule("M1_c1")), snap_up(high - enclosure + kit.rule("M1_c1"))
    top.box("Metal1.drawing", left, metal[0], right, metal[1])
    return pya.DBox(left, metal[0], right, metal[1])


def rails(top, row, width):
    return {
        "VDD": ("Metal1", pya.DBox(0.0, grid(row.height - row.rail), width, row.height)),
        "VSS": ("Metal1", pya.DBox(0.0, 0.0, width, row.rail)),
    }


def label(top, pins):
    for net, (metal, box) in pins.items():
        top.label(metal, net, box.left, box.bottom, box.right, box.top)


# ----------------------------------------------------------------------------
# Generators
# ----------------------------------------------------------------------------
def inverter(layout, name, nmos, pmos, wn, wp, l, strength=1, labels=True):
    """Draw an inverter of STRENGTH fingers per device into cell NAME.

    Sources go to the rails on Metal1 and drains to Y on Metal2. Returns
    the cell and {port: (metal, box in um)} of its pins, which are
    labelled unless LABELS is false.
    """
    check(nmos, pmos, wn, wp, l, strength, 2 * via_pad(), "a drain via")
    row = Row(wn, wp)
    top = Canvas(layout, name)
    lower, upper, width = devices(layout, top, row, nmos, pmos, l, strength)
    taps(layout, top, row, width)
    wells(top, row, width)

    # gates joined through the gap, contacted on the middle bar
    for span in lower.gates:
        top.box("GatPoly.drawing", span[0], row.nmos + wn, span[1], row.pmos)
    bottom, high = row.gate_bar("middle")
    pins = {"A": ("Metal1", gate_bar(top, lower.gates, bottom, high))}

    # sources to the rails
    for strip in lower.strips[::2]:
        top.box("Metal1.drawing", strip[0], row.rail, strip[1], row.nmos)
    for strip in upper.strips[::2]:
        top.box("Metal1.drawing", strip[0], row.pmos + wp, strip[1], grid(row.height - row.rail))

    # drains to Y on Metal2, joined across the gap
    pad = via_pad()
    levels = grid(row.nmos + wn / 2), grid(row.pmos + wp / 2)
    drains = [Geometry.centre(strip) for strip in lower.strips[1::2]]
    for x in drains:
        for y in levels:
            via_stack(top, x, y)
        top.box("Metal2.drawing", x - pad, levels[0] - pad, x + pad, levels[1] + pad)
    top.box("Metal2.drawing", drains[0] - pad, row.middle - pad, drains[-1] + pad, row.middle + pad)
    pins["Y"] = ("Metal2", pya.DBox(drains[0] - pad, row.middle - pad, drains[0] + pad, row.middle + pad))

    pins.update(rails(top, row, width))
    if labels:
        label(top, pins)
    return top.cell, pins


def transmission_gate(layout, name, nmos, pmos, wn, wp, l, strength=1):
    """Draw an NMOS and a PMOS in parallel between A and B into cell NAME.

    The strips alternate A and B. Each net rises on Metal2 from its NMOS to
    its PMOS strips, A on the lower track of each device and B on the
    upper, so that the bus of A below and the bus of B above cross nothing.
    Returns the cell and {port: (metal, box in um)} of its pins.
    """
    pad = via_pad()
    check(nmos, pmos, wn, wp, l, strength, snap_up(4 * pad + kit.rule("Mn_b")), "the A and B tracks")
    row = Row(wn, wp)
    top = Canvas(layout, name)
    lower, upper, width = devices(layout, top, row, nmos, pmos, l, strength)
    taps(layout, top, row, width)
    wells(top, row, width)

    # C on the lower bar, CB on the upper
    pins = {}
    bottom, high = row.gate_bar("lower")
    for span in lower.gates:
        top.box("GatPoly.drawing", span[0], row.nmos + wn, span[1], bottom)
    pins["C"] = ("Metal1", gate_bar(top, lower.gates, bottom, high))
    bottom, high = row.gate_bar("upper")
    for span in upper.gates:
        top.box("GatPoly.drawing", span[0], high, span[1], row.pmos)
    pins["CB"] = ("Metal1", gate_bar(top, upper.gates, bottom, high))

    # A and B risers and buses
    tracks = {
        "A": (grid(row.nmos + pad), grid(row.pmos + pad)),
        "B": (grid(row.nmos + wn - pad), grid(row.pmos + wp - pad)),
    }
    for net, start in (("A", 0), ("B", 1)):
        low, rise = tracks[net]
        columns = [Geometry.centre(strip) for strip in lower.strips[start::2]]
        for x in columns:
            via_stack(top, x, low)
            via_stack(top, x, rise)
            top.box("Metal2.drawing", x - pad, low - pad, x + pad, rise + pad)
        bus = low if net == "A" else rise
        top.box("Metal2.drawing", columns[0] - pad, bus - pad, columns[-1] + pad, bus + pad)
        pins[net] = ("Metal2", pya.DBox(columns[0] - pad, row.middle - pad, columns[0] + pad, row.middle + pad))

    pins.update(rails(top, row, width))
    pins = {net: pins[net] for net in ("A", "B", "C", "CB", "VDD", "VSS")}
    label(top, pins)
    return top.cell, pins


# ----------------------------------------------------------------------------
# Cells of tafloc/sizing.py
# ----------------------------------------------------------------------------
GENERATORS = {"inverter": inverter, "transmission_gate": transmission_gate}


def signed_off(layout, name="inverter"):
    size = sizing.entry(name)
    cell, _ = GENERATORS[size["primitive"]](
        layout, name, size["nmos"], size["pmos"], size["wn"], size["wp"], size["l"], size["strength"],
    )
    return cell
