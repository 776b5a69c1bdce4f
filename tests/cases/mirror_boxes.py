# ----------------------------------------------------------------------------
# mirror_boxes.py   bounding box of a sized mirror in one and two rows
# ----------------------------------------------------------------------------
# Run as: klayout -zz -r tests/cases/mirror_boxes.py -rd cell=current_mirror
# with KLAYOUT_PATH set to the kit's klayout folder. Prints one line per
# arrangement, "rows N: WIDTH HEIGHT" in um, or "rows N: refused REASON".
import sys
import traceback
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from tafloc import kit, sizing  # noqa: E402
from tafloc.layout import current_mirror  # noqa: E402


def box(size, rows):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = kit.entry()["technology"]
    cell = current_mirror.draw(
        layout, "box", size["flavour"], size["w"], size["l"], size["fingers"],
        ratio=size["ratio"], dummies=size["dummies"], ring_kind=size["ring"],
        ring_width=size["ring_width"], rows=rows, cascode=size["cascode"],
    )
    return cell.dbbox()


try:
    size = sizing.entry(globals().get("cell", "current_mirror"))
    for rows in (1, 2):
        try:
            found = box(size, rows)
        except kit.SizeError as error:
            print(f"rows {rows}: refused {error}")
            continue
        print(f"rows {rows}: {found.width():.3f} {found.height():.3f}")
except Exception:
    traceback.print_exc()
    sys.exit(1)
