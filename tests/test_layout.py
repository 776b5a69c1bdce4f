# ----------------------------------------------------------------------------
# test_layout.py   generator refusals, variants and gate counts
# ----------------------------------------------------------------------------
import json
import re
from pathlib import Path

import pytest

import klayout.db as db

from klayout_runs import klayout_environment, klayout_run, output, tail
from tafloc import kit, sizing
from tafloc.layout import arrangement
from tafloc.checks import parts
from tafloc.layout import arrangement

ROOT   = Path(__file__).resolve().parents[1]
DRIVER = ROOT / "tests" / "cases" / "draw_variant.py"
BUILD  = ROOT / "layout" / "build.py"
GDS    = ROOT / "build" / "gds"

EXIT_REFUSED  = 3
EXIT_ARGUMENT = 2

# known to draw, so that a refusal comes from the one changed value
BASE = {"kind": "mirror", "flavour": "lv_nmos", "w": 1.5, "l": 1, "fingers": 2, "ratio": 2, "dummies": 1, "ring": "ptap"}

REFUSALS = {
    "odd_fingers":              ({"fingers": 3},         EXIT_REFUSED,  r"fingers per input device must be even"),
    "pmos_in_ptap_ring":        ({"flavour": "lv_pmos"}, EXIT_REFUSED,  r"a lv_pmos mirror needs a ntap ring, not ptap"),
    "width_under_kit_minimum":  ({"w": 0.1},             EXIT_REFUSED,  r"w = 0\.1 um per finger is outside the kit's 0\.15 to 10\.0 um"),
    "unknown_flavour":          ({"flavour": "lv_pnp"},  EXIT_REFUSED,  r"unknown device flavour 'lv_pnp'"),
    "fractional_ratio":         ({"ratio": 1.5},         EXIT_REFUSED,  r"ratio must be a whole number of at least 1, not 1\.5"),
    "width_under_drain_tracks": ({"w": 1.0},             EXIT_REFUSED,  r"finger width 1(\.0)? um leaves no room for two drain tracks \(1\.25 um at least\)"),
    "width_just_under_tracks":  ({"w": 1.245},           EXIT_REFUSED,  r"finger width 1\.245 um leaves no room for two drain tracks"),
    "three_rows":               ({"rows": 3},            EXIT_REFUSED,  r"rows must be 1 or 2, not 3"),
    "odd_units_in_two_rows":    ({"rows": 2},            EXIT_REFUSED,  r"do not split into two equal rows"),
    "cascode_just_under_tracks": ({"cascode": 0.5, "w": 1.995, "ratio": 1}, EXIT_REFUSED, r"finger width 1\.995 um leaves no room for four drain tracks"),
    "cascode_under_kit_minimum": ({"cascode": 0.125, "w": 2, "ratio": 1},  EXIT_REFUSED, r"l = 0\.125 um per finger is outside the kit's 0\.13"),
    "cascode_shared_node":       ({"cascode": 0.5, "w": 2},                EXIT_REFUSED, r"units A and B of row BABBAB would share a strip"),
    "unreadable_argument":      ({"fingers": "two"},     EXIT_ARGUMENT, r"-rd fingers=two is not a whole number"),
}

PAIR = {"kind": "pair", "flavour": "lv_nmos", "w": 2, "l": 0.5, "fingers": 4, "pattern": "common_centroid", "dummies": 1, "ring": "ptap"}

PAIR_REFUSALS = {
    "pair_odd_fingers":             ({"fingers": 3},                 r"fingers per device must be even, two per unit, not 3"),
    "pair_fractional_fingers":      ({"fingers": 4.5},               r"fingers per device must be even, two per unit, not 4\.5"),
    "pair_one_unit_centroid":       ({"fingers": 2},                 r"an odd number of units per device \(1\) has no common centroid"),
    "pair_three_units_centroid":    ({"fingers": 6},                 r"an odd number of units per device \(3\) has no common centroid"),
    "pair_unknown_pattern":         ({"pattern": "abab"},            r"unknown pair pattern 'abab'"),
    "pair_pmos_in_ptap_ring":       ({"flavour": "hv_pmos"},         r"a hv_pmos pair needs a ntap ring, not ptap"),
    "pair_width_just_under_tracks": ({"w": 1.495},                   r"finger width 1\.495 um leaves no room for three drain and tail tracks \(1\.5 um at least\)"),
    "pair_negative_dummies":        ({"dummies": -1},                r"dummies per side must be a whole number, not -1"),
    "pair_fractional_dummies":      ({"dummies": 0.5},               r"dummies per side must be a whole number, not 0\.5"),
    "pair_length_under_kit":        ({"flavour": "hv_nmos", "l": 0.445}, r"l = 0\.445 um per finger is outside the kit's 0\.45"),
    "pair_grouped":                 ({"pattern": "grouped"},         r"unknown pair pattern 'grouped'"),
}

RESISTORS = {"kind": "resistors", "resistor": "rsil", "w": 0.5, "l": 4, "segments": 8, "pattern": "interdigitated", "dummies": 1, "well_fraction": 0.5, "ring": "ptap"}

# One unit of w = 1.31 um makes a 2.98 um well and one of 1.32 um 3.00 um. In
# the common-centroid order two units of B share a well, 2.92 um at w = 0.55
# and 3.12 um at w = 0.6.
RESISTOR_REFUSALS = {
    "resistors_odd_segments":        ({"segments": 7},              r"segments per resistor must be even, two per unit, not 7"),
    "resistors_no_segments":         ({"segments": 0},              r"segments per resistor must be even, two per unit, not 0"),
    "resistors_fractional_dummies":  ({"dummies": 1.5},             r"dummy segments per side must be a whole number, not 1\.5"),
    "resistors_negative_dummies":    ({"dummies": -1},              r"dummy segments per side must be a whole number, not -1"),
    "resistors_fraction_over_one":   ({"well_fraction": 1.01},      r"well fraction must lie from 0 to 1, not 1\.01"),
    "resistors_negative_fraction":   ({"well_fraction": -0.01},     r"well fraction must lie from 0 to 1, not -0\.01"),
    "resistors_width_under_kit":     ({"w": 0.495},                 r"rsil: w = 0\.495 um is outside the kit's 0\.5"),
    "resistors_length_under_kit":    ({"l": 0.495},                 r"rsil: l = 0\.495 um is outside the kit's 0\.5"),
    "resistors_rppd_width_under_kit": ({"resistor": "rppd", "w": 0.495}, r"rppd: w = 0\.495 um is outside the kit's 0\.5"),
    "resistors_off_grid":            ({"l": 4.002},                 r"rsil: l = 4\.002 um is off the 0\.005 um grid"),
    "resistors_unknown_resistor":    ({"resistor": "rhigh"},        r"unknown resistor 'rhigh'"),
    "resistors_unknown_pattern":     ({"pattern": "abab"},          r"unknown pair pattern 'abab'"),
    "resistors_odd_units_centroid":  ({"pattern": "common_centroid", "segments": 6}, r"an odd number of units per device \(3\) has no common centroid"),
    "resistors_ntap_ring":           ({"ring": "ntap"},             r"a resistor pair sits on the substrate and needs a ptap ring, not ntap"),
    "resistors_well_over_nbulay":    ({"w": 1.32},                  r"well of 3\.00 um under units of A would get nBuLay"),
    "resistors_merged_over_nbulay":  ({"w": 0.6, "well_fraction": 1.0, "pattern": "common_centroid"}, r"well of 3\.12 um under units of B would get nBuLay"),
    "resistors_grouped_odd_units":   ({"pattern": "grouped", "segments": 6}, r"an odd number of units per resistor \(3\) does not fall into groups of two: use a multiple of four segments"),
    "resistors_grouped_over_nbulay": ({"pattern": "grouped", "w": 0.57}, r"well of 3\.00 um under units of A would get nBuLay"),
}

RESISTOR_DRAWS = {
    "resistors_base":               {},
    "resistors_widest_well":        {"w": 1.31},
    "resistors_widest_merged_well": {"w": 0.55, "well_fraction": 1.0, "pattern": "common_centroid"},
    "resistors_rppd_full_well":     {"resistor": "rppd", "well_fraction": 1.0, "pattern": "common_centroid"},
    "resistors_no_well":            {"well_fraction": 0.0, "dummies": 0},
    "resistors_grouped_widest_well": {"pattern": "grouped", "w": 0.565},
    "resistors_grouped_odd_wells":  {"pattern": "grouped", "segments": 12, "well_fraction": 0.5},
}

CAPACITORS = {"kind": "capacitors", "w": 5, "l": 5, "units": 2, "pattern": "common_centroid", "dummies": "strip", "strip": 2.4, "shield": 0, "ring": "ptap"}

# The kit takes plates from 1.14 um, but below 2.4 um the cmim PCell draws a
# TopMetal1 plate of one via column, 1.26 um wide, under TM1.a. The generator
# refuses those, so its smallest side is 2.4 um.
CAPACITOR_REFUSALS = {
    "capacitors_width_under_kit":        ({"w": 1.135},               EXIT_REFUSED,  r"cap_cmim: w = 1\.135 um is outside the kit's 1\.14 to 1000(\.0)? um"),
    "capacitors_width_over_kit":         ({"w": 1000.005, "l": 5.62}, EXIT_REFUSED,  r"cap_cmim: w = 1000\.005 um is outside the kit's 1\.14 to 1000(\.0)? um"),
    "capacitors_length_under_kit":       ({"l": 1.135},               EXIT_REFUSED,  r"cap_cmim: l = 1\.135 um is outside the kit's 1\.14"),
    "capacitors_length_over_kit":        ({"w": 5.62, "l": 1000.005}, EXIT_REFUSED,  r"cap_cmim: l = 1000\.005 um is outside the kit's 1\.14 to 1000(\.0)? um"),
    "capacitors_off_grid":               ({"l": 5.002},               EXIT_REFUSED,  r"cap_cmim: l = 5\.002 um is off the 0\.005 um grid"),
    "capacitors_area_under_kit":         ({"w": 1.14, "l": 1.14},     EXIT_REFUSED,  r"cap_cmim: 1\.2996 um2 is outside the kit's MIM area of 1\.3 to 5625(\.0)? um2"),
    "capacitors_area_over_kit":          ({"w": 75, "l": 75.005},     EXIT_REFUSED,  r"cap_cmim: 5625\.38 um2 is outside the kit's MIM area"),
    "capacitors_kit_minimum_plate":      ({"w": 1.14, "l": 1.145, "units": 1, "pattern": "interdigitated", "dummies": "none"},
                                                                      EXIT_REFUSED,  r"cap_cmim: w = 1\.14 um gets a TopMetal1 plate of 1\.26 um, under the kit's 1\.64 um"),
    "capacitors_width_under_top_metal":  ({"w": 2.395},               EXIT_REFUSED,  r"cap_cmim: w = 2\.395 um gets a TopMetal1 plate of 1\.26 um"),
    "capacitors_length_under_top_metal": ({"l": 2.395},               EXIT_REFUSED,  r"cap_cmim: l = 2\.395 um gets a TopMetal1 plate of 1\.26 um"),
    "capacitors_strip_under_top_metal":  ({"strip": 2.395},           EXIT_REFUSED,  r"cap_cmim: w = 2\.395 um gets a TopMetal1 plate of 1\.26 um"),
    "capacitors_strip_under_kit":        ({"strip": 1.135},           EXIT_REFUSED,  r"cap_cmim: w = 1\.135 um is outside the kit's 1\.14"),
    "capacitors_unknown_pattern":        ({"pattern": "abab"},        EXIT_REFUSED,  r"unknown capacitor pattern 'abab'"),
    "capacitors_grouped":                ({"pattern": "grouped"},     EXIT_REFUSED,  r"unknown capacitor pattern 'grouped'"),
    "capacitors_no_units":               ({"units": 0},               EXIT_REFUSED,  r"units per capacitor must be a whole number of at least 1, not 0"),
    "capacitors_fractional_units":       ({"units": 1.5},             EXIT_REFUSED,  r"units per capacitor must be a whole number of at least 1, not 1\.5"),
    "capacitors_odd_units_centroid":     ({"units": 3},               EXIT_REFUSED,  r"an odd number of units per capacitor \(3\) has no common centroid"),
    "capacitors_unknown_dummies":        ({"dummies": "edge"},        EXIT_REFUSED,  r"unknown dummy kind 'edge'"),
    "capacitors_ntap_ring":              ({"ring": "ntap"},           EXIT_REFUSED,  r"a capacitor array sits on the substrate and needs a ptap ring, not ntap"),
    "capacitors_unreadable_units":       ({"units": "two"},           EXIT_ARGUMENT, r"-rd units=two is not a number"),
    "capacitors_unreadable_shield":      ({"shield": "yes"},          EXIT_ARGUMENT, r"-rd shield=yes is not 0 or 1"),
}

CAPACITOR_DRAWS = {
    "capacitors_base":                  {},
    "capacitors_guarded":               {"guarded": 1},
    "capacitors_guarded_one_unit":      {"guarded": 1, "units": 1, "pattern": "interdigitated", "dummies": "none"},
    "capacitors_guarded_unit_dummies":  {"guarded": 1, "units": 3, "pattern": "interdigitated", "dummies": "unit", "shield": 1},
    "capacitors_narrowest_plates":      {"w": 2.4, "l": 2.4},
    "capacitors_largest_plate":         {"w": 75, "l": 75, "units": 1, "pattern": "interdigitated", "dummies": "none"},
    "capacitors_widest_plate":          {"w": 1000, "l": 5.625, "units": 1, "pattern": "interdigitated", "dummies": "none"},
    "capacitors_one_unit":              {"units": 1, "pattern": "interdigitated"},
    "capacitors_shielded_unit_dummies": {"shield": 1, "dummies": "unit"},
}

# ----------------------------------------------------------------------------
# Refused sizes
# ----------------------------------------------------------------------------
def draw_case(folder, base, change, case):
    """Run the variant driver once, on BASE with CHANGE, and return its result and GDS path."""
    gds = folder / f"{case}.gds"
    return klayout_run(DRIVER, {**base, **change, "name": case, "out": gds}), gds


def assert_refused(result, gds, message, status=EXIT_REFUSED):
    assert result.returncode == status, f"exit {result.returncode}, expected {status}\n{tail(result)}"
    assert re.search(message, output(result)), f"message not found: {message}\n{tail(result)}"
    assert not gds.exists(), f"{gds.name} was written although the sizes were refused"


@pytest.mark.parametrize("case", REFUSALS)
def test_mirror_refuses(tmp_path, case):
    change, status, message = REFUSALS[case]
    assert_refused(*draw_case(tmp_path, BASE, change, case), message, status)


@pytest.mark.parametrize("case", PAIR_REFUSALS)
def test_pair_refuses(tmp_path, case):
    change, message = PAIR_REFUSALS[case]
    assert_refused(*draw_case(tmp_path, PAIR, change, case), message)


@pytest.mark.parametrize("case", RESISTOR_REFUSALS)
def test_resistors_refuse(tmp_path, case):
    change, message = RESISTOR_REFUSALS[case]
    assert_refused(*draw_case(tmp_path, RESISTORS, change, case), message)


@pytest.mark.parametrize("case", RESISTOR_DRAWS)
def test_resistors_draw(tmp_path, case):
    result, gds = draw_case(tmp_path, RESISTORS, RESISTOR_DRAWS[case], case)
    assert result.returncode == 0, tail(result)
    assert gds.is_file()


@pytest.mark.parametrize("case", CAPACITOR_REFUSALS)
def test_capacitors_refuse(tmp_path, case):
    change, status, message = CAPACITOR_REFUSALS[case]
    assert_refused(*draw_case(tmp_path, CAPACITORS, change, case), message, status)


@pytest.mark.parametrize("case", CAPACITOR_DRAWS)
def test_capacitors_draw(tmp_path, case):
    result, gds = draw_case(tmp_path, CAPACITORS, CAPACITOR_DRAWS[case], case)
    assert result.returncode == 0, tail(result)
    assert gds.is_file()

    settings = {**CAPACITORS, **CAPACITOR_DRAWS[case]}
    layout = db.Layout()
    layout.read(str(gds))
    assert plate_count(layout, layout.cell(case)) == plates_drawn(settings)


def test_pair_base_draws(tmp_path):
    # the sizes every refusal starts from, so that each refusal comes from its one change
    result, gds = draw_case(tmp_path, PAIR, {}, "pair_base")
    assert result.returncode == 0, tail(result)
    assert gds.is_file()


# ----------------------------------------------------------------------------
# Variants built by make layouts
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name", sizing.VARIANTS)
def test_variant_parts(name):
    gds = GDS / f"{name}.gds"
    assert gds.is_file(), f"{gds.relative_to(ROOT)} is missing: run make layouts"
    promised = {name: {"parts": sizing.VARIANTS[name]["parts"]}}
    assert parts.missing_parts(gds, name, cells=promised) == []


# ----------------------------------------------------------------------------
# Wells of the resistor pairs
# ----------------------------------------------------------------------------
WELL_PAIRS = [name for name, entry in sizing.ALL.items() if entry["primitive"] == "resistor_pair" and entry["well_fraction"] > 0]


def well_region(layout, name, device):
    cell = layout.cell(f"{name}_well_{device}")
    assert cell is not None, f"{name} has no well part of {device.upper()}"
    return db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("NWell.drawing")))).merged()


@pytest.mark.parametrize("name", WELL_PAIRS)
def test_resistor_wells_keep_apart(name):
    gds = GDS / f"{name}.gds"
    assert gds.is_file(), f"{gds.relative_to(ROOT)} is missing: run make layouts"
    layout = db.Layout()
    layout.read(str(gds))
    step = 1 / layout.dbu
    wells = {device: well_region(layout, name, device) for device in ("a", "b")}

    # NW.b1 between the wells of A and B, and no well wide enough for nBuLay
    assert wells["a"].separation_check(wells["b"], round(kit.rule("NW_b1") * step)).is_empty()
    for device, region in wells.items():
        assert not region.is_empty(), device
        widest = max(min(polygon.bbox().width(), polygon.bbox().height()) for polygon in region.each()) / step
        assert widest < 2.99, f"well of {device.upper()} is {widest} um wide"


# ----------------------------------------------------------------------------
# Grouped order of the resistor pairs
# ----------------------------------------------------------------------------
# In AABB by unit a well of two units is 4 w + 4 space wide (2.72 um at
# w = 0.5 um), and an odd well count leaves one unit of 2 w + 2 space.
GROUPED_WELL_PAIRS = [name for name in WELL_PAIRS if sizing.ALL[name]["pattern"] == "grouped"]


def faces(order):
    return sum(left != right for left, right in zip(order, order[1:]))


def centroid(order, device):
    places = [index for index, unit in enumerate(order) if unit == device]
    return sum(places) / len(places)


@pytest.mark.parametrize("segments, order, between", [
    (4,   "AABB",         1),
    (8,   "AABBAABB",     3),
    (12,  "AABBAABBAABB", 5),
    (68,  "AABB" * 17,    33),
])
def test_grouped_order(segments, order, between):
    found = arrangement.resistor_units(segments, "grouped", 1)
    assert "".join(found) == order
    assert faces(found) == between
    assert centroid(found, "B") - centroid(found, "A") == 2


def test_grouped_halves_the_faces_of_the_filter_pair():
    entry = sizing.entry("resistor_pair")
    grouped = arrangement.resistor_units(entry["segments"], entry["pattern"], entry["dummies"])
    interdigitated = arrangement.resistor_units(entry["segments"], "interdigitated", entry["dummies"])
    assert entry["pattern"] == "grouped"
    assert (faces(grouped), faces(interdigitated)) == (33, 67)
    assert centroid(interdigitated, "B") - centroid(interdigitated, "A") == 1


@pytest.mark.parametrize("segments", [2, 6, 10, 66])
def test_grouped_refuses_odd_units(segments):
    with pytest.raises(kit.SizeError, match=rf"an odd number of units per resistor \({segments // 2}\) does not fall into groups of two"):
        arrangement.resistor_units(segments, "grouped", 1)


@pytest.mark.parametrize("refuse", [
    lambda: arrangement.pair_units(4, "grouped", 1),
    lambda: arrangement.capacitor_units(2, "grouped"),
])
def test_grouped_is_for_resistors_only(refuse):
    with pytest.raises(kit.SizeError, match=r"unknown (pair|capacitor) pattern 'grouped'"):
        refuse()


def test_grouped_chains_run_from_opposite_ends():
    chains = arrangement.resistor_chains(arrangement.resistor_units(8, "grouped", 1), 0.5)
    assert chains["A"] == [(0, False), (1, False), (4, True), (5, True)]
    assert chains["B"] == [(7, False), (6, False), (3, True), (2, True)]


@pytest.mark.parametrize("name", GROUPED_WELL_PAIRS)
def test_grouped_wells_cover_two_units(name):
    entry = sizing.entry(name)
    gds = GDS / f"{name}.gds"
    assert gds.is_file(), f"{gds.relative_to(ROOT)} is missing: run make layouts"
    layout = db.Layout()
    layout.read(str(gds))
    space = kit.rule("Gat_b")
    units = arrangement.well_units(entry["segments"] // 2, entry["well_fraction"])
    wanted = sorted([round(2 * entry["w"] + 2 * space, 3)] * (units % 2) + [round(4 * entry["w"] + 4 * space, 3)] * (units // 2))
    for device in ("a", "b"):
        widths = sorted(round(polygon.bbox().width() * layout.dbu, 3) for polygon in well_region(layout, name, device).each())
        assert widths == wanted, f"{name}: wells of {device.upper()} {widths} um"


def test_grouped_pairs_are_built():
    assert "resistor_pair" in GROUPED_WELL_PAIRS and len(GROUPED_WELL_PAIRS) >= 2


# ----------------------------------------------------------------------------
# Capacitor arrays
# ----------------------------------------------------------------------------
CAPACITOR_CELLS = [name for name, entry in sizing.ALL.items() if entry["primitive"] == "capacitor_array"]


def buses_of(entry):
    """Metal and pin of every bus: a guarded array runs its top-plate buses on Metal4."""
    top = "Metal4" if entry["guarded"] else "TopMetal1"
    return ((top, "TA"), (top, "TB"), ("Metal5", "BA"), ("Metal5", "BB"))


def layer_region(layout, cell, key, flat=True):
    index = layout.layer(*kit.layer(key))
    shapes = cell.begin_shapes_rec(index) if flat else cell.shapes(index)
    return db.Region(shapes).merged()


def plate_count(layout, cell):
    return layer_region(layout, cell, "MIM.drawing").count()


def plates_drawn(entry):
    """Unit plates, end dummies and, in a guarded array, a strip of each plate's net in every gap."""
    order = arrangement.capacitor_units(entry["units"], entry["pattern"])
    strips = sum(1 + (first != second) for first, second in zip(order, order[1:])) if entry.get("guarded") else 0
    return 2 * entry["units"] + (2 if entry["dummies"] in ("strip", "unit") else 0) + strips


def pin(layout, cell, metal, text):
    """Pin box on METAL of the label TEXT in CELL itself."""
    labels = [shape.text for shape in cell.shapes(layout.layer(*kit.layer(f"{metal}.text"))).each() if shape.is_text() and shape.text.string == text]
    assert len(labels) == 1, f"{cell.name} has {len(labels)} labels {text} on {metal}"
    point = labels[0].trans.disp
    boxes = [shape.box for shape in cell.shapes(layout.layer(*kit.layer(f"{metal}.pin"))).each() if shape.is_box() and shape.box.contains(point)]
    assert len(boxes) == 1, f"{cell.name} has {len(boxes)} {metal} pin boxes under {text}"
    return boxes[0]


def bus(layout, cell, metal, text):
    """Extent of the bus under the pin TEXT, drawn in CELL itself."""
    band = pin(layout, cell, metal, text)
    drawn = layer_region(layout, cell, f"{metal}.drawing", flat=False)
    row = drawn & db.Region(db.Box(drawn.bbox().left, band.bottom, drawn.bbox().right, band.top))
    found = [polygon.bbox() for polygon in row.each() if polygon.bbox().overlaps(band)]
    assert len(found) == 1, f"{cell.name}: no single {metal} bus under {text}"
    return found[0]


def plates_on(layout, cell, metal, text):
    """MIM plates whose METAL plate is joined to the pin TEXT."""
    band = pin(layout, cell, metal, text)
    net = layer_region(layout, cell, f"{metal}.drawing").interacting(db.Region(band))
    assert net.count() == 1, f"{cell.name}: {metal} under {text} is {net.count()} shapes"
    return sorted(polygon.bbox() for polygon in layer_region(layout, cell, "MIM.drawing").interacting(net).each())


def bus_lengths(layout, cell, entry):
    return {text: bus(layout, cell, metal, text).width() for metal, text in buses_of(entry)}


def guarded_plates(layout, cell, w):
    """Unit MIM plates of a guarded array, A's with a strap up and B's with a strap down.

    The plates are the PCells placed in the cell itself. Dummies and strips
    sit in named parts below it.
    """
    top_metal = layer_region(layout, cell, "TopMetal1.drawing")
    mim = layout.layer(*kit.layer("MIM.drawing"))
    plates = {"A": [], "B": []}
    for instance in cell.each_inst():
        if instance.cell.name.startswith(f"{cell.name}_"):
            continue
        box = instance.bbox_per_layer(mim)
        assert box.width() == round(w / layout.dbu), f"{cell.name}: plate {box} placed in the cell itself"
        strap = top_metal.interacting(db.Region(box)).bbox()
        device = "A" if strap.top > box.top else "B" if strap.bottom < box.bottom else None
        assert device, f"{cell.name}: plate at {box} has no strap"
        plates[device].append(box)
    return {device: sorted(found) for device, found in plates.items()}


def capacitor_plates(layout, cell, units, entry=None):
    """MIM plates of A and B, each found from both of its pins."""
    if entry and entry["guarded"]:
        plates = guarded_plates(layout, cell, entry["w"])
        assert [len(plates["A"]), len(plates["B"])] == [units, units], f"{cell.name}: plates {plates}"
        return plates
    plates = {}
    for device in ("A", "B"):
        top = plates_on(layout, cell, "TopMetal1", f"T{device}")
        assert plates_on(layout, cell, "Metal5", f"B{device}") == top, f"{cell.name}: plates of T{device} and B{device} differ"
        assert len(top) == units, f"{cell.name}: {len(top)} plates on T{device}, expected {units}"
        plates[device] = top
    assert not set(plates["A"]) & set(plates["B"]), f"{cell.name}: a plate is on both capacitors"
    return plates


def centroid_gap(plates):
    """Distance in dbu between the centroids of the plates of A and of B."""
    centres = [sum(box.center().x for box in plates[device]) / len(plates[device]) for device in ("A", "B")]
    return abs(centres[0] - centres[1])


def built_capacitor(name):
    gds = GDS / f"{name}.gds"
    assert gds.is_file(), f"{gds.relative_to(ROOT)} is missing: run make layouts"
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    assert cell is not None, f"no {name} cell in {gds.name}"
    return layout, cell


@pytest.mark.parametrize("name", CAPACITOR_CELLS)
def test_capacitor_plate_count(name):
    layout, cell = built_capacitor(name)
    assert plate_count(layout, cell) == plates_drawn(sizing.entry(name))


@pytest.mark.parametrize("name", CAPACITOR_CELLS)
def test_capacitor_buses_equal(name):
    lengths = bus_lengths(*built_capacitor(name), sizing.entry(name))
    assert min(lengths.values()) > 0, lengths
    assert lengths["TA"] == lengths["TB"] and lengths["BA"] == lengths["BB"], f"{name}: bus lengths {lengths} dbu"


@pytest.mark.parametrize("name", CAPACITOR_CELLS)
def test_capacitor_plates_and_centroids(name):
    entry = sizing.entry(name)
    layout, cell = built_capacitor(name)
    plates = capacitor_plates(layout, cell, entry["units"], entry)
    if entry["pattern"] == "common_centroid":
        step = kit.rule("grid") / layout.dbu
        assert centroid_gap(plates) <= step, f"{name}: centroids of A and B {centroid_gap(plates)} dbu apart"


# Faults planted in the signed-off array, ABBA and guarded, to show that the
# checks above catch them. Each bus is lengthened or shortened at its right
# end.
@pytest.mark.parametrize("metal, text, change", [
    ("Metal4", "TA", 1), ("Metal4", "TB", -1), ("Metal5", "BA", 1), ("Metal5", "BB", -1),
])
def test_unequal_bus_is_caught(metal, text, change):
    entry = sizing.entry("capacitor_array")
    assert entry["guarded"]
    layout, cell = built_capacitor("capacitor_array")
    before = bus_lengths(layout, cell, entry)
    step = round(kit.rule("grid") / layout.dbu)
    found = bus(layout, cell, metal, text)
    index = layout.layer(*kit.layer(f"{metal}.drawing"))
    end = db.Box(found.right - step, found.bottom, found.right, found.top).moved(step if change > 0 else 0, 0)
    drawn = db.Region(cell.shapes(index))
    drawn = drawn + db.Region(end) if change > 0 else drawn - db.Region(end)
    cell.shapes(index).clear()
    cell.shapes(index).insert(drawn)

    after = bus_lengths(layout, cell, entry)
    assert after[text] == before[text] + change * step
    assert after["TA"] != after["TB"] or after["BA"] != after["BB"]


@pytest.mark.parametrize("steps, kept", [(2, True), (4, False), (-4, False)])
def test_moved_plate_about_one_grid_step(steps, kept):
    # Moving one of the two plates of A by n steps moves its centroid by n/2.
    layout, cell = built_capacitor("capacitor_array")
    step = round(kit.rule("grid") / layout.dbu)
    entry = sizing.entry("capacitor_array")
    outer = capacitor_plates(layout, cell, 2, entry)["A"][-1]
    mim = layout.layer(*kit.layer("MIM.drawing"))
    moved = [instance for instance in cell.each_inst() if instance.bbox_per_layer(mim) == outer]
    assert len(moved) == 1
    moved[0].transform(db.Trans(steps * step, 0))

    gap = centroid_gap(capacitor_plates(layout, cell, 2, entry))
    assert gap == abs(steps) * step / 2
    assert (gap <= step) == kept


# ----------------------------------------------------------------------------
# Signed-off mirror
# ----------------------------------------------------------------------------
def gate_count(layout, cell):
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("GatPoly.drawing"))))
    active = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("Activ.drawing"))))
    return (poly & active).merged().count()


def mirror_gates(entry):
    """Device and end-dummy gates that a mirror entry of sizing.py draws.

    A self-cascoded mirror has two cascode fingers on every mirror finger,
    and every row ends in one dummy finger on each side.
    """
    mirror = entry["fingers"] * (1 + entry["ratio"])
    devices = 3 * mirror if entry["cascode"] else mirror
    dummies = 2 * entry["rows"] if entry["dummies"] else 0
    return devices, dummies


def test_signed_off_mirror_gates(tmp_path):
    devices, dummy_gates = mirror_gates(sizing.CELLS["current_mirror"])

    result = klayout_run(BUILD, {"cells": "current_mirror", "out": tmp_path}, klayout_environment())
    gds = tmp_path / "current_mirror.gds"
    assert result.returncode == 0, f"build exit {result.returncode}\n{tail(result)}"
    assert gds.is_file(), f"build wrote no current_mirror.gds\n{tail(result)}"

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("current_mirror")
    assert top is not None, "no current_mirror cell in the GDS"

    # end dummies
    dummies = [layout.cell(f"current_mirror_dummy_{side}") for side in ("left", "right")]
    assert None not in dummies, "end dummy cells are missing"
    assert sum(gate_count(layout, dummy) for dummy in dummies) == dummy_gates

    # whole cell, flattened
    top.flatten(True)
    assert gate_count(layout, top) == devices + dummy_gates


# ----------------------------------------------------------------------------
# Signed-off pair
# ----------------------------------------------------------------------------
def test_signed_off_pair_gates(tmp_path):
    entry = sizing.CELLS["differential_pair"]

    result = klayout_run(BUILD, {"cells": "differential_pair", "out": tmp_path}, klayout_environment())
    gds = tmp_path / "differential_pair.gds"
    assert result.returncode == 0, f"build exit {result.returncode}\n{tail(result)}"

    layout = db.Layout()
    layout.read(str(gds))
    dummies = [layout.cell(f"differential_pair_dummy_{side}") for side in ("left", "right")]
    assert None not in dummies, "end dummy cells are missing"
    for dummy in dummies:
        assert gate_count(layout, dummy) == entry["dummies"]

    top = layout.cell("differential_pair")
    top.flatten(True)
    assert gate_count(layout, top) == 2 * entry["fingers"] + 2 * entry["dummies"]


def test_build_refuses_unknown_cell(tmp_path):
    result = klayout_run(BUILD, {"cells": "nokit_cell", "out": tmp_path}, klayout_environment())
    assert result.returncode != 0, f"build passed an unknown cell\n{tail(result)}"
    assert "no layout generator for cell 'nokit_cell'" in output(result)
    assert not list(tmp_path.glob("*.gds"))


# ----------------------------------------------------------------------------
# Poly-phase filter
# ----------------------------------------------------------------------------
# small parts, so that the draw is quick
FILTER = {"kind": "filter", "resistors": "resistors_rsil_interdigitated_full_well", "capacitors": "caps_guarded_interdigitated"}

FILTER_REFUSALS = {
    "filter_unknown_resistors":       ({"resistors": "nokit_resistors"},   r"resistors 'nokit_resistors' is not a cell of tafloc/sizing\.py"),
    "filter_unknown_capacitors":      ({"capacitors": "nokit_capacitors"}, r"capacitors 'nokit_capacitors' is not a cell of tafloc/sizing\.py"),
    "filter_capacitors_as_resistors": ({"resistors": "capacitor_array"},   r"resistors 'capacitor_array' is a capacitor_array, not a resistor_pair"),
    "filter_resistors_as_capacitors": ({"capacitors": "resistor_pair"},    r"capacitors 'resistor_pair' is a resistor_pair, not a capacitor_array"),
    "filter_filter_as_resistors":     ({"resistors": "polyphase_filter"},  r"resistors 'polyphase_filter' is a polyphase_filter, not a resistor_pair"),
    "filter_unguarded_capacitors":    ({"capacitors": "caps_no_dummies"},  r"capacitors 'caps_no_dummies' are not a guarded array"),
}

FILTER_PORTS = sizing.SENSOR["polyphase_filter"]["ports"]
PIN_METALS   = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")


@pytest.mark.parametrize("case", FILTER_REFUSALS)
def test_filter_refuses(tmp_path, case):
    change, message = FILTER_REFUSALS[case]
    assert_refused(*draw_case(tmp_path, FILTER, change, case), message)


def test_filter_draws_other_parts(tmp_path):
    result, gds = draw_case(tmp_path, FILTER, {}, "filter_small_parts")
    assert result.returncode == 0, tail(result)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("filter_small_parts")
    children = {layout.cell(index).name for index in top.each_child_cell()}
    assert {"filter_small_parts_resistors", "filter_small_parts_capacitors"} <= children


def built_filter():
    gds = GDS / "polyphase_filter.gds"
    assert gds.is_file(), f"{gds.relative_to(ROOT)} is missing: run make layouts"
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.cell("polyphase_filter")


def top_labels(layout, cell):
    """(text, metal, position) of every label drawn in CELL itself."""
    found = []
    for metal in PIN_METALS:
        for shape in cell.shapes(layout.layer(*kit.layer(f"{metal}.text"))).each():
            if shape.is_text():
                found.append((shape.text.string, metal, shape.text.trans.disp))
    return found


def test_filter_ports_labelled_once():
    layout, top = built_filter()
    labels = top_labels(layout, top)
    assert sorted(text for text, _, _ in labels) == sorted(FILTER_PORTS)

    # every label on drawn metal of its own layer
    for text, metal, point in labels:
        drawn = layer_region(layout, top, f"{metal}.drawing")
        spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert drawn.interacting(spot).count() == 1, text


def test_filter_parts_placed_unrotated():
    layout, top = built_filter()
    placed = {instance.cell.name: instance.trans for instance in top.each_inst()}
    assert set(placed) == {f"polyphase_filter_{part}" for part in sizing.SENSOR["polyphase_filter"]["parts"]}
    assert placed["polyphase_filter_resistors"] == db.Trans()
    assert placed["polyphase_filter_capacitors"].rot == 0 and not placed["polyphase_filter_capacitors"].is_mirror()


def test_filter_body_record():
    layout, top = built_filter()
    record = json.loads((GDS / "polyphase_filter.bodies.json").read_text())
    segments = sizing.entry(sizing.SENSOR["polyphase_filter"]["resistors"])["segments"]
    assert record["cell"] == "polyphase_filter"
    chains = {(item["start"], item["stop"]): item["bodies"] for item in record["resistors"]}
    assert set(chains) == {("DP", "OP"), ("DN", "ON")}

    # The bodies recorded are exactly the drawn ones, each inside the cell.
    frame = top.dbbox()
    drawn = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("PolyRes.drawing")))).merged()
    recorded = [db.DBox(*box) for boxes in [*chains.values(), record["dummies"]] for box in boxes]
    assert all(frame.contains(box.p1) and frame.contains(box.p2) for box in recorded)
    assert sorted(str(box.to_itype(layout.dbu)) for box in recorded) == sorted(str(polygon.bbox()) for polygon in drawn.each())
    assert [len(boxes) for boxes in chains.values()] == [segments, segments]


# ----------------------------------------------------------------------------
# Logic cells
# ----------------------------------------------------------------------------
LOGIC_CELLS = list(sizing.LOGIC)

LOGIC = {"kind": "inverter", "nmos": "lv_nmos", "pmos": "lv_pmos", "wn": 1, "wp": 2, "l": 0.13, "strength": 1}

STRENGTH = r"strength must be a whole number of fingers from 1 to 100, not "

LOGIC_REFUSALS = {
    "inverter_no_strength":         ({"strength": 0},                              STRENGTH + "0"),
    "inverter_fractional_strength": ({"strength": 1.5},                            STRENGTH + r"1\.5"),
    "inverter_too_many_fingers":    ({"strength": 101},                            STRENGTH + "101"),
    "inverter_hv_nmos":             ({"nmos": "hv_nmos"},                          r"nmos: flavour 'hv_nmos' is not an lv device"),
    "inverter_nmos_as_pmos":        ({"pmos": "lv_nmos"},                          r"pmos: flavour 'lv_nmos' is not pmos"),
    "inverter_width_under_via":     ({"wn": 0.285},                                r"wn = 0\.285 um leaves no room for a drain via \(0\.29 um at least\)"),
    "gate_no_strength":             ({"kind": "transmission_gate", "strength": 0}, STRENGTH + "0"),
    "gate_unknown_flavour":         ({"kind": "transmission_gate", "nmos": "lv_npn"}, r"unknown device flavour 'lv_npn'"),
    "gate_width_under_tracks":      ({"kind": "transmission_gate", "wp": 0.785},   r"wp = 0\.785 um leaves no room for the A and B tracks \(0\.79 um at least\)"),
}

# strengths that no cell of tafloc/sizing.py has
LOGIC_DRAWS = {
    "inverter_three_fingers": {"strength": 3},
    "gate_two_fingers":       {"kind": "transmission_gate", "strength": 2},
    "gate_three_fingers":     {"kind": "transmission_gate", "strength": 3},
}


def built(folder, names):
    """Layout, top cell and GDS path of each cell of NAMES, drawn by layout/build.py into FOLDER."""
    result = klayout_run(BUILD, {"cells": ",".join(names), "out": folder}, klayout_environment())
    assert result.returncode == 0, f"build exit {result.returncode}\n{tail(result)}"
    found = {}
    for name in names:
        layout = db.Layout()
        layout.read(str(folder / f"{name}.gds"))
        found[name] = (layout, layout.cell(name), folder / f"{name}.gds")
    return found


@pytest.fixture(scope="module")
def logic_cells(tmp_path_factory):
    return built(tmp_path_factory.mktemp("logic_cells"), LOGIC_CELLS)


@pytest.mark.parametrize("case", LOGIC_REFUSALS)
def test_logic_refuses(tmp_path, case):
    change, message = LOGIC_REFUSALS[case]
    assert_refused(*draw_case(tmp_path, LOGIC, change, case), message)


@pytest.mark.parametrize("case", LOGIC_DRAWS)
def test_logic_draws(tmp_path, case):
    result, gds = draw_case(tmp_path, LOGIC, LOGIC_DRAWS[case], case)
    assert result.returncode == 0, tail(result)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(case)
    assert gate_count(layout, top) == 2 * LOGIC_DRAWS[case]["strength"]
    assert sorted(text for text, _, _ in top_labels(layout, top)) == sorted(sizing.entry(LOGIC_DRAWS[case].get("kind", "inverter"))["ports"])


@pytest.mark.parametrize("name", LOGIC_CELLS)
def test_logic_pins_parts_and_gates(logic_cells, name):
    layout, top, gds = logic_cells[name]
    entry = sizing.entry(name)
    labels = top_labels(layout, top)
    assert sorted(text for text, _, _ in labels) == sorted(entry["ports"])
    for text, metal, _ in labels:
        pin(layout, top, metal, text)
    assert parts.missing_parts(gds, name) == []
    assert gate_count(layout, top) == 2 * entry["strength"]


def test_logic_cells_abut(logic_cells):
    # Every cell of one finger width has the same frame and rails, and its
    # rails and well run from edge to edge, so that neighbours share them.
    frames = {}
    for name, (layout, top, _) in logic_cells.items():
        box = top.bbox()
        rails = {net: pin(layout, top, "Metal1", net) for net in ("VSS", "VDD")}
        well = layer_region(layout, top, "NWell.drawing")
        assert box.left == 0 and box.bottom == 0, name
        assert well.count() == 1 and (well.bbox().left, well.bbox().right, well.bbox().top) == (0, box.right, box.top), name
        for net, rail in rails.items():
            assert (rail.left, rail.right) == (0, box.right), f"{name}: {net} rail"
        frames[name] = (box.height(), *((rail.bottom, rail.top) for rail in rails.values()))
    assert len(set(frames.values())) == 1, frames
    widths = {name: top.bbox().width() for name, (_, top, _) in logic_cells.items()}
    assert widths["inverter_x4"] > widths["inverter"], widths


# ----------------------------------------------------------------------------
# Drivers
# ----------------------------------------------------------------------------
DRIVER_CELLS = list(sizing.DRIVERS)

CHAINS = {"kind": "drive_chain", "nmos": "lv_nmos", "pmos": "lv_pmos", "wn": 1, "wp": 2, "l": 0.13, "stages": "1,3,8,24", "load": "6x6"}

STAGE = r"strength must be a whole number of fingers from 1 to 100, not "

DRIVER_REFUSALS = {
    "chain_no_stages":              ({"stages": ""},                                r"stages must list 1 to 6 inverter strengths, not \[\]"),
    "chain_seven_stages":           ({"stages": "1,1,2,2,4,4,8"},                   r"stages must list 1 to 6 inverter strengths"),
    "chain_stage_of_zero":          ({"stages": "1,0,8"},                           r"stage 2: " + STAGE + "0"),
    "chain_fractional_stage":       ({"stages": "1,1.5"},                           r"stage 2: " + STAGE + r"1\.5"),
    "chain_hv_pmos":                ({"pmos": "hv_pmos"},                           r"stage 1: pmos: flavour 'hv_pmos' is not an lv device"),
    "replica_no_stages":            ({"kind": "q_path_replica", "stages": ""},      r"stages must list 1 to 6 inverter strengths, not \[\]"),
    "replica_load_under_kit":       ({"kind": "q_path_replica", "load": "1.1x6"},   r"cap_cmim: w = 1\.1 um is outside the kit's 1\.14"),
    "replica_load_under_top_metal": ({"kind": "q_path_replica", "load": "6x2.395"}, r"cap_cmim: l = 2\.395 um gets a TopMetal1 plate of 1\.26 um"),
}

# stage lists and loads that no cell of tafloc/sizing.py has
DRIVER_DRAWS = {
    "chain_one_stage":       {"stages": "5"},
    "chain_six_stages":      {"stages": "1,2,4,8,16,32"},
    "replica_no_load":       {"kind": "q_path_replica", "stages": "2,6", "load": "none"},
    "replica_smallest_load": {"kind": "q_path_replica", "stages": "1,3", "load": "2.4x2.4"},
    "replica_tall_load":     {"kind": "q_path_replica", "stages": "1", "load": "3x20"},
}


def chain_count(entry):
    return 2 if entry["primitive"] == "drive_chain" else 1


def labels_below_top(layout, top):
    """Labels in the cells under TOP, which the chains leave to the top cell."""
    found = []
    for index in top.called_cells():
        for metal in PIN_METALS:
            found += [shape.text.string for shape in layout.cell(index).shapes(layout.layer(*kit.layer(f"{metal}.text"))).each() if shape.is_text()]
    return found


@pytest.fixture(scope="module")
def driver_cells(tmp_path_factory):
    return built(tmp_path_factory.mktemp("driver_cells"), DRIVER_CELLS)


@pytest.mark.parametrize("case", DRIVER_REFUSALS)
def test_drivers_refuse(tmp_path, case):
    change, message = DRIVER_REFUSALS[case]
    assert_refused(*draw_case(tmp_path, CHAINS, change, case), message)


@pytest.mark.parametrize("case", DRIVER_DRAWS)
def test_drivers_draw(tmp_path, case):
    result, gds = draw_case(tmp_path, CHAINS, DRIVER_DRAWS[case], case)
    assert result.returncode == 0, tail(result)
    settings = {**CHAINS, **DRIVER_DRAWS[case]}
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(case)
    strengths = [int(item) for item in settings["stages"].split(",")]
    assert gate_count(layout, top) == 2 * chain_count({"primitive": settings["kind"]}) * sum(strengths)
    assert sorted(text for text, _, _ in top_labels(layout, top)) == sorted(sizing.entry(settings["kind"])["ports"])
    assert plate_count(layout, top) == (settings["kind"] == "q_path_replica" and settings["load"] != "none")


@pytest.mark.parametrize("name", DRIVER_CELLS)
def test_driver_pins_parts_and_gates(driver_cells, name):
    layout, top, gds = driver_cells[name]
    entry = sizing.entry(name)
    labels = top_labels(layout, top)
    assert sorted(text for text, _, _ in labels) == sorted(entry["ports"])
    for text, metal, _ in labels:
        pin(layout, top, metal, text)
    assert not labels_below_top(layout, top)
    assert parts.missing_parts(gds, name) == []
    assert gate_count(layout, top) == 2 * chain_count(entry) * sum(entry["stages"])
    assert plate_count(layout, top) == (1 if entry.get("load") else 0)


@pytest.mark.parametrize("name", [name for name, entry in sizing.DRIVERS.items() if entry["primitive"] == "drive_chain"])
def test_drive_chain_rows_share_the_well(driver_cells, name):
    # the upper row mirrored onto the lower one, with one NWell and one VDD rail between them
    layout, top, _ = driver_cells[name]
    placed = {instance.cell.name: instance.trans for instance in top.each_inst()}
    assert not placed[f"{name}_chain_p"].is_mirror() and placed[f"{name}_chain_n"].is_mirror()
    assert layer_region(layout, top, "NWell.drawing").count() == 1
    vdd = pin(layout, top, "Metal1", "VDD")
    rails = layer_region(layout, top, "Metal1.drawing").interacting(db.Region(vdd))
    assert rails.count() == 1 and rails.bbox().width() == top.bbox().width()
