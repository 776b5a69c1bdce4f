# ----------------------------------------------------------------------------
# test_plain.py   plain netlists against Hdl21 in Netgen
# ----------------------------------------------------------------------------

import dataclasses
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from tafloc import kit, sizing
from tafloc import netlist
from tafloc.netlist import compare, plain

ROOT = Path(__file__).resolve().parents[1]

GUARD = sizing.CELLS["guard_rings"]["devices"]

CAPACITOR_CELLS = [name for name, entry in sizing.ALL.items() if entry["primitive"] == "capacitor_array"]

# cells of kit devices alone, which the device faults below change
FLAT_CELLS = [name for name in sizing.ALL if name not in sizing.SENSOR]


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
def hdl():
    """The Hdl21 writer, which only the tests marked hdl21 import."""
    return netlist.writer("hdl")


def write_both(name, folder):
    return hdl().write(name, folder / "hdl"), plain.write(name, folder / "plain")


def write_changed(found, folder):
    target = folder / "changed" / f"{found.name}.spice"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(plain.spice(found))
    return target


def fingers(text):
    """Finger or multiplier count of every kit device by subcircuit and name.

    Instances of subcircuits carry no parameters and are left out.
    """
    counts = {}
    cell = None
    for statement in text.replace("\n+", " ").splitlines():
        fields = statement.split()
        if fields and fields[0].lower() == ".subckt":
            cell = fields[1]
        if fields and fields[0].lower().startswith("x"):
            values = dict(field.split("=", 1) for field in fields if "=" in field)
            if not values:
                continue
            key = "ng" if "ng" in values else "m"
            counts[cell, fields[0].lower()] = (key, int(values[key].strip("'\"")))
    return counts


def merged(devices):
    """Devices left once Netgen joins the series segments of one resistor on one
    bulk and the parallel plates of one capacitor."""
    runs = 0
    plates = set()
    for number, device in enumerate(devices):
        if isinstance(device, plain.Capacitor):
            runs += device.nodes not in plates
            plates.add(device.nodes)
            continue
        previous = devices[number - 1] if number else None
        joined = (
            isinstance(device, plain.Resistor) and isinstance(previous, plain.Resistor)
            and previous.nodes[1] == device.nodes[0] and previous.nodes[2] == device.nodes[2]
        )
        runs += not joined
    return runs


def plates(text):
    """Nodes, w, l and m of every cap_cmim by instance name."""
    found = {}
    for statement in text.replace("\n+", " ").splitlines():
        fields = statement.split()
        positional = [field for field in fields if "=" not in field]
        if len(positional) < 2 or not positional[0].lower().startswith("x") or positional[-1] != plain.CAPACITOR:
            continue
        values = {key: value.strip("'\"") for key, value in (field.split("=", 1) for field in fields if "=" in field)}
        found[positional[0].lower()] = (tuple(positional[1:-1]), values["w"], values["l"], values["m"])
    return found


def refusal(generator, args, kwargs):
    with pytest.raises((kit.KitError, kit.SizeError, KeyError, ValueError)) as caught:
        generator(*args, **kwargs)
    return type(caught.value), str(caught.value)


# ----------------------------------------------------------------------------
# Plain writer
# ----------------------------------------------------------------------------
def test_plain_command_runs_without_hdl21(tmp_path):
    blocker = tmp_path / "blocker"
    blocker.mkdir()
    for module in ("hdl21", "ihp_hdl21"):
        (blocker / f"{module}.py").write_text(f'raise ImportError("{module} is blocked in this test")\n')
    search = [str(blocker)] + [part for part in os.environ.get("PYTHONPATH", "").split(os.pathsep) if part]
    environment = dict(os.environ, PYTHONPATH=os.pathsep.join(search))

    def run(*arguments):
        return subprocess.run([sys.executable, *arguments], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)

    # the blocker stops Hdl21 and the default path
    blocked = run("-c", "import hdl21")
    assert blocked.returncode != 0 and "hdl21 is blocked in this test" in blocked.stderr
    default = run("-m", "tafloc.netlist", "--out", str(tmp_path / "hdl"))
    assert default.returncode != 0 and "is blocked in this test" in default.stderr

    result = run("-m", "tafloc.netlist", "--plain", "--out", str(tmp_path / "plain"))
    assert result.returncode == 0, result.stderr
    assert sorted(path.stem for path in (tmp_path / "plain").glob("*.spice")) == sorted(sizing.ALL)
    for name in sizing.ALL:
        assert (tmp_path / "plain" / f"{name}.spice").read_text() == plain.spice(plain.cell(name)), name


@pytest.mark.hdl21
@pytest.mark.parametrize("name", sizing.ALL)
def test_ports_and_fingers_as_hdl21(name):
    # The kit's Netgen setup deletes ng before comparing, so the finger
    # counts are compared here.
    assert list(plain.cell(name).ports) == list(hdl().cell(name).ports) == sizing.entry(name)["ports"]
    assert fingers(plain.spice(plain.cell(name))) == fingers(hdl().spice(hdl().cell(name)))


REFUSALS = {
    "unknown flavour":          ("current_mirror", ("lv_pnp", 2.0, 0.13, 2), {}),
    "ratio not whole":          ("current_mirror", ("lv_pmos", 2.0, 0.13, 2), {"ratio": 1.5}),
    "ratio under one":          ("current_mirror", ("lv_pmos", 2.0, 0.13, 2), {"ratio": 0}),
    "w under minimum":          ("current_mirror", ("lv_pmos", 0.145, 0.13, 2), {}),
    "w over maximum":           ("current_mirror", ("lv_nmos", 10.005, 0.13, 1), {}),
    "l under minimum":          ("current_mirror", ("lv_nmos", 1.0, 0.125, 2), {}),
    "w off grid":               ("current_mirror", ("lv_nmos", 1.002, 0.13, 2), {}),
    "fingers over maximum":     ("current_mirror", ("lv_nmos", 1.0, 0.13, 101), {}),
    "cascode two odd counts":   ("current_mirror", ("lv_nmos", 1.0, 0.5, 1), {"ratio": 3, "cascode": 0.5}),
    "cascode three rows":       ("current_mirror", ("lv_nmos", 1.0, 0.5, 2), {"rows": 3, "cascode": 0.5}),
    "pmos as mn":               ("guard_rings", ({"mn": GUARD["mp"], "mp": GUARD["mp"]},), {}),
    "nmos as mp":               ("guard_rings", ({"mn": GUARD["mn"], "mp": GUARD["mn"]},), {}),
    "pair odd fingers":         ("differential_pair", ("lv_nmos", 2.0, 0.5, 3), {}),
    "pair negative dummies":    ("differential_pair", ("lv_nmos", 2.0, 0.5, 4), {"dummies": -1}),
    "pair unknown pattern":     ("differential_pair", ("lv_nmos", 2.0, 0.5, 4), {"pattern": "spiral"}),
    "pair odd centroid units":  ("differential_pair", ("lv_nmos", 2.0, 0.5, 2), {"pattern": "common_centroid"}),
    "pair unknown flavour":     ("differential_pair", ("lv_npn", 2.0, 0.5, 4), {}),
    "pair hv l under minimum":  ("differential_pair", ("hv_nmos", 2.0, 0.445, 4), {}),
    "resistors odd segments":   ("resistor_pair", ("rsil", 0.5, 4.0, 7), {}),
    "resistors unknown kind":   ("resistor_pair", ("rhigh", 0.5, 4.0, 8), {}),
    "resistors w under kit":    ("resistor_pair", ("rsil", 0.495, 4.0, 8), {}),
    "resistors fraction over":  ("resistor_pair", ("rsil", 0.5, 4.0, 8), {"well_fraction": 1.01}),
    "resistors odd centroid":   ("resistor_pair", ("rppd", 0.5, 4.0, 6), {"pattern": "common_centroid"}),
    "resistors odd grouped":    ("resistor_pair", ("rsil", 0.5, 4.0, 6), {"pattern": "grouped"}),
    "pair grouped":             ("differential_pair", ("lv_nmos", 2.0, 0.5, 4), {"pattern": "grouped"}),
    "capacitors grouped":       ("capacitor_array", (5.0, 5.0, 2), {"pattern": "grouped"}),
    "capacitors no units":      ("capacitor_array", (5.0, 5.0, 0), {}),
    "capacitors half unit":     ("capacitor_array", (5.0, 5.0, 1.5), {"pattern": "interdigitated"}),
    "capacitors odd centroid":  ("capacitor_array", (5.0, 5.0, 3), {}),
    "capacitors pattern":       ("capacitor_array", (5.0, 5.0, 2), {"pattern": "spiral"}),
    "capacitors w under kit":   ("capacitor_array", (1.135, 5.0, 2), {}),
    "capacitors l over kit":    ("capacitor_array", (5.62, 1000.005, 2), {}),
    "capacitors off grid":      ("capacitor_array", (5.0, 5.002, 2), {}),
    "capacitors area under":    ("capacitor_array", (1.14, 1.14, 2), {}),
    "capacitors area over":     ("capacitor_array", (75.0, 75.005, 2), {}),
    "capacitors nokit":         ("capacitor_array", (5.0, 5.0, 2), {"kit_name": "nokit"}),
    "inverter no strength":     ("inverter", ("lv_nmos", "lv_pmos", 1.0, 2.0, 0.13, 0), {}),
    "inverter half strength":   ("inverter", ("lv_nmos", "lv_pmos", 1.0, 2.0, 0.13, 1.5), {}),
    "inverter too many":        ("inverter", ("lv_nmos", "lv_pmos", 1.0, 2.0, 0.13, 101), {}),
    "inverter hv pmos":         ("inverter", ("lv_nmos", "hv_pmos", 1.0, 2.0, 0.13, 1), {}),
    "gate devices swapped":     ("transmission_gate", ("lv_pmos", "lv_nmos", 1.0, 2.0, 0.13, 1), {}),
    "gate w under minimum":     ("transmission_gate", ("lv_nmos", "lv_pmos", 0.145, 2.0, 0.13, 1), {}),
    "chain no stages":          ("drive_chain", ("lv_nmos", "lv_pmos", 1.0, 2.0, 0.13, []), {}),
    "chain stage of zero":      ("drive_chain", ("lv_nmos", "lv_pmos", 1.0, 2.0, 0.13, [1, 0]), {}),
    "chain half stage":         ("drive_chain", ("lv_nmos", "lv_pmos", 1.0, 2.0, 0.13, [1.5]), {}),
    "replica load under kit":   ("q_path_replica", ("lv_nmos", "lv_pmos", 1.0, 2.0, 0.13, [1, 3]), {"load": {"w": 1.1, "l": 6.0}}),
    "replica seven stages":     ("q_path_replica", ("lv_nmos", "lv_pmos", 1.0, 2.0, 0.13, [1] * 7), {"load": None}),
}


@pytest.mark.hdl21
@pytest.mark.parametrize("case", REFUSALS)
def test_refuses_what_hdl21_refuses(case):
    generator, args, kwargs = REFUSALS[case]
    expected = refusal(getattr(hdl(), generator), args, kwargs)
    assert refusal(getattr(plain, generator), args, kwargs) == expected


@pytest.mark.hdl21
@pytest.mark.parametrize("name", CAPACITOR_CELLS)
def test_capacitor_plates_as_hdl21(name):
    # Netgen compares the summed area and perimeter of parallel plates, so
    # the size of every plate is compared here.
    found = plates(plain.spice(plain.cell(name)))
    assert len(found) == 2 * sizing.entry(name)["units"]
    assert found == plates(hdl().spice(hdl().cell(name)))


@pytest.mark.hdl21
@pytest.mark.parametrize("name", sizing.ALL)
def test_wrong_kit(name):
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        plain.cell(name, kit_name="nokit")
    assert refusal(plain.cell, (name,), {"kit_name": "nokit"}) == refusal(hdl().cell, (name,), {"kit_name": "nokit"})


# ----------------------------------------------------------------------------
# Netgen comparison with Hdl21
# ----------------------------------------------------------------------------
@pytest.mark.hdl21
@pytest.mark.parametrize("name", sizing.ALL)
def test_plain_matches_hdl21(name, tmp_path):
    first, second = write_both(name, tmp_path)
    result = compare.netlists(first, second, name)
    assert result["devices"] == merged(plain.cell(name).devices)
    assert result["pins"] == sorted(sizing.entry(name)["ports"])


@pytest.mark.hdl21
@pytest.mark.parametrize("name", FLAT_CELLS)
def test_wider_device_fails(name, tmp_path):
    first, _ = write_both(name, tmp_path)
    found = plain.cell(name)
    changed = dataclasses.replace(found.devices[0], w=found.devices[0].w * 1.03)

    # Netgen adds up the areas of parallel plates before it compares them,
    # so every plate of a capacitor is widened.
    wider = {found.devices[0]}
    if isinstance(changed, plain.Capacitor):
        wider = {device for device in found.devices if device.nodes == changed.nodes}
    devices = tuple(dataclasses.replace(device, w=device.w * 1.03) if device in wider else device for device in found.devices)
    second = write_changed(dataclasses.replace(found, devices=devices), tmp_path)

    # A wider resistor segment no longer merges in series with its
    # neighbour, so Netgen may see a different device count instead. A
    # wider first stage in one of the drive chain's two like chains fails
    # Netgen's pin matching too, with the property error listed after it.
    expected = "Property errors were found"
    if isinstance(changed, plain.Resistor) or sizing.entry(name)["primitive"] == "drive_chain":
        expected += "|failed pin matching"
    with pytest.raises(compare.Mismatch, match=expected):
        compare.netlists(first, second, name)


@pytest.mark.hdl21
@pytest.mark.parametrize("factor, matches", [(1.005, True), (1.02, False)])
def test_width_about_the_kit_tolerance(factor, matches, tmp_path):
    first, _ = write_both("differential_pair", tmp_path)
    found = plain.cell("differential_pair")
    changed = dataclasses.replace(found.devices[0], w=found.devices[0].w * factor)
    second = write_changed(dataclasses.replace(found, devices=(changed, *found.devices[1:])), tmp_path)
    if matches:
        compare.netlists(first, second, "differential_pair")
    else:
        with pytest.raises(compare.Mismatch, match="Property errors were found"):
            compare.netlists(first, second, "differential_pair")


# One of four plates 3 % wider adds 0.75 % to the summed area, inside the
# 1 % that the kit's setup allows, so only the plate comparison catches it.
@pytest.mark.hdl21
@pytest.mark.parametrize("count, matches", [(1, True), (2, False), (4, False)])
def test_plate_width_about_the_kit_tolerance(count, matches, tmp_path):
    name = "caps_shielded_four_units"
    assert sizing.entry(name)["units"] == 4
    first, _ = write_both(name, tmp_path)
    found = plain.cell(name)
    wider = {f"xa{number}" for number in range(1, count + 1)}
    devices = tuple(dataclasses.replace(device, w=device.w * 1.03) if device.name in wider else device for device in found.devices)
    second = write_changed(dataclasses.replace(found, devices=devices), tmp_path)

    assert plates(second.read_text()) != plates(first.read_text())
    if matches:
        compare.netlists(first, second, name)
    else:
        with pytest.raises(compare.Mismatch, match="Property errors were found"):
            compare.netlists(first, second, name)


@pytest.mark.hdl21
@pytest.mark.parametrize("name", FLAT_CELLS)
def test_moved_drain_fails(name, tmp_path):
    first, _ = write_both(name, tmp_path)
    found = plain.cell(name)
    device = found.devices[0]
    other = next(port for port in found.ports if port not in device.nodes)
    changed = dataclasses.replace(device, nodes=(other, *device.nodes[1:]))
    second = write_changed(dataclasses.replace(found, devices=(changed, *found.devices[1:])), tmp_path)
    with pytest.raises(compare.Mismatch, match="do not match|failed pin matching"):
        compare.netlists(first, second, name)


@pytest.mark.hdl21
@pytest.mark.parametrize("name", FLAT_CELLS)
def test_removed_device_fails(name, tmp_path):
    first, _ = write_both(name, tmp_path)
    found = plain.cell(name)
    second = write_changed(dataclasses.replace(found, devices=found.devices[:-1]), tmp_path)
    with pytest.raises(compare.Mismatch, match="do not match|failed pin matching"):
        compare.netlists(first, second, name)


def rewired(instance, changes):
    nodes = tuple(changes.get(index, node) for index, node in enumerate(instance.nodes))
    return dataclasses.replace(instance, nodes=nodes)


def widened(instance):
    part = instance.cell
    first = dataclasses.replace(part.devices[0], w=part.devices[0].w * 1.03)
    return dataclasses.replace(instance, cell=dataclasses.replace(part, devices=(first, *part.devices[1:])))


# Faults planted in the filter, by instance: a capacitor turned over, the
# well of A on the other drive node, one wider segment and a part left out.
FILTER_FAULTS = {
    "plates swapped":    ("xcapacitors", lambda instance: rewired(instance, {0: instance.nodes[1], 1: instance.nodes[0]})),
    "well on DP":        ("xresistors",  lambda instance: rewired(instance, {4: "DP"})),
    "wider segment":     ("xresistors",  widened),
    "capacitors absent": ("xcapacitors", lambda instance: None),
}


@pytest.mark.hdl21
@pytest.mark.parametrize("fault", FILTER_FAULTS)
def test_filter_fault_fails(fault, tmp_path):
    name = "polyphase_filter"
    first, _ = write_both(name, tmp_path)
    found = plain.cell(name)
    label, change = FILTER_FAULTS[fault]
    assert label in {instance.name for instance in found.devices}
    devices = tuple(change(instance) if instance.name == label else instance for instance in found.devices)
    second = write_changed(dataclasses.replace(found, devices=tuple(device for device in devices if device)), tmp_path)
    with pytest.raises(compare.Mismatch):
        compare.netlists(first, second, name)


# ----------------------------------------------------------------------------
# Comparison function
# ----------------------------------------------------------------------------
MATCHED = 'Final result: \nCircuits match uniquely.\n.\nLogging to file "report.txt" disabled\nLVS Done.\n'


def report(**changes):
    top = {
        "name": ["cell", "cell"],
        "devices": [[["sg13_lv_nmos", 2]], [["sg13_lv_nmos", 2]]],
        "nets": [4, 4],
        "badnets": [],
        "badelements": [],
        "pins": [["A", "B"], ["B", "A"]],
    }
    top.update(changes)
    top = {key: value for key, value in top.items() if value is not None}
    return json.dumps([{"pins": [["1", "2"], ["1", "2"]]}, top])


def test_verdict_of_a_match():
    assert compare.verdict(MATCHED, report(), "cell") == {"devices": 2, "nets": 4, "pins": ["A", "B"]}


GARBLED = {
    "empty output":         ("", report()),
    "no final result":      ("Circuits match uniquely.\nLVS Done.\n", report()),
    "two final results":    (MATCHED + MATCHED, report()),
    "empty final result":   ("Final result:\n.\nLVS Done.\n", report()),
    "other final result":   ("Final result: \nCircuits match.\n.\nLVS Done.\n", report()),
    "property errors":      ("Final result: \nCircuits match uniquely.\nProperty errors were found.\n\nLVS Done.\n", report()),
    "empty report":         (MATCHED, ""),
    "truncated report":     (MATCHED, report()[:-20]),
    "report not a list":    (MATCHED, "{}"),
    "no circuit":           (MATCHED, "[]"),
    "other cell":           (MATCHED, report(name=["other", "other"])),
    "no badnets":           (MATCHED, report(badnets=None)),
    "garbled devices":      (MATCHED, report(devices="x")),
    "garbled nets":         (MATCHED, report(nets=["x", 4])),
    "one circuit":          (MATCHED, report(devices=[[["sg13_lv_nmos", 2]]])),
    "property in report":   (MATCHED, report(properties=[[["sg13_lv_nmos:a", [["w", "2e-5"]]], ["sg13_lv_nmos:a", [["w", "2.1e-5"]]]]])),
    "bad net in report":    (MATCHED, report(badnets=[[["A", []]], [["A", []]]])),
    "device counts differ": (MATCHED, report(devices=[[["sg13_lv_nmos", 2]], [["sg13_lv_nmos", 1]]])),
    "no devices":           (MATCHED, report(devices=[[], []])),
    "unmatched pin":        (MATCHED, report(pins=[["A", "B"], ["A", "(no matching pin)"]])),
    "garbled pins":         (MATCHED, report(pins=[["A", 1], ["B", "A"]])),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_netgen_output_fails(case):
    output, text = GARBLED[case]
    with pytest.raises(compare.ComparisonError):
        compare.verdict(output, text, "cell")


# Netgen reads a subcircuit's property errors as a match of the top cell
# and names them after the final result.
SUBCELL_ERRORS = MATCHED.replace(".\nLogging", ".\n\nThe following cells had property errors:\n sub\n\nLogging")
SUBCELL = {"name": ["sub", "sub"], "devices": [[["rsil", 4]], [["rsil", 4]]], "nets": [9, 9], "badnets": [], "badelements": [], "pins": [["A"], ["A"]]}


def with_subcell(**changes):
    return json.dumps([{**SUBCELL, **changes}, *json.loads(report())])


@pytest.mark.parametrize("output, text, matches", [
    (MATCHED,        with_subcell(),                                                     True),
    (SUBCELL_ERRORS, with_subcell(),                                                     False),
    (MATCHED,        with_subcell(properties=[[["rsil:x1", [["w", "5e-7"]]], ["rsil:x1", [["w", "5.15e-7"]]]]]), False),
])
def test_subcell_property_errors_fail(output, text, matches):
    if matches:
        assert compare.verdict(output, text, "cell")["devices"] == 2
    else:
        with pytest.raises(compare.Mismatch):
            compare.verdict(output, text, "cell")


def fake_netgen(folder, body, monkeypatch):
    binary = folder / "bin"
    binary.mkdir()
    (binary / "netgen").write_text(f"#!/bin/sh\n{body}\n")
    (binary / "netgen").chmod(0o755)
    monkeypatch.setenv("PATH", os.pathsep.join([str(binary), os.environ["PATH"]]))


def test_missing_netgen_fails(tmp_path, monkeypatch):
    netlist = plain.write("guard_rings", tmp_path)
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(compare.ComparisonError, match="netgen is not on PATH"):
        compare.netlists(netlist, netlist, "guard_rings")


FAKES = {
    "garbage":          ('echo "no comparison here"', "stopped before the end"),
    "match, no report": ('printf "Final result: \\nCircuits match uniquely.\\n.\\nLVS Done.\\n"', "wrote no JSON report"),
    "crash":            ("kill -SEGV $$", "exited with"),
    "error exit":       ('echo "LVS Done."; exit 3', "exited with 3"),
}


@pytest.mark.parametrize("case", FAKES)
def test_broken_netgen_fails(case, tmp_path, monkeypatch):
    body, message = FAKES[case]
    netlist = plain.write("guard_rings", tmp_path)
    fake_netgen(tmp_path, body, monkeypatch)
    with pytest.raises(compare.ComparisonError, match=message):
        compare.netlists(netlist, netlist, "guard_rings")


def test_netgen_time_out_fails(tmp_path, monkeypatch):
    netlist = plain.write("guard_rings", tmp_path)
    fake_netgen(tmp_path, "sleep 60", monkeypatch)
    with pytest.raises(compare.ComparisonError, match="did not finish within 2 s"):
        compare.netlists(netlist, netlist, "guard_rings", timeout=2)


def test_missing_netlist_fails(tmp_path):
    netlist = plain.write("guard_rings", tmp_path)
    with pytest.raises(compare.ComparisonError, match="no netlist at"):
        compare.netlists(netlist, tmp_path / "none.spice", "guard_rings")


def test_unknown_cell_fails(tmp_path):
    netlist = plain.write("guard_rings", tmp_path)
    with pytest.raises(compare.ComparisonError, match="stopped before the end"):
        compare.netlists(netlist, netlist, "nocell")


# ----------------------------------------------------------------------------
# Foreign elements in the comparison
# ----------------------------------------------------------------------------
# Netgen reads every element of both netlists, so a diode or MOSFET line
# that only one side holds fails the comparison, and one that both hold is
# counted. The kit's setup ignores the classes Rparasitic and cparasitic on
# purpose, so an instance of either is left out of the comparison.
FOREIGN = {
    "diode":  "D1 DA VSS dantenna l=0.78u w=0.78u",
    "mosfet": "M1 DB GB VSS VSS sg13_hv_nmos w=1u l=3u",
}
IGNORED = ["X9 DA VSS Rparasitic", "X9 DA VSS cparasitic"]


def planted(first, line, folder):
    text = first.read_text()
    assert text.count(".ENDS") == 1
    target = folder / "planted" / first.name
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text.replace(".ENDS", f"{line}\n.ENDS"))
    return target


@pytest.mark.parametrize("order", ["planted second", "planted first"])
@pytest.mark.parametrize("element", sorted(FOREIGN))
def test_foreign_element_on_one_side_fails(element, order, tmp_path):
    first = plain.write("differential_pair", tmp_path)
    second = planted(first, FOREIGN[element], tmp_path)
    if order == "planted first":
        first, second = second, first
    with pytest.raises(compare.Mismatch, match="failed pin matching|do not match"):
        compare.netlists(first, second, "differential_pair")


@pytest.mark.parametrize("element", sorted(FOREIGN))
def test_foreign_element_on_both_sides_is_counted(element, tmp_path):
    both = planted(plain.write("differential_pair", tmp_path), FOREIGN[element], tmp_path)
    assert compare.netlists(both, both, "differential_pair")["devices"] == 4


@pytest.mark.parametrize("line", IGNORED)
def test_parasitic_classes_are_ignored(line, tmp_path):
    first = plain.write("differential_pair", tmp_path)
    assert compare.netlists(first, planted(first, line, tmp_path), "differential_pair")["devices"] == 3


def test_wrong_kit_of_comparison(tmp_path):
    netlist = plain.write("guard_rings", tmp_path)
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        compare.netlists(netlist, netlist, "guard_rings", kit_name="nokit")
