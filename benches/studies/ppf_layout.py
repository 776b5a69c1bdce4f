# ----------------------------------------------------------------------------
# ppf_layout.py   candidate filters drawn for their area and bodies
# ----------------------------------------------------------------------------
# Run by ppf_study.py as: klayout -zz -r ppf_layout.py -rd candidates=FILE
# -rd out=FILE, with KLAYOUT_PATH set to the kit's klayout folder. Nothing
# is written but the JSON file OUT.
#
# The wider space at the faces between A and B is not offered by the
# resistor pair generator, so it is drawn by replacing the generator's
# position helper while it runs, and such a layout is unchecked by DRC and
# LVS. The grouped order is the generator's own pattern.
import json
import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from tafloc import kit, sizing  # noqa: E402
from tafloc.layout import arrangement, bodies, capacitor_array, polyphase_filter, resistor_pair  # noqa: E402
from tafloc.layout.draw import grid  # noqa: E402

ORIGINAL_POSITIONS = resistor_pair.positions


# ----------------------------------------------------------------------------
# Space beside the generator's own
# ----------------------------------------------------------------------------
def widened(extra):
    """positions() with EXTRA um added at every face between a unit of A and one of B."""
    def positions(order, chains, dummies, w, space, separated):
        found = ORIGINAL_POSITIONS(order, chains, dummies, w, space, separated)
        shift = 0.0
        previous = None
        moved = []
        for item, net, lefts in found:
            if isinstance(item, int):
                if previous is not None and order[previous] != order[item]:
                    shift = grid(shift + extra)
                previous = item
            moved.append((item, net, [grid(left + shift) for left in lefts]))
        return moved
    return positions


# ----------------------------------------------------------------------------
# Candidate
# ----------------------------------------------------------------------------
def box(cell):
    found = cell.dbbox()
    return [round(found.left, 4), round(found.bottom, 4), round(found.right, 4), round(found.top, 4)]


def draw(candidate):
    name = candidate["name"]
    resistors = dict(sizing.entry("resistor_pair"), l=candidate["l"], pattern=candidate["order"], well_fraction=candidate["fraction"])
    capacitors = dict(sizing.entry("capacitor_array"), w=candidate["plate"], l=candidate["plate"])
    sizing.ALL[f"{name}_r"] = resistors
    sizing.ALL[f"{name}_c"] = capacitors
    resistor_pair.positions = widened(candidate["extra"]) if candidate["extra"] else ORIGINAL_POSITIONS

    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = kit.entry()["technology"]
    found = {"name": name}
    try:
        cell = polyphase_filter.draw(layout, name, f"{name}_r", f"{name}_c")
        found["filter"] = box(cell)
    except Exception as error:  # the filter generator is new, so its parts are still measured
        found["filter_error"] = str(error)
        resistor_pair.draw(
            layout, f"{name}_resistors", resistors["resistor"], resistors["w"], resistors["l"], resistors["segments"],
            pattern=resistors["pattern"], dummies=resistors["dummies"], well_fraction=resistors["well_fraction"],
            ring_kind=resistors["ring"], ring_width=resistors["ring_width"],
        )
        capacitor_array.draw(
            layout, f"{name}_capacitors", capacitors["w"], capacitors["l"], capacitors["units"],
            pattern=capacitors["pattern"], dummies=capacitors["dummies"], strip=capacitors["strip"],
            shield=capacitors["shield"], ring_kind=capacitors["ring"], ring_width=capacitors["ring_width"],
        )
    found["resistors"] = box(layout.cell(f"{name}_resistors"))
    found["capacitors"] = box(layout.cell(f"{name}_capacitors"))

    # bodies in the resistor cell's frame, each with the bulk of its unit
    order = arrangement.resistor_units(resistors["segments"], resistors["pattern"], resistors["dummies"])
    chains = arrangement.resistor_chains(order, resistors["well_fraction"])
    record = bodies.RECORDS[f"{name}_resistors"]
    found["order"] = "".join(order)
    found["chains"] = {}
    for resistor in record["resistors"]:
        device = resistor["name"]
        wells = [over for _, over in chains[device] for _ in range(2)]
        found["chains"][device] = [{"box": body, "well": over} for body, over in zip(resistor["bodies"], wells)]
    found["dummies"] = record["dummies"]
    return found


def measured(path):
    """Bounding boxes of a drawn filter and its two parts, read from its GDS."""
    layout = pya.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    found = {"name": top.name, "filter": box(top)}
    for part in ("resistors", "capacitors"):
        cell = layout.cell(f"{top.name}_{part}")
        if cell is not None:
            found[part] = box(cell)
    return found


candidates = json.loads(Path(globals()["candidates"]).read_text())
results = {"candidates": [draw(candidate) for candidate in candidates["candidates"]]}
drawn = ROOT / "build" / "gds" / "polyphase_filter.gds"
if drawn.is_file():
    results["drawn"] = measured(drawn)
Path(globals()["out"]).write_text(json.dumps(results, indent=1) + "\n")
print(f"drew {len(results['candidates'])} candidates")
