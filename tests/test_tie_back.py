# ----------------------------------------------------------------------------
# test_tie_back.py   resistor bodies tied back into Magic's netlist
# ----------------------------------------------------------------------------
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from tafloc import kit, sizing
from tafloc.layout import arrangement
from tafloc.netlist import tie_back

ROOT     = Path(__file__).resolve().parents[1]
CASES    = ROOT / "tests" / "cases" / "tie_back"
CELL     = "resistors_rsil_interdigitated_full_well"
NETLIST  = CASES / "interdigitated.spice"
RECORD   = CASES / "interdigitated.bodies.json"

REAL     = "resistor_pair"
MAGIC    = ROOT / "build" / "magic" / f"{REAL}.spice"
BODIES   = ROOT / "build" / "gds" / f"{REAL}.bodies.json"

HAND_TOLERANCE = 0.05


def run(tmp_path, netlist=None, record=None):
    """Tie back the case, with the netlist or record text replaced where given."""
    netlist_path, record_path = NETLIST, RECORD
    if netlist is not None:
        netlist_path = tmp_path / "case.spice"
        netlist_path.write_text(netlist)
    if record is not None:
        record_path = tmp_path / "case.bodies.json"
        record_path.write_text(record if isinstance(record, str) else json.dumps(record))
    return tie_back.tie_back(CELL, netlist_path, record_path)


def refused(tmp_path, match, **changes):
    with pytest.raises(tie_back.TieBackError, match=match):
        run(tmp_path, **changes)


def replace_once(text, old, new):
    assert text.count(old) == 1, f"'{old}' is not in the case once"
    return text.replace(old, new)


def attached(kept):
    """Capacitance in fF on each middle node, by the node at the other end."""
    found = {}
    for first, second, value in kept.values():
        for here, there in ((first, second), (second, first)):
            if "_body_" in here:
                found.setdefault(here, {}).setdefault(there, 0.0)
                found[here][there] += value * 1e15
    return found


# ----------------------------------------------------------------------------
# Names and positions
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("net, points", [
    ("net_0_0", [(0.0, 0.0)]),
    ("net_10_88_0", [(10.88, 0.0)]),
    ("net_90_44_n0_35", [(90.44, -0.35)]),
    ("net_1_36_86", [(1.0, 36.86), (1.36, 86.0)]),
    ("net_n3_5", [(-3.0, 5.0)]),
    ("VSS", []),
    ("net_", []),
    ("net_01_5", []),
])
def test_named_points(net, points):
    assert sorted(tie_back.named_points(net)) == sorted(points)


def test_kit_model_halves():
    defaults = tie_back.model_defaults("rsil")
    assert defaults["rzspec"] == pytest.approx(4.5e-6)
    assert defaults["lhead"] == pytest.approx(0.86e-6)
    with pytest.raises(tie_back.TieBackError, match="no subcircuit nomodel"):
        tie_back.model_defaults("nomodel")


# ----------------------------------------------------------------------------
# The case
# ----------------------------------------------------------------------------
def test_every_segment_split_at_its_body(tmp_path):
    text, kept, dropped = run(tmp_path)
    lines = text.splitlines()
    halves = [line for line in lines if re.match(r"X\d+[ab] ", line)]
    assert len(halves) == 16
    for line in halves:
        assert "l=2u" in line and "rzspec=2.25e-06" in line and "lhead=4.3e-07" in line, line
    shorted = [line for line in lines if re.match(r"X\d+ VSS VSS VSS rsil", line)]
    assert len(shorted) == 2

    # the first segment of A, from IA, holds the body at x = 0.68
    assert "X9a IA a_body_1 WA rsil" in text
    assert "X9b a_body_1 net_0_68_n0_35 WA rsil" in text
    assert "net_0_68_0" not in text
    assert not re.search(r"\bnet_\d+(_\d+)?_0\b", text), "a floating body is left"
    assert "Rfloat" not in text


def test_capacitance_kept_and_dropped(tmp_path):
    _, kept, dropped = run(tmp_path)
    record = json.loads(RECORD.read_text())
    lefts = {box[0]: f"W{item['name']}" for item in record["resistors"] for box in item["bodies"]}
    lefts.update({box[0]: "VSS" for box in record["dummies"]})

    # In this case every segment of A lies over WA and every one of B over WB.
    bulk = {}
    original = {}
    for line in NETLIST.read_text().splitlines():
        if line.startswith("Rfloat"):
            net = line.split()[1]
            bulk[net] = lefts[float(net[4:-2].replace("_", "."))]
        elif line.startswith("C"):
            name, first, second, value = line.split()
            original[name] = (first, second, float(value))
    assert len(bulk) == 10

    for name, (first, second, value) in original.items():
        own = [bulk[net] for net in (first, second) if net in bulk]
        others = {first, second} - set(bulk)
        gone = len(own) == 1 and others & {"VSS", own[0]}
        assert (name in dropped) == bool(gone), f"{name} {first} {second}"
        assert (name in kept) != bool(gone)
    assert kept["Cw2"] == ("IA", "a_body_1", pytest.approx(2.922e-17))


def test_own_well_dropped_other_well_kept(tmp_path):
    text = NETLIST.read_text()
    # a capacitor from A's first body to B's well and one to A's own well
    extra = "Cw900 net_0_68_0 WB 1e-16\nCw901 net_0_68_0 WA 2e-16\nCw902 net_0_68_0 VSS 3e-16\n"
    _, kept, dropped = run(tmp_path, netlist=replace_once(text, ".ends", extra + ".ends"))
    assert kept["Cw900"] == ("a_body_1", "WB", 1e-16)
    assert "Cw901" in dropped and "Cw902" in dropped


def test_dummy_body_goes_to_its_rail(tmp_path):
    text = NETLIST.read_text()
    extra = "Cw900 net_0_0 net_0_68_0 5e-16\n"
    _, kept, _ = run(tmp_path, netlist=replace_once(text, ".ends", extra + ".ends"))
    assert kept["Cw900"] == ("VSS", "a_body_1", 5e-16)


def test_line_order_does_not_matter(tmp_path):
    text = NETLIST.read_text().splitlines()
    start = text.index(next(line for line in text if line.startswith(".subckt")))
    body = text[start + 1:-1]
    reordered = "\n".join(text[:start + 1] + body[::-1] + text[-1:]) + "\n"
    first = run(tmp_path)
    second = run(tmp_path, netlist=reordered)
    assert attached(first[1]) == attached(second[1])


# Two bodies exchanged in the record: each middle node must take the
# capacitance of the body drawn at its own place, whichever is listed first.
@pytest.mark.parametrize("first, second", [(("A", 0), ("A", 1)), (("A", 1), ("A", 0)), (("B", 2), ("A", 3)), (("A", 3), ("B", 2))])
def test_swapped_bodies_follow_their_places(tmp_path, first, second):
    record = json.loads(RECORD.read_text())
    chains = {item["name"]: item["bodies"] for item in record["resistors"]}
    (one, index_one), (two, index_two) = first, second
    chains[one][index_one], chains[two][index_two] = chains[two][index_two], chains[one][index_one]

    straight = attached(run(tmp_path)[1])
    swapped = attached(run(tmp_path, record=record)[1])
    name_one, name_two = f"{one.lower()}_body_{index_one + 1}", f"{two.lower()}_body_{index_two + 1}"

    # A body moved to the other resistor drops the other well instead of
    # its own, so wells and the rail are left out of the comparison.
    def signals(table, rename=None):
        rename = rename or {}
        return {
            rename.get(node, node): {rename.get(other, other): value for other, value in ends.items() if other not in ("WA", "WB", "VSS")}
            for node, ends in table.items()
        }

    assert signals(straight)[name_one] != signals(straight)[name_two]
    assert signals(swapped) == signals(straight, {name_one: name_two, name_two: name_one})


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------
def test_body_outside_every_box(tmp_path):
    record = json.loads(RECORD.read_text())
    record["resistors"][0]["bodies"][0] = [0.7, 0.0, 1.18, 4.0]
    refused(tmp_path, "floating net net_0_68_0 lies in no body box", record=record)


# A body's name spells a corner of its box, so the box may miss it by no
# more than tie_back.EDGE.
@pytest.mark.parametrize("shift, placed", [(0.5 * tie_back.EDGE, True), (2 * tie_back.EDGE, False)])
def test_box_edge_tolerance(tmp_path, shift, placed):
    record = json.loads(RECORD.read_text())
    record["resistors"][0]["bodies"][0][0] = 0.68 + shift
    if placed:
        run(tmp_path, record=record)
    else:
        refused(tmp_path, "floating net net_0_68_0 lies in no body box", record=record)


def test_weak_tie_is_no_floating_net(tmp_path):
    text = replace_once(NETLIST.read_text(), "net_0_68_0 0 1e15", "net_0_68_0 0 1e11")
    refused(tmp_path, "segments X9 have no floating body net", netlist=text)


def test_body_in_two_boxes(tmp_path):
    record = json.loads(RECORD.read_text())
    record["dummies"][0] = [0.0, 0.0, 0.68, 4.0]
    refused(tmp_path, "floating net net_0_68_0 lies in 2 body boxes", record=record)


def test_two_bodies_in_one_box(tmp_path):
    text = replace_once(NETLIST.read_text(), ".ends", "Rfloat99 net_0_9_1 0 1e15\nCw900 net_0_9_1 VSS 1e-16\n.ends")
    refused(tmp_path, "floating nets net_0_68_0 and net_0_9_1 lie in the same body box", netlist=text)


def test_segment_without_body(tmp_path):
    text = "\n".join(line for line in NETLIST.read_text().splitlines() if not line.endswith(" net_0_68_0 0 1e15")) + "\n"
    assert text != NETLIST.read_text()
    refused(tmp_path, "segments X9 have no floating body net", netlist=text)


def test_floating_net_that_is_no_body(tmp_path):
    text = replace_once(NETLIST.read_text(), ".ends", "Rfloat99 net_50_50 0 1e15\n.ends")
    refused(tmp_path, "floating net net_50_50 lies in no body box", netlist=text)


def test_segment_missing_from_record(tmp_path):
    record = json.loads(RECORD.read_text())
    del record["resistors"][0]["bodies"][-1]
    refused(tmp_path, "resistor A: 4 segments from IA to OA, the layout draws 3", record=record)


def test_branching_chain(tmp_path):
    text = replace_once(NETLIST.read_text(), "X1 OA net_7_n0_35 WA", "X1 OA net_0_68_n0_35 WA")
    refused(tmp_path, "resistor A: 2 segments continue from net net_0_68_n0_35", netlist=text)


def test_dummy_count(tmp_path):
    record = json.loads(RECORD.read_text())
    del record["dummies"][0]
    refused(tmp_path, "2 shorted segments, the layout draws 1 dummies", record=record)


@pytest.mark.parametrize("old, new, match", [
    ("Cw0 IA VSS 1.4961e-16", "Cw0 IA VSS one", "capacitor Cw0 has unreadable value one"),
    ("Cw0 IA VSS 1.4961e-16", "Cw0 IA VSS", "cannot read capacitor"),
    ("Cw0 IA VSS 1.4961e-16", "Cw0 IA VSS -1e-16", "capacitor Cw0 has value -1e-16"),
    ("Cw0 IA VSS 1.4961e-16", "Lw0 IA VSS 1n", "element 'Lw0 IA VSS 1n' is not one Magic writes"),
    ("Cw0 IA VSS 1.4961e-16", "D0 IA VSS dantenna l=0.78u w=0.78u", "element 'D0 IA VSS dantenna l=0.78u w=0.78u' is not one Magic writes"),
    ("Cw0 IA VSS 1.4961e-16", "M0 OA IA VSS VSS sg13_lv_nmos w=1u l=0.13u", "element 'M0 OA IA VSS VSS sg13_lv_nmos w=1u l=0.13u' is not one Magic writes"),
    ("Cw0 IA VSS 1.4961e-16", "Q0 OA IA VSS npn13G2", "element 'Q0 OA IA VSS npn13G2' is not one Magic writes"),
    ("Cw0 IA VSS 1.4961e-16", "V0 IA VSS 0", "element 'V0 IA VSS 0' is not one Magic writes"),
    ("Cw0 IA VSS 1.4961e-16", "Cw1 IA VSS 1e-16", "element Cw1 is given twice"),
    ("X4 VSS VSS VSS rsil l=4u w=0.5u", "X4 VSS VSS rsil l=4u w=0.5u", "resistor X4 has 2 nodes, expected 3"),
    (".ends resistors_rsil_interdigitated_full_well", "", "has no .ends"),
    (".subckt resistors_rsil_interdigitated_full_well", ".subckt nocell", "subcircuit nocell is not"),
])
def test_garbled_netlist(tmp_path, old, new, match):
    refused(tmp_path, match, netlist=replace_once(NETLIST.read_text(), old, new))


# Magic writes transistors and diodes as subcircuit calls of the kit's
# models, and a resistor below the floating-net tie is a real one. The
# tie-back step passes both on unchanged on purpose, so that the sign-off
# LVS of the tied netlist compares them.
@pytest.mark.parametrize("line", [
    "X20 OA IA VSS VSS sg13_lv_nmos w=1u l=0.13u",
    "X21 IA VSS dantenna l=0.78u w=0.78u",
    "R20 OA IB 1000",
])
def test_other_devices_pass_through(tmp_path, line):
    text, _, _ = run(tmp_path, netlist=replace_once(NETLIST.read_text(), "Cw0 IA VSS 1.4961e-16", f"{line}\nCw0 IA VSS 1.4961e-16"))
    assert text.splitlines().count(line) == 1


def test_missing_inputs(tmp_path):
    with pytest.raises(tie_back.TieBackError, match="extracted netlist .* not found"):
        tie_back.tie_back(CELL, tmp_path / "absent.spice", RECORD)
    with pytest.raises(tie_back.TieBackError, match="body record .* not found"):
        tie_back.tie_back(CELL, NETLIST, tmp_path / "absent.json")


@pytest.mark.parametrize("record, match", [
    ("{", "cannot read body record"),
    ('{"cell": "x"}', "cannot read body record"),
    (json.dumps({"resistors": [{"name": "A", "start": "IA", "stop": "OA", "bodies": [[1, 0, 0.5, 4]]}], "dummies": []}), r"is not a box"),
    (json.dumps({"resistors": [{"name": "A", "start": "IA", "stop": "OA", "bodies": []}], "dummies": []}), "resistor A has no bodies"),
])
def test_garbled_record(tmp_path, record, match):
    refused(tmp_path, match, record=record)


def test_record_of_another_cell(tmp_path):
    record = json.loads(RECORD.read_text())
    record["cell"] = "nocell"
    refused(tmp_path, "is of cell nocell", record=record)


def test_command_line(tmp_path):
    def command(*arguments):
        return subprocess.run([sys.executable, "-m", "tafloc.netlist.tie_back", *map(str, arguments)], cwd=ROOT, capture_output=True, text=True, timeout=120)

    folder = tmp_path / "in"
    folder.mkdir()
    (folder / f"{CELL}.spice").write_text(NETLIST.read_text())
    (folder / f"{CELL}.bodies.json").write_text(RECORD.read_text())
    good = command("--extracted", folder, "--gds", folder, "--out", tmp_path / "out", CELL)
    assert good.returncode == tie_back.EXIT_PASS, good.stderr
    assert (tmp_path / "out" / f"{CELL}.spice").is_file()

    absent = command("--extracted", tmp_path / "none", "--gds", folder, "--out", tmp_path / "out", CELL)
    assert absent.returncode == tie_back.EXIT_ERROR
    assert "not found" in absent.stderr


# ----------------------------------------------------------------------------
# Configurations
# ----------------------------------------------------------------------------
def test_configurations_name_the_tied_netlists():
    assert tie_back.tied_cells(ROOT / "signoff" / "primitives.toml")[0] == "resistor_pair"


@pytest.mark.parametrize("change, match", [
    (('extracted = "$tied_resistor_pair"', 'extracted = "build/other.spice"'), "its extracted netlist must be"),
    (('tied_resistor_pair                            = "build/bodies/resistor_pair.spice"', 'tied_resistor_pair = "build/x.spice"'), r"\[vars\] tied_resistor_pair must be"),
    (('extracted = "$tied_resistor_pair"\n', ""), "its extracted netlist must be"),
])
def test_configuration_refusals(tmp_path, change, match):
    text = (ROOT / "signoff" / "primitives.toml").read_text()
    config = tmp_path / "primitives.toml"
    config.write_text(replace_once(text, *change))
    with pytest.raises(tie_back.TieBackError, match=match):
        tie_back.tied_cells(config)


# ----------------------------------------------------------------------------
# Hand values on the signed-off resistor pair
# ----------------------------------------------------------------------------
def sidewall():
    """Poly sidewall coefficient (aF/um) and offset (um) of the kit's Magic extraction."""
    deck = kit.root() / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"

    # the nominal variant "()", which the corner variants follow
    found, variants = [], ""
    for line in deck.read_text().splitlines():
        words = line.split()
        if words[:1] == ["variants"]:
            variants = " ".join(words[1:])
        elif words[:3] == ["defaultsidewall", "allpoly", "active"] and "()" in variants.split(","):
            found.append((float(words[3]), float(words[4])))
    assert len(found) == 1, f"{deck}: {len(found)} nominal poly sidewall lines"
    return found[0]


def neighbours(record):
    """Pairs of bodies side by side, as (name, name, facing length um, gap um)."""
    boxes = []
    for item in record["resistors"]:
        boxes += [(f"{item['name'].lower()}_body_{index + 1}", box) for index, box in enumerate(item["bodies"])]
    boxes += [("VSS", box) for box in record["dummies"]]
    boxes.sort(key=lambda pair: pair[1][0])
    pairs = []
    for (name, box), (other, next_box) in zip(boxes, boxes[1:]):
        overlap = min(box[3], next_box[3]) - max(box[1], next_box[1])
        pairs.append((name, other, overlap, next_box[0] - box[2]))
    return pairs


def test_coupling_against_hand_values():
    assert MAGIC.is_file() and BODIES.is_file(), "run make layouts magic first"
    _, kept, _ = tie_back.tie_back(REAL, MAGIC, BODIES)
    found = attached(kept)
    coefficient, offset = sidewall()

    totals = {"A to B": [0.0, 0.0], "within A": [0.0, 0.0], "within B": [0.0, 0.0], "A and B to dummies": [0.0, 0.0]}
    for name, other, length, gap in neighbours(json.loads(BODIES.read_text())):
        hand = coefficient * length / (gap + offset) * 1e-3
        if "VSS" in (name, other):
            body = other if name == "VSS" else name
            key, value = "A and B to dummies", found[body].get("VSS", 0.0)
        else:
            value = found[name].get(other, 0.0)
            key = "A to B" if name[0] != other[0] else f"within {name[0].upper()}"
        totals[key][0] += hand
        totals[key][1] += value

    for key, (hand, value) in totals.items():
        assert hand > 0, key
        assert value == pytest.approx(hand, rel=HAND_TOLERANCE), f"{key}: {value:.1f} fF attached, hand value {hand:.1f} fF"

    # 6.30 fF at each face between A and B for 86 um bodies, in proportion
    # to the length, 33 faces in the grouped order
    entry = sizing.entry(REAL)
    order = arrangement.resistor_units(entry["segments"], entry["pattern"], entry["dummies"])
    faces = sum(left != right for left, right in zip(order, order[1:]))
    assert totals["A to B"][1] == pytest.approx(6.30 * entry["l"] / 86.0 * faces, rel=0.01)


# The capacitance to signal nets is mostly the fringe from a body to the
# well of the other resistor beside it. Taken at the full sideoverlap
# coefficient over the facing length it is about ten times what Magic
# extracts, because Magic shields the fringe with distance in a way not
# modelled here.
@pytest.mark.xfail(strict=True, reason="listed miss: no hand value within 5 % for the capacitance to signal nets")
def test_signal_nets_against_hand_value():
    assert MAGIC.is_file() and BODIES.is_file(), "run make layouts magic first"
    _, kept, _ = tie_back.tie_back(REAL, MAGIC, BODIES)
    found = attached(kept)
    deck = kit.root() / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"
    fringe = re.findall(r"^\s*defaultsideoverlap\s+allpoly\s+active\s+nwell\s+well\s+(\S+)", deck.read_text(), re.MULTILINE)
    coefficient = float(fringe[0])

    record = json.loads(BODIES.read_text())
    for item, well in zip(record["resistors"], ("WB", "WA")):
        facing = sum(1 for index in range(len(item["bodies"])) if well in found[f"{item['name'].lower()}_body_{index + 1}"])
        length = item["bodies"][0][3] - item["bodies"][0][1]
        hand = facing * coefficient * length * 1e-3
        value = sum(ends.get(well, 0.0) for node, ends in found.items() if node.startswith(item["name"].lower()))
        assert value == pytest.approx(hand, rel=HAND_TOLERANCE)
