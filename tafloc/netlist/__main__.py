# ----------------------------------------------------------------------------
# __main__.py   write cells/NAME.spice from the Hdl21 generators
# ----------------------------------------------------------------------------

import argparse
import sys

from .. import sizing
from . import hdl


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tafloc.netlist", description="Write the SPICE netlists of the signed-off cells.")
    parser.add_argument("--out", default="cells", help="output folder (default: cells)")
    parser.add_argument("cells", nargs="*", metavar="CELL", help="cell names (default: every cell of tafloc/sizing.py)")
    arguments = parser.parse_args(argv)

    unknown = [name for name in arguments.cells if name not in sizing.ALL]
    if unknown:
        parser.error(f"unknown cell {', '.join(unknown)}: use one of {', '.join(sizing.ALL)}")

    for name in arguments.cells or sizing.ALL:
        print(hdl.write(name, arguments.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
