# ----------------------------------------------------------------------------
# tie_back.py   resistor bodies tied back into Magic's netlist
# ----------------------------------------------------------------------------
# Magic extracts every poly resistor body a second time as a floating net,
# so the capacitance between bodies loads nothing. Each segment is split
# into two halves whose middle node takes its body. The kit's model already
# carries each body's capacitance to its bulk terminal, so the capacitance
# from a body to VSS and to its own bulk is dropped. Standard library only.

import argparse
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import kit, sizing
from ..checks.resistors import logical_lines, spice_value, split_card

# ----------------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------------
REPOSITORY = Path(__file__).resolve().parents[2]

RESISTOR_MODELS = frozenset(kind["model"] for kind in sizing.RESISTORS.values())
RAIL            = "VSS"
GROUND          = "0"

# Magic ties every floating net to node 0 through 1e15 ohm (Rfloat lines)
FLOATING_TIE    = 1e12      # ohm

# A body's net is named after a corner of its first tile, which lies on
# the edge of the drawn body box.
EDGE            = 1e-4      # um

# The halves share the segment's two contact ends and its heads, so each
# takes half of the model's end resistance and head length.
SHARED          = ("rzspec", "lhead")

EXIT_PASS   = 0
EXIT_FAIL   = 1
EXIT_ERROR  = 2

NAMED_POINT = re.compile(r"net_((?:n?\d+_?)+)")


class TieBackError(Exception):
    """The bodies of this cell cannot be tied back."""


@dataclass
class Segment:
    name:     str
    start:    str
    stop:     str
    bulk:     str
    model:    str
    words:    list
    line:     int
    resistor: str = ""
    index:    int = -1
    body:     str = ""


# ----------------------------------------------------------------------------
# Kit model
# ----------------------------------------------------------------------------
def model_defaults(model, keys=SHARED):
    """Default values of KEYS in the kit's subcircuit MODEL."""
    library = kit.path("models") / "resistors_mod.lib"
    text = library.read_text()
    block = re.search(rf"^\.subckt\s+{re.escape(model)}\s.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if block is None:
        raise TieBackError(f"no subcircuit {model} in {library}")
    found = {}
    for key in keys:
        values = re.findall(rf"(?:^|[\s+]){key}\s*=\s*([^\s]+)", block.group(0), re.MULTILINE)
        if len(values) != 1:
            raise TieBackError(f"{library}: {model} gives {key} {len(values)} times, expected once")
        found[key] = spice_value(values[0])
    return found


# ----------------------------------------------------------------------------
# Body positions
# ----------------------------------------------------------------------------
def named_points(net):
    """Every point (x, y) in um that a signoff net name such as net_90_44_n0_35 can spell.

    Decimal points are written as '_', so a name can be read more than one
    way. A fraction never ends in 0, which removes most readings.
    """
    match = NAMED_POINT.fullmatch(net)
    if match is None:
        return []
    words = match.group(1).split("_")

    def numbers(start):
        """(value, next word) for each number that starts at word START."""
        if start >= len(words):
            return []
        word = words[start]
        sign = -1.0 if word.startswith("n") else 1.0
        whole = word[1:] if sign < 0 else word
        if not whole.isdigit() or (len(whole) > 1 and whole.startswith("0")):
            return []
        found = [(sign * float(whole), start + 1)]
        if start + 1 < len(words):
            fraction = words[start + 1]
            if fraction.isdigit() and not fraction.endswith("0"):
                found.append((sign * float(f"{whole}.{fraction}"), start + 2))
        return found

    points = []
    for x, middle in numbers(0):
        for y, end in numbers(middle):
            if end == len(words):
                points.append((x, y))
    return points


def holding(boxes, net):
    """Indices of the boxes that hold a point which NET's name can spell."""
    found = set()
    for x, y in named_points(net):
        for index, (left, bottom, right, top) in enumerate(boxes):
            if left - EDGE <= x <= right + EDGE and bottom - EDGE <= y <= top + EDGE:
                found.add(index)
    return found


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise TieBackError(f"body record {path} not found (draw the layout first)")
    try:
        record = json.loads(path.read_text())
        chains = [(item["name"], item["start"], item["stop"], [tuple(map(float, box)) for box in item["bodies"]]) for item in record["resistors"]]
        dummies = [tuple(map(float, box)) for box in record["dummies"]]
    except (ValueError, KeyError, TypeError) as error:
        raise TieBackError(f"cannot read body record {path} ({error})") from None
    for name, _, _, boxes in chains:
        if not boxes:
            raise TieBackError(f"{path}: resistor {name} has no bodies")
    for box in [box for *_, boxes in chains for box in boxes] + dummies:
        if len(box) != 4 or not all(math.isfinite(value) for value in box) or box[0] >= box[2] or box[1] >= box[3]:
            raise TieBackError(f"{path}: {list(box)} is not a box")
    return record.get("cell"), chains, dummies


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def read_extracted(path, cell):
    """Subcircuit CELL of Magic's netlist as (ports, segments, capacitors, floating nets, other lines)."""
    path = Path(path)
    if not path.is_file():
        raise TieBackError(f"extracted netlist {path} not found (run signoff extract)")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise TieBackError(f"cannot read {path} ({error})") from None

    ports = None
    ended = False
    segments, capacitors, floating, others = [], [], set(), []
    names = set()
    for number, line in logical_lines(text):
        where = f"{path}:{number}"
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if ports is not None:
                raise TieBackError(f"{where}: a second subcircuit; Magic's netlist holds one")
            if len(words) < 2 or words[1] != cell:
                raise TieBackError(f"{where}: subcircuit {words[1] if len(words) > 1 else '?'} is not {cell}")
            ports = words[2:]
            continue
        if ports is None or ended:
            raise TieBackError(f"{where}: '{line}' lies outside the subcircuit {cell}")
        if head == ".ends":
            ended = True
            continue
        name = words[0]
        if name.lower() in names:
            raise TieBackError(f"{where}: element {name} is given twice")
        names.add(name.lower())
        kind = head[0]
        if kind == "x":
            positional, parameters = split_card(line)
            if parameters is None or len(positional) < 3:
                raise TieBackError(f"{where}: cannot read '{line}'")
            if positional[-1].lower() in RESISTOR_MODELS:
                if len(positional) != 5:
                    raise TieBackError(f"{where}: resistor {name} has {len(positional) - 2} nodes, expected 3")
                segments.append(Segment(name, *positional[1:4], positional[4].lower(), words, number))
            else:
                # A transistor or diode of the kit, passed on unchanged on
                # purpose: the sign-off LVS of the tied netlist compares it.
                others.append(line)
        elif kind == "c":
            value = two_terminal(words, where, "capacitor")
            if not value >= 0.0:
                raise TieBackError(f"{where}: capacitor {name} has value {words[3]}")
            capacitors.append((name, words[1], words[2], value))
        elif kind == "r":
            value = two_terminal(words, where, "resistor")
            if GROUND in words[1:3] and value >= FLOATING_TIE:
                floating.add(words[2] if words[1] == GROUND else words[1])
            else:
                # A real resistor, passed on unchanged on purpose too.
                others.append(line)
        else:
            # Magic writes no other element, so any other is refused.
            raise TieBackError(f"{where}: element '{line}' is not one Magic writes")
    if ports is None:
        raise TieBackError(f"{path}: no subcircuit {cell}")
    if not ended:
        raise TieBackError(f"{path}: subcircuit {cell} has no .ends")
    return ports, segments, capacitors, floating, others


def two_terminal(words, where, kind):
    """Value of a plain capacitor or resistor line, NAME NODE NODE VALUE."""
    if len(words) != 4:
        raise TieBackError(f"{where}: cannot read {kind} '{' '.join(words)}'")
    try:
        return spice_value(words[3])
    except ValueError:
        raise TieBackError(f"{where}: {kind} {words[0]} has unreadable value {words[3]}") from None


# ----------------------------------------------------------------------------
# Placing
# ----------------------------------------------------------------------------
def chain(segments, name, start, stop, count):
    """The segments of resistor NAME in the order of its current, from net START to STOP."""
    found = []
    net = start
    used = set()
    while net != stop:
        touching = [segment for segment in segments if id(segment) not in used and net in (segment.start, segment.stop)]
        if len(touching) != 1:
            raise TieBackError(
                f"resistor {name}: {len(touching)} segments continue from net {net} after {len(found)}, expected one"
            )
        segment = touching[0]
        used.add(id(segment))
        found.append(segment)
        net = segment.stop if segment.start == net else segment.start
        if len(found) > count:
            break
    if len(found) != count:
        raise TieBackError(f"resistor {name}: {len(found)} segments from {start} to {stop}, the layout draws {count}")
    return found


def place(segments, floating, chains, dummies):
    """Give every segment its body net, or raise TieBackError."""
    shorted = [segment for segment in segments if segment.start == segment.stop]
    active = [segment for segment in segments if segment.start != segment.stop]

    ordered = []
    for name, start, stop, boxes in chains:
        for index, segment in enumerate(chain(active, name, start, stop, len(boxes))):
            segment.resistor, segment.index = name, index
            ordered.append((segment, boxes[index]))
    left = [segment.name for segment in active if not segment.resistor]
    if left:
        raise TieBackError(f"segments {', '.join(left)} lie on no resistor of the body record")
    if len(shorted) != len(dummies):
        raise TieBackError(f"{len(shorted)} shorted segments, the layout draws {len(dummies)} dummies")
    if len({(segment.start, segment.bulk) for segment in shorted}) > 1:
        raise TieBackError("dummies are shorted to different nets, so their bodies cannot be told apart")

    boxes = [box for _, box in ordered] + list(dummies)
    owners = [segment for segment, _ in ordered] + shorted
    taken = {}
    for net in sorted(floating):
        found = holding(boxes, net)
        if len(found) != 1:
            where = "no body box" if not found else f"{len(found)} body boxes"
            raise TieBackError(f"floating net {net} lies in {where}")
        index = found.pop()
        if index in taken:
            raise TieBackError(f"floating nets {taken[index]} and {net} lie in the same body box {list(boxes[index])}")
        taken[index] = net
    missing = [owners[index].name for index in range(len(boxes)) if index not in taken]
    if missing:
        raise TieBackError(f"segments {', '.join(missing)} have no floating body net")
    for index, net in taken.items():
        owners[index].body = net
    return ordered, shorted


def middle(segment):
    return f"{segment.resistor.lower()}_body_{segment.index + 1}"


def tie_back(cell, extracted, record):
    """Magic's netlist of CELL with every body tied back, as text, and the attached capacitance."""
    record_cell, chains, dummies = read_record(record)
    if record_cell not in (None, cell):
        raise TieBackError(f"body record {record} is of cell {record_cell}, not {cell}")
    ports, segments, capacitors, floating, others = read_extracted(extracted, cell)
    ordered, shorted = place(segments, floating, chains, dummies)

    # where each body goes
    node = {}
    for segment, _ in ordered:
        node[segment.body] = middle(segment)
    for segment in shorted:
        node[segment.body] = segment.start
    taken = {net for segment in segments for net in (segment.start, segment.stop, segment.bulk)} | set(ports)
    clashing = sorted(set(node.values()) & taken - {segment.start for segment in shorted})
    if clashing:
        raise TieBackError(f"middle nodes {', '.join(clashing)} are nets of the extracted cell already")
    owner = {segment.body: segment for segment, _ in ordered}
    owner.update({segment.body: segment for segment in shorted})

    lines = [f"* {cell}, extracted by Magic, rsil and rppd bodies tied back by tafloc.netlist.tie_back", f".subckt {cell} {' '.join(ports)}"]
    lines += [" ".join(segment.words) for segment in shorted]
    defaults = {}
    for segment, _ in ordered:
        if segment.model not in defaults:
            defaults[segment.model] = model_defaults(segment.model)
        lines += halves(segment, defaults[segment.model])
    lines += others

    kept, dropped = {}, {}
    for name, first, second, value in capacitors:
        ends = []
        for net in (first, second):
            ends.append(node.get(net, net))
        bodies = [owner[net] for net in (first, second) if net in owner]
        own = {RAIL, GROUND} | {segment.bulk for segment in bodies}
        if ends[0] == ends[1] or (len(bodies) == 1 and ({first, second} - {bodies[0].body}) & own):
            dropped[name] = value
            continue
        kept[name] = (ends[0], ends[1], value)
        lines.append(f"{name} {ends[0]} {ends[1]} {value:.6g}")
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n", kept, dropped


def halves(segment, defaults):
    """Two SPICE lines for SEGMENT split at its middle node."""
    name, start, stop, bulk, model = segment.words[:5]
    positional, parameters = split_card(" ".join(segment.words))
    if parameters is None or "l" not in parameters:
        raise TieBackError(f"segment {segment.name} has no length")
    for key in SHARED:
        if key in parameters:
            raise TieBackError(f"segment {segment.name} sets {key} already")
    length = spice_value(parameters["l"])
    rest = [f"{key}={value}" for key, value in parameters.items() if key != "l"]
    shared = [f"{key}={defaults[key] / 2:.6g}" for key in SHARED]
    centre = middle(segment)
    return [
        " ".join([f"{name}a", start, centre, bulk, model, f"l={length / 2 * 1e6:.6g}u", *rest, *shared]),
        " ".join([f"{name}b", centre, stop, bulk, model, f"l={length / 2 * 1e6:.6g}u", *rest, *shared]),
    ]


# ----------------------------------------------------------------------------
# Configurations
# ----------------------------------------------------------------------------
def holds_bodies(name):
    entry = sizing.ALL.get(name, {})
    return entry.get("primitive") == "resistor_pair" or "resistors" in entry


def tied_cells(config, out="build/bodies"):
    """Cells of CONFIG signed off on their tied-back netlists, each named there as $tied_CELL."""
    path = Path(config)
    try:
        with path.open("rb") as handle:
            settings = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TieBackError(f"cannot read {path} ({error})") from None
    listed = settings.get("library", {}).get("cells", [])
    given = {cell.get("name"): cell.get("extracted") for cell in settings.get("cell", [])}
    variables = settings.get("vars", {})

    found = []
    for name in listed:
        if not holds_bodies(name):
            if given.get(name):
                raise TieBackError(f"{path}: {name} holds no resistor bodies but names the netlist {given[name]}")
            continue
        key = f"tied_{name}"
        if given.get(name) != f"${key}":
            raise TieBackError(f"{path}: {name} holds resistor bodies, so its extracted netlist must be ${key}")
        wanted = f"{out}/{name}.spice"
        if variables.get(key) != wanted:
            raise TieBackError(f"{path}: [vars] {key} must be {wanted}")
        found.append(name)
    return found


# ----------------------------------------------------------------------------
# Entry point
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tafloc.netlist.tie_back", description="Tie resistor bodies back into Magic's netlists.")
    parser.add_argument("--extracted", default="build/extracted", help="folder of signoff extract's netlists")
    parser.add_argument("--gds", default="build/gds", help="folder of the layouts and their body records")
    parser.add_argument("--out", default="build/bodies", help="output folder")
    parser.add_argument("--list", metavar="CONFIG", help="print the cells of CONFIG that are signed off tied back, and stop")
    parser.add_argument("cells", nargs="*", metavar="CELL")
    arguments = parser.parse_args(argv)
    if arguments.list:
        try:
            print(*tied_cells(arguments.list, arguments.out))
        except TieBackError as error:
            print(error, file=sys.stderr)
            return EXIT_ERROR
        return EXIT_PASS
    if not arguments.cells:
        parser.error("name at least one cell")

    status = EXIT_PASS
    for cell in arguments.cells:
        try:
            text, kept, dropped = tie_back(cell, Path(arguments.extracted) / f"{cell}.spice", Path(arguments.gds) / f"{cell}.bodies.json")
        except TieBackError as error:
            print(f"{cell}: {error}", file=sys.stderr)
            status = EXIT_ERROR
            continue
        folder = Path(arguments.out)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{cell}.spice").write_text(text)
        attached = sum(value for *_, value in kept.values()) * 1e15
        print(f"{cell}: bodies tied back, {attached:.1f} fF kept, {sum(dropped.values()) * 1e15:.1f} fF to VSS and own bulks dropped -> {folder / f'{cell}.spice'}")
    return status


if __name__ == "__main__":
    sys.exit(main())
