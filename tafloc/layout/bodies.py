# ----------------------------------------------------------------------------
# bodies.py   resistor body positions written beside the GDS
# ----------------------------------------------------------------------------
# Magic extracts every rsil body as a floating net that the tie-back step
# (tafloc.netlist.bodies) places on its segment. It reads the body boxes
# that the generator drew, in the order of each resistor's current, from
# build/gds/CELL.bodies.json. Standard library only.

import json

# cell name -> record, filled while a generator draws
RECORDS = {}


def record(cell, resistors, dummies):
    """Keep the bodies of CELL.

    RESISTORS maps a resistor name to (start net, stop net, boxes in the
    order of the current); DUMMIES holds the boxes of shorted dummy bodies.
    Boxes are (left, bottom, right, top) in um of the cell's frame.
    """
    RECORDS[cell] = {
        "cell": cell,
        "resistors": [
            {"name": name, "start": start, "stop": stop, "bodies": [list(map(_round, box)) for box in boxes]}
            for name, (start, stop, boxes) in resistors.items()
        ],
        "dummies": [list(map(_round, box)) for box in dummies],
    }
    return RECORDS[cell]


def placed(child, cell, x, y, nets, prefix=""):
    """Bodies of CHILD placed unrotated at (X, Y) in CELL, its nets renamed by NETS.

    A resistor takes PREFIX before its name, so that two instances stay apart.
    """
    found = RECORDS[child]
    resistors = {}
    for resistor in found["resistors"]:
        boxes = [(left + x, bottom + y, right + x, top + y) for left, bottom, right, top in resistor["bodies"]]
        resistors[prefix + resistor["name"]] = (nets[resistor["start"]], nets[resistor["stop"]], boxes)
    dummies = [(left + x, bottom + y, right + x, top + y) for left, bottom, right, top in found["dummies"]]
    return resistors, dummies


def write(cell, path):
    with open(path, "w") as handle:
        json.dump(RECORDS[cell], handle, indent=1)
        handle.write("\n")


def _round(value):
    return round(value, 4)
