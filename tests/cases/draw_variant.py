# ----------------------------------------------------------------------------
# draw_variant.py   draw one primitive variant into a GDS file
# ----------------------------------------------------------------------------
# Run as: klayout -zz -r tests/cases/draw_variant.py -rd kind=mirror
#         -rd flavour=lv_nmos -rd w=1.5 -rd l=1 -rd fingers=2 -rd ratio=2
#         -rd dummies=1 -rd ring=ptap -rd rows=1 -rd cascode=0
#         -rd out=DIR/variant.gds -rd name=variant
# or with -rd kind=pair and -rd pattern=common_centroid|interdigitated
# in place of ratio, rows and cascode, or with -rd kind=resistors
# -rd resistor=rsil -rd w=0.5 -rd l=4 -rd segments=8 -rd pattern=...
# -rd dummies=1 -rd well_fraction=0.5 -rd ring=ptap, or with
# -rd kind=capacitors -rd w=5 -rd l=5 -rd units=2 -rd pattern=...
# -rd dummies=strip|unit|none -rd strip=2.4 -rd shield=0|1 -rd guarded=0|1
# -rd ring=ptap,
# or with -rd kind=filter -rd resistors=CELL -rd capacitors=CELL naming
# cells of tafloc/sizing.py, or with -rd kind=inverter|transmission_gate
# -rd nmos=lv_nmos -rd pmos=lv_pmos -rd wn=1 -rd wp=2 -rd l=0.13
# -rd strength=1, or with -rd kind=drive_chain|q_path_replica and the same
# devices, -rd stages=1,3,8,24 and for the replica -rd load=6x6|none,
# with KLAYOUT_PATH set to the kit's klayout folder.
# Exit 3 means the generator or the kit refused the sizes, 2 a bad
# argument, 1 a crash.
import sys
import traceback
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from tafloc import kit  # noqa: E402
from tafloc.layout import capacitor_array, current_mirror, differential_pair, drivers, logic, polyphase_filter, resistor_pair  # noqa: E402

EXIT_ARGUMENT = 2
EXIT_REFUSED  = 3
EXIT_CRASH    = 1

KINDS = ("mirror", "pair", "resistors", "capacitors", "filter", "inverter", "transmission_gate", "drive_chain", "q_path_replica")


# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------
class ArgumentError(Exception):
    pass


def setting(key, default=None, required=False):
    value = globals().get(key)
    if value is None or value == "":
        if required:
            raise ArgumentError(f"missing -rd {key}=VALUE")
        return default
    return value


def number(key, default=None, required=False):
    text = setting(key, default, required)
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ArgumentError(f"-rd {key}={text} is not a number") from None
    return int(value) if value.is_integer() else value


def whole(key, default=None, required=False):
    text = setting(key, default, required)
    try:
        return int(text)
    except (TypeError, ValueError):
        raise ArgumentError(f"-rd {key}={text} is not a whole number") from None


def numbers(key):
    """Comma-separated numbers; an empty value is an empty list."""
    text = globals().get(key)
    if text is None:
        raise ArgumentError(f"missing -rd {key}=VALUE")
    found = []
    for item in filter(None, text.split(",")):
        try:
            value = float(item)
        except ValueError:
            raise ArgumentError(f"-rd {key}={text} is not a list of numbers") from None
        found.append(int(value) if value.is_integer() else value)
    return found


def plate(key):
    """Plate sides WxL in um, or none."""
    text = setting(key, "none")
    if text == "none":
        return None
    try:
        w, l = (float(side) for side in text.split("x"))
    except ValueError:
        raise ArgumentError(f"-rd {key}={text} is not WxL or none") from None
    return {"w": w, "l": l}


def flag(key, default="0"):
    text = setting(key, default)
    if text not in ("0", "1"):
        raise ArgumentError(f"-rd {key}={text} is not 0 or 1")
    return text == "1"


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------
def draw_mirror(layout, cell_name):
    return current_mirror.draw(
        layout, cell_name,
        setting("flavour", required=True),
        number("w", required=True),
        number("l", required=True),
        whole("fingers", required=True),
        ratio=number("ratio", 1),
        dummies=whole("dummies", 1),
        ring_kind=setting("ring"),
        ring_width=number("ring_width", 1.0),
        rows=whole("rows", 1),
        cascode=number("cascode", 0),
    )


def draw_pair(layout, cell_name):
    return differential_pair.draw(
        layout, cell_name,
        setting("flavour", required=True),
        number("w", required=True),
        number("l", required=True),
        number("fingers", required=True),
        pattern=setting("pattern", "common_centroid"),
        dummies=number("dummies", 1),
        ring_kind=setting("ring"),
        ring_width=number("ring_width", 1.0),
    )


def draw_resistors(layout, cell_name):
    return resistor_pair.draw(
        layout, cell_name,
        setting("resistor", required=True),
        number("w", required=True),
        number("l", required=True),
        number("segments", required=True),
        pattern=setting("pattern", "interdigitated"),
        dummies=number("dummies", 1),
        well_fraction=number("well_fraction", 0.0),
        ring_kind=setting("ring", "ptap"),
        ring_width=number("ring_width", 1.0),
    )


def draw_capacitors(layout, cell_name):
    return capacitor_array.draw(
        layout, cell_name,
        number("w", required=True),
        number("l", required=True),
        number("units", required=True),
        pattern=setting("pattern", "common_centroid"),
        dummies=setting("dummies", "strip"),
        strip=number("strip", 2.4),
        shield=flag("shield"),
        ring_kind=setting("ring", "ptap"),
        ring_width=number("ring_width", 1.0),
        guarded=flag("guarded"),
    )


def draw_filter(layout, cell_name):
    return polyphase_filter.draw(
        layout, cell_name,
        setting("resistors", required=True),
        setting("capacitors", required=True),
    )


def draw_logic(layout, cell_name):
    cell, _ = logic.GENERATORS[setting("kind")](
        layout, cell_name,
        setting("nmos", "lv_nmos"),
        setting("pmos", "lv_pmos"),
        number("wn", required=True),
        number("wp", required=True),
        number("l", 0.13),
        number("strength", required=True),
    )
    return cell


def draw_driver(layout, cell_name):
    devices = (setting("nmos", "lv_nmos"), setting("pmos", "lv_pmos"), number("wn", 1.0), number("wp", 2.0), number("l", 0.13))
    if setting("kind") == "drive_chain":
        cell, _ = drivers.drive_chain(layout, cell_name, *devices, numbers("stages"))
    else:
        cell, _ = drivers.q_path_replica(layout, cell_name, *devices, numbers("stages"), plate("load"))
    return cell


DRAWERS = {
    "mirror": draw_mirror, "pair": draw_pair, "resistors": draw_resistors, "capacitors": draw_capacitors, "filter": draw_filter,
    "inverter": draw_logic, "transmission_gate": draw_logic, "drive_chain": draw_driver, "q_path_replica": draw_driver,
}


def main():
    kind = setting("kind", "mirror")
    if kind not in KINDS:
        raise ArgumentError(f"unknown kind '{kind}' (kinds: {', '.join(KINDS)})")
    cell_name = setting("name", "variant")
    target = Path(setting("out", required=True))

    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = kit.entry()["technology"]
    DRAWERS[kind](layout, cell_name)

    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    print(f"wrote {target}")


try:
    main()
except ArgumentError as error:
    print(f"draw_variant: {error}")
    sys.exit(EXIT_ARGUMENT)
except (kit.SizeError, kit.KitError) as error:
    print(f"draw_variant: refused: {error}")
    sys.exit(EXIT_REFUSED)
except Exception:
    traceback.print_exc()
    sys.exit(EXIT_CRASH)
