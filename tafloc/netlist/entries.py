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
    raise KeyError(f"{name}: no netlist generator for primitive '{spec['primitive']}'")


def check_ports(name, ports):
    wanted = sizing.entry(name)["ports"]
    if list(ports) != wanted:
        raise ValueError(f"{name}: generator ports {list(ports)} differ from sizing ports {wanted}")
