# ----------------------------------------------------------------------------
# test_netlist.py   netlists of the signed-off cells
# ----------------------------------------------------------------------------

import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tafloc import kit, sizing
from tafloc.layout import arrangement
from tafloc import netlist
from tafloc.netlist import plain

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"

SUFFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}

CAPACITOR = "cap_cmim"

# writers by header line, with the command options that select them
WRITERS = {netlist.header(name): name for name in netlist.WRITERS}
OPTIONS = {netlist.header("hdl"): [], netlist.header("plain"): ["--plain"]}

# Hdl21 is imported by the tests that need it, so that the plain path runs without it
HDL21 = pytest.mark.hdl21
WRITER_PARAMETERS = [pytest.param("hdl", marks=HDL21), "plain"]


# ----------------------------------------------------------------------------
# SPICE reader
# ----------------------------------------------------------------------------
def number(text):
    found = re.fullmatch(r"([-+0-9.eE]+?)([munp]?)", text.strip("'\"").lower())
    assert found, f"cannot read SPICE number {text!r}"
    return float(found.group(1)) * SUFFIXES[found.group(2)]


def statements(text):
    joined = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def subcircuits(text):
    """Ports and devices of every subcircuit, in the order written."""
    found = {}
    devices = None
    for line in statements(text):
        fields = line.split()
        if fields[0].lower() == ".subckt":
            assert devices is None, f"subcircuit {fields[1]} opens inside another"
            name, ports, devices = fields[1], fields[2:], {}
            continue
        if fields[0].lower() == ".ends":
            assert devices is not None, "an .ENDS closes no subcircuit"
            found[name] = (ports, devices)
            devices = None
            continue
        assert devices is not None, f"statement outside a subcircuit: {line!r}"
        positional = [field for field in fields if "=" not in field]
        params = dict(field.split("=", 1) for field in fields if "=" in field)
        devices[positional[0].lower()] = {
            "nodes": positional[1:-1],
            "model": positional[-1],
            **{key.lower(): number(value) for key, value in params.items()},
        }
    assert devices is None, "the last subcircuit is not closed"
    assert found, "no subcircuit in the netlist"
    return found


def read(text):
    """Name, ports and devices of the last subcircuit, the cell itself."""
    found = subcircuits(text)
    name = list(found)[-1]
    return (name, *found[name])


# ----------------------------------------------------------------------------
# Expected devices
# ----------------------------------------------------------------------------
def device(flavour, w, l, fingers, nodes):
    return {
        "nodes": nodes,
        "model": sizing.FLAVOURS[flavour]["model"],
        "w":     w * fingers * 1e-6,
        "l":     l * 1e-6,
        "ng":    fingers,
        "m":     1,
    }


def expected(name):
    spec = sizing.entry(name)
    if spec["primitive"] == "guard_rings":
        mn, mp = spec["devices"]["mn"], spec["devices"]["mp"]
        return {
            "xmn": device(mn["flavour"], mn["w"], mn["l"], mn["fingers"], ["DN", "GN", "VSS", "VSS"]),
            "xmp": device(mp["flavour"], mp["w"], mp["l"], mp["fingers"], ["DP", "GP", "VDD", "VDD"]),
        }
    if spec["primitive"] == "current_mirror":
        return expected_mirror(spec)
    if spec["primitive"] == "differential_pair":
        return expected_pair(spec)
    if spec["primitive"] == "resistor_pair":
        return expected_resistors(spec)
    if spec["primitive"] == "capacitor_array":
        return expected_capacitors(spec)
    if spec["primitive"] == "polyphase_filter":
        return expected_filter(name)
    if spec["primitive"] in LOGIC_NODES:
        return expected_logic(spec)
    if spec["primitive"] in CHAINS:
        return expected_drivers(spec)
    raise AssertionError(f"no expected devices for cell {name}")


# NMOS and PMOS nodes of each logic primitive, bodies on the rails
LOGIC_NODES = {
    "inverter":          (["Y", "A", "VSS", "VSS"], ["Y", "A", "VDD", "VDD"]),
    "transmission_gate": (["A", "C", "B", "VSS"],   ["A", "CB", "B", "VDD"]),
}


def expected_logic(spec):
    nmos, pmos = LOGIC_NODES[spec["primitive"]]
    return {
        "xn": device(spec["nmos"], spec["wn"], spec["l"], spec["strength"], nmos),
        "xp": device(spec["pmos"], spec["wp"], spec["l"], spec["strength"], pmos),
    }


# input and output of every chain of a driver cell
CHAINS = {"drive_chain": [("P", "DP"), ("PB", "DN")], "q_path_replica": [("Q", "QD")]}


def expected_drivers(spec):
    # An inverter per stage on the named inverter's devices, its output
    # DRAIN1, DRAIN2 and on to the port, and the load's top plate on VSS.
    stage = sizing.entry(spec["inverter"])
    devices = {}
    for source, drain in CHAINS[spec["primitive"]]:
        nets = [source, *(f"{drain}{number}" for number in range(1, len(spec["stages"]))), drain]
        for number, strength in enumerate(spec["stages"], start=1):
            gate, output = nets[number - 1], nets[number]
            devices[f"x{drain.lower()}{number}n"] = device(stage["nmos"], stage["wn"], stage["l"], strength, [output, gate, "VSS", "VSS"])
            devices[f"x{drain.lower()}{number}p"] = device(stage["pmos"], stage["wp"], stage["l"], strength, [output, gate, "VDD", "VDD"])
    if spec.get("load"):
        devices["xload"] = {"nodes": ["VSS", "QD"], "model": CAPACITOR, "w": spec["load"]["w"] * 1e-6, "l": spec["load"]["l"] * 1e-6, "m": 1}
    return devices


def expected_filter(name):
    # Resistor A from DP to OP over a well on DN, B from DN to ON over a
    # well on DP, each capacitor's top plate on its output.
    nodes = {
        "resistors":  ["DP", "OP", "DN", "ON", "DN", "DP", "VSS"],
        "capacitors": ["OP", "DN", "ON", "DP", "VSS"],
    }
    return {f"x{role}": {"nodes": wired, "model": f"{name}_{role}"} for role, wired in nodes.items()}


def expected_resistors(spec):
    # Each resistor is a chain from its input port to its output port, and
    # the last well units of it, two segments each, have the well as bulk.
    segments = spec["segments"]
    over = 2 * int(spec["well_fraction"] * segments / 2 + 0.5)
    found = {}
    for name in ("A", "B"):
        nets = [f"I{name}", *(f"{name}{number}" for number in range(1, segments)), f"O{name}"]
        for number in range(segments):
            bulk = f"W{name}" if number >= segments - over else "VSS"
            found[f"x{name.lower()}{number + 1}"] = {
                "nodes": [nets[number], nets[number + 1], bulk],
                "model": sizing.RESISTORS[spec["resistor"]]["model"],
                "w":     spec["w"] * 1e-6,
                "l":     spec["l"] * 1e-6,
                "m":     1,
            }
    return found


def expected_capacitors(spec):
    # one device per plate, top plate first, and no dummies
    return {
        f"x{name}{number}": {
            "nodes": [f"T{name.upper()}", f"B{name.upper()}"],
            "model": CAPACITOR,
            "w":     spec["w"] * 1e-6,
            "l":     spec["l"] * 1e-6,
            "m":     1,
        }
        for name in ("a", "b")
        for number in range(1, spec["units"] + 1)
    }


def expected_mirror(spec):
    flavour, w, l, cascode = spec["flavour"], spec["w"], spec["l"], spec["cascode"]
    rail = "VDD" if sizing.FLAVOURS[flavour]["polarity"] == "p" else "VSS"
    units_in = spec["fingers"]
    units_out = spec["fingers"] * spec["ratio"]

    if not cascode:
        return {
            "xa": device(flavour, w, l, units_in, ["IN", "IN", rail, rail]),
            "xb": device(flavour, w, l, units_out, ["OUT", "IN", rail, rail]),
        }

    devices = {
        "xa":  device(flavour, w, l, units_in, ["XA", "IN", rail, rail]),
        "xac": device(flavour, w, cascode, 2 * units_in, ["IN", "IN", "XA", rail]),
        "xb":  device(flavour, w, l, units_out, ["XB", "IN", rail, rail]),
        "xbc": device(flavour, w, cascode, 2 * units_out, ["OUT", "IN", "XB", rail]),
    }

    # end dummies on the nodes that the row ends carry
    if spec["dummies"]:
        ends = arrangement.cascode_ends(arrangement.pattern(units_in, units_out), spec["rows"])
        for net in ("XA", "XB"):
            count = ends.count(net)
            if count:
                devices[f"xd{net[1].lower()}"] = device(flavour, w, cascode, count, [net, rail, rail, rail])
    return devices


def expected_pair(spec):
    flavour, w, l, fingers = spec["flavour"], spec["w"], spec["l"], spec["fingers"]
    rail = "VDD" if sizing.FLAVOURS[flavour]["polarity"] == "p" else "VSS"
    devices = {
        "xa": device(flavour, w, l, fingers, ["DA", "GA", "TAIL", rail]),
        "xb": device(flavour, w, l, fingers, ["DB", "GB", "TAIL", rail]),
    }

    # one off dummy of two fingers, whatever the dummies per side
    if spec["dummies"]:
        devices["xd"] = device(flavour, w, l, 2, ["TAIL", rail, rail, rail])
    return devices


# ----------------------------------------------------------------------------
# Written netlists
# ----------------------------------------------------------------------------
def header(name):
    first = (CELLS / f"{name}.spice").read_text().splitlines()[0]
    assert first in WRITERS, f"cells/{name}.spice names neither tafloc.netlist.hdl nor tafloc.netlist.plain: {first!r}"
    return first


@pytest.mark.parametrize("name", sizing.ALL)
def test_devices_nets_and_sizes(name):
    text = (CELLS / f"{name}.spice").read_text()
    subckt, ports, devices = read(text)

    assert subckt == name
    assert ports == sizing.entry(name)["ports"]
    assert_devices(devices, expected(name))


def assert_devices(devices, expected_devices):
    assert devices.keys() == expected_devices.keys()
    for label, wanted in expected_devices.items():
        found = devices[label]
        assert found["nodes"] == wanted["nodes"], label
        assert found["model"] == wanted["model"], label
        for key in ("w", "l", "ng", "m"):
            if key in wanted:
                assert found[key] == pytest.approx(wanted[key], rel=1e-9), f"{label} {key}"
        assert "ng" in found or "ng" not in wanted, label


@pytest.mark.parametrize("name", sizing.SENSOR)
def test_sensor_parts_are_the_named_cells(name):
    found = subcircuits((CELLS / f"{name}.spice").read_text())
    roles = ("resistors", "capacitors")
    assert list(found) == [*(f"{name}_{role}" for role in roles), name]
    for role in roles:
        part = sizing.entry(name)[role]
        ports, devices = found[f"{name}_{role}"]
        assert ports == sizing.entry(part)["ports"]
        assert_devices(devices, expected(part))


@pytest.mark.parametrize("name", sizing.ALL)
def test_header_and_contents(name):
    text = (CELLS / f"{name}.spice").read_text()
    first = text.splitlines()[0]
    assert first.startswith("*") and "tafloc/sizing.py" in first
    assert "not edit by hand" in first
    writer = netlist.writer(WRITERS[header(name)])
    assert text == writer.spice(writer.cell(name)), f"cells/{name}.spice differs from what {writer.__name__} writes"

    # kit subcircuits, or a subcircuit written above
    models = {entry["model"] for entry in [*sizing.FLAVOURS.values(), *sizing.RESISTORS.values()]} | {CAPACITOR}
    for cell, (_, devices) in subcircuits(text).items():
        for label, found in devices.items():
            assert label.startswith("x"), f"{cell}: element that is not a subcircuit: {label}"
            assert found["model"] in models, f"{cell}: {label}"
        models.add(cell)
    assert not re.search(r"^\s*\.(lib|include|inc)\b", text, re.IGNORECASE | re.MULTILINE)


def test_command_matches_committed_netlists(tmp_path):
    assert sorted(path.stem for path in CELLS.glob("*.spice")) == sorted(sizing.ALL)
    groups = {}
    for name in sizing.ALL:
        groups.setdefault(header(name), []).append(name)

    # every path that wrote a cell writes all of them again
    for first, names in groups.items():
        folder = tmp_path / WRITERS[first]
        result = subprocess.run(
            [sys.executable, "-m", "tafloc.netlist", *OPTIONS[first], "--out", str(folder)],
            cwd=ROOT, capture_output=True, text=True,
        )
        assert result.returncode == 0, result.stderr
        assert sorted(path.stem for path in folder.glob("*.spice")) == sorted(sizing.ALL)
        rerun = " ".join(["python -m tafloc.netlist", *OPTIONS[first]])
        for name in names:
            written = (folder / f"{name}.spice").read_text()
            assert written == (CELLS / f"{name}.spice").read_text(), f"cells/{name}.spice is stale, rerun {rerun}"


def test_header_of_neither_writer_fails(tmp_path, monkeypatch):
    text = (CELLS / "guard_rings.spice").read_text().splitlines()
    (tmp_path / "guard_rings.spice").write_text("\n".join(["* Written by hand from tafloc/sizing.py.", *text[1:]]) + "\n")
    monkeypatch.setitem(globals(), "CELLS", tmp_path)
    with pytest.raises(AssertionError, match="names neither tafloc.netlist.hdl nor tafloc.netlist.plain"):
        header("guard_rings")


def test_command_rejects_unknown_cell(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "tafloc.netlist", "--out", str(tmp_path), "no_such_cell"],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode != 0
    assert "unknown cell no_such_cell" in result.stderr


# ----------------------------------------------------------------------------
# Generator parameters
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("writer", WRITER_PARAMETERS)
def test_mirror_ratio_and_flavour(writer):
    module = netlist.writer(writer)
    _, ports, devices = read(module.spice(module.current_mirror("hv_nmos", 0.5, 0.45, 3, ratio=2)))
    assert ports == ["IN", "OUT", "VSS"]
    assert devices["xa"]["model"] == devices["xb"]["model"] == "sg13_hv_nmos"
    assert devices["xa"]["w"] == pytest.approx(1.5e-6)
    assert devices["xb"]["w"] == pytest.approx(3.0e-6)
    assert (devices["xa"]["ng"], devices["xb"]["ng"]) == (3, 6)


@pytest.mark.parametrize("writer", WRITER_PARAMETERS)
def test_size_under_minimum(writer):
    with pytest.raises(kit.SizeError, match=r"w = 0.1 um per finger is outside the kit's 0.15 to 10.0 um"):
        netlist.writer(writer).current_mirror("lv_pmos", 0.1, 0.13, 2)


@pytest.mark.parametrize("writer", WRITER_PARAMETERS)
def test_wrong_flavour(writer):
    module = netlist.writer(writer)
    with pytest.raises(kit.SizeError, match="unknown device flavour 'lv_pnp'"):
        module.current_mirror("lv_pnp", 2.0, 0.13, 2)

    devices = {"mn": sizing.CELLS["guard_rings"]["devices"]["mp"], "mp": sizing.CELLS["guard_rings"]["devices"]["mp"]}
    with pytest.raises(kit.SizeError, match="mn: flavour 'lv_pmos' is not nmos"):
        module.guard_rings(devices)


@pytest.mark.parametrize("writer", WRITER_PARAMETERS)
def test_wrong_ratio(writer):
    with pytest.raises(kit.SizeError, match="ratio must be a whole number"):
        netlist.writer(writer).current_mirror("lv_pmos", 2.0, 0.13, 2, ratio=1.5)


@pytest.mark.parametrize("writer", WRITER_PARAMETERS)
def test_wrong_kit(writer):
    module = netlist.writer(writer)
    for name in sizing.ALL:
        with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
            module.cell(name, kit_name="nokit")


def test_unknown_writer_is_refused():
    with pytest.raises(KeyError, match="unknown netlist writer 'nowriter': use hdl or plain"):
        netlist.writer("nowriter")


CAPACITOR_REFUSALS = {
    "no units":           ((5.0, 5.0, 0),       {},                            kit.SizeError, r"units per capacitor must be a whole number of at least 1, not 0"),
    "fractional units":   ((5.0, 5.0, 1.5),     {"pattern": "interdigitated"}, kit.SizeError, r"units per capacitor must be a whole number of at least 1, not 1\.5"),
    "odd units centroid": ((5.0, 5.0, 3),       {},                            kit.SizeError, r"an odd number of units per capacitor \(3\) has no common centroid"),
    "unknown pattern":    ((5.0, 5.0, 2),       {"pattern": "spiral"},         kit.SizeError, r"unknown capacitor pattern 'spiral'"),
    "w under kit":        ((1.135, 5.0, 2),     {},                            kit.SizeError, r"cap_cmim: w = 1\.135 um is outside the kit's 1\.14 to 1000(\.0)? um"),
    "l over kit":         ((5.62, 1000.005, 2), {},                            kit.SizeError, r"cap_cmim: l = 1000\.005 um is outside the kit's 1\.14 to 1000(\.0)? um"),
    "area under kit":     ((1.14, 1.14, 2),     {},                            kit.SizeError, r"cap_cmim: 1\.2996 um2 is outside the kit's MIM area of 1\.3"),
    "area over kit":      ((75.0, 75.005, 2),   {},                            kit.SizeError, r"cap_cmim: 5625\.38 um2 is outside the kit's MIM area"),
    "plate under metal":  ((2.395, 5.0, 2),     {},                            kit.SizeError, r"cap_cmim: w = 2\.395 um gets a TopMetal1 plate of 1\.26 um"),
    "unknown dummies":    ((5.0, 5.0, 2),       {"dummies": "ring"},           kit.SizeError, r"unknown dummy kind 'ring'"),
    "nokit":              ((5.0, 5.0, 2),       {"kit_name": "nokit"},         kit.KitError,  r"unknown kit 'nokit'"),
}


@pytest.mark.parametrize("writer", WRITER_PARAMETERS)
@pytest.mark.parametrize("case", CAPACITOR_REFUSALS)
def test_capacitor_refusals(writer, case):
    args, kwargs, error, message = CAPACITOR_REFUSALS[case]
    module = netlist.writer(writer)
    with pytest.raises(error, match=message):
        module.capacitor_array(*args, **kwargs)


@pytest.mark.parametrize("writer", WRITER_PARAMETERS)
def test_capacitor_sizes_at_kit_limits(writer):
    module = netlist.writer(writer)
    for w, l in ((2.4, 2.4), (75.0, 75.0), (1000.0, 5.625)):
        module.capacitor_array(w, l, 2)


# ----------------------------------------------------------------------------
# Resistor pair
# ----------------------------------------------------------------------------
# The order of the units sets no net, so every pattern gives the same chains.
@pytest.mark.parametrize("writer", WRITER_PARAMETERS)
@pytest.mark.parametrize("segments, fraction", [(4, 1.0), (8, 0.5), (12, 0.5), (68, 0.3)])
def test_grouped_resistors(writer, segments, fraction):
    module = netlist.writer(writer)
    spec = {"resistor": "rsil", "w": 0.5, "l": 4.0, "segments": segments, "well_fraction": fraction}
    _, ports, devices = read(module.spice(module.resistor_pair("rsil", 0.5, 4.0, segments, "grouped", well_fraction=fraction)))
    assert ports == ["IA", "OA", "IB", "OB", "WA", "WB", "VSS"]
    assert_devices(devices, expected_resistors(spec))


@pytest.mark.parametrize("writer", WRITER_PARAMETERS)
@pytest.mark.parametrize("segments", [6, 10])
def test_grouped_resistors_refuse_odd_units(writer, segments):
    with pytest.raises(kit.SizeError, match=rf"an odd number of units per resistor \({segments // 2}\) does not fall into groups of two"):
        netlist.writer(writer).resistor_pair("rsil", 0.5, 4.0, segments, "grouped")


# ----------------------------------------------------------------------------
# Logic generators
# ----------------------------------------------------------------------------
LOGIC = {"nmos": "lv_nmos", "pmos": "lv_pmos", "wn": 1.0, "wp": 2.0, "l": 0.13}

LOGIC_PORTS = {"inverter": ["A", "Y", "VDD", "VSS"], "transmission_gate": ["A", "B", "C", "CB", "VDD", "VSS"]}

LOGIC_REFUSALS = {
    "no strength":         ({"strength": 0},          kit.SizeError, r"strength must be a whole number of fingers from 1 to 100, not 0"),
    "fractional strength": ({"strength": 1.5},        kit.SizeError, r"strength must be a whole number of fingers from 1 to 100, not 1\.5"),
    "too many fingers":    ({"strength": 101},        kit.SizeError, r"strength must be a whole number of fingers from 1 to 100, not 101"),
    "hv nmos":             ({"nmos": "hv_nmos"},      kit.SizeError, r"nmos: flavour 'hv_nmos' is not an lv device"),
    "pmos as nmos":        ({"nmos": "lv_pmos"},      kit.SizeError, r"nmos: flavour 'lv_pmos' is not nmos"),
    "unknown pmos":        ({"pmos": "lv_pnp"},       kit.SizeError, r"unknown device flavour 'lv_pnp'"),
    "wp under kit":        ({"wp": 0.1},              kit.SizeError, r"w = 0\.1 um per finger is outside the kit's 0\.15 to 10\.0 um"),
    "nokit":               ({"kit_name": "nokit"},    kit.KitError,  r"unknown kit 'nokit'"),
}


@pytest.mark.parametrize("writer", WRITER_PARAMETERS)
@pytest.mark.parametrize("primitive", LOGIC_NODES)
def test_logic_strength_sets_fingers(writer, primitive):
    module = netlist.writer(writer)
    _, ports, devices = read(module.spice(getattr(module, primitive)(**LOGIC, strength=3)))
    assert ports == LOGIC_PORTS[primitive]
    assert_devices(devices, expected_logic({**LOGIC, "primitive": primitive, "strength": 3}))
    assert (devices["xn"]["w"], devices["xp"]["w"]) == (pytest.approx(3e-6), pytest.approx(6e-6))


@pytest.mark.parametrize("writer", WRITER_PARAMETERS)
@pytest.mark.parametrize("primitive", LOGIC_NODES)
@pytest.mark.parametrize("case", LOGIC_REFUSALS)
def test_logic_refusals(writer, primitive, case):
    change, error, message = LOGIC_REFUSALS[case]
    module = netlist.writer(writer)
    with pytest.raises(error, match=message):
        getattr(module, primitive)(**{**LOGIC, "strength": 1, **change})


# ----------------------------------------------------------------------------
# Driver generators
# ----------------------------------------------------------------------------
STAGE_DEVICES = {key: sizing.entry("inverter")[key] for key in ("nmos", "pmos", "wn", "wp", "l")}

DRIVER_PORTS = {"drive_chain": ["P", "PB", "DP", "DN", "VDD", "VSS"], "q_path_replica": ["Q", "QD", "VDD", "VSS"]}

STAGE = r"strength must be a whole number of fingers from 1 to 100, not "

DRIVER_REFUSALS = {
    "no stages":        ({"stages": []},                    r"stages must list 1 to 6 inverter strengths, not \[\]"),
    "seven stages":     ({"stages": [1, 1, 2, 2, 4, 4, 8]}, r"stages must list 1 to 6 inverter strengths"),
    "stage of zero":    ({"stages": [1, 0, 8]},             r"stage 2: " + STAGE + "0"),
    "fractional stage": ({"stages": [1, 1.5]},              r"stage 2: " + STAGE + r"1\.5"),
    "stage over kit":   ({"stages": [101]},                 r"stage 1: " + STAGE + "101"),
    "hv nmos":          ({"nmos": "hv_nmos"},               r"stage 1: nmos: flavour 'hv_nmos' is not an lv device"),
    "nokit":            ({"kit_name": "nokit"},             r"unknown kit 'nokit'"),
}

LOAD_REFUSALS = {
    "plate under kit":       ({"w": 1.1, "l": 6.0},   r"cap_cmim: w = 1\.1 um is outside the kit's 1\.14"),
    "area under kit":        ({"w": 1.14, "l": 1.14}, r"cap_cmim: 1\.2996 um2 is outside the kit's MIM area"),
    "plate under top metal": ({"w": 6.0, "l": 2.395}, r"cap_cmim: l = 2\.395 um gets a TopMetal1 plate of 1\.26 um"),
    "one side":              ({"w": 6.0},             r"load must be None or the plate sides"),
}


@pytest.mark.parametrize("writer", WRITER_PARAMETERS)
@pytest.mark.parametrize("primitive", CHAINS)
@pytest.mark.parametrize("stages", [[5], [1, 2, 4, 8, 16, 48]])
def test_driver_stages_set_fingers(writer, primitive, stages):
    module = netlist.writer(writer)
    load = {"w": 3.0, "l": 20.0} if primitive == "q_path_replica" else None
    extra = {"load": load} if load else {}
    _, ports, devices = read(module.spice(getattr(module, primitive)(**STAGE_DEVICES, stages=stages, **extra)))
    assert ports == DRIVER_PORTS[primitive]
    assert_devices(devices, expected_drivers({"primitive": primitive, "inverter": "inverter", "stages": stages, "load": load}))


@pytest.mark.parametrize("writer", WRITER_PARAMETERS)
def test_replica_without_load(writer):
    module = netlist.writer(writer)
    _, ports, devices = read(module.spice(module.q_path_replica(**STAGE_DEVICES, stages=[2, 6], load=None)))
    assert ports == DRIVER_PORTS["q_path_replica"]
    assert_devices(devices, expected_drivers({"primitive": "q_path_replica", "inverter": "inverter", "stages": [2, 6], "load": None}))


@pytest.mark.parametrize("writer", WRITER_PARAMETERS)
@pytest.mark.parametrize("primitive", CHAINS)
@pytest.mark.parametrize("case", DRIVER_REFUSALS)
def test_driver_refusals(writer, primitive, case):
    change, message = DRIVER_REFUSALS[case]
    module = netlist.writer(writer)
    error = kit.KitError if case == "nokit" else kit.SizeError
    with pytest.raises(error, match=message):
        getattr(module, primitive)(**{**STAGE_DEVICES, "stages": [1, 3], **change})


@pytest.mark.parametrize("writer", WRITER_PARAMETERS)
@pytest.mark.parametrize("case", LOAD_REFUSALS)
def test_load_refusals(writer, case):
    load, message = LOAD_REFUSALS[case]
    with pytest.raises(kit.SizeError, match=message):
        netlist.writer(writer).q_path_replica(**STAGE_DEVICES, stages=[1, 3], load=load)


@pytest.mark.parametrize("writer", WRITER_PARAMETERS)
def test_driver_names_no_other_inverter(writer, monkeypatch):
    monkeypatch.setitem(sizing.ALL, "drive_chain", {**sizing.entry("drive_chain"), "inverter": "nokit_inverter"})
    with pytest.raises(kit.SizeError, match=r"drive_chain: inverter 'nokit_inverter' is not a cell of tafloc/sizing\.py"):
        netlist.writer(writer).cell("drive_chain")


# ----------------------------------------------------------------------------
# Operating point in ngspice
# ----------------------------------------------------------------------------
MIRROR    = sizing.CELLS["current_mirror"]
PAIR      = sizing.CELLS["differential_pair"]
RESISTORS = sizing.CELLS["resistor_pair"]

BENCHES = {
    "guard_rings": {
        "sources": [
            "VDD vdd 0 1.2",
            "VSS vss 0 0",
            "VGN gn 0 1.2",
            "VDN dn 0 0.6",
            "VGP gp 0 0",
            "VDP dp 0 0.6",
        ],
        "instance": "X1 dn gn dp gp vdd vss guard_rings",
        "probes": {"idn": "-i(vdn)", "idp": "i(vdp)"},
    },
    "current_mirror": {
        "sources": [
            "VDD vdd 0 1.2",
            f"IIN in 0 {MIRROR['iref_ua']}u",
            f"VOUT out 0 {MIRROR['vout']}",
        ],
        "instance": "X1 in out vdd current_mirror",
        "probes": {"iout": "i(vout)"},
    },
    "differential_pair": {
        "sources": [
            f"VG g 0 {PAIR['vgate']}",
            f"ITAIL tail 0 {PAIR['itail_ua']}u",
            f"VDA da 0 {PAIR['vdrain']}",
            f"VDB db 0 {PAIR['vdrain']}",
        ],
        "instance": "X1 g g da db tail 0 differential_pair",
        "probes": {"ida": "-i(vda)", "idb": "-i(vdb)", "vtail": "v(tail)"},
    },
    "resistor_pair": {
        "sources": [
            "VIA ia 0 0.1",
            "VIB ib 0 0.1",
            "VWA wa 0 0.6",
            "VWB wb 0 0.6",
        ],
        "instance": "X1 ia 0 ib 0 wa wb 0 resistor_pair",
        "probes": {"ra": "-0.1 / i(via)", "rb": "-0.1 / i(vib)", "iwa": "i(vwa)"},
    },
}


# Inverter with its input at either rail, and a transmission gate on and off
# with 0.1 V across it.
LOGIC_BENCHES = {
    "inverter": {
        "sources": [
            "VDD vdd 0 1.2",
            "VLOW low 0 0",
            "VHIGH high 0 1.2",
        ],
        "instance": "X1 low yh vdd 0 inverter\nX2 high yl vdd 0 inverter",
        "probes": {"yh": "v(yh)", "yl": "v(yl)"},
    },
    "transmission_gate": {
        "sources": [
            "VDD vdd 0 1.2",
            "VAON aon 0 0.6",
            "VAOFF aoff 0 0.6",
            "VB b 0 0.5",
        ],
        "instance": "X1 aon b vdd 0 vdd 0 transmission_gate\nX2 aoff b 0 vdd vdd 0 transmission_gate",
        "probes": {"ion": "-i(vaon)", "ioff": "-i(vaoff)"},
    },
}
BENCHES.update(LOGIC_BENCHES)


def operating_point(name, folder):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    bench = BENCHES[name]
    shutil.copy(kit.path("spiceinit"), folder / ".spiceinit")

    lets = [f"let {label} = {expression}" for label, expression in bench["probes"].items()]
    deck = "\n".join([
        f"* {name} operating point",
        f".include {CELLS / (name + '.spice')}",
        ".lib cornerMOSlv.lib mos_tt",
        ".lib cornerMOShv.lib mos_tt",
        ".lib cornerRES.lib res_typ",
        ".option seed=1",
        *bench["sources"],
        bench["instance"],
        ".control",
        "set num_threads=1",
        "op",
        *lets,
        "print " + " ".join(bench["probes"]),
        ".endc",
        ".end",
        "",
    ])
    (folder / "deck.spice").write_text(deck)

    environment = dict(os.environ, PDK=kit.KIT, PDK_ROOT=str(kit.root().parent))
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, env=environment, capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output

    values = {}
    for label in bench["probes"]:
        found = re.search(rf"^{label} = (\S+)", output, re.MULTILINE)
        assert found, f"no {label} in ngspice output:\n{output}"
        values[label] = float(found.group(1))
    return values


@pytest.mark.parametrize("name", [name for name, entry in sizing.CELLS.items() if entry["primitive"] != "capacitor_array"])
def test_operating_point(name, tmp_path):
    values = operating_point(name, tmp_path)

    if name == "guard_rings":
        assert 100e-6 < values["idn"] < 1e-3, values
        assert 50e-6 < values["idp"] < 1e-3, values
    elif name == "current_mirror":
        assert values["iout"] == pytest.approx(MIRROR["iref_ua"] * 1e-6, rel=0.05)
    elif name == "differential_pair":
        # each side takes half the tail, less the off dummies' leakage
        half = PAIR["itail_ua"] * 1e-6 / 2
        assert values["ida"] == pytest.approx(half, rel=0.01), values
        assert values["idb"] == pytest.approx(half, rel=0.01), values
        assert 0.0 < values["vtail"] < PAIR["vgate"], values
    elif name == "resistor_pair":
        # 7 Ohm/sq over the model's 0.52 um width and two 9 Ohm heads per segment
        hand = RESISTORS["segments"] * (7.0 * RESISTORS["l"] / (RESISTORS["w"] + 0.02) + 2 * 9.0)
        assert values["ra"] == pytest.approx(hand, rel=0.002), values
        assert values["rb"] == pytest.approx(hand, rel=0.002), values
        assert abs(values["iwa"]) < 1e-12, values
    else:
        raise AssertionError(f"no operating-point check for cell {name}")


@pytest.mark.parametrize("name", LOGIC_BENCHES)
def test_logic_operating_point(name, tmp_path):
    values = operating_point(name, tmp_path)
    if name == "inverter":
        assert values["yh"] > 1.19 and values["yl"] < 0.01, values
    else:
        # more than 10 uA through the gate when on, and under 1 nA when off
        assert values["ion"] > 10e-6 and abs(values["ioff"]) < 1e-9, values


# ----------------------------------------------------------------------------
# Small-signal capacitance in ngspice
# ----------------------------------------------------------------------------
CAPACITOR_CELLS     = [name for name, entry in sizing.CELLS.items() if entry["primitive"] == "capacitor_array"]
FREQUENCY           = 10e3      # Hz
CAPACITOR_TOLERANCE = 0.005

# Each top plate is driven alone, so that a plate wired to the other
# capacitor shows in the current of the held bottom plate.
SMALL_SIGNAL = """\
VTA ta 0 dc 0 ac 1
VBA ba 0 dc 0 ac 0
VTB tb 0 dc 0 ac 0
VBB bb 0 dc 0 ac 0
VSS vss 0 0
X1 ta ba tb bb vss {name}
.control
set num_threads=1
ac lin 1 {frequency} {frequency}
let ca = imag(i(vba)) / (2 * pi * {frequency})
print ca
alter @vta[acmag] = 0
alter @vtb[acmag] = 1
ac lin 1 {frequency} {frequency}
let cb = imag(i(vbb)) / (2 * pi * {frequency})
print cb
.endc
.end
"""


def capacitor_card():
    """cap_carea of cap_typ in F/um2 and CJSW of cmim_core in F/um."""
    models = kit.path("models")
    corners = (models / "cornerCAP.lib").read_text()
    section = re.search(r"^\.LIB cap_typ\s*$(.*?)^\.ENDL cap_typ\b", corners, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    assert section, "no corner cap_typ in cornerCAP.lib"
    area = re.search(r"^\.param\s+cap_carea\s*=\s*(\S+)\s*$", section.group(1), re.MULTILINE | re.IGNORECASE)
    assert area, "cap_typ sets no cap_carea"

    model = re.search(r"^\.model\s+cmim_core\s+C\s*\((.*)\)", (models / "capacitors_mod.lib").read_text(), re.MULTILINE | re.IGNORECASE)
    assert model, "no model cmim_core in capacitors_mod.lib"
    assert re.search(r"\bCJ\s*=\s*cap_carea\b", model.group(1), re.IGNORECASE), model.group(0)
    sidewall = re.search(r"\bCJSW\s*=\s*(\S+?)[\s)]", model.group(1) + " ", re.IGNORECASE)
    assert sidewall, f"cmim_core sets no CJSW: {model.group(0)}"
    return float(area.group(1)), float(sidewall.group(1))


def hand_capacitance(spec):
    area, sidewall = capacitor_card()
    w, l = spec["w"], spec["l"]
    return spec["units"] * (area * w * l + sidewall * 2 * (w + l))


def small_signal(name, text, folder):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.path("spiceinit"), folder / ".spiceinit")
    (folder / "cell.spice").write_text(text)
    deck = "\n".join([
        f"* {name} small-signal capacitance",
        ".include cell.spice",
        ".lib cornerCAP.lib cap_typ",
        ".option seed=1",
        SMALL_SIGNAL.format(name=name, frequency=f"{FREQUENCY:g}"),
    ])
    (folder / "deck.spice").write_text(deck)

    environment = dict(os.environ, PDK=kit.KIT, PDK_ROOT=str(kit.root().parent))
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, env=environment, capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    return capacitances(output)


def capacitances(output):
    values = {}
    for label in ("ca", "cb"):
        found = re.findall(rf"^{label} = (\S+)\s*$", output, re.MULTILINE)
        assert len(found) == 1, f"{len(found)} lines of {label} in ngspice output:\n{output}"
        try:
            values[label] = float(found[0])
        except ValueError:
            raise AssertionError(f"{label} = {found[0]!r} is not a number") from None
        assert math.isfinite(values[label]), f"{label} = {found[0]}"
    return values


def capacitance_errors(values, spec):
    hand = hand_capacitance(spec)
    return [
        f"{label} {value * 1e15:.3f} fF, hand value {hand * 1e15:.3f} fF"
        for label, value in values.items()
        if abs(value / hand - 1) > CAPACITOR_TOLERANCE
    ]


@pytest.mark.parametrize("name", CAPACITOR_CELLS)
def test_small_signal_capacitance(name, tmp_path):
    values = small_signal(name, (CELLS / f"{name}.spice").read_text(), tmp_path)
    assert capacitance_errors(values, sizing.entry(name)) == []


def planted(name, change):
    found = plain.cell(name)
    return plain.spice(dataclasses.replace(found, devices=tuple(change(device) for device in found.devices)))


# Faults planted in a netlist of the plain writer, to show that the check
# above catches them. Two units each, so one unit 1.2 % longer moves its
# capacitor by 0.6 % and one 0.8 % longer by 0.4 %.
CAPACITOR_FAULTS = {
    "doubled":        (lambda device: dataclasses.replace(device, w=2 * device.w) if device.name == "xa1" else device, ["ca"]),
    "swapped":        (lambda device: dataclasses.replace(device, nodes=("TB", "BB")) if device.name == "xa2" else device, ["ca", "cb"]),
    "past tolerance": (lambda device: dataclasses.replace(device, l=device.l * 1.012) if device.name == "xb1" else device, ["cb"]),
    "within":         (lambda device: dataclasses.replace(device, l=device.l * 1.008) if device.name == "xb1" else device, []),
}


@pytest.mark.parametrize("fault", CAPACITOR_FAULTS)
def test_capacitance_fault_is_caught(fault, tmp_path):
    change, wrong = CAPACITOR_FAULTS[fault]
    values = small_signal("capacitor_array", planted("capacitor_array", change), tmp_path)
    errors = capacitance_errors(values, sizing.entry("capacitor_array"))
    assert [error.split()[0] for error in errors] == wrong, errors


GARBLED_CAPACITANCES = {
    "missing":   "ca = 6.009e-13\n",
    "twice":     "ca = 6.009e-13\ncb = 6.009e-13\ncb = 6.009e-13\n",
    "letter":    "ca = 6.0O9e-13\ncb = 6.009e-13\n",
    "nan":       "ca = nan\ncb = 6.009e-13\n",
    "empty":     "ca = \ncb = 6.009e-13\n",
}


@pytest.mark.parametrize("case", GARBLED_CAPACITANCES)
def test_garbled_capacitance_fails(case):
    with pytest.raises(AssertionError):
        capacitances(GARBLED_CAPACITANCES[case])


# ----------------------------------------------------------------------------
# Mirror bench of the sign-off
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("iref", ["1u", "2u"])
def test_mirror_bench_divides_by_iref(iref, tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(kit.path("spiceinit"), tmp_path / ".spiceinit")

    # signoff gives the bench its models, the cell and vdd
    title, *body = (ROOT / "benches" / "mirror.sp").read_text().splitlines()
    assert any(line.startswith(".param iref =") for line in body), "benches/mirror.sp sets no .param iref"
    body = [f".param iref = {iref}" if line.startswith(".param iref =") else line for line in body]
    deck = [title, ".lib cornerMOSlv.lib mos_tt", f".include {CELLS / 'current_mirror.spice'}", ".param vdd = 1.2", *body, ""]
    (tmp_path / "deck.sp").write_text("\n".join(deck))

    environment = dict(os.environ, PDK=kit.KIT, PDK_ROOT=str(kit.root().parent))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output

    found = re.search(r"^ratio_error_pct = (\S+)", output, re.MULTILINE)
    assert found, f"no ratio_error_pct in ngspice output:\n{output}"
    assert abs(float(found.group(1))) < 5, f"ratio error {found.group(1)} % at iref = {iref}"


# ----------------------------------------------------------------------------
# Entries that no writer can serve
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("writer", WRITER_PARAMETERS)
def test_unknown_primitive_is_refused(writer, monkeypatch):
    monkeypatch.setitem(sizing.ALL, "nokit_cell", {"primitive": "nokit_primitive", "ports": ["A"]})
    module = netlist.writer(writer)
    with pytest.raises(KeyError, match="nokit_cell: no netlist generator for primitive 'nokit_primitive'"):
        module.cell("nokit_cell")


@pytest.mark.parametrize("writer", WRITER_PARAMETERS)
def test_port_order_against_sizing(writer, monkeypatch):
    entry = dict(sizing.entry("differential_pair"), ports=["GB", "GA", "DA", "DB", "TAIL", "VSS"])
    monkeypatch.setitem(sizing.ALL, "differential_pair", entry)
    module = netlist.writer(writer)
    with pytest.raises(ValueError, match=r"differential_pair: generator ports \['GA', 'GB'"):
        module.cell("differential_pair")


# ----------------------------------------------------------------------------
# Sensor cells
# ----------------------------------------------------------------------------
# changes to the filter's entry, None taking a key away
FILTER_REFUSALS = {
    "unknown resistors":       ({"resistors": "nokit_resistors"},   r"polyphase_filter: resistors 'nokit_resistors' is not a cell of tafloc/sizing\.py"),
    "unknown capacitors":      ({"capacitors": "nokit_capacitors"}, r"polyphase_filter: capacitors 'nokit_capacitors' is not a cell of tafloc/sizing\.py"),
    "no resistors":            ({"resistors": None},                r"polyphase_filter: resistors 'None' is not a cell of tafloc/sizing\.py"),
    "capacitors as resistors": ({"resistors": "capacitor_array"},   r"polyphase_filter: resistors 'capacitor_array' is a capacitor_array, not a resistor_pair"),
    "resistors as capacitors": ({"capacitors": "resistors_rsil_full_well"}, r"capacitors 'resistors_rsil_full_well' is a resistor_pair, not a capacitor_array"),
}


def changed_filter(monkeypatch, change):
    entry = {key: value for key, value in {**sizing.entry("polyphase_filter"), **change}.items() if value is not None}
    monkeypatch.setitem(sizing.ALL, "polyphase_filter", entry)


@pytest.mark.parametrize("writer", WRITER_PARAMETERS)
@pytest.mark.parametrize("case", FILTER_REFUSALS)
def test_filter_entry_refusals(writer, case, monkeypatch):
    change, message = FILTER_REFUSALS[case]
    changed_filter(monkeypatch, change)
    with pytest.raises(kit.SizeError, match=message):
        netlist.writer(writer).cell("polyphase_filter")


@pytest.mark.parametrize("writer", WRITER_PARAMETERS)
def test_filter_follows_the_named_entries(writer, monkeypatch):
    # other cells of the same primitives, so that the sizes come from the names alone
    changed_filter(monkeypatch, {"resistors": "resistors_rsil_interdigitated_full_well", "capacitors": "caps_no_dummies"})
    module = netlist.writer(writer)
    found = subcircuits(module.spice(module.cell("polyphase_filter")))
    assert_devices(found["polyphase_filter_resistors"][1], expected("resistors_rsil_interdigitated_full_well"))
    assert_devices(found["polyphase_filter_capacitors"][1], expected("caps_no_dummies"))
