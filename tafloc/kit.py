# ----------------------------------------------------------------------------
# kit.py   kit paths, layer numbers and rule values
# ----------------------------------------------------------------------------
# Layers come from the kit's KLayout layer properties and rule values from
# the technology file of its PCell library, so that no number is typed twice.
# Standard library only, so that KLayout's interpreter can import it too.

import json
import os
from functools import lru_cache
from pathlib import Path
from xml.dom import minidom

from . import sizing

KIT = "ihp-sg13g2"
KITS = {
    "ihp-sg13g2": {
        "lyp": "libs.tech/klayout/tech/sg13g2.lyp",
        "tech": "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json",
        "klayout": "libs.tech/klayout",
        "spiceinit": "libs.tech/ngspice/.spiceinit",
        "models": "libs.tech/ngspice/models",
        "netgen": "libs.tech/netgen/ihp-sg13g2_setup.tcl",
        "technology": "sg13g2",
        "pcell_library": "SG13_dev",
    },
}


class KitError(Exception):
    pass


class SizeError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Paths
# ----------------------------------------------------------------------------
def entry(name=KIT):
    if name not in KITS:
        raise KitError(f"unknown kit '{name}': this library is drawn for {', '.join(KITS)}")
    return KITS[name]


def root(name=KIT):
    entry(name)
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / name
    if not path.is_dir():
        raise KitError(f"kit '{name}' is not installed under {path.parent} (set PDK_ROOT)")
    return path


def path(key, name=KIT):
    found = root(name) / entry(name)[key]
    if not found.exists():
        raise KitError(f"kit '{name}' has no {key} file at {found}")
    return found


# ----------------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------------
@lru_cache(maxsize=None)
def layers(name=KIT):
    table = {}
    document = minidom.parse(str(path("lyp", name)))
    for properties in document.getElementsByTagName("properties"):
        names = properties.getElementsByTagName("name")
        sources = properties.getElementsByTagName("source")
        if not names or not sources or names[0].firstChild is None:
            continue
        layer, datatype = sources[0].firstChild.nodeValue.split("@")[0].split("/")
        table[names[0].firstChild.nodeValue] = (int(layer), int(datatype))
    if "Activ.drawing" not in table:
        raise KitError(f"no layer table in {path('lyp', name)}")
    return table


def layer(key, name=KIT):
    table = layers(name)
    if key not in table:
        raise KitError(f"kit '{name}' has no layer '{key}'")
    return table[key]


SCALE = {"m": 1e3, "u": 1.0, "n": 1e-3}


def microns(value):
    text = str(value).strip()
    if text and text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


@lru_cache(maxsize=None)
def rules(name=KIT):
    with open(path("tech", name)) as handle:
        return json.load(handle)["techParams"]


def rule(key, name=KIT):
    table = rules(name)
    if key not in table:
        raise KitError(f"kit '{name}' has no rule value '{key}'")
    return microns(table[key])


# ----------------------------------------------------------------------------
# Device limits
# ----------------------------------------------------------------------------
def flavour(key):
    if key not in sizing.FLAVOURS:
        raise SizeError(f"unknown device flavour '{key}': use one of {', '.join(sizing.FLAVOURS)}")
    return sizing.FLAVOURS[key]


def require_polarity(key, wanted, role):
    if flavour(key)["polarity"] != wanted:
        raise SizeError(f"{role}: flavour '{key}' is not {wanted}mos")


def rail(key):
    """Supply that carries the bulk and guard ring of a device flavour."""
    return "VDD" if flavour(key)["polarity"] == "p" else "VSS"


def check_device(key, w, l, fingers=1, name=KIT):
    entry(name)
    pcell = flavour(key)["pcell"]
    most = int(rule(f"{pcell}_maxNG", name))
    if int(fingers) != fingers or not 1 <= fingers <= most:
        raise SizeError(f"{key}: fingers must be a whole number from 1 to {most}, not {fingers}")
    limits = {
        "w": (rule(f"{pcell}_minW", name), rule(f"{pcell}_maxW", name)),
        "l": (rule(f"{pcell}_minL", name), rule(f"{pcell}_maxL", name)),
    }
    for label, value in (("w", w), ("l", l)):
        low, high = limits[label]
        if not low - 1e-9 <= value <= high + 1e-9:
            raise SizeError(f"{key}: {label} = {value} um per finger is outside the kit's {low} to {high} um")
    grid = rule("grid", name)
    for label, value in (("w", w), ("l", l)):
        if abs(round(value / grid) * grid - value) > 1e-9:
            raise SizeError(f"{key}: {label} = {value} um is off the {grid} um grid")


def check_logic(nmos, pmos, strength, name=KIT):
    """lv flavours of a logic cell and its strength, the fingers of each device."""
    for key, wanted, role in ((nmos, "n", "nmos"), (pmos, "p", "pmos")):
        require_polarity(key, wanted, role)
        if key.split("_")[0] != "lv":
            raise SizeError(f"{role}: flavour '{key}' is not an lv device")
    most = min(int(rule(f"{flavour(key)['pcell']}_maxNG", name)) for key in (nmos, pmos))
    if int(strength) != strength or not 1 <= strength <= most:
        raise SizeError(f"strength must be a whole number of fingers from 1 to {most}, not {strength}")


def resistor(kind):
    if kind not in sizing.RESISTORS:
        raise SizeError(f"unknown resistor '{kind}': use one of {', '.join(sizing.RESISTORS)}")
    return sizing.RESISTORS[kind]


def check_resistor(kind, w, l, name=KIT):
    entry(name)
    pcell = resistor(kind)["pcell"]
    limits = {
        "w": (rule(f"{pcell}_minW", name), rule(f"{pcell}_maxW", name)),
        "l": (rule(f"{pcell}_minL", name), rule(f"{pcell}_maxL", name)),
    }
    grid = rule("grid", name)
    for label, value in (("w", w), ("l", l)):
        low, high = limits[label]
        if not low - 1e-9 <= value <= high + 1e-9:
            raise SizeError(f"{kind}: {label} = {value} um is outside the kit's {low} to {high} um")
        if abs(round(value / grid) * grid - value) > 1e-9:
            raise SizeError(f"{kind}: {label} = {value} um is off the {grid} um grid")


def check_capacitor(w, l, name=KIT):
    """Plate of one cap_cmim, within the PCell's sides and the MIM area rules."""
    entry(name)
    low, high = rule("cmim_minLW", name), rule("cmim_maxLW", name)
    grid = rule("grid", name)
    for label, value in (("w", w), ("l", l)):
        if not low - 1e-9 <= value <= high + 1e-9:
            raise SizeError(f"cap_cmim: {label} = {value} um is outside the kit's {low} to {high} um")
        if abs(round(value / grid) * grid - value) > 1e-9:
            raise SizeError(f"cap_cmim: {label} = {value} um is off the {grid} um grid")
    least, most = rule("Mim_f", name), rule("Mim_g", name)
    if not least - 1e-9 <= w * l <= most + 1e-9:
        raise SizeError(f"cap_cmim: {w * l:g} um2 is outside the kit's MIM area of {least} to {most} um2")
    for label, value in (("w", w), ("l", l)):
        plate = cmim_top_plate(value, name)
        if plate < rule("TM1_a", name) - 1e-9:
            raise SizeError(
                f"cap_cmim: {label} = {value} um gets a TopMetal1 plate of {plate:.2f} um, "
                f"under the kit's {rule('TM1_a', name)} um"
            )


# The cmim PCell spaces its TopVia1 columns by this fixed gap, which the
# technology file does not carry.
CMIM_VIA_GAP = 0.84


def cmim_top_plate(side, name=KIT):
    """Width of the TopMetal1 plate that the cmim PCell draws over a side of SIDE um."""
    size, enclosure, over = rule("TV1_a", name), rule("Mim_d", name), rule("TV1_d", name)
    columns = int((side - 2 * enclosure + CMIM_VIA_GAP) / (size + CMIM_VIA_GAP) + 1e-6)
    return columns * (size + CMIM_VIA_GAP) + 2 * over - CMIM_VIA_GAP if columns else 0.0
