# ----------------------------------------------------------------------------
# drivers.py   drive chain and Q-path replica from lv inverters
# ----------------------------------------------------------------------------
import pya

from .. import kit, sizing
from ..netlist import entries
from . import arrangement, logic
from .capacitor_array import Plate, stack, top_via, wide_space
from .draw import Canvas, grid, snap_up, via_stack


# ----------------------------------------------------------------------------
# Geometry helpers
# ----------------------------------------------------------------------------
def moved(pins, trans):
    return {net: (metal, trans * box) for net, (metal, box) in pins.items()}


def riser_pad():
    """Half the side of the Metal2 to Metal4 pads of a via stack, area rule included."""
    return snap_up(max(kit.rule("Vn_a") + 2 * kit.rule("Vn_c1"), kit.rule("Mn_d") ** 0.5) / 2)


def top_reach():
    """Half the side of the TopMetal1 pad over a TopVia1."""
    return snap_up(max(kit.rule("TV1_a") / 2 + kit.rule("TV1_d"), kit.rule("TM1_a") / 2))


def metal5_reach():
    """Half the side of the Metal5 pad under a TopVia1."""
    return snap_up(kit.rule("TV1_a") / 2 + kit.rule("TV1_c"))


def cut(canvas, via, x, y):
    half = kit.rule("Vn_a") / 2
    canvas.box(f"{via}.drawing", x - half, y - half, x + half, y + half)


def pad(canvas, metal, x, y, half):
    canvas.box(f"{metal}.drawing", x - half, y - half, x + half, y + half)


# ----------------------------------------------------------------------------
# Inverter rows
# ----------------------------------------------------------------------------
def inverters(layout, name, nmos, pmos, wn, wp, l, stages):
    """One unlabelled inverter cell for each strength of STAGES: {strength: (cell, pins)}.

    Only the chain's own labels name its nets, so that no two nets of the
    flattened cell carry one name.
    """
    return {
        strength: logic.inverter(layout, f"{name}_inverter_x{strength}", nmos, pmos, wn, wp, l, strength, labels=False)
        for strength in dict.fromkeys(stages)
    }


def chain(layout, name, cells, stages):
    """Draw a row of the inverters of STAGES into cell NAME, side by side on shared rails.

    Each output Y runs on Metal2 along the middle of the row to a Via1 on
    the next cell's edge and on Metal1 to that cell's gate bar A. Returns
    the cell and the pins A of the first stage, Y of the last and the rails.
    """
    row = Canvas(layout, name)
    placed = []
    x = 0.0
    for strength in stages:
        cell, pins = cells[strength]
        row.place(cell, x)
        placed.append(moved(pins, pya.DTrans(pya.DVector(x, 0.0))))
        x = round(x + cell.dbbox().width(), 4)

    # Y to the next A over the cell edge
    half = logic.via_pad()
    for before, after in zip(placed, placed[1:]):
        output, gate = before["Y"][1], after["A"][1]
        edge = after["VSS"][1].left
        via_stack(row, edge, output.center().y)
        row.box("Metal2.drawing", output.left, output.bottom, edge + half, output.top)
        row.box("Metal1.drawing", edge - half, gate.bottom, gate.right, gate.top)

    pins = {"A": placed[0]["A"], "Y": placed[-1]["Y"]}
    for rail in ("VDD", "VSS"):
        metal, box = placed[0][rail]
        pins[rail] = (metal, pya.DBox(0.0, box.bottom, x, box.top))
    return row.cell, pins


def sizes(name, inverter):
    """nmos, pmos, wn, wp and l of the inverter entry INVERTER that cell NAME names."""
    stage = entries.part(name, "inverter", inverter)
    return stage["nmos"], stage["pmos"], stage["wn"], stage["wp"], stage["l"]


# ----------------------------------------------------------------------------
# Generators
# ----------------------------------------------------------------------------
def drive_chain(layout, name, nmos, pmos, wn, wp, l, stages):
    """Draw the chains P to DP and PB to DN of inverters of STAGES fingers into cell NAME.

    Chain P is the lower row and chain N the upper, mirrored, so that both
    rows share the VDD rail and one NWell. The two VSS rails are tied on
    Metal2 at the left edge. Returns the cell and {port: (metal, box in um)}
    of its pins.
    """
    stages = arrangement.chain_stages(nmos, pmos, stages)
    cells = inverters(layout, name, nmos, pmos, wn, wp, l, stages)
    top = Canvas(layout, name)
    lower, lower_pins = chain(layout, f"{name}_chain_p", cells, stages)
    upper, upper_pins = chain(layout, f"{name}_chain_n", cells, stages)

    # The ntap strips stand one diffusion space apart, and the VDD rails
    # overlap. Laid on each other, the strips would bring each row's VDD
    # rail within 0.09 um of the other row's PMOS drain strips (M1.b).
    row = logic.Row(wn, wp)
    flip = pya.DTrans(pya.DTrans.M0, pya.DVector(0.0, round(2 * (row.height - row.edge) + kit.rule("Act_b"), 4)))
    top.place(lower)
    top.cell.insert(pya.DCellInstArray(upper.cell_index(), flip))
    upper_pins = moved(upper_pins, flip)

    # VSS rails tied at the left edge
    half = logic.via_pad()
    levels = [grid(pins["VSS"][1].center().y) for pins in (lower_pins, upper_pins)]
    for level in levels:
        via_stack(top, half, level)
    top.box("Metal2.drawing", 0.0, levels[0] - half, 2 * half, levels[1] + half)

    pins = {
        "P":   lower_pins["A"],
        "PB":  upper_pins["A"],
        "DP":  lower_pins["Y"],
        "DN":  upper_pins["Y"],
        "VDD": lower_pins["VDD"],
        "VSS": lower_pins["VSS"],
    }
    logic.label(top, pins)
    return top.cell, pins


def q_path_replica(layout, name, nmos, pmos, wn, wp, l, stages, load=None):
    """Draw the chain Q to QD of inverters of STAGES fingers into cell NAME, with its load.

    LOAD is None or the plate sides {"w", "l"} in um of a cap_cmim right of
    the row, its bottom plate (Metal5) on QD and its top plate (TopMetal1)
    on VSS. Returns the cell and {port: (metal, box in um)} of its pins.
    """
    stages = arrangement.chain_stages(nmos, pmos, stages)
    load = arrangement.chain_load(load)
    cells = inverters(layout, name, nmos, pmos, wn, wp, l, stages)
    top = Canvas(layout, name)
    row, row_pins = chain(layout, f"{name}_chain", cells, stages)
    top.place(row)
    if load:
        capacitor(layout, f"{name}_load", top, row_pins, load["w"], load["l"])

    pins = {"Q": row_pins["A"], "QD": row_pins["Y"], "VDD": row_pins["VDD"], "VSS": row_pins["VSS"]}
    logic.label(top, pins)
    return top.cell, pins


def capacitor(layout, name, top, pins, w, l):
    """Load cap_cmim of w by l um right of the row whose PINS are given, as part NAME of TOP.

    QD and VSS rise in one column of via stacks just right of the row: QD
    from the last output on Metal2 to a Metal5 strap into the bottom plate,
    VSS from the rail on Metal1 to a TopMetal1 strap into the top plate.
    The VSS stack sits on the rail with its TopMetal1 pad on the cell's
    bottom edge, and the Metal5 plate keeps the wide-line space from its
    Metal5 pad.
    """
    plate = Plate(layout, w, l)
    part = Canvas(layout, name)
    rail, output = pins["VSS"][1], pins["Y"][1]
    riser = riser_pad()
    column = snap_up(rail.right + riser)
    low = round(rail.bottom + top_reach(), 4)
    middle = grid(output.center().y)

    # plate right of the column, Metal5 flush with the rail's bottom edge
    x = snap_up(column + metal5_reach() + wide_space() - plate.metal5.left)
    y = round(rail.bottom - plate.metal5.bottom, 4)
    part.place(plate.cell, x, y)
    metal5 = plate.metal5.moved(pya.DVector(x, y))
    top_plate = plate.top.moved(pya.DVector(x, y))

    # QD: Metal2 from the last output, Via2 to Via4, Metal5 strap
    part.box("Metal2.drawing", output.left, output.bottom, column + riser, output.top)
    for via, metal in (("Via2", "Metal2"), ("Via3", "Metal3"), ("Via4", "Metal4")):
        cut(part, via, column, middle)
        pad(part, metal, column, middle, riser)
    part.box("Metal5.drawing", column - riser, middle - riser, metal5.left, middle + riser)

    # VSS: Metal1 from the rail, Via1 to TopVia1, TopMetal1 strap
    part.box("Metal1.drawing", rail.right, rail.bottom, column + riser, rail.top)
    part.box("Metal1.drawing", column - riser, rail.bottom, column + riser, low + riser)
    stack(part, column, low)
    reach = top_via(part, column, low)
    part.box(
        "TopMetal1.drawing", column - reach, rail.bottom,
        min(top_plate.right, top_plate.left + 2 * reach), max(low + reach, top_plate.bottom + 2 * reach),
    )
    top.place(part.cell)
    return part.cell


# ----------------------------------------------------------------------------
# Cells of tafloc/sizing.py
# ----------------------------------------------------------------------------
def signed_off(layout, name="drive_chain"):
    size = sizing.entry(name)
    devices = sizes(name, size.get("inverter"))
    if size["primitive"] == "drive_chain":
        cell, _ = drive_chain(layout, name, *devices, size["stages"])
    else:
        cell, _ = q_path_replica(layout, name, *devices, size["stages"], size["load"])
    return cell
