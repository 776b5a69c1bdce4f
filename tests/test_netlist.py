# ----------------------------------------------------------------------------
# test_netlist.py   netlists of the signed-off cells
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tafloc import kit, sizing
from tafloc.layout import arrangement
from tafloc.netlist import hdl, plain

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"

SUFFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}

# writers by header line, with the command options that select them
WRITERS = {hdl.HEADER: hdl, plain.HEADER: plain}
OPTIONS = {hdl.HEADER: [], plain.HEADER: ["--plain"]}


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


def read(text):
    lines = statements(text)
    head = lines[0].split()
    assert head[0].lower() == ".subckt", f"netlist starts with {lines[0]!r}"
    assert lines[-1].lower() == ".ends"

    devices = {}
    for line in lines[1:-1]:
        fields = line.split()
        positional = [field for field in fields if "=" not in field]
        params = dict(field.split("=", 1) for field in fields if "=" in field)
        devices[positional[0].lower()] = {
            "nodes": positional[1:-1],
            "model": positional[-1],
            **{key.lower(): number(value) for key, value in params.items()},
        }
    return head[1], head[2:], devices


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
    raise AssertionError(f"no expected devices for cell {name}")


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
    assert devices.keys() == expected(name).keys()
    for label, wanted in expected(name).items():
        found = devices[label]
        assert found["nodes"] == wanted["nodes"], label
        assert found["model"] == wanted["model"], label
        for key in ("w", "l", "ng", "m"):
            if key in wanted:
                assert found[key] == pytest.approx(wanted[key], rel=1e-9), f"{label} {key}"
        assert "ng" in found or "ng" not in wanted, label


@pytest.mark.parametrize("name", sizing.ALL)
def test_header_and_contents(name):
    text = (CELLS / f"{name}.spice").read_text()
    first = text.splitlines()[0]
    assert first.startswith("*") and "tafloc/sizing.py" in first
    assert "not edit by hand" in first
    writer = WRITERS[header(name)]
    assert text == writer.spice(writer.cell(name)), f"cells/{name}.spice differs from what {writer.__name__} writes"

    models = {entry["model"] for entry in [*sizing.FLAVOURS.values(), *sizing.RESISTORS.values()]}
    for line in statements(text)[1:-1]:
        assert line[0].lower() == "x", f"element that is not a kit subcircuit: {line}"
    for label, found in read(text)[2].items():
        assert found["model"] in models, label
    assert not re.search(r"^\s*\.(lib|include|inc)\b", text, re.IGNORECASE | re.MULTILINE)


def test_command_matches_committed_netlists(tmp_path):
    assert sorted(path.stem for path in CELLS.glob("*.spice")) == sorted(sizing.ALL)
    groups = {}
    for name in sizing.ALL:
        groups.setdefault(header(name), []).append(name)

    # every path that wrote a cell writes all of them again
    for first, names in groups.items():
        folder = tmp_path / WRITERS[first].__name__.rsplit(".", 1)[-1]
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
def test_mirror_ratio_and_flavour():
    _, ports, devices = read(hdl.spice(hdl.current_mirror("hv_nmos", 0.5, 0.45, 3, ratio=2)))
    assert ports == ["IN", "OUT", "VSS"]
    assert devices["xa"]["model"] == devices["xb"]["model"] == "sg13_hv_nmos"
    assert devices["xa"]["w"] == pytest.approx(1.5e-6)
    assert devices["xb"]["w"] == pytest.approx(3.0e-6)
    assert (devices["xa"]["ng"], devices["xb"]["ng"]) == (3, 6)


def test_size_under_minimum():
    with pytest.raises(kit.SizeError, match=r"w = 0.1 um per finger is outside the kit's 0.15 to 10.0 um"):
        hdl.current_mirror("lv_pmos", 0.1, 0.13, 2)


def test_wrong_flavour():
    with pytest.raises(kit.SizeError, match="unknown device flavour 'lv_pnp'"):
        hdl.current_mirror("lv_pnp", 2.0, 0.13, 2)

    devices = {"mn": sizing.CELLS["guard_rings"]["devices"]["mp"], "mp": sizing.CELLS["guard_rings"]["devices"]["mp"]}
    with pytest.raises(kit.SizeError, match="mn: flavour 'lv_pmos' is not nmos"):
        hdl.guard_rings(devices)


def test_wrong_ratio():
    with pytest.raises(kit.SizeError, match="ratio must be a whole number"):
        hdl.current_mirror("lv_pmos", 2.0, 0.13, 2, ratio=1.5)


def test_wrong_kit():
    for name in sizing.ALL:
        with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
            hdl.cell(name, kit_name="nokit")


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


@pytest.mark.parametrize("name", sizing.CELLS)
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
@pytest.mark.parametrize("writer", ["hdl", "plain"])
def test_unknown_primitive_is_refused(writer, monkeypatch):
    from tafloc.netlist import plain

    monkeypatch.setitem(sizing.ALL, "nokit_cell", {"primitive": "nokit_primitive", "ports": ["A"]})
    module = hdl if writer == "hdl" else plain
    with pytest.raises(KeyError, match="nokit_cell: no netlist generator for primitive 'nokit_primitive'"):
        module.cell("nokit_cell")


@pytest.mark.parametrize("writer", ["hdl", "plain"])
def test_port_order_against_sizing(writer, monkeypatch):
    from tafloc.netlist import plain

    entry = dict(sizing.entry("differential_pair"), ports=["GB", "GA", "DA", "DB", "TAIL", "VSS"])
    monkeypatch.setitem(sizing.ALL, "differential_pair", entry)
    module = hdl if writer == "hdl" else plain
    with pytest.raises(ValueError, match=r"differential_pair: generator ports \['GA', 'GB'"):
        module.cell("differential_pair")
