# ----------------------------------------------------------------------------
# build.py   draw every cell and variant into build/gds
# ----------------------------------------------------------------------------
# Run as: klayout -zz -r layout/build.py [-rd cells=NAME,NAME] [-rd out=DIR]
# with KLAYOUT_PATH set to the kit's klayout folder.
import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tafloc import kit, sizing  # noqa: E402
from tafloc.layout import bodies, capacitor_array, current_mirror, differential_pair, drivers, logic, polyphase_filter, resistor_pair, ringed_devices  # noqa: E402

PRIMITIVES = {
    "guard_rings":       ringed_devices.signed_off,
    "current_mirror":    current_mirror.signed_off,
    "differential_pair": differential_pair.signed_off,
    "resistor_pair":     resistor_pair.signed_off,
    "capacitor_array":   capacitor_array.signed_off,
    "polyphase_filter":  polyphase_filter.signed_off,
    "inverter":          logic.signed_off,
    "transmission_gate": logic.signed_off,
    "drive_chain":       drivers.signed_off,
    "q_path_replica":    drivers.signed_off,
}

GENERATORS = {name: PRIMITIVES[entry["primitive"]] for name, entry in sizing.ALL.items()}


def build(name, folder):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = kit.entry()["technology"]
    GENERATORS[name](layout, name)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{name}.gds"
    layout.write(str(target))
    print(f"wrote {target.relative_to(ROOT) if target.is_relative_to(ROOT) else target}")
    if name in bodies.RECORDS:
        bodies.write(name, folder / f"{name}.bodies.json")


names = [name for name in globals().get("cells", "").split(",") if name] or list(GENERATORS)
folder = Path(globals().get("out", ROOT / "build" / "gds"))
for name in names:
    # KLayout ends with status 0 on sys.exit with a message, so the message
    # is printed and the status given as a number.
    if name not in GENERATORS:
        print(f"no layout generator for cell '{name}' (cells: {', '.join(GENERATORS)})", file=sys.stderr)
        sys.exit(1)
    build(name, folder)
