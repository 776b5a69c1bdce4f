# ----------------------------------------------------------------------------
# entries.py   sizing entries handed to a netlist writer
# ----------------------------------------------------------------------------
# Standard library only, because the plain writer must run without Hdl21.

from .. import kit, sizing


# ----------------------------------------------------------------------------
# Sensor cells
# ----------------------------------------------------------------------------
# primitive that each role of a sensor cell must name
ROLES = {"resistors": "resistor_pair", "capacitors": "capacitor_array", "inverter": "inverter"}

# Nets of the filter's parts. Each capacitor has its top plate on the
# output and its bottom plate on the drive node that the layout generator
# gives it, and the well under the output end of each resistor follows
# that drive node.
FILTER_PORTS = ("DP", "DN", "OP", "ON", "VSS")
FILTER_NETS  = {
    "resistors":  {"IA": "DP", "OA": "OP", "IB": "DN", "OB": "ON", "WA": "DN", "WB": "DP", "VSS": "VSS"},
    "capacitors": {"TA": "OP", "BA": "DN", "TB": "ON", "BB": "DP", "VSS": "VSS"},
}


def part(name, role, found):
    """Entry of FOUND, the cell that sensor cell NAME uses as ROLE."""
    if role not in ROLES:
        raise kit.SizeError(f"{name}: unknown role '{role}': use one of {', '.join(ROLES)}")
    if not isinstance(found, str) or found not in sizing.ALL:
        raise kit.SizeError(f"{name}: {role} '{found}' is not a cell of tafloc/sizing.py")
    primitive = sizing.ALL[found]["primitive"]
    if primitive != ROLES[role]:
        raise kit.SizeError(f"{name}: {role} '{found}' is a {primitive}, not a {ROLES[role]}")
    return sizing.ALL[found]


def used(name, role):
    """Name of the cell that sensor cell NAME uses as ROLE in tafloc/sizing.py."""
    found = sizing.entry(name).get(role)
    part(name, role, found)
    return found


def generate(writer, name, kit_name=kit.KIT, cell=None):
    """Call the generator of WRITER (hdl or plain) for cell NAME with its sizes.

    The result is named CELL, by default NAME.
    """
    spec = sizing.entry(name)
    if spec["primitive"] == "polyphase_filter":
        cell = cell or name
        parts = {role: generate(writer, used(name, role), kit_name, f"{cell}_{role}") for role in FILTER_NETS}
        return writer.polyphase_filter(parts["resistors"], parts["capacitors"], name=cell, kit_name=kit_name)
    name = cell or name

    if spec["primitive"] == "guard_rings":
        return writer.guard_rings(spec["devices"], name, kit_name)
    if spec["primitive"] == "current_mirror":
        return writer.current_mirror(
            spec["flavour"], spec["w"], spec["l"], spec["fingers"], spec["ratio"],
            rows=spec["rows"], cascode=spec["cascode"], dummies=spec["dummies"],
            name=name, kit_name=kit_name,
        )
    if spec["primitive"] == "differential_pair":
        return writer.differential_pair(
            spec["flavour"], spec["w"], spec["l"], spec["fingers"], spec["pattern"],
            dummies=spec["dummies"], name=name, kit_name=kit_name,
        )
    if spec["primitive"] == "resistor_pair":
        return writer.resistor_pair(
            spec["resistor"], spec["w"], spec["l"], spec["segments"], spec["pattern"],
            dummies=spec["dummies"], well_fraction=spec["well_fraction"], name=name, kit_name=kit_name,
        )
    if spec["primitive"] == "capacitor_array":
        return writer.capacitor_array(
            spec["w"], spec["l"], spec["units"], spec["pattern"],
            dummies=spec["dummies"], name=name, kit_name=kit_name,
        )
    if spec["primitive"] in ("inverter", "transmission_gate"):
        generator = getattr(writer, spec["primitive"])
        return generator(
            spec["nmos"], spec["pmos"], spec["wn"], spec["wp"], spec["l"], spec["strength"],
            name=name, kit_name=kit_name,
        )
    if spec["primitive"] in ("drive_chain", "q_path_replica"):
        stage = part(name, "inverter", spec.get("inverter"))
        sizes = (stage["nmos"], stage["pmos"], stage["wn"], stage["wp"], stage["l"], spec["stages"])
        if spec["primitive"] == "drive_chain":
            return writer.drive_chain(*sizes, name=name, kit_name=kit_name)
        return writer.q_path_replica(*sizes, load=spec["load"], name=name, kit_name=kit_name)
    raise KeyError(f"{name}: no netlist generator for primitive '{spec['primitive']}'")


def resistor_ports(segments):
    """Ports of a resistor pair, with the well terminals only where a well is drawn."""
    wells = [f"W{device}" for device, found in segments.items() if any(bulk != "VSS" for _, _, bulk in found)]
    return ["IA", "OA", "IB", "OB", *wells, "VSS"]


def check_ports(name, ports):
    wanted = sizing.entry(name)["ports"]
    if list(ports) != wanted:
        raise ValueError(f"{name}: generator ports {list(ports)} differ from sizing ports {wanted}")
