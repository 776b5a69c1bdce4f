#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ppf_parasitics.py   output capacitance of the filter by drawn piece
# ----------------------------------------------------------------------------
# Run once outside CI, from the repository root, with the venv's Python:
#   .venv/bin/python benches/studies/ppf_parasitics.py [--table-only]
# Everything is written under build/ppf_parasitics. The pieces are those of
# the first layout of the filter (commit 58ed7d4, TopMetal1 buses and
# Metal3 risers), so the study runs on a checkout of that commit after make
# layouts magic, and not on the guarded layout.
#
# Two copies of build/gds/polyphase_filter.gds are extracted with signoff
# extract through a scratch configuration. "whole" is the layout
# unchanged. In "split" every piece of the four signal nets is a net of its
# own, so each capacitance of Magic's netlist names the two pieces it joins.
# Pieces joined by a via are parted by deleting the via. A strap that abuts
# a capacitor plate is shortened by one 5 nm grid step of Magic, which is
# the only change of drawn metal, and the difference that it makes is
# printed against the whole extraction.

import argparse
import csv
import math
import os
import shutil
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from tafloc.netlist import tie_back  # noqa: E402
from tafloc.netlist.entries import FILTER_NETS  # noqa: E402

# ----------------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------------
KIT      = "ihp-sg13g2"
CELL     = "polyphase_filter"
GDS      = ROOT / "build" / "gds" / f"{CELL}.gds"
RECORD   = ROOT / "build" / "gds" / f"{CELL}.bodies.json"
SOURCE   = ROOT / "cells" / f"{CELL}.spice"
OUT      = ROOT / "build" / "ppf_parasitics"
TECH     = Path("/opt/pdk/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech")
VARIANTS = ("whole", "split")

OUTPUTS  = ("OP", "ON")
DRIVES   = ("DP", "DN")
SIGNALS  = OUTPUTS + DRIVES
RAIL     = "VSS"

# sidehalo of the kit's extract style
HALO     = 8.0          # um

# Magic reads the IHP layers on a 5 nm grid
GAP      = 0.005        # um

# piece names, as the label suffix of a split net
DUMMY = "DUMMY"

# piece of an output, and piece of another net, as the table names them
OUTPUT_PIECES = {
    "PLATE": "plates",
    "BUS":   "TopMetal1 bus and straps",
    "RISER": "Metal3 riser and via stack",
    "STUB":  "Metal2 stub and resistor head",
}
OTHER_PIECES = {
    "":      "",
    "PLATE": "plates",
    "BUS":   "bus and straps",
    "RISER": "Metal3 riser and via stack",
    "STUB":  "Metal2 stub, resistor head and well",
    "dummy": "strip dummies",
    "ring":  "rings and substrate",
}
OTHER_OUTPUT = "other output"
ORDER = ("VSS", "DN", "DP", OTHER_OUTPUT, "A input half", "A output half", "B input half", "B output half", "dummy resistors")

CONFIG = f"""\
# Scratch configuration of benches/studies/ppf_parasitics.py
kind = "analog"
kit  = "{KIT}"
name = "ppf_parasitics"

[vars]
variant = "whole"

[library]
cells     = ["{CELL}"]
layout    = "build/ppf_parasitics/input/$variant/{{cell}}.gds"
schematic = "build/ppf_parasitics/input/$variant/{{cell}}.spice"
"""


class StudyError(Exception):
    """The study cannot go on."""


# ----------------------------------------------------------------------------
# Net names
# ----------------------------------------------------------------------------
def piece(net):
    """(signal, piece) of a labelled net of either copy, or None for a resistor net."""
    if net == RAIL:
        return RAIL, "ring"
    if net.startswith(RAIL + DUMMY) and net[len(RAIL + DUMMY):].isdigit():
        return RAIL, "dummy"
    for signal in SIGNALS:
        if not net.startswith(signal):
            continue
        rest = net[len(signal):].rstrip("0123456789")
        if rest == "PLATE" and net[len(signal) + len(rest):]:
            return signal, "PLATE"
        if rest in ("BUS", "STUB") and rest == net[len(signal):]:
            return signal, rest
        if net == signal:
            return signal, "RISER"
    if net.startswith("net_"):
        return None
    raise StudyError(f"net {net} is neither a labelled piece nor a resistor net")


def resistor_nets(segments, floating, record, stubs):
    """{net: group} for every net of the resistors, STUBS naming each port's net."""
    _, chains, dummies = tie_back.read_record(record)
    chains = [(name, stubs[start], stubs[stop], boxes) for name, start, stop, boxes in chains]
    ordered, shorted = tie_back.place(list(segments), set(floating), chains, dummies)
    groups = {}
    for segment, _ in ordered:
        count = sum(1 for other, _ in ordered if other.resistor == segment.resistor)
        end = "input" if segment.index < count // 2 else "output"
        group = f"{segment.resistor} {end} half"
        groups[segment.body] = group
        for net in (segment.start, segment.stop):
            if net not in stubs.values():
                groups.setdefault(net, group)
    for segment in shorted:
        groups[segment.body] = "dummy resistors"
    return groups


def classify(net, resistors):
    """(signal, piece) of NET, with resistor nets as ('resistor', group)."""
    found = piece(net)
    if found is not None:
        return found
    if net not in resistors:
        raise StudyError(f"net {net} is on no resistor of the body record")
    return "resistor", resistors[net]


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------
def read_netlist(path):
    """(segments, capacitors, floating nets) of Magic's netlist of the filter."""
    try:
        _, segments, capacitors, floating, _ = tie_back.read_extracted(path, CELL)
    except tie_back.TieBackError as error:
        raise StudyError(str(error)) from None
    if not capacitors:
        raise StudyError(f"{path} holds no capacitance")
    return segments, capacitors, floating


def terms(path, record, stubs):
    """Every capacitance on OP or ON as (output, piece, other signal, other piece, fF)."""
    segments, capacitors, floating = read_netlist(path)
    resistors = resistor_nets(segments, floating, record, stubs)
    found, inner = [], 0.0
    for _, first, second, value in capacitors:
        ends = [classify(net, resistors) for net in (first, second)]
        if ends[0][0] == ends[1][0]:
            if ends[0][0] in OUTPUTS:
                inner += value * 1e15
            continue
        for (signal, part), (other, other_part) in (ends, ends[::-1]):
            if signal in OUTPUTS:
                found.append((signal, part, other, other_part, value * 1e15))
    return found, inner


def totals(rows):
    """{(output, other signal or resistor group): fF}."""
    summed = defaultdict(float)
    for output, _, other, other_part, value in rows:
        summed[(output, table_group(other, other_part))] += value
    return dict(summed)


def group_of(other, other_part):
    return other_part if other == "resistor" else other


def table_group(other, other_part):
    return OTHER_OUTPUT if other in OUTPUTS else group_of(other, other_part)


def largest(groups):
    """Key and value of the largest entry of GROUPS."""
    if not groups:
        raise StudyError("no groups to compare")
    key = max(groups, key=lambda item: groups[item])
    return key, groups[key]


# ----------------------------------------------------------------------------
# Split copy
# ----------------------------------------------------------------------------
def split_layout(source, target):
    """Write the split copy of SOURCE to TARGET and return the labels that it adds."""
    import pya

    from tafloc import kit

    layout = pya.Layout()
    layout.read(str(source))
    top = layout.cell(CELL)
    capacitors = layout.cell(f"{CELL}_capacitors")
    if top is None or capacitors is None:
        raise StudyError(f"{source} has no cells {CELL} and {CELL}_capacitors")
    index = {key: layout.layer(*kit.layer(key)) for key in kit.layers()}
    dbu = layout.dbu
    gap = round(GAP / dbu)
    labels = []

    def label(metal, text, point):
        half = round(0.05 / dbu)
        x, y = round(point.x / dbu), round(point.y / dbu)
        top.shapes(index[f"{metal}.pin"]).insert(pya.Box(x - half, y - half, x + half, y + half))
        for purpose in ("text", "pin"):
            top.shapes(index[f"{metal}.{purpose}"]).insert(pya.Text(text, pya.Trans(x, y)))
        labels.append(text)

    def bbox(cell, key):
        return pya.Region(cell.begin_shapes_rec(index[key])).bbox()

    def delete_under(cell, key, area, count):
        hits = [shape for shape in cell.shapes(index[key]).each() if shape.bbox().overlaps(area)]
        if len(hits) != count:
            raise StudyError(f"{len(hits)} {key} shapes of {cell.name} under {area.to_dtype(dbu)}, expected {count}")
        found = hits[0].bbox()
        for shape in hits:
            cell.shapes(index[key]).erase(shape)
        return found

    # risers: Via2 to the stub, TopVia1 or Via4 to the bus
    named = {}
    for text in top.shapes(index["Metal3.text"]).each():
        named[text.text.string] = text.text.trans.disp
    for riser in top.shapes(index["Metal3.drawing"]).each():
        box = riser.bbox()
        names = [name for name, point in named.items() if box.contains(pya.Point(point.x, point.y))]
        if len(names) != 1 or names[0] not in SIGNALS:
            raise StudyError(f"riser {box.to_dtype(dbu)} carries labels {names}")
        signal = names[0]
        via = delete_under(top, "Via2.drawing", box, 1)
        label("Metal2", f"{signal}STUB", via.center().to_dtype(dbu))
        delete_under(top, "TopVia1.drawing" if signal in OUTPUTS else "Via4.drawing", box, 1)

    # plates: straps shortened by one grid step at the plate's edge
    placed = [inst for inst in top.each_inst() if inst.cell_index == capacitors.cell_index()]
    if len(placed) != 1:
        raise StudyError(f"{CELL}_capacitors is placed {len(placed)} times")
    move = placed[0].trans
    plates = [inst for inst in capacitors.each_inst() if inst.cell.name.startswith("cmim")]
    if not plates:
        raise StudyError("no cmim plates in the capacitor array")
    counts = defaultdict(int)
    for plate in sorted(plates, key=lambda inst: inst.trans.disp.x):
        metal6 = bbox(plate.cell, "TopMetal1.drawing").transformed(plate.trans)
        metal5 = bbox(plate.cell, "Metal5.drawing").transformed(plate.trans)
        mim = bbox(plate.cell, "MIM.drawing").transformed(plate.trans)
        side = None
        for key, edge in (("TopMetal1.drawing", metal6), ("Metal5.drawing", metal5)):
            straps = 0
            for shape in list(capacitors.shapes(index[key]).each()):
                box = shape.bbox()
                if box.left >= edge.right or box.right <= edge.left:
                    continue
                if box.bottom == edge.top:
                    shape.box = pya.Box(box.left, box.bottom + gap, box.right, box.top)
                    side, straps = "A", straps + 1
                elif box.top == edge.bottom:
                    shape.box = pya.Box(box.left, box.bottom, box.right, box.top - gap)
                    side, straps = "B", straps + 1
            if straps != 1:
                raise StudyError(f"plate at {mim.to_dtype(dbu)}: {straps} {key} straps, expected 1")
        upper = FILTER_NETS["capacitors"][f"T{side}"]
        lower = FILTER_NETS["capacitors"][f"B{side}"]
        counts[side] += 1
        label("TopMetal1", f"{upper}PLATE{counts[side]}", move.trans(metal6.center()).to_dtype(dbu))
        margin = pya.Point((metal5.left + mim.left) // 2, metal5.center().y)
        label("Metal5", f"{lower}PLATE{counts[side]}", move.trans(margin).to_dtype(dbu))

    # buses: the shapes that run the whole row
    row = pya.Region([plate.bbox() for plate in plates]).bbox()
    for key, metal, plate_net in (("TopMetal1.drawing", "TopMetal1", "T"), ("Metal5.drawing", "Metal5", "B")):
        found = 0
        for shape in capacitors.shapes(index[key]).each():
            box = shape.bbox()
            if box.width() < row.width() / 2:
                continue
            side = "A" if box.center().y > row.center().y else "B"
            signal = FILTER_NETS["capacitors"][f"{plate_net}{side}"]
            label(metal, f"{signal}BUS", move.trans(box.center()).to_dtype(dbu))
            found += 1
        if found != 2:
            raise StudyError(f"{found} {key} buses in the capacitor array, expected 2")

    # strip dummies: off the ring at their Via1
    dummies = [inst for inst in capacitors.each_inst() if "_dummy_" in inst.cell.name]
    for number, inst in enumerate(sorted(dummies, key=lambda inst: inst.trans.disp.x), 1):
        cell = inst.cell
        vias = cell.shapes(index["Via1.drawing"])
        if vias.size() != 1:
            raise StudyError(f"{cell.name} has {vias.size()} Via1, expected 1")
        vias.clear()
        plate = [child for child in cell.each_inst() if child.cell.name.startswith("cmim")]
        if len(plate) != 1:
            raise StudyError(f"{cell.name} holds {len(plate)} plates, expected 1")
        centre = bbox(plate[0].cell, "TopMetal1.drawing").transformed(plate[0].trans).center()
        label("TopMetal1", f"{RAIL}{DUMMY}{number}", move.trans(inst.trans.trans(centre)).to_dtype(dbu))
    if not dummies:
        raise StudyError("the capacitor array has no strip dummies")

    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    return labels


def split_schematic(labels, source, target):
    """Scratch schematic of the split copy: the resistor subcircuit and one cap_cmim per plate."""
    text = source.read_text()
    start = text.find(f".SUBCKT {CELL}_resistors")
    end = text.find(".ENDS", start)
    if start < 0 or end < 0:
        raise StudyError(f"{source}: no resistor subcircuit")
    plate_size = [line for line in text[text.find(f".SUBCKT {CELL}_capacitors"):].splitlines() if line.startswith("+ w=")]
    if not plate_size:
        raise StudyError(f"{source}: no capacitor subcircuit")
    stub = {terminal: f"{net}STUB" if net != RAIL else RAIL for terminal, net in FILTER_NETS["resistors"].items()}
    order = ("IA", "OA", "IB", "OB", "WA", "WB", "VSS")
    lines = [
        "* Scratch schematic of the split filter, written by benches/studies/ppf_parasitics.py",
        "",
        text[start:end + len(".ENDS")],
        "",
        f".SUBCKT {CELL} {' '.join(list(SIGNALS) + [RAIL] + sorted(set(labels)))}",
        f"xresistors {' '.join(stub[terminal] for terminal in order)} {CELL}_resistors",
    ]
    for name in sorted(label for label in labels if label.startswith(OUTPUTS) and "PLATE" in label):
        output, number = name.split("PLATE")
        side = "A" if FILTER_NETS["capacitors"]["TA"] == output else "B"
        lower = FILTER_NETS["capacitors"][f"B{side}"]
        lines.append(f"xc{name.lower()} {name} {lower}PLATE{number} cap_cmim {plate_size[0][2:]}")
    lines += [".ENDS", ""]
    target.write_text("\n".join(lines))


# ----------------------------------------------------------------------------
# Hand value of a riser to VSS
# ----------------------------------------------------------------------------
def coefficients(path=TECH):
    """{(rule, layer, other layer): value} of the nominal variant of the kit's first extract style."""
    if not path.is_file():
        raise StudyError(f"{path} not found")
    found = {}
    nominal, styles = False, 0
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "style":
            styles += 1
        if styles != 1:
            continue
        if words[0] == "variants":
            nominal = "()" in words[1].split(",") or words[1] == "*"
            continue
        if nominal and words[0] in ("defaultareacap", "defaultperimeter", "defaultoverlap", "defaultsideoverlap", "defaultsidewall"):
            try:
                value = float(words[-1]) if words[0] != "defaultsidewall" else float(words[-2])
            except ValueError:
                raise StudyError(f"{path}: cannot read '{line.strip()}'") from None
            found[(words[0], *words[1:-1 if words[0] != "defaultsidewall" else -2])] = value
    if not found:
        raise StudyError(f"{path}: no coefficients in the first style")
    return found


def share(multiplier, near, far):
    """Share of an edge's fringe that lands between distances NEAR and FAR (Magic's fringe halo)."""
    return 0.6366 * (math.atan(multiplier * far) - math.atan(multiplier * near))


def riser_to_rail(gds, signal, tech=TECH, halo=HALO):
    """Hand value in fF of the Metal3 riser of SIGNAL to VSS, its parts, and its fringe to the rsil poly.

    Area over the ring's Metal1 and over the substrate, then the fringe of
    each edge, shared between the ring's Metal1 and the substrate by the
    halo rule. Resistor poly, wells and lower metal beyond an edge take
    their share of the fringe away from the substrate. The riser's via
    stack and its neighbours on Metal3 are left out.
    """
    import pya

    from tafloc import kit

    table = coefficients(tech)
    try:
        area_cap   = table[("defaultareacap", "allm3", "metal3")]
        perimeter  = table[("defaultperimeter", "allm3", "metal3")]
        over_ring  = table[("defaultoverlap", "allm3", "metal3", "allm1", "metal1")]
        side_ring  = table[("defaultsideoverlap", "allm3", "metal3", "allm1", "metal1")]
        over_poly  = table[("defaultoverlap", "allm3", "metal3", "allpoly", "active")]
        side_poly  = table[("defaultsideoverlap", "allm3", "metal3", "allpoly", "active")]
    except KeyError as error:
        raise StudyError(f"{tech}: no coefficient {error}") from None

    # Magic shares an edge's fringe out to the halo as 0.6366 atan(m d), as
    # its extraction source reads. m is taken as 0.02 times the overlap
    # coefficient per um, which was not read in that source, so the riser's
    # fringe to the rsil poly is computed the same way and printed as a check.
    substrate_multiplier = 0.02 * area_cap
    ring_multiplier = 0.02 * over_ring
    poly_multiplier = 0.02 * over_poly

    layout = pya.Layout()
    layout.read(str(gds))
    top = layout.cell(CELL)
    scale = layout.dbu

    def region(key):
        return pya.Region(top.begin_shapes_rec(layout.layer(*kit.layer(key)))).merged()

    riser = [shape.bbox() for shape in top.shapes(layout.layer(*kit.layer("Metal3.drawing"))).each()
             if any(shape.bbox().contains(text.text.trans.disp.to_p()) and text.text.string == signal
                    for text in top.shapes(layout.layer(*kit.layer("Metal3.text"))).each())]
    if len(riser) != 1:
        raise StudyError(f"{len(riser)} Metal3 risers labelled {signal}")
    riser = riser[0]
    # ring Metal1 (VSS)
    ring = pya.Region()
    shapes = top.begin_shapes_rec(layout.layer(*kit.layer("Metal1.drawing")))
    while not shapes.at_end():
        if shapes.cell().name.endswith("_guard_ring"):
            ring.insert(shapes.shape().polygon.transformed(shapes.trans()))
        shapes.next()
    if ring.is_empty():
        raise StudyError(f"{gds} has no guard ring Metal1")
    ring.merge()
    poly = region("GatPoly.drawing") + region("PolyRes.drawing")
    poly.merge()
    shields = ring + poly + region("Metal2.drawing") + region("NWell.drawing") + region("Activ.drawing")
    shields.merge()

    # area
    body = pya.Region(riser)
    parts = {"area over the ring": (body & ring).area() * scale ** 2 * over_ring,
             "area over the substrate": (body - shields).area() * scale ** 2 * area_cap}

    # fringe, edge by edge in slices where nothing changes
    reach = round(halo / scale)
    edges = (("left", riser.left, (-1, 0)), ("right", riser.right, (1, 0)), ("bottom", riser.bottom, (0, -1)), ("top", riser.top, (0, 1)))
    to_ring = to_substrate = to_poly = 0.0
    for _, position, (dx, dy) in edges:
        if dx:
            span = (riser.bottom, riser.top)
            strip = pya.Box(min(position, position + dx * reach), span[0], max(position, position + dx * reach), span[1])
        else:
            span = (riser.left, riser.right)
            strip = pya.Box(span[0], min(position, position + dy * reach), span[1], max(position, position + dy * reach))
        near = pya.Region(strip)
        cuts = {span[0], span[1]}
        for piece in (shields & near).each():
            box = piece.bbox()
            cuts.update((box.bottom, box.top) if dx else (box.left, box.right))
        cuts = sorted(cut for cut in cuts if span[0] <= cut <= span[1])
        for low, high in zip(cuts, cuts[1:]):
            middle = (low + high) // 2
            probe = pya.Box(strip.left, middle, strip.right, middle + 1) if dx else pya.Box(middle, strip.bottom, middle + 1, strip.top)

            def spans(found):
                out = []
                for piece in (found & pya.Region(probe)).each():
                    box = piece.bbox()
                    if dx:
                        ends = sorted(abs(value - position) * scale for value in (box.left, box.right))
                    else:
                        ends = sorted(abs(value - position) * scale for value in (box.bottom, box.top))
                    out.append(ends)
                return out

            length = (high - low) * scale
            shielded = sum(share(substrate_multiplier, *pair) for pair in spans(shields))
            to_ring += side_ring * length * sum(share(ring_multiplier, *pair) for pair in spans(ring))
            to_substrate += perimeter * length * (1.0 - shielded)
            to_poly += side_poly * length * sum(share(poly_multiplier, *pair) for pair in spans(poly))
    parts["fringe to the ring"] = to_ring
    parts["fringe to the substrate"] = to_substrate
    parts = {key: value * 1e-3 for key, value in parts.items()}
    return sum(parts.values()), parts, to_poly * 1e-3


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def prepare():
    if not GDS.is_file() or not SOURCE.is_file() or not RECORD.is_file():
        raise StudyError(f"{GDS}, {SOURCE} or {RECORD} is missing (make layout)")
    (OUT / "ppf_parasitics.toml").parent.mkdir(parents=True, exist_ok=True)
    (OUT / "ppf_parasitics.toml").write_text(CONFIG)
    whole = OUT / "input" / "whole"
    whole.mkdir(parents=True, exist_ok=True)
    shutil.copy(GDS, whole / f"{CELL}.gds")
    shutil.copy(SOURCE, whole / f"{CELL}.spice")
    split = OUT / "input" / "split"
    labels = split_layout(GDS, split / f"{CELL}.gds")
    split_schematic(labels, SOURCE, split / f"{CELL}.spice")


def extract(variant):
    folder = OUT / "extracted" / variant
    netlist = folder / f"{CELL}.spice"
    if netlist.exists():
        netlist.unlink()
    command = ["signoff", "extract", "-D", f"variant={variant}", "--to", str(folder.relative_to(ROOT)),
               str((OUT / "ppf_parasitics.toml").relative_to(ROOT)), CELL]
    print(" ".join(command))
    result = subprocess.run(command, cwd=ROOT, env=dict(os.environ, PDK=KIT), capture_output=True, text=True)
    print(result.stdout.strip())
    if result.returncode != 0 or not netlist.is_file():
        raise StudyError(f"signoff extract of {variant} failed: {result.stderr.strip() or result.stdout.strip()}")
    return netlist


def rows(split_rows):
    """{(other net, other piece, output piece): {output: fF}} in table order."""
    table = defaultdict(lambda: defaultdict(float))
    for output, part, other, other_part, value in split_rows:
        group = table_group(other, other_part)
        if group not in ORDER:
            raise StudyError(f"no place in the table for {group}")
        key = (group, "" if other == "resistor" else other_part, part)
        table[key][output] += value
    other_order, output_order = list(OTHER_PIECES), list(OUTPUT_PIECES)
    ordered = sorted(table.items(), key=lambda item: (ORDER.index(item[0][0]), other_order.index(item[0][1]), output_order.index(item[0][2])))
    return {(group, OTHER_PIECES[other_part] if other_part else "", OUTPUT_PIECES[part]): dict(values) for (group, other_part, part), values in ordered}


def report(whole, split):
    # The table must describe the signed-off netlist of make magic.
    signed = ROOT / "build" / "magic" / f"{CELL}.spice"
    if not signed.is_file() or signed.read_bytes() != whole.read_bytes():
        raise StudyError(f"the whole extraction is not {signed.relative_to(ROOT)} (make magic on this layout)")
    whole_rows, _ = terms(whole, RECORD, {signal: signal for signal in SIGNALS})
    split_rows, inner = terms(split, RECORD, {signal: f"{signal}STUB" for signal in SIGNALS})
    table = rows(split_rows)
    whole_sums, split_sums = totals(whole_rows), totals(split_rows)

    # table, with the sums of each net against the whole extraction
    lines = [f"whole extraction equals {signed.relative_to(ROOT)}"]
    with (OUT / "table.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["other net", "other piece", "output piece", "OP fF", "ON fF"])
        previous = None
        for (group, other_part, part), values in list(table.items()) + [((None, "", ""), {})]:
            if previous is not None and group != previous:
                split_pair = [split_sums.get((output, previous), 0.0) for output in OUTPUTS]
                whole_pair = [whole_sums.get((output, previous), 0.0) for output in OUTPUTS]
                lines.append(f"{previous:16s} {'sum (whole extraction)':60s}"
                             + "".join(f" {a:7.3f} ({b:6.3f})" for a, b in zip(split_pair, whole_pair)))
            if group is None:
                break
            previous = group
            writer.writerow([group, other_part, part] + [f"{values.get(output, 0.0):.4f}" for output in OUTPUTS])
            lines.append(f"{group:16s} {(other_part + ' to ' if other_part else '') + part:60s}"
                         + "".join(f" {values.get(output, 0.0):7.3f}         " for output in OUTPUTS))
    for output in OUTPUTS:
        a = sum(value for key, value in whole_sums.items() if key[0] == output)
        b = sum(value for key, value in split_sums.items() if key[0] == output)
        lines.append(f"{output} in all: split {b:.3f} fF, whole {a:.3f} fF ({100 * (b - a) / a:+.3f} %)")
    for key in sorted(set(whole_sums) | set(split_sums)):
        a, b = whole_sums.get(key, 0.0), split_sums.get(key, 0.0)
        if abs(b - a) > 0.01 * max(a, b):
            lines.append(f"{key[0]} to {key[1]}: split {b:.3f} fF against whole {a:.3f} fF")
    lines.append(f"between pieces of one output (split only, not in the table): {inner:.3f} fF")

    # largest row against the hand value
    flat = {(group, other_part, part, output): value for (group, other_part, part), values in table.items() for output, value in values.items()}
    key, value = largest(flat)
    lines.append(f"largest: {key[3]} {key[2]} to {key[0]} {key[1]}: {value:.3f} fF")
    if key[0] == RAIL and key[2] == OUTPUT_PIECES["RISER"]:
        hand, parts, poly = riser_to_rail(GDS, key[3])
        lines.append(f"hand value: {hand:.3f} fF ({100 * (hand - value) / value:+.2f} % against Magic), "
                     + ", ".join(f"{name} {part:.3f}" for name, part in parts.items()))
        bodies = sum(values.get(key[3], 0.0) for (group, _, part), values in table.items()
                     if part == key[2] and group not in (RAIL, *DRIVES, OTHER_OUTPUT))
        lines.append(f"check: fringe of that riser to the rsil poly {poly:.3f} fF by hand, {bodies:.3f} fF to resistor nets in Magic's netlist")
    else:
        lines.append("no hand value: the largest row is not a riser to VSS")
    text = "\n".join(lines) + "\n"
    (OUT / "report.txt").write_text(text)
    print(text, end="")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Output capacitance of the filter by drawn piece.")
    parser.add_argument("--table-only", action="store_true", help="read the netlists of an earlier run")
    arguments = parser.parse_args(argv)
    try:
        if arguments.table_only:
            netlists = [OUT / "extracted" / variant / f"{CELL}.spice" for variant in VARIANTS]
        else:
            prepare()
            netlists = [extract(variant) for variant in VARIANTS]
        report(*netlists)
    except StudyError as error:
        print(f"ppf_parasitics: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
