# ----------------------------------------------------------------------------
# filter_caps.py   shielded cap_cmim pair with unit dummies
# ----------------------------------------------------------------------------
# Run from the clone's root as: klayout -zz -r examples/filter_caps.py [-rd out=PATH]
# with KLAYOUT_PATH set to the kit's klayout folder.
import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tafloc import kit  # noqa: E402
from tafloc.layout import capacitor_array  # noqa: E402

target = Path(globals().get("out") or ROOT / "build" / "examples" / "filter_caps.gds")

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = kit.entry()["technology"]
capacitor_array.draw(layout, "filter_caps", w=10.0, l=10.0, units=4, pattern="common_centroid", dummies="unit", shield=True)

target.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(target))
print(f"wrote {target}")
