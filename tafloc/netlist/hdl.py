# ----------------------------------------------------------------------------
# hdl.py   Hdl21 generators of the primitives
# ----------------------------------------------------------------------------

import io
import sys
from decimal import Decimal
from pathlib import Path

import hdl21 as h
import ihp_hdl21

from .. import kit, sizing
from ..layout import arrangement
from . import entries, header

HEADER = header("hdl")

FAMILIES   = {"lv": h.MosFamily.CORE, "hv": h.MosFamily.IO}
CAPACITOR  = "cap_cmim"
POLARITIES = {"n": h.MosType.NMOS, "p": h.MosType.PMOS}


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
def micro(value):
    # Sizes are handed over as decimals, because a float product such as
    # 0.1 * 3 would otherwise be written with seventeen digits.
    return h.Prefixed(number=Decimal(f"{value:.9g}"), prefix=h.Prefix.MICRO)


def mos(flavour, w, l, fingers=1, kit_name=kit.KIT):
    kit.entry(kit_name)
    kit.check_device(flavour, w, l, fingers, kit_name)
    entry = sizing.FLAVOURS[flavour]

    params = h.MosParams(
        tp=POLARITIES[entry["polarity"]],
        family=FAMILIES[flavour.split("_")[0]],
        w=micro(w * fingers),
        l=micro(l),
        nf=int(fingers),
    )

    # ihp_hdl21 picks the model from type and family alone, so its choice is
    # checked against the flavour table before anything is written.
    model = ihp_hdl21.IhpWalker().mos_module(params).name
    if model != entry["model"]:
        raise kit.KitError(f"{flavour}: ihp_hdl21 maps to {model}, expected {entry['model']}")
    return h.Mos(params)


# The kit's symbols write the bend count b of rsil and rppd, and its Netgen
# setup refuses an rppd without it. ihp_hdl21's resistor parameters have no
# b, so the resistors get parameters of their own.
@h.paramclass
class ResistorParams:
    w = h.Param(dtype=h.Scalar, desc="Width")
    l = h.Param(dtype=h.Scalar, desc="Length")
    m = h.Param(dtype=int, desc="Multiplier", default=1)
    b = h.Param(dtype=int, desc="Bends", default=0)


def resistor_module(kind):
    return ihp_hdl21.res_module(kit.resistor(kind)["model"], 3, params=ResistorParams)


# ihp_hdl21 writes the plate sides of cap_cmim as bare numbers, so the
# capacitors get parameters of their own with the micro prefix.
@h.paramclass
class CapacitorParams:
    w = h.Param(dtype=h.Scalar, desc="Width")
    l = h.Param(dtype=h.Scalar, desc="Length")
    m = h.Param(dtype=int, desc="Multiplier", default=1)


def capacitor_module():
    return ihp_hdl21.cap_module(CAPACITOR, 2, params=CapacitorParams)


# ----------------------------------------------------------------------------
# Generators
# ----------------------------------------------------------------------------
def guard_rings(devices, name="guard_rings", kit_name=kit.KIT):
    mn, mp = devices["mn"], devices["mp"]
    kit.require_polarity(mn["flavour"], "n", "mn")
    kit.require_polarity(mp["flavour"], "p", "mp")

    module = h.Module(name=name)
    DN, GN, DP, GP, VDD, VSS = (module.add(h.Port(name=port)) for port in ("DN", "GN", "DP", "GP", "VDD", "VSS"))

    nmos = mos(mn["flavour"], mn["w"], mn["l"], mn["fingers"], kit_name)
    pmos = mos(mp["flavour"], mp["w"], mp["l"], mp["fingers"], kit_name)
    module.add(nmos(d=DN, g=GN, s=VSS, b=VSS), name="mn")
    module.add(pmos(d=DP, g=GP, s=VDD, b=VDD), name="mp")
    return module


def current_mirror(flavour, w, l, fingers, ratio=1, rows=1, cascode=0.0, dummies=1, name="current_mirror", kit_name=kit.KIT):
    if int(ratio) != ratio or ratio < 1:
        raise kit.SizeError(f"current_mirror: ratio must be a whole number of at least 1, not {ratio}")
    rail = kit.rail(flavour)

    module = h.Module(name=name)
    IN, OUT, RAIL = (module.add(h.Port(name=port)) for port in ("IN", "OUT", rail))
    output = fingers * int(ratio)

    # End dummies of a plain mirror stay out of the schematic, because the
    # sign-off LVS drops shorted dummies from the extraction.
    if not cascode:
        unit = mos(flavour, w, l, fingers, kit_name)
        scaled = mos(flavour, w, l, output, kit_name)
        module.add(unit(d=IN, g=IN, s=RAIL, b=RAIL), name="a")
        module.add(scaled(d=OUT, g=IN, s=RAIL, b=RAIL), name="b")
        return module

    # Self-cascoded: each mirror finger has two cascode fingers between its
    # drain X and the port. The end dummies sit between X and the rail, so
    # they are devices of the schematic too.
    nodes = {"XA": module.add(h.Signal(name="XA")), "XB": module.add(h.Signal(name="XB"))}
    module.add(mos(flavour, w, l, fingers, kit_name)(d=nodes["XA"], g=IN, s=RAIL, b=RAIL), name="a")
    module.add(mos(flavour, w, cascode, 2 * fingers, kit_name)(d=IN, g=IN, s=nodes["XA"], b=RAIL), name="ac")
    module.add(mos(flavour, w, l, output, kit_name)(d=nodes["XB"], g=IN, s=RAIL, b=RAIL), name="b")
    module.add(mos(flavour, w, cascode, 2 * output, kit_name)(d=OUT, g=IN, s=nodes["XB"], b=RAIL), name="bc")
    if dummies:
        ends = arrangement.cascode_ends(arrangement.pattern(fingers, output), rows)
        for net in ("XA", "XB"):
            count = sum(end == net for end in ends)
            if count:
                dummy = mos(flavour, w, cascode, count, kit_name)
                module.add(dummy(d=nodes[net], g=RAIL, s=RAIL, b=RAIL), name=f"d{net[1].lower()}")
    return module


def differential_pair(flavour, w, l, fingers, pattern="common_centroid", dummies=1, name="differential_pair", kit_name=kit.KIT):
    arrangement.pair_units(fingers, pattern, dummies)
    rail = kit.rail(flavour)

    module = h.Module(name=name)
    GA, GB, DA, DB, TAIL, RAIL = (module.add(h.Port(name=port)) for port in ("GA", "GB", "DA", "DB", "TAIL", rail))
    device = mos(flavour, w, l, fingers, kit_name)
    module.add(device(d=DA, g=GA, s=TAIL, b=RAIL), name="a")
    module.add(device(d=DB, g=GB, s=TAIL, b=RAIL), name="b")

    # The innermost dummy finger of each side sits between TAIL and the
    # rail, off. Further dummy fingers have every terminal on the rail and
    # stay out of the schematic, because the sign-off LVS drops them.
    if dummies:
        dummy = mos(flavour, w, l, 2, kit_name)
        module.add(dummy(d=TAIL, g=RAIL, s=RAIL, b=RAIL), name="d")
    return module


def resistor_pair(kind, w, l, segments, pattern="interdigitated", dummies=1, well_fraction=0.0, name="resistor_pair", kit_name=kit.KIT):
    kit.entry(kit_name)
    kit.check_resistor(kind, w, l, kit_name)
    found = arrangement.resistor_segments(segments, pattern, dummies, well_fraction)

    # The end dummies have every terminal on VSS and stay out of the
    # schematic, because the sign-off LVS drops them.
    module = h.Module(name=name)
    nets = {port: module.add(h.Port(name=port)) for port in entries.resistor_ports(found)}
    device = resistor_module(kind)(ResistorParams(w=micro(w), l=micro(l)))
    for resistor, chain in found.items():
        for number, (start, stop, bulk) in enumerate(chain, start=1):
            for net in (start, stop):
                if net not in nets:
                    nets[net] = module.add(h.Signal(name=net))
            module.add(device(p=nets[start], n=nets[stop], b=nets[bulk]), name=f"{resistor.lower()}{number}")
    return module


def capacitor_array(w, l, units, pattern="common_centroid", dummies="strip", name="capacitor_array", kit_name=kit.KIT):
    kit.entry(kit_name)
    kit.check_capacitor(w, l, kit_name)
    arrangement.capacitor_units(units, pattern)
    arrangement.capacitor_dummies(dummies)

    # The dummies have both plates on VSS and stay out of the schematic,
    # because the sign-off LVS drops them. The top plate comes first.
    module = h.Module(name=name)
    TA, BA, TB, BB, _ = (module.add(h.Port(name=port)) for port in ("TA", "BA", "TB", "BB", "VSS"))
    device = capacitor_module()(CapacitorParams(w=micro(w), l=micro(l)))
    for capacitor, plates in (("a", (TA, BA)), ("b", (TB, BB))):
        for number in range(1, int(units) + 1):
            module.add(device(p=plates[0], n=plates[1]), name=f"{capacitor}{number}")
    return module


# ----------------------------------------------------------------------------
# Logic cells
# ----------------------------------------------------------------------------
def inverter(nmos, pmos, wn, wp, l, strength=1, name="inverter", kit_name=kit.KIT):
    kit.entry(kit_name)
    kit.check_logic(nmos, pmos, strength, kit_name)

    module = h.Module(name=name)
    A, Y, VDD, VSS = (module.add(h.Port(name=port)) for port in ("A", "Y", "VDD", "VSS"))
    module.add(mos(nmos, wn, l, strength, kit_name)(d=Y, g=A, s=VSS, b=VSS), name="n")
    module.add(mos(pmos, wp, l, strength, kit_name)(d=Y, g=A, s=VDD, b=VDD), name="p")
    return module


def transmission_gate(nmos, pmos, wn, wp, l, strength=1, name="transmission_gate", kit_name=kit.KIT):
    kit.entry(kit_name)
    kit.check_logic(nmos, pmos, strength, kit_name)

    module = h.Module(name=name)
    A, B, C, CB, VDD, VSS = (module.add(h.Port(name=port)) for port in ("A", "B", "C", "CB", "VDD", "VSS"))
    module.add(mos(nmos, wn, l, strength, kit_name)(d=A, g=C, s=B, b=VSS), name="n")
    module.add(mos(pmos, wp, l, strength, kit_name)(d=A, g=CB, s=B, b=VDD), name="p")
    return module


# ----------------------------------------------------------------------------
# Drivers
# ----------------------------------------------------------------------------
def chain(module, nets, nmos, pmos, wn, wp, l, stages, source, drain, kit_name=kit.KIT):
    """Inverters of STAGES fingers from SOURCE to DRAIN in MODULE, named by DRAIN and stage."""
    names = arrangement.chain_nets(source, drain, len(stages))
    for net in names:
        if net not in nets:
            nets[net] = module.add(h.Signal(name=net))
    for number, strength in enumerate(stages, start=1):
        a, y = nets[names[number - 1]], nets[names[number]]
        stage = f"{drain.lower()}{number}"
        module.add(mos(nmos, wn, l, strength, kit_name)(d=y, g=a, s=nets["VSS"], b=nets["VSS"]), name=f"{stage}n")
        module.add(mos(pmos, wp, l, strength, kit_name)(d=y, g=a, s=nets["VDD"], b=nets["VDD"]), name=f"{stage}p")


def drive_chain(nmos, pmos, wn, wp, l, stages, name="drive_chain", kit_name=kit.KIT):
    kit.entry(kit_name)
    stages = arrangement.chain_stages(nmos, pmos, stages, kit_name)

    module = h.Module(name=name)
    nets = {port: module.add(h.Port(name=port)) for port in ("P", "PB", "DP", "DN", "VDD", "VSS")}
    chain(module, nets, nmos, pmos, wn, wp, l, stages, "P", "DP", kit_name)
    chain(module, nets, nmos, pmos, wn, wp, l, stages, "PB", "DN", kit_name)
    return module


def q_path_replica(nmos, pmos, wn, wp, l, stages, load=None, name="q_path_replica", kit_name=kit.KIT):
    kit.entry(kit_name)
    stages = arrangement.chain_stages(nmos, pmos, stages, kit_name)
    load = arrangement.chain_load(load, kit_name)

    module = h.Module(name=name)
    nets = {port: module.add(h.Port(name=port)) for port in ("Q", "QD", "VDD", "VSS")}
    chain(module, nets, nmos, pmos, wn, wp, l, stages, "Q", "QD", kit_name)

    # top plate on VSS, written first
    if load:
        device = capacitor_module()(CapacitorParams(w=micro(load["w"]), l=micro(load["l"])))
        module.add(device(p=nets["VSS"], n=nets["QD"]), name="load")
    return module


# ----------------------------------------------------------------------------
# Sensor cells
# ----------------------------------------------------------------------------
def polyphase_filter(resistors, capacitors, name="polyphase_filter", kit_name=kit.KIT):
    kit.entry(kit_name)
    module = h.Module(name=name)
    nets = {port: module.add(h.Port(name=port)) for port in entries.FILTER_PORTS}
    for role, part in (("resistors", resistors), ("capacitors", capacitors)):
        wiring = entries.FILTER_NETS[role]
        module.add(part(**{port: nets[wiring[port]] for port in part.ports}), name=role)
    return module


# ----------------------------------------------------------------------------
# Signed-off cells
# ----------------------------------------------------------------------------
def cell(name, kit_name=kit.KIT):
    module = entries.generate(sys.modules[__name__], name, kit_name)
    entries.check_ports(name, module.ports)
    return module


# ----------------------------------------------------------------------------
# SPICE output
# ----------------------------------------------------------------------------
def spice(module):
    ihp_hdl21.compile(module)
    buffer = io.StringIO()
    h.netlist(module, buffer, fmt="spice")

    # Drop the package banner of vlsirtools so that our own header comes first.
    lines = [line.rstrip() for line in buffer.getvalue().splitlines()]
    start = next(index for index, line in enumerate(lines) if line.upper().startswith(".SUBCKT"))
    return "\n".join([HEADER, ""] + lines[start:]).rstrip() + "\n"


def write(name, folder="cells", kit_name=kit.KIT):
    target = Path(folder) / f"{name}.spice"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(spice(cell(name, kit_name)))
    return target
