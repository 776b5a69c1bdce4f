# ----------------------------------------------------------------------------
# resistors.py   segment check of resistor pairs against the layout
# ----------------------------------------------------------------------------
# The sign-off LVS compares each resistor after merging its segments in
# series, so it sees neither their order nor a length error within 1 % of
# the whole, and it compares no bulk terminal. Each segment is compared here.
# Standard library only.

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from tafloc import sizing
from tafloc.checks import entry_field

# ----------------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------------
REPOSITORY = Path(__file__).resolve().parents[2]

# rhigh is a kit resistor that sizing offers no cell of. It is read like the
# others, so that an rhigh body in a layout is reported as a model mismatch.
RESISTOR_MODELS = frozenset({*(kind["model"] for kind in sizing.RESISTORS.values()), "rhigh"})

CHAINS        = (("A", "IA", "OA"), ("B", "IB", "OB"))
BULK_NETS     = ("WA", "WB", "VSS")
RAIL          = "VSS"
TOLERANCE     = 2.5e-9    # m, half the kit's 5 nm grid, on w and l
FAULTS_SHOWN  = 4

# Magic ties every floating net to node 0 through 1e15 ohm (Rfloat lines).
# Any smaller R element is a real resistor that no chain would see.
FLOATING_TIE  = 1e12      # ohm

EXIT_PASS   = 0
EXIT_FAIL   = 1
EXIT_ERROR  = 2

SCALES = {
    "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
    "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12, "mil": 25.4e-6,
}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[fpnumkgt])?", re.IGNORECASE)


class ResistorCheckError(Exception):
    """The check could not be run on these netlists."""


@dataclass(eq=False)
class Resistor:
    name:   str
    start:  str
    stop:   str
    bulk:   str
    model:  str
    w:      float
    l:      float
    m:      int
    line:   int

    def nets(self):
        return f"{self.start} {self.stop} {self.bulk}"

    def is_dummy(self):
        return all(net.upper() == RAIL for net in (self.start, self.stop, self.bulk))


@dataclass
class Netlist:
    path:       Path
    kind:       str
    name:       str
    ports:      list
    resistors:  list = field(default_factory=list)

    def dummies(self):
        return [device for device in self.resistors if device.is_dummy()]


@dataclass
class Result:
    name:       str
    segments:   dict
    dummies:    int
    faults:     list


# ----------------------------------------------------------------------------
# SPICE reading
# ----------------------------------------------------------------------------
def spice_value(text):
    """Read a SPICE number such as 0.5u, '86u', 8e-06 or 1e15."""
    if len(text) >= 2 and text[0] == text[-1] and text[0] in "'\"":
        text = text[1:-1]
    match = NUMBER.fullmatch(text)
    if match is None:
        raise ValueError(text)
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(text):
    """Return (line number, text) with '+' continuations joined and comments removed."""
    joined = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = re.split(r";|\s\$", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ResistorCheckError(f"line {number} continues no line")
            joined[-1][1] += " " + line[1:].strip()
            continue
        joined.append([number, line])
    return [(number, line) for number, line in joined]


def split_card(line):
    """Split an element line into positional tokens and a lower-case parameter dict.

    A parameter given twice is returned as None, so that the caller rejects it.
    """
    line = re.sub(r"\s*=\s*", "=", line)
    positional, parameters = [], {}
    for token in line.split():
        if "=" in token:
            key, value = token.split("=", 1)
            key = key.lower()
            parameters[key] = None if key in parameters else value
        elif parameters:
            return positional, None
        else:
            positional.append(token)
    return positional, parameters


def read_resistor(line, number, where):
    """Parse one X line with a resistor model, or raise ResistorCheckError."""
    positional, parameters = split_card(line)
    name = positional[0]
    if parameters is None:
        raise ResistorCheckError(f"{where}: cannot read device {name}, a node follows a parameter")
    for key, value in parameters.items():
        if value is None:
            raise ResistorCheckError(f"{where}: device {name} gives {key} twice")
    if len(positional) != 5:
        raise ResistorCheckError(
            f"{where}: device {name} has {len(positional) - 2} nodes, a resistor needs 3 (from, to, bulk)"
        )

    sizes = {}
    for key in ("w", "l"):
        if key not in parameters:
            raise ResistorCheckError(f"{where}: device {name} has no {key}")
        try:
            sizes[key] = spice_value(parameters[key])
        except ValueError:
            raise ResistorCheckError(f"{where}: device {name} has unreadable {key}={parameters[key]}") from None
        if not sizes[key] > 0.0:
            raise ResistorCheckError(f"{where}: device {name} has {key}={parameters[key]}, not a positive size")

    multiplier = parameters.get("m", "1")
    try:
        count = spice_value(multiplier)
    except ValueError:
        raise ResistorCheckError(f"{where}: device {name} has unreadable m={multiplier}") from None
    if count != int(count) or count < 1:
        raise ResistorCheckError(f"{where}: device {name} has m={multiplier}, not a whole number of at least 1")

    start, stop, bulk, model = positional[1:]
    return Resistor(name, start, stop, bulk, model.lower(), sizes["w"], sizes["l"], int(count), number)


def read_netlist(path, name, kind):
    """Read subckt NAME of a SPICE file and return its resistors.

    Capacitors and floating-net ties are skipped. Any other element,
    including an X line of a model that is not a resistor, stops the check,
    because a device this reader does not know could carry current.
    """
    path = Path(path)
    if not path.exists():
        raise ResistorCheckError(f"file {path} not found")
    if not path.is_file():
        raise ResistorCheckError(f"{path} is not a regular file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ResistorCheckError(f"cannot read {path} ({error})") from None

    found = []
    netlist = None
    current = None
    names = set()
    for number, line in logical_lines(text):
        where = f"{path}:{number}"
        words = line.split()
        keyword = words[0].lower()

        # Subckt boundaries
        if keyword == ".subckt":
            if current is not None:
                raise ResistorCheckError(f"{where}: .subckt inside subckt {current}")
            if len(words) < 2:
                raise ResistorCheckError(f"{where}: .subckt without a name")
            current = words[1]
            found.append(current)
            if current.lower() == name.lower():
                if netlist is not None:
                    raise ResistorCheckError(f"{path} defines subckt {name} twice")
                ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
                netlist = Netlist(path, kind, name, ports)
            continue
        if keyword == ".ends":
            if current is None:
                raise ResistorCheckError(f"{where}: .ends without .subckt")
            current = None
            continue
        if current is None or current.lower() != name.lower() or keyword.startswith("."):
            continue

        # Elements of the cell
        device = words[0]
        if device.lower() in names:
            raise ResistorCheckError(f"{where}: device {device} is defined twice")
        names.add(device.lower())
        element = keyword[0]
        if element == "c":
            continue
        if element == "r":
            if len(words) >= 4 and words[2] == "0":
                try:
                    value = spice_value(words[3])
                except ValueError:
                    value = 0.0
                if value >= FLOATING_TIE:
                    continue
            raise ResistorCheckError(f"{where}: element {device} is a bare resistor, which no chain can hold")
        if element == "x":
            positional, _ = split_card(line)
            model = positional[-1].lower() if len(positional) > 1 else ""
            if model in RESISTOR_MODELS:
                netlist.resistors.append(read_resistor(line, number, where))
                continue
            raise ResistorCheckError(f"{where}: device {device} of model {model or '(none)'} is not a resistor")
        raise ResistorCheckError(f"{where}: element {device} is not a resistor or capacitor")

    if current is not None:
        raise ResistorCheckError(f"{path}: subckt {current} has no .ends")
    if netlist is None:
        others = ", ".join(found) if found else "none"
        raise ResistorCheckError(f"{path} has no subckt {name} (subckts: {others})")
    if not netlist.resistors:
        raise ResistorCheckError(f"{path}: subckt {name} holds no resistor")
    return netlist


# ----------------------------------------------------------------------------
# Chain tracing
# ----------------------------------------------------------------------------
def terminal_map(netlist):
    """Return {net: [(device, side)]} over the from and to terminals of every resistor but the dummies."""
    terminals = {}
    for device in netlist.resistors:
        if device.is_dummy():
            continue
        for side, net in enumerate((device.start, device.stop)):
            terminals.setdefault(net.lower(), []).append((device, side))
    return terminals


def trace_chain(netlist, label, start, stop):
    """Follow resistor LABEL from port START to port STOP.

    Return the devices in the order of the current and a list of faults.
    Every net on the way must join exactly two resistor terminals, and the
    two ports exactly one each.
    """
    ports = {port.lower(): port for port in netlist.ports}
    for port in (start, stop):
        if port.lower() not in ports:
            return [], [f"{label}: {port} is not a port of the {netlist.kind}"]

    terminals = terminal_map(netlist)
    first = terminals.get(start.lower(), [])
    if not first:
        return [], [f"{label}: no resistor at {start} in the {netlist.kind}"]
    if len(first) > 1:
        return [], [f"{label}: branches at {start} in the {netlist.kind} ({names_of(first)})"]

    chain, faults = [], []
    device, side = first[0]
    while True:
        if device in chain:
            faults.append(f"{label}: loops through {device.name} in the {netlist.kind}")
            break
        chain.append(device)
        reached = device.stop if side == 0 else device.start
        net = reached.lower()
        joined = terminals[net]

        if net == stop.lower():
            if len(joined) > 1:
                faults.append(f"{label}: branches at {stop} in the {netlist.kind} ({names_of(joined)})")
            break
        if net in ports:
            faults.append(f"{label}: reaches {ports[net]} instead of {stop} in the {netlist.kind}")
            break
        if len(joined) == 1:
            faults.append(f"{label}: ends at {reached} after {device.name} in the {netlist.kind}")
            break
        if len(joined) > 2:
            faults.append(f"{label}: branches at {reached} in the {netlist.kind} ({names_of(joined)})")
            break

        arrived = (device, 1 - side)
        device, side = next(entry for entry in joined if entry != arrived)
    return chain, faults


def names_of(entries):
    return ", ".join(sorted({device.name for device, _ in entries}))


# ----------------------------------------------------------------------------
# Segment comparison
# ----------------------------------------------------------------------------
def size_fault(where, key, drawn, wanted):
    """Fault text when a drawn size is more than TOLERANCE off the schematic, else None."""
    # Both views are on the kit's grid, so sizes must agree to half a step.
    # A relative limit of 1 % would let one 5 nm step through at w = 0.5 um.
    if abs(drawn - wanted) <= TOLERANCE * (1.0 + 1e-9):
        return None
    offset = 100.0 * (drawn - wanted) / wanted
    return f"{where}: {key} {drawn * 1e6:.4g} um in the layout, {wanted * 1e6:.4g} um in the schematic ({offset:+.2f} %)"


def compare_chains(label, schematic, extracted, bulk_nets):
    """Compare two chains from the input end and return the faults."""
    faults = []
    if len(schematic) != len(extracted):
        faults.append(f"{label}: {len(extracted)} segments in the layout, {len(schematic)} in the schematic")

    for number, (wanted, drawn) in enumerate(zip(schematic, extracted), start=1):
        where = f"{label} segment {number}"
        if drawn.model != wanted.model:
            faults.append(f"{where}: model {drawn.model} in the layout, {wanted.model} in the schematic")
        for key in ("w", "l"):
            fault = size_fault(where, key, getattr(drawn, key), getattr(wanted, key))
            if fault:
                faults.append(fault)
        if drawn.m != wanted.m:
            faults.append(f"{where}: m={drawn.m} in the layout, m={wanted.m} in the schematic")
        for device, kind in ((wanted, "schematic"), (drawn, "layout")):
            if device.bulk.upper() not in bulk_nets:
                faults.append(f"{where}: bulk {device.bulk} in the {kind} ({device.name}) is not one of {', '.join(bulk_nets)}")
        if drawn.bulk.upper() != wanted.bulk.upper():
            faults.append(f"{where}: bulk {drawn.bulk} in the layout ({drawn.name}), {wanted.bulk} in the schematic ({wanted.name})")
    return faults


# ----------------------------------------------------------------------------
# Cell check
# ----------------------------------------------------------------------------
def expected_dummies(name, cells=None):
    """Return the number of dummy segments of cell NAME, two per side count."""
    count = entry_field(name, "dummies", cells, ResistorCheckError)
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ResistorCheckError(f"sizing.ALL[{name!r}]['dummies'] is {count!r}, not a whole number")
    return 2 * count


def check_cell(name, schematic_path, extracted_path, cells=None):
    """Compare the resistor chains of cell NAME. ResistorCheckError when it cannot run."""
    dummies = expected_dummies(name, cells)
    schematic = read_netlist(schematic_path, name, "schematic")
    extracted = read_netlist(extracted_path, name, "layout")

    faults, segments, used = [], {}, {"schematic": set(), "layout": set()}
    for label, start, stop in CHAINS:
        chains = {}
        for netlist in (schematic, extracted):
            chain, found = trace_chain(netlist, label, start, stop)
            chains[netlist.kind] = chain
            used[netlist.kind].update(device.name for device in chain)
            faults += found
        if chains["schematic"] and chains["layout"]:
            bulk_nets = [net for net in BULK_NETS if net in {port.upper() for port in schematic.ports}]
            faults += compare_chains(label, chains["schematic"], chains["layout"], bulk_nets)
        segments[label] = len(chains["layout"])

    # Devices off every chain
    for netlist in (schematic, extracted):
        for device in netlist.resistors:
            if device.name not in used[netlist.kind] and not device.is_dummy():
                faults.append(f"{device.name} ({device.nets()}) in the {netlist.kind} is on no chain")

    # Dummies
    # The netlist writers leave the dummies out of the schematic, so it may
    # list none of them.
    drawn = len(extracted.dummies())
    if drawn != dummies:
        faults.append(f"{drawn} dummies in the layout, sizing promises {dummies}")
    listed = len(schematic.dummies())
    if listed not in (0, dummies):
        faults.append(f"{listed} dummies in the schematic, sizing promises {dummies}")

    return Result(name, segments, drawn, faults)


def report_line(result):
    """Format the one-line verdict of a cell."""
    if not result.faults:
        chains = " and ".join(f"{label} {count}" for label, count in result.segments.items())
        return f"{result.name}: resistors ok ({chains} segments, {result.dummies} dummies)"

    shown = "; ".join(result.faults[:FAULTS_SHOWN])
    more = len(result.faults) - FAULTS_SHOWN
    label = "mismatch" if len(result.faults) == 1 else f"{len(result.faults)} mismatches"
    return f"{result.name}: {label}: {shown}" + (f"; and {more} more" if more > 0 else "")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    """Check every cell given. Exit 0 on a match, 1 on a mismatch, 2 on an error."""
    parser = argparse.ArgumentParser(
        prog="python -m tafloc.checks.resistors",
        description="Compare the resistor segments of the schematic and the extracted layout.",
    )
    parser.add_argument("cells", nargs="+", help="cell name, read from cells/CELL.spice and build/magic/CELL.spice")
    parser.add_argument("--schematic", help="schematic netlist of the one cell given")
    parser.add_argument("--extracted", help="extracted netlist of the one cell given")
    arguments = parser.parse_args(argv)
    if (arguments.schematic or arguments.extracted) and len(arguments.cells) != 1:
        parser.error("--schematic and --extracted take exactly one cell")

    status = EXIT_PASS
    for name in arguments.cells:
        schematic = arguments.schematic or REPOSITORY / "cells" / f"{name}.spice"
        extracted = arguments.extracted or REPOSITORY / "build" / "magic" / f"{name}.spice"

        try:
            result = check_cell(name, schematic, extracted)
        except ResistorCheckError as error:
            print(f"{name}: error: {error}")
            status = EXIT_ERROR
            continue
        except Exception as error:
            print(f"{name}: error: check crashed ({type(error).__name__}: {error})")
            status = EXIT_ERROR
            continue

        print(report_line(result))
        if result.faults and status == EXIT_PASS:
            status = EXIT_FAIL

    return status


if __name__ == "__main__":
    sys.exit(main())
