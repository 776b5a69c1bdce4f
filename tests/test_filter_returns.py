# ----------------------------------------------------------------------------
# test_filter_returns.py   output parasitics of the drawn filter
# ----------------------------------------------------------------------------
# Every parasitic of an output must end on the drive node that its own
# capacitor returns to (DN for OP, DP for ON), where it only adds to C.
# These cases read Magic's netlist of the built filter, which make magic
# writes before the tests run.
import re
from collections import defaultdict
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "magic" / "polyphase_filter.spice"
CELL    = "polyphase_filter"

RETURNS = {"OP": "DN", "ON": "DP"}
OWN     = {"OP": "DP", "ON": "DN"}

# fF on one output
MOST_TO_VSS        = 3.0
MOST_TO_OWN_DRIVE  = 0.5
MOST_BETWEEN       = 0.1
LEAST_TO_RETURN    = 10.0

CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
NUMBER    = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class NetlistError(Exception):
    pass


def loads(text, cell=CELL):
    """fF between every pair of nets that touches OP or ON in subckt CELL."""
    found = defaultdict(float)
    inside = False
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith("c"):
            continue
        match = CAPACITOR.match(line.strip())
        if not match or not NUMBER.match(match.group(3)):
            raise NetlistError(f"line {number}: unreadable capacitor '{line.strip()}'")
        first, second, value = match.group(1), match.group(2), float(match.group(3)) * 1e15
        for output in RETURNS:
            if output in (first, second) and first != second:
                other = second if first == output else first
                found[(output, other)] += value
    if not found:
        raise NetlistError(f"no capacitance on OP or ON in subckt {cell}")
    return found


def faults(found):
    """Every output parasitic that does not end on its return drive node."""
    problems = []
    for output, back in RETURNS.items():
        other = "ON" if output == "OP" else "OP"
        checks = [
            ("VSS", MOST_TO_VSS, "the substrate and rings"),
            (OWN[output], MOST_TO_OWN_DRIVE, "its own drive node"),
            (other, MOST_BETWEEN, "the other output"),
        ]
        for net, most, what in checks:
            if found.get((output, net), 0.0) > most:
                problems.append(f"{output} carries {found[(output, net)]:.3f} fF to {net} ({what}), more than {most} fF")
        if found.get((output, back), 0.0) < LEAST_TO_RETURN:
            problems.append(f"{output} carries {found.get((output, back), 0.0):.3f} fF to {back}, under {LEAST_TO_RETURN} fF")
    return problems


@pytest.fixture(scope="module")
def built():
    assert NETLIST.is_file(), f"{NETLIST.relative_to(ROOT)} is missing: run make magic"
    return NETLIST.read_text()


# ----------------------------------------------------------------------------
# Built filter
# ----------------------------------------------------------------------------
def test_built_filter_returns_every_output_parasitic(built):
    assert faults(loads(built)) == []


# ----------------------------------------------------------------------------
# Planted parasitics, each just past its limit
# ----------------------------------------------------------------------------
def planted(text, line):
    return text.replace(f".ends {CELL}", f"{line}\n.ends {CELL}", 1)


@pytest.mark.parametrize("first, second, net, limit", [
    ("OP", "ON", "ON", MOST_BETWEEN), ("ON", "OP", "OP", MOST_BETWEEN),
    ("OP", "VSS", "VSS", MOST_TO_VSS), ("VSS", "ON", "VSS", MOST_TO_VSS),
    ("OP", "DP", "DP", MOST_TO_OWN_DRIVE), ("DN", "ON", "DN", MOST_TO_OWN_DRIVE),
])
def test_planted_parasitic_fails(built, first, second, net, limit):
    found = loads(built)
    output = first if first in RETURNS else second
    extra = limit - found.get((output, net), 0.0) + 0.001
    problems = faults(loads(planted(built, f"Cplanted {first} {second} {extra * 1e-15:.6e}")))
    assert any(problem.startswith(f"{output} carries") and f" to {net} (" in problem for problem in problems), problems


def test_just_within_limit_passes(built):
    found = loads(built)
    extra = MOST_TO_VSS - found[("OP", "VSS")] - 0.001
    assert faults(loads(planted(built, f"Cplanted OP VSS {extra * 1e-15:.6e}"))) == []


@pytest.mark.parametrize("output", RETURNS)
def test_lost_return_fails(built, output):
    back = RETURNS[output]
    kept = "\n".join(
        line for line in built.splitlines()
        if not (line.startswith("C") and {output, back} <= set(line.split()[1:3]))
    )
    assert f"{output} carries 0.000 fF to {back}" in " ".join(faults(loads(kept)))


# ----------------------------------------------------------------------------
# Unreadable netlists
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("line", ["Cbad OP VSS", "Cbad OP VSS 1.5x", "Cbad OP VSS 1e-15 2e-15"])
def test_garbled_capacitor_fails(built, line):
    with pytest.raises(NetlistError, match="unreadable capacitor"):
        loads(planted(built, line))


def test_other_cell_fails(built):
    with pytest.raises(NetlistError, match="no capacitance on OP or ON"):
        loads(built.replace(f".subckt {CELL}", ".subckt nokit_filter"))
