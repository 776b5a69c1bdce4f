# ----------------------------------------------------------------------------
# sink_mirror.py   NMOS 1:2 current mirror in a ptap ring
# ----------------------------------------------------------------------------
# Run from the clone's root as: klayout -zz -r examples/sink_mirror.py [-rd out=PATH]
# with KLAYOUT_PATH set to the kit's klayout folder.
import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tafloc import kit  # noqa: E402
from tafloc.layout import current_mirror  # noqa: E402

target = Path(globals().get("out") or ROOT / "build" / "examples" / "sink_mirror.gds")

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = kit.entry()["technology"]
current_mirror.draw(layout, "sink_mirror", "lv_nmos", w=1.5, l=1.0, fingers=2, ratio=2, ring_kind="ptap")

target.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(target))
print(f"wrote {target}")
