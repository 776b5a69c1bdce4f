# ----------------------------------------------------------------------------
# plain.py   netlist writer without Hdl21
# ----------------------------------------------------------------------------
# Standard library only, so that the netlists can be written where Hdl21 and
# ihp_hdl21 are not installed. The circuits are those of hdl.py.

import sys
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from .. import kit, sizing
from ..layout import arrangement
from . import entries, header

HEADER = header("plain")

CAPACITOR = "cap_cmim"


@dataclass(frozen=True)
class Device:
    name:  str
    nodes: tuple
    model: str
    w:     float
    l:     float
    ng:    int
    m:     int = 1


@dataclass(frozen=True)
class Passive:
    name:  str
    nodes: tuple
    model: str
    w:     float
    l:     float
    m:     int = 1


# two kinds, so that the SPICE line and the tests can tell them apart
@dataclass(frozen=True)
class Resistor(Passive):
    pass


@dataclass(frozen=True)
class Capacitor(Passive):
    pass


@dataclass(frozen=True)
class Cell:
    name:    str
    ports:   tuple
    devices: tuple


@dataclass(frozen=True)
class Instance:
    name:  str
    nodes: tuple
    cell:  Cell


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
def mos(name, nodes, flavour, w, l, fingers=1, kit_name=kit.KIT):
    kit.entry(kit_name)
    kit.check_device(flavour, w, l, fingers, kit_name)
    model = sizing.FLAVOURS[flavour]["model"]
    return Device(name, tuple(nodes), model, w * fingers, l, int(fingers))


# ----------------------------------------------------------------------------
# Generators
# ----------------------------------------------------------------------------
def guard_rings(devices, name="guard_rings", kit_name=kit.KIT):
    mn, mp = devices["mn"], devices["mp"]
    kit.require_polarity(mn["flavour"], "n", "mn")
    kit.require_polarity(mp["flavour"], "p", "mp")

    return Cell(name, ("DN", "GN", "DP", "GP", "VDD", "VSS"), (
        mos("xmn", ("DN", "GN", "VSS", "VSS"), mn["flavour"], mn["w"], mn["l"], mn["fingers"], kit_name),
        mos("xmp", ("DP", "GP", "VDD", "VDD"), mp["flavour"], mp["w"], mp["l"], mp["fingers"], kit_name),
    ))


def current_mirror(flavour, w, l, fingers, ratio=1, rows=1, cascode=0.0, dummies=1, name="current_mirror", kit_name=kit.KIT):
    if int(ratio) != ratio or ratio < 1:
        raise kit.SizeError(f"current_mirror: ratio must be a whole number of at least 1, not {ratio}")
    rail = kit.rail(flavour)
    ports = ("IN", "OUT", rail)
    output = fingers * int(ratio)

    # end dummies of a plain mirror are not in the schematic
    if not cascode:
        return Cell(name, ports, (
            mos("xa", ("IN", "IN", rail, rail), flavour, w, l, fingers, kit_name),
            mos("xb", ("OUT", "IN", rail, rail), flavour, w, l, output, kit_name),
        ))

    # Self-cascoded
    devices = [
        mos("xa", ("XA", "IN", rail, rail), flavour, w, l, fingers, kit_name),
        mos("xac", ("IN", "IN", "XA", rail), flavour, w, cascode, 2 * fingers, kit_name),
        mos("xb", ("XB", "IN", rail, rail), flavour, w, l, output, kit_name),
        mos("xbc", ("OUT", "IN", "XB", rail), flavour, w, cascode, 2 * output, kit_name),
    ]

    # End dummies sit between X and the rail, on the nets the layout gives
    # the row ends.
    if dummies:
        ends = arrangement.cascode_ends(arrangement.pattern(fingers, output), rows)
        for net in ("XA", "XB"):
            count = ends.count(net)
            if count:
                devices.append(mos(f"xd{net[1].lower()}", (net, rail, rail, rail), flavour, w, cascode, count, kit_name))
    return Cell(name, ports, tuple(devices))


def differential_pair(flavour, w, l, fingers, pattern="common_centroid", dummies=1, name="differential_pair", kit_name=kit.KIT):
    arrangement.pair_units(fingers, pattern, dummies)
    rail = kit.rail(flavour)

    devices = [
        mos("xa", ("DA", "GA", "TAIL", rail), flavour, w, l, fingers, kit_name),
        mos("xb", ("DB", "GB", "TAIL", rail), flavour, w, l, fingers, kit_name),
    ]

    # Only the innermost dummy finger of each side is in the schematic,
    # because every further one has all terminals on the rail and the
    # sign-off LVS drops it. Both sides make one device of two fingers.
    if dummies:
        devices.append(mos("xd", ("TAIL", rail, rail, rail), flavour, w, l, 2, kit_name))
    return Cell(name, ("GA", "GB", "DA", "DB", "TAIL", rail), tuple(devices))


def resistor_pair(kind, w, l, segments, pattern="interdigitated", dummies=1, well_fraction=0.0, name="resistor_pair", kit_name=kit.KIT):
    kit.entry(kit_name)
    kit.check_resistor(kind, w, l, kit_name)
    found = arrangement.resistor_segments(segments, pattern, dummies, well_fraction)
    model = kit.resistor(kind)["model"]

    # end dummies are not in the schematic
    devices = [
        Resistor(f"x{resistor.lower()}{number}", nodes, model, w, l)
        for resistor, chain in found.items()
        for number, nodes in enumerate(chain, start=1)
    ]
    return Cell(name, tuple(entries.resistor_ports(found)), tuple(devices))


def capacitor_array(w, l, units, pattern="common_centroid", dummies="strip", name="capacitor_array", kit_name=kit.KIT):
    kit.entry(kit_name)
    kit.check_capacitor(w, l, kit_name)
    arrangement.capacitor_units(units, pattern)
    arrangement.capacitor_dummies(dummies)

    # dummies are not in the schematic, and the top plate comes first
    devices = [
        Capacitor(f"x{capacitor}{number}", plates, CAPACITOR, w, l)
        for capacitor, plates in (("a", ("TA", "BA")), ("b", ("TB", "BB")))
        for number in range(1, int(units) + 1)
    ]
    return Cell(name, ("TA", "BA", "TB", "BB", "VSS"), tuple(devices))


# ----------------------------------------------------------------------------
# Logic cells
# ----------------------------------------------------------------------------
def inverter(nmos, pmos, wn, wp, l, strength=1, name="inverter", kit_name=kit.KIT):
    kit.entry(kit_name)
    kit.check_logic(nmos, pmos, strength, kit_name)

    return Cell(name, ("A", "Y", "VDD", "VSS"), (
        mos("xn", ("Y", "A", "VSS", "VSS"), nmos, wn, l, strength, kit_name),
        mos("xp", ("Y", "A", "VDD", "VDD"), pmos, wp, l, strength, kit_name),
    ))


def transmission_gate(nmos, pmos, wn, wp, l, strength=1, name="transmission_gate", kit_name=kit.KIT):
    kit.entry(kit_name)
    kit.check_logic(nmos, pmos, strength, kit_name)

    return Cell(name, ("A", "B", "C", "CB", "VDD", "VSS"), (
        mos("xn", ("A", "C", "B", "VSS"), nmos, wn, l, strength, kit_name),
        mos("xp", ("A", "CB", "B", "VDD"), pmos, wp, l, strength, kit_name),
    ))


# ----------------------------------------------------------------------------
# Drivers
# ----------------------------------------------------------------------------
def chain(nmos, pmos, wn, wp, l, stages, source, drain, kit_name=kit.KIT):
    """Inverters of STAGES fingers from SOURCE to DRAIN, named by DRAIN and stage."""
    nets = arrangement.chain_nets(source, drain, len(stages))
    devices = []
    for number, strength in enumerate(stages, start=1):
        a, y = nets[number - 1], nets[number]
        stage = f"x{drain.lower()}{number}"
        devices.append(mos(f"{stage}n", (y, a, "VSS", "VSS"), nmos, wn, l, strength, kit_name))
        devices.append(mos(f"{stage}p", (y, a, "VDD", "VDD"), pmos, wp, l, strength, kit_name))
    return devices


def drive_chain(nmos, pmos, wn, wp, l, stages, name="drive_chain", kit_name=kit.KIT):
    kit.entry(kit_name)
    stages = arrangement.chain_stages(nmos, pmos, stages, kit_name)

    devices = [
        *chain(nmos, pmos, wn, wp, l, stages, "P", "DP", kit_name),
        *chain(nmos, pmos, wn, wp, l, stages, "PB", "DN", kit_name),
    ]
    return Cell(name, ("P", "PB", "DP", "DN", "VDD", "VSS"), tuple(devices))


def q_path_replica(nmos, pmos, wn, wp, l, stages, load=None, name="q_path_replica", kit_name=kit.KIT):
    kit.entry(kit_name)
    stages = arrangement.chain_stages(nmos, pmos, stages, kit_name)
    load = arrangement.chain_load(load, kit_name)

    # top plate on VSS, written first
    devices = chain(nmos, pmos, wn, wp, l, stages, "Q", "QD", kit_name)
    if load:
        devices.append(Capacitor("xload", ("VSS", "QD"), CAPACITOR, load["w"], load["l"]))
    return Cell(name, ("Q", "QD", "VDD", "VSS"), tuple(devices))


# ----------------------------------------------------------------------------
# Sensor cells
# ----------------------------------------------------------------------------
def polyphase_filter(resistors, capacitors, name="polyphase_filter", kit_name=kit.KIT):
    kit.entry(kit_name)
    parts = {"resistors": resistors, "capacitors": capacitors}
    instances = tuple(
        Instance(f"x{role}", tuple(entries.FILTER_NETS[role][port] for port in part.ports), part)
        for role, part in parts.items()
    )
    return Cell(name, entries.FILTER_PORTS, instances)


# ----------------------------------------------------------------------------
# Signed-off cells
# ----------------------------------------------------------------------------
def cell(name, kit_name=kit.KIT):
    found = entries.generate(sys.modules[__name__], name, kit_name)
    entries.check_ports(name, found.ports)
    return found


# ----------------------------------------------------------------------------
# SPICE output
# ----------------------------------------------------------------------------
def micro(value):
    # Nine significant digits drop the float residue of products such as
    # 0.1 * 3, and the fixed-point form keeps exponents out of the netlist.
    return format(Decimal(f"{value:.9g}").normalize(), "f") + "u"


def line(device):
    if isinstance(device, Instance):
        return " ".join([device.name, *device.nodes, device.cell.name])
    if isinstance(device, Capacitor):
        return " ".join([device.name, *device.nodes, device.model, f"w={micro(device.w)}", f"l={micro(device.l)}", f"m={device.m}"])
    if isinstance(device, Resistor):
        return " ".join([device.name, *device.nodes, device.model, f"w={micro(device.w)}", f"l={micro(device.l)}", f"m={device.m}", "b=0"])
    return " ".join([
        device.name, *device.nodes, device.model,
        f"w={micro(device.w)}", f"l={micro(device.l)}", f"ng={device.ng}", f"m={device.m}",
    ])


def subcircuits(found, written=None):
    """FOUND and every cell that it instances, each once, instanced cells first."""
    written = {} if written is None else written
    for device in found.devices:
        if isinstance(device, Instance):
            subcircuits(device.cell, written)
    if written.setdefault(found.name, found) != found:
        raise ValueError(f"two different subcircuits are named {found.name}")
    return list(written.values())


def spice(found):
    lines = [HEADER]
    for each in subcircuits(found):
        lines += ["", f".SUBCKT {each.name} {' '.join(each.ports)}"]
        lines += [line(device) for device in each.devices]
        lines += [".ENDS"]
    return "\n".join(lines) + "\n"


def write(name, folder="cells", kit_name=kit.KIT):
    target = Path(folder) / f"{name}.spice"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(spice(cell(name, kit_name)))
    return target
