# ----------------------------------------------------------------------------
# parts.py   named-part check of guard rings and dummies
# ----------------------------------------------------------------------------
# Every part PART that sizing.ALL[NAME]["parts"] promises must be a child
# cell NAME_PART placed directly in the top cell NAME and holding shapes.

import argparse
import sys
from pathlib import Path

from tafloc.checks import entry_field

# ----------------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------------
GDS_HEADER = b"\x00\x06\x00\x02"    # HEADER record, length 6, two-byte integer

DRAWN_SHAPES = ("SBoxes", "SPolygons", "SPaths")

EXIT_PASS   = 0
EXIT_FAIL   = 1
EXIT_ERROR  = 2


class PartCheckError(Exception):
    """The check could not be run on this file or cell."""


# ----------------------------------------------------------------------------
# Promised parts
# ----------------------------------------------------------------------------
def promised_parts(name, cells=None):
    """Return the part names that cell NAME promises in sizing.ALL."""
    parts = entry_field(name, "parts", cells, PartCheckError)
    if not isinstance(parts, (list, tuple)) or not all(isinstance(part, str) and part for part in parts):
        raise PartCheckError(f"sizing.ALL[{name!r}]['parts'] is not a list of names")
    if len(set(parts)) != len(parts):
        raise PartCheckError(f"sizing.ALL[{name!r}]['parts'] repeats a name")

    return list(parts)


# ----------------------------------------------------------------------------
# GDS reading
# ----------------------------------------------------------------------------
def read_gds(path):
    """Read a GDS file with klayout.db and return the layout."""
    path = Path(path)

    try:
        import klayout.db as db
    except ImportError as error:
        raise PartCheckError(f"klayout Python module not available ({error})") from None

    if not path.exists():
        raise PartCheckError(f"file {path} not found")
    if not path.is_file():
        raise PartCheckError(f"{path} is not a regular file")

    # KLayout detects the format by content and will also read OASIS, CIF or
    # DXF, so the GDS header is checked here before the reader sees the file.
    try:
        with path.open("rb") as stream:
            header = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise PartCheckError(f"cannot open {path} ({error.strerror})") from None
    if header != GDS_HEADER:
        raise PartCheckError(f"{path} is not a GDS file (no GDS header record)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).split(", in file")[0].split(" in Layout.read")[0]
        raise PartCheckError(f"{path} is not a readable GDS file ({reason})") from None

    return layout


def find_top_cell(layout, name):
    """Return the unique top cell, which must be named NAME."""
    tops = layout.top_cells()

    if not tops:
        raise PartCheckError("layout has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise PartCheckError(f"top cell is not unique ({names})")
    if tops[0].name != name:
        raise PartCheckError(f"top cell is {tops[0].name}, expected {name}")

    return tops[0]


def holds_shapes(layout, cell):
    """True when the cell or a cell below it holds a box, polygon or path."""
    import klayout.db as db

    flags = 0
    for kind in DRAWN_SHAPES:
        flags |= getattr(db.Shapes, kind)

    for layer in layout.layer_indexes():
        shapes = cell.begin_shapes_rec(layer)
        shapes.shape_flags = flags
        if not shapes.at_end():
            return True
    return False


# ----------------------------------------------------------------------------
# Part check
# ----------------------------------------------------------------------------
def part_states(path, name=None, cells=None):
    """Return {part cell name: state} for every part the cell promises.

    The state is "ok", "absent" (no such cell in the layout), "nested" (the
    cell exists but is not a direct child of the top cell) or "empty" (no
    boxes, polygons or paths in it or below it). NAME defaults to the file
    stem. PartCheckError is raised when the check cannot be run.
    """
    path = Path(path)
    name = path.stem if name is None else name

    parts = promised_parts(name, cells)
    layout = read_gds(path)
    top = find_top_cell(layout, name)

    children = {layout.cell(index).name for index in top.each_child_cell()}

    states = {}
    for part in parts:
        part_name = f"{name}_{part}"
        part_cell = layout.cell(part_name)
        if part_cell is None:
            states[part_name] = "absent"
        elif part_name not in children:
            states[part_name] = "nested"
        elif not holds_shapes(layout, part_cell):
            states[part_name] = "empty"
        else:
            states[part_name] = "ok"
    return states


def missing_parts(path, name=None, cells=None):
    """Return the promised part cells that are absent, nested or empty."""
    return [part for part, state in part_states(path, name, cells).items() if state != "ok"]


def report_line(name, states, parts):
    """Format the one-line verdict of a cell."""
    if not parts:
        return f"{name}: parts ok (promises none)"

    faults = [part for part, state in states.items() if state != "ok"]
    if not faults:
        return f"{name}: parts ok ({', '.join(parts)})"

    notes = {"absent": "", "nested": " (not a direct child of the top cell)", "empty": " (empty)"}
    label = "missing part" if len(faults) == 1 else "missing parts"
    return f"{name}: {label} " + ", ".join(part + notes[states[part]] for part in faults)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    """Check every GDS file given. Exit 0 on pass, 1 on a missing part, 2 on an error."""
    parser = argparse.ArgumentParser(
        prog="python -m tafloc.checks.parts",
        description="Check that every promised guard ring and dummy is drawn as a named subcell.",
    )
    parser.add_argument("gds", nargs="+", help="GDS file, normally build/gds/NAME.gds")
    parser.add_argument("--cell", help="cell name, by default the file stem")
    arguments = parser.parse_args(argv)

    status = EXIT_PASS
    for path in map(Path, arguments.gds):
        name = arguments.cell or path.stem

        try:
            parts = promised_parts(name)
            states = part_states(path, name)
        except PartCheckError as error:
            print(f"{name}: error: {error}")
            status = EXIT_ERROR
            continue
        except Exception as error:
            print(f"{name}: error: check crashed ({type(error).__name__}: {error})")
            status = EXIT_ERROR
            continue

        print(report_line(name, states, parts))
        if any(state != "ok" for state in states.values()) and status == EXIT_PASS:
            status = EXIT_FAIL

    return status


if __name__ == "__main__":
    sys.exit(main())
