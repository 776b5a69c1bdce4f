# ----------------------------------------------------------------------------
# __main__.py   write cells/NAME.spice through Hdl21 or plainly
# ----------------------------------------------------------------------------

import argparse
import sys

from .. import sizing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tafloc.netlist", description="Write the SPICE netlists of the signed-off cells.")
    parser.add_argument("--out", default="cells", help="output folder (default: cells)")
    parser.add_argument("--plain", action="store_true", help="write without Hdl21, through tafloc.netlist.plain")
    parser.add_argument("cells", nargs="*", metavar="CELL", help="cell names (default: every cell of tafloc/sizing.py)")
    arguments = parser.parse_args(argv)

    unknown = [name for name in arguments.cells if name not in sizing.ALL]
    if unknown:
        parser.error(f"unknown cell {', '.join(unknown)}: use one of {', '.join(sizing.ALL)}")

    # Hdl21 is imported only on its own path, so that --plain runs without it.
    if arguments.plain:
        from . import plain as writer
    else:
        from . import hdl as writer

    for name in arguments.cells or sizing.ALL:
        print(writer.write(name, arguments.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
