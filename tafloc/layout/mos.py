# ----------------------------------------------------------------------------
# mos.py   SG13_dev transistors and their diffusion regions
# ----------------------------------------------------------------------------
import pya

from .. import kit
from .draw import Canvas, contacts, snap_up


def pcell(layout, flavour, width, length, fingers):
    """One kit PCell with fingers of width um each."""
    kit.check_device(flavour, width, length, fingers)
    name = kit.flavour(flavour)["pcell"]
    params = {"w": f"{width * fingers:g}u", "l": f"{length:g}u", "ng": str(fingers)}
    cell = layout.create_cell(name, kit.entry()["pcell_library"], params)
    if cell is None:
        raise kit.KitError(f"PCell {name} of {kit.entry()['pcell_library']} did not load (run under klayout -zz with KLAYOUT_PATH set)")
    return cell


class Geometry:
    """Activ box, gate spans and diffusion regions of a drawn transistor."""

    def __init__(self, layout, cell, x=0.0):
        activ = layout.layer(*kit.layer("Activ.drawing"))
        poly = layout.layer(*kit.layer("GatPoly.drawing"))
        active = pya.Region(cell.begin_shapes_rec(activ)).merged()
        self.activ = active.bbox().to_dtype(layout.dbu).moved(x, 0)
        gates = pya.Region(cell.begin_shapes_rec(poly)) & active
        self.gates = sorted(
            (box.left * layout.dbu + x, box.right * layout.dbu + x)
            for box in (polygon.bbox() for polygon in gates.each_merged())
        )
        edges = [self.activ.left] + [edge for gate in self.gates for edge in gate] + [self.activ.right]
        self.regions = [(edges[2 * index], edges[2 * index + 1]) for index in range(len(self.gates) + 1)]

        # The PCell puts the contact strip of an end region against the outer
        # Activ edge, so neighbours are aligned on their strips, not on Activ.
        metal = layout.layer(*kit.layer("Metal1.drawing"))
        strips = pya.Region(cell.begin_shapes_rec(metal)).merged()
        self.strips = sorted(
            (box.left * layout.dbu + x, box.right * layout.dbu + x)
            for box in (polygon.bbox() for polygon in strips.each())
        )
        if len(self.strips) != len(self.regions):
            raise kit.KitError(f"PCell {cell.name}: {len(self.strips)} contact strips for {len(self.regions)} regions")
        self.bottom = self.activ.bottom
        self.top = self.activ.top

    def after(self, other):
        """Origin at which the transistor other shares this one's last strip."""
        return self.strips[-1][0] - other.strips[0][0]

    @staticmethod
    def centre(span):
        return (span[0] + span[1]) / 2


def gate_tie(canvas, span, top, bottom):
    """Poly extension with a row of contacts between bottom and top (um)."""
    enclosure = kit.rule("Cnt_d")
    size = kit.rule("Cnt_a")
    cut_bottom = bottom + enclosure
    canvas.box("GatPoly.drawing", span[0], bottom, span[1], top)
    pad = kit.rule("M1_c1")
    contacts(canvas, span[0] + enclosure, cut_bottom, span[1] - enclosure, cut_bottom + size)
    canvas.box("Metal1.drawing", span[0], cut_bottom - pad, span[1], cut_bottom + size + pad)


def gate_height():
    """Height of a poly strip that holds one contact row."""
    return snap_up(kit.rule("Cnt_a") + 2 * kit.rule("Cnt_d"))


def strap_offset():
    """Distance from the Activ edge to the first poly strap."""
    return snap_up(max(kit.rule("Cnt_e"), kit.rule("M1_b") + kit.rule("M1_c1") - kit.rule("Cnt_d")) + 0.05)
