# ----------------------------------------------------------------------------
# test_resistor_check.py   segment check of resistor pairs
# ----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tafloc import sizing
from tafloc.checks import resistors

REPOSITORY = Path(__file__).resolve().parents[1]
CASES      = REPOSITORY / "tests" / "cases" / "resistors"

CELL       = "resistors_test_pair"
SCHEMATICS = {"hdl": CASES / "pair_hdl.spice", "plain": CASES / "pair_plain.spice"}
EXTRACTED  = CASES / "pair_extracted.spice"

# Device of the extracted case that holds each segment
LAYOUT = {
    "A1": "X2", "A2": "X3", "A3": "X4", "A4": "X5",
    "B1": "X6", "B2": "X7", "B3": "X8", "B4": "X0",
}

REAL_CELL    = "resistor_pair"
GROUPED_CELL = "resistors_rsil_grouped_half_well"


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
@pytest.fixture(autouse=True)
def hand_written_cell(monkeypatch):
    """Enter the hand-written cell in sizing.ALL with one dummy per side."""
    monkeypatch.setitem(sizing.ALL, CELL, {"primitive": "resistor_pair", "dummies": 1})


def case_text(path):
    return Path(path).read_text()


def set_parameter(text, device, key, value):
    """Set KEY of DEVICE in either netlist format, continuation lines included."""
    card = re.compile(rf"^{re.escape(device)}\b[^\n]*(?:\n\+[^\n]*)*", re.MULTILINE | re.IGNORECASE)
    match = card.search(text)
    assert match, f"no device {device}"
    edited, count = re.subn(rf"\b{key}=('[^']*'|\S+)", f"{key}={value}", match.group(0))
    assert count == 1, f"device {device} has {count} {key} parameters"
    return text[:match.start()] + edited + text[match.end():]


def replace_once(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def run_check(schematic, extracted, capsys, cell=CELL):
    status = resistors.main([cell, "--schematic", str(schematic), "--extracted", str(extracted)])
    return status, capsys.readouterr().out


def check_layout(tmp_path, capsys, text, schematic=SCHEMATICS["hdl"]):
    return run_check(schematic, write(tmp_path, "extracted.spice", text), capsys)


# ----------------------------------------------------------------------------
# Matching netlists
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("style", sorted(SCHEMATICS))
def test_matching_layout_passes(style, capsys):
    status, output = run_check(SCHEMATICS[style], EXTRACTED, capsys)
    assert status == resistors.EXIT_PASS, output
    assert output.strip() == f"{CELL}: resistors ok (A 4 and B 4 segments, 2 dummies)"


def test_both_schematic_formats_read_alike():
    found = [resistors.read_netlist(path, CELL, "schematic") for path in SCHEMATICS.values()]
    rows = [
        [(device.name, device.start, device.stop, device.bulk, device.model, device.w, device.l, device.m) for device in netlist.resistors]
        for netlist in found
    ]
    assert rows[0] == rows[1]
    assert rows[0][2] == ("xa3", "A2", "A3", "WA", "rsil", 0.5e-6, 8e-6, 1)


def test_schematic_against_itself_passes():
    result = resistors.check_cell(CELL, SCHEMATICS["hdl"], SCHEMATICS["plain"], {CELL: {"dummies": 0}})
    assert result.faults == []


@pytest.mark.parametrize("text, value", [
    ("0.5u", 0.5e-6), ("'86u'", 86e-6), ('"8u"', 8e-6), ("8e-06", 8e-6),
    ("1e15", 1e15), ("5meg", 5e6), ("2M", 2e-3), (".5u", 0.5e-6),
])
def test_spice_values(text, value):
    assert resistors.spice_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["abc", "", "8uu", "8u'", "nan", "inf", "1e", "{w}", "0.5 u"])
def test_garbled_spice_values_are_refused(text):
    with pytest.raises(ValueError):
        resistors.spice_value(text)


# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("key, value, expected", [
    ("l", "8.003u", resistors.EXIT_FAIL),     # +3 nm
    ("l", "8.002u", resistors.EXIT_PASS),     # +2 nm
    ("l", "7.997u", resistors.EXIT_FAIL),     # -3 nm
    ("l", "7.998u", resistors.EXIT_PASS),     # -2 nm
    ("w", "0.503u", resistors.EXIT_FAIL),     # +3 nm
    ("w", "0.502u", resistors.EXIT_PASS),     # +2 nm
    ("w", "0.497u", resistors.EXIT_FAIL),     # -3 nm
    ("w", "0.498u", resistors.EXIT_PASS),     # -2 nm
    ("w", "0.505u", resistors.EXIT_FAIL),     # one grid step, 1 %
])
def test_size_limit(tmp_path, capsys, key, value, expected):
    text = set_parameter(case_text(EXTRACTED), LAYOUT["A3"], key, value)
    status, output = check_layout(tmp_path, capsys, text)
    assert status == expected, output
    if expected == resistors.EXIT_FAIL:
        assert f"A segment 3: {key} " in output


def test_size_off_in_schematic_fails(tmp_path, capsys):
    schematic = write(tmp_path, "schematic.spice", set_parameter(case_text(SCHEMATICS["hdl"]), "xb2", "l", "'8.1u'"))
    status, output = run_check(schematic, EXTRACTED, capsys)
    assert status == resistors.EXIT_FAIL
    assert "B segment 2: l 8 um in the layout, 8.1 um in the schematic" in output


def test_exactly_half_a_grid_step_passes(tmp_path, capsys):
    text = set_parameter(case_text(EXTRACTED), LAYOUT["B1"], "w", "0.5025u")
    status, output = check_layout(tmp_path, capsys, text)
    assert status == resistors.EXIT_PASS, output


@pytest.mark.parametrize("schematic_lengths, layout_lengths, expected", [
    (("8u", "6u"), ("6u", "8u"), resistors.EXIT_FAIL),
    (("6u", "8u"), ("8u", "6u"), resistors.EXIT_FAIL),
    (("8u", "6u"), ("8u", "6u"), resistors.EXIT_PASS),
    (("6u", "8u"), ("6u", "8u"), resistors.EXIT_PASS),
])
def test_segments_are_compared_in_order(tmp_path, capsys, schematic_lengths, layout_lengths, expected):
    schematic, layout = case_text(SCHEMATICS["plain"]), case_text(EXTRACTED)
    for segment, wanted, drawn in zip(("A1", "A2"), schematic_lengths, layout_lengths):
        schematic = set_parameter(schematic, f"x{segment.lower()}", "l", wanted)
        layout = set_parameter(layout, LAYOUT[segment], "l", drawn)
    status, output = check_layout(tmp_path, capsys, layout, write(tmp_path, "schematic.spice", schematic))
    assert status == expected, output
    if expected == resistors.EXIT_FAIL:
        assert "A segment 1: l" in output and "A segment 2: l" in output


def test_multiplier_fails(tmp_path, capsys):
    schematic = write(tmp_path, "schematic.spice", set_parameter(case_text(SCHEMATICS["plain"]), "xa1", "m", "2"))
    status, output = run_check(schematic, EXTRACTED, capsys)
    assert status == resistors.EXIT_FAIL
    assert "A segment 1: m=1 in the layout, m=2 in the schematic" in output


# ----------------------------------------------------------------------------
# One edit of either netlist
# ----------------------------------------------------------------------------
EDITS = [
    ('bulk_moved_to_substrate'               , 'layout'    , 'X4 net_2_0_8 net_3_1_n0_35 WA', 'X4 net_2_0_8 net_3_1_n0_35 VSS', 'A segment 3: bulk VSS in the layout (X4), WA in the schematic (xa3)'),
    ('bulk_moved_in_schematic'               , 'schematic' , 'xb4 B3 OB WB', 'xb4 B3 OB WA', 'B segment 4: bulk WB in the layout (X0), WA in the schematic (xb4)'),
    ('floating_well'                         , 'layout'    , 'X5 OA net_3_1_n0_35 WA', 'X5 OA net_3_1_n0_35 net_9_0', 'A segment 4: bulk net_9_0 in the layout (X5) is not one of WA, WB, VSS'),
    ('chain_that_misses_its_output'          , 'layout'    , 'X5 OA net_3_1_n0_35', 'X5 net_9_0 net_3_1_n0_35', 'A: ends at net_9_0 after X5 in the layout'),
    ('chain_into_the_other_output'           , 'schematic' , 'xa4 A3 OA WA', 'xa4 A3 OB WA', 'A: reaches OB instead of OA in the schematic'),
    ('segment_shorted_to_substrate'          , 'layout'    , 'X7 net_6_0_8 net_5_2_n0_35', 'X7 net_6_0_8 VSS', 'B: ends at net_5_2_n0_35 after X6 in the layout'),
    ('missing_dummy'                         , 'layout'    , 'X9 VSS VSS VSS rsil l=8u w=0.5u\n', '', '1 dummies in the layout, sizing promises 2'),
    ('extra_dummy'                           , 'layout'    , 'X9 VSS VSS VSS rsil l=8u w=0.5u', 'X9 VSS VSS VSS rsil l=8u w=0.5u\nX10 VSS VSS VSS rsil l=8u w=0.5u', '3 dummies in the layout, sizing promises 2'),
    ('other_model'                           , 'layout'    , 'X4 net_2_0_8 net_3_1_n0_35 WA rsil l=8u w=0.5u', 'X4 net_2_0_8 net_3_1_n0_35 WA rppd l=8u w=0.5u b=0', 'A segment 3: model rppd in the layout, rsil in the schematic'),
    ('extra_segment'                         , 'layout'    , 'X5 OA net_3_1_n0_35 WA rsil l=8u w=0.5u', 'X5 OA net_9_0 WA rsil l=8u w=0.5u\nX10 net_9_0 net_3_1_n0_35 WA rsil l=8u w=0.5u', 'A: 5 segments in the layout, 4 in the schematic'),
]


@pytest.mark.parametrize("case, which, old, new, message", EDITS, ids=[edit[0] for edit in EDITS])
def test_one_edit_fails(tmp_path, capsys, case, which, old, new, message):
    if which == "layout":
        status, output = check_layout(tmp_path, capsys, replace_once(case_text(EXTRACTED), old, new))
    else:
        text = replace_once(case_text(SCHEMATICS["plain"]), old, new)
        status, output = run_check(write(tmp_path, "schematic.spice", text), EXTRACTED, capsys)
    assert status == resistors.EXIT_FAIL, output
    assert message in output


# ----------------------------------------------------------------------------
# Chain shape
# ----------------------------------------------------------------------------
def test_missing_segment_fails(tmp_path, capsys):
    text = replace_once(case_text(EXTRACTED), "X4 net_2_0_8 net_3_1_n0_35 WA rsil l=8u w=0.5u\n", "")
    text = replace_once(text, "X5 OA net_3_1_n0_35", "X5 OA net_2_0_8")
    status, output = check_layout(tmp_path, capsys, text)
    assert status == resistors.EXIT_FAIL
    assert "A: 3 segments in the layout, 4 in the schematic" in output


@pytest.mark.parametrize("extra, where", [
    ("X10 net_2_0_8 net_9_0 WA rsil l=8u w=0.5u", "net_2_0_8"),           # dangling side branch
    ("X10 net_2_0_8 net_3_1_n0_35 WA rsil l=8u w=0.5u", "net_2_0_8"),     # parallel segment
    ("X10 IA net_9_0 VSS rsil l=8u w=0.5u", "IA"),                         # branch at the input
    ("X10 OB net_9_0 WB rsil l=8u w=0.5u", "OB"),                          # branch at the output
])
def test_branching_chain_fails(tmp_path, capsys, extra, where):
    text = replace_once(case_text(EXTRACTED), "X9 VSS VSS VSS rsil l=8u w=0.5u", f"X9 VSS VSS VSS rsil l=8u w=0.5u\n{extra}")
    status, output = check_layout(tmp_path, capsys, text)
    assert status == resistors.EXIT_FAIL
    assert f"branches at {where}" in output


def test_device_on_no_chain_fails(tmp_path, capsys):
    text = case_text(EXTRACTED).replace("Cw0 ", "X10 net_9_0 net_9_1 VSS rsil l=8u w=0.5u\nCw0 ")
    status, output = check_layout(tmp_path, capsys, text)
    assert status == resistors.EXIT_FAIL
    assert "X10 (net_9_0 net_9_1 VSS) in the layout is on no chain" in output


def test_empty_chain_fails(tmp_path, capsys):
    text = case_text(SCHEMATICS["plain"])
    for number in range(1, 5):
        text = re.sub(rf"^xb{number} .*\n", "", text, flags=re.MULTILINE)
    status, output = run_check(write(tmp_path, "schematic.spice", text), EXTRACTED, capsys)
    assert status == resistors.EXIT_FAIL
    assert "B: no resistor at IB in the schematic" in output


# ----------------------------------------------------------------------------
# Dummies
# ----------------------------------------------------------------------------
def test_dummy_count_follows_sizing(capsys, monkeypatch):
    monkeypatch.setitem(sizing.ALL, CELL, {"primitive": "resistor_pair", "dummies": 2})
    status, output = run_check(SCHEMATICS["hdl"], EXTRACTED, capsys)
    assert status == resistors.EXIT_FAIL
    assert "2 dummies in the layout, sizing promises 4" in output


def test_dummy_with_well_bulk_is_no_dummy(tmp_path, capsys):
    text = replace_once(case_text(EXTRACTED), "X9 VSS VSS VSS", "X9 VSS VSS WA")
    status, output = check_layout(tmp_path, capsys, text)
    assert status == resistors.EXIT_FAIL
    assert "X9 (VSS VSS WA) in the layout is on no chain" in output
    assert "1 dummies in the layout" in output


# ----------------------------------------------------------------------------
# Unreadable input
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("old, new, message", [
    ("X4 net_2_0_8 net_3_1_n0_35 WA rsil l=8u", "X4 net_2_0_8 net_3_1_n0_35 WA rsil l=abc", "unreadable l=abc"),
    ("X4 net_2_0_8 net_3_1_n0_35 WA rsil l=8u ", "X4 net_2_0_8 net_3_1_n0_35 WA rsil ", "device X4 has no l"),
    ("WA rsil l=8u w=0.5u\nX5", "WA rsil l=8u\nX5", "device X4 has no w"),
    ("X4 net_2_0_8 net_3_1_n0_35 WA rsil l=8u", "X4 net_2_0_8 net_3_1_n0_35 WA rsil l=0", "not a positive size"),
    ("X4 net_2_0_8 net_3_1_n0_35 WA rsil l=8u", "X4 net_2_0_8 net_3_1_n0_35 WA rsil l=8u l=9u", "gives l twice"),
    ("X4 net_2_0_8 net_3_1_n0_35 WA rsil", "X4 net_2_0_8 net_3_1_n0_35 rsil", "has 2 nodes"),
    ("X4 net_2_0_8 net_3_1_n0_35 WA rsil", "X4 net_2_0_8 net_3_1_n0_35 WA sg13_lv_nmos", "is not a resistor"),
    ("Cw0 IA VSS", "R1 IA OA 80k\nCw0 IA VSS", "bare resistor"),
    ("X3 ", "X2 ", "defined twice"),
])
def test_garbled_layout_cannot_run(tmp_path, capsys, old, new, message):
    text = replace_once(case_text(EXTRACTED), old, new)
    status, output = check_layout(tmp_path, capsys, text)
    assert status == resistors.EXIT_ERROR
    assert message in output


def test_garbled_schematic_cannot_run(tmp_path, capsys):
    text = set_parameter(case_text(SCHEMATICS["hdl"]), "xa2", "w", "'abc'")
    status, output = run_check(write(tmp_path, "schematic.spice", text), EXTRACTED, capsys)
    assert status == resistors.EXIT_ERROR
    assert "device xa2 has unreadable w='abc'" in output


# A device that is neither a resistor segment nor a capacitor could carry
# current between or around the chains, so a netlist holding one is not
# judged, whichever side it is on.
FOREIGN = {
    "diode":    "D1 IA VSS dantenna l=0.78u w=0.78u",
    "mosfet":   "M1 OA IA VSS VSS sg13_lv_nmos w=1u l=0.13u",
    "bipolar":  "Q1 OA IA VSS npn13G2",
    "voltage":  "V1 IA VSS 0",
    "current":  "I1 IA OA 1u",
    "inductor": "L1 IA OA 1n",
}


def planted(text, line):
    """TEXT with LINE added as the last element of its only subckt."""
    ends = re.findall(r"^\.ends\b.*$", text, re.MULTILINE | re.IGNORECASE)
    assert len(ends) == 1, "the case holds one subckt"
    return replace_once(text, ends[0], f"{line}\n{ends[0]}")


@pytest.mark.parametrize("element", sorted(FOREIGN))
def test_foreign_element_in_layout_cannot_run(tmp_path, capsys, element):
    line = FOREIGN[element]
    status, output = check_layout(tmp_path, capsys, planted(case_text(EXTRACTED), line))
    assert status == resistors.EXIT_ERROR
    assert f"element {line.split()[0]} is not a resistor or capacitor" in output


@pytest.mark.parametrize("style", sorted(SCHEMATICS))
@pytest.mark.parametrize("element", ["diode", "mosfet"])
def test_foreign_element_in_schematic_cannot_run(tmp_path, capsys, style, element):
    line = FOREIGN[element]
    schematic = write(tmp_path, "schematic.spice", planted(case_text(SCHEMATICS[style]), line))
    status, output = run_check(schematic, EXTRACTED, capsys)
    assert status == resistors.EXIT_ERROR
    assert f"element {line.split()[0]} is not a resistor or capacitor" in output


# Magic ties each floating net to node 0 through 1e15 ohm, and the check
# skips such a tie on purpose. A smaller resistor there is a real one.
@pytest.mark.parametrize("value, refused", [("1e12", False), ("9.99e11", True)])
def test_floating_tie_limit(tmp_path, capsys, value, refused):
    _, matching = run_check(SCHEMATICS["hdl"], EXTRACTED, capsys)
    text = replace_once(case_text(EXTRACTED), "Rfloat0 net_0_0 0 1e15", f"Rfloat0 net_0_0 0 {value}")
    status, output = check_layout(tmp_path, capsys, text)
    if refused:
        assert status == resistors.EXIT_ERROR
        assert "element Rfloat0 is a bare resistor" in output
    else:
        assert output.replace(str(tmp_path / "extracted.spice"), str(EXTRACTED)) == matching


@pytest.mark.parametrize("text, message", [
    ("", "has no subckt resistors_test_pair (subckts: none)"),
    ("* title only\n", "has no subckt resistors_test_pair (subckts: none)"),
    (".subckt resistors_other IA OA IB OB WA WB VSS\nX0 IA OA VSS rsil l=8u w=0.5u\n.ends\n", "(subckts: resistors_other)"),
    (".subckt resistors_test_pair IA OA IB OB WA WB VSS\nX0 IA OA VSS rsil l=8u w=0.5u\n", "has no .ends"),
    (".subckt resistors_test_pair IA OA IB OB WA WB VSS\nCw0 IA VSS 1e-16\n.ends\n", "holds no resistor"),
])
def test_unusable_layout_file_cannot_run(tmp_path, capsys, text, message):
    status, output = check_layout(tmp_path, capsys, text)
    assert status == resistors.EXIT_ERROR
    assert message in output


@pytest.mark.parametrize("side", ["schematic", "extracted"])
def test_missing_file_cannot_run(tmp_path, capsys, side):
    paths = {"schematic": SCHEMATICS["hdl"], "extracted": EXTRACTED, side: tmp_path / "absent.spice"}
    status, output = run_check(paths["schematic"], paths["extracted"], capsys)
    assert status == resistors.EXIT_ERROR
    assert "absent.spice not found" in output


def test_cell_missing_from_sizing_cannot_run(capsys):
    status, output = run_check(SCHEMATICS["hdl"], EXTRACTED, capsys, cell="nocell")
    assert status == resistors.EXIT_ERROR
    assert "cell nocell is not in sizing.ALL" in output


def test_error_outranks_mismatch(tmp_path, capsys, monkeypatch):
    (tmp_path / "cells").mkdir()
    (tmp_path / "build" / "magic").mkdir(parents=True)
    shutil.copy(SCHEMATICS["hdl"], tmp_path / "cells" / f"{CELL}.spice")
    text = replace_once(case_text(EXTRACTED), "X9 VSS VSS VSS rsil l=8u w=0.5u\n", "")
    write(tmp_path / "build" / "magic", f"{CELL}.spice", text)
    monkeypatch.setattr(resistors, "REPOSITORY", tmp_path)

    assert resistors.main([CELL]) == resistors.EXIT_FAIL
    status = resistors.main([CELL, "nocell"])
    lines = capsys.readouterr().out.splitlines()
    assert status == resistors.EXIT_ERROR
    assert lines[-2].startswith(f"{CELL}: mismatch: 1 dummies in the layout")
    assert lines[-1].startswith("nocell: error: cell nocell is not in sizing.ALL")


def test_command_line_exit_codes(tmp_path):
    def command(*arguments):
        return subprocess.run(
            [sys.executable, "-m", "tafloc.checks.resistors", *map(str, arguments)],
            cwd=REPOSITORY, capture_output=True, text=True, timeout=120,
            env={**os.environ, "PDK": "ihp-sg13g2"},
        )

    absent = command(REAL_CELL, "--schematic", tmp_path / "absent.spice", "--extracted", EXTRACTED)
    assert absent.returncode == resistors.EXIT_ERROR
    assert absent.stdout.startswith(f"{REAL_CELL}: error: file ")

    two_cells = command(REAL_CELL, CELL, "--extracted", EXTRACTED)
    assert two_cells.returncode == resistors.EXIT_ERROR
    assert "exactly one cell" in two_cells.stderr


# ----------------------------------------------------------------------------
# Real cell
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name", [REAL_CELL, GROUPED_CELL])
def test_resistor_pair_layout_matches_schematic(tmp_path, name):
    environment = {**os.environ, "PDK": "ihp-sg13g2"}
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed, so the resistor pair was not extracted")

    # The configuration signs the cell off tied back, so Magic's own
    # netlist is asked for with the variable emptied. It goes to a folder of
    # this test's own, as other tests read build/magic at the same time.
    extract = subprocess.run(
        ["signoff", "extract", "-D", f"tied_{name}=", "--to", str(tmp_path / "magic"), "signoff/primitives.toml", name],
        cwd=REPOSITORY, capture_output=True, text=True, timeout=600, env=environment,
    )
    assert extract.returncode == 0, extract.stdout + extract.stderr
    extracted = tmp_path / "magic" / f"{name}.spice"
    assert "extracted by Magic" in extracted.read_text()

    def check(path):
        return subprocess.run(
            [sys.executable, "-m", "tafloc.checks.resistors", name, "--extracted", str(path)],
            cwd=REPOSITORY, capture_output=True, text=True, timeout=120, env=environment,
        )

    passed = check(extracted)
    assert passed.returncode == resistors.EXIT_PASS, passed.stdout + passed.stderr
    segments = sizing.ALL[name]["segments"]
    dummies = 2 * sizing.ALL[name]["dummies"]
    assert passed.stdout.strip() == f"{name}: resistors ok (A {segments} and B {segments} segments, {dummies} dummies)"

    # A's last segment taken off its well
    text, count = re.subn(r"^(X\S* (?:OA \S+|\S+ OA)) WA ", r"\1 VSS ", extracted.read_text(), flags=re.MULTILINE)
    assert count == 1, f"{count} segments of A at OA on WA"
    faulty = write(tmp_path, "faulty.spice", text)
    failed = check(faulty)
    assert failed.returncode == resistors.EXIT_FAIL, failed.stdout + failed.stderr
    assert f"A segment {segments}: bulk VSS in the layout" in failed.stdout
