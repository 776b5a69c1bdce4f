# ----------------------------------------------------------------------------
# entries.py   sizing entries handed to a netlist writer
# ----------------------------------------------------------------------------
# Standard library only, because the plain writer must run without Hdl21.

from .. import kit, sizing


def generate(writer, name, kit_name=kit.KIT):
    """Call the generator of WRITER (hdl or plain) for cell NAME with its sizes."""
    spec = sizing.entry(name)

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
    raise KeyError(f"{name}: no netlist generator for primitive '{spec['primitive']}'")


def resistor_ports(segments):
    """Ports of a resistor pair, with the well terminals only where a well is drawn."""
    wells = [f"W{device}" for device, found in segments.items() if any(bulk != "VSS" for _, _, bulk in found)]
    return ["IA", "OA", "IB", "OB", *wells, "VSS"]


def check_ports(name, ports):
    wanted = sizing.entry(name)["ports"]
    if list(ports) != wanted:
        raise ValueError(f"{name}: generator ports {list(ports)} differ from sizing ports {wanted}")
