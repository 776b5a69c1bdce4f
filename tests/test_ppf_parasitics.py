# ----------------------------------------------------------------------------
# test_ppf_parasitics.py   net names, grouping and coefficients of the study
# ----------------------------------------------------------------------------
import importlib.util
import json
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("ppf_parasitics", ROOT / "benches" / "studies" / "ppf_parasitics.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

# two segments per resistor, bodies at x = 0, 0.68, 1.36 and 2.04 um
RECORD = {
    "cell": "polyphase_filter",
    "resistors": [
        {"name": "A", "start": "DP", "stop": "OP", "bodies": [[0.0, 0.0, 0.5, 86.0], [0.68, 0.0, 1.18, 86.0]]},
        {"name": "B", "start": "DN", "stop": "ON", "bodies": [[1.36, 0.0, 1.86, 86.0], [2.04, 0.0, 2.54, 86.0]]},
    ],
    "dummies": [],
}

NETLIST = """\
* polyphase_filter, extracted by Magic
.subckt polyphase_filter DP DN OP ON VSS
X0 DP net_1_86 VSS rsil l=86u w=0.5u
X1 net_1_86 OP DN rsil l=86u w=0.5u
X2 DN net_2_86 VSS rsil l=86u w=0.5u
X3 net_2_86 ON DP rsil l=86u w=0.5u
C1 OP VSS 1e-15
C2 ON OP 2e-15
C3 OP net_0_68_0 1e-16
C4 ON net_1_36_0 3e-16
C5 ON net_2_86 4e-17
C6 DP DN 5e-15
Rfloat0 net_0_0 0 1e15
Rfloat1 net_0_68_0 0 1e15
Rfloat2 net_1_36_0 0 1e15
Rfloat3 net_2_04_0 0 1e15
.ends polyphase_filter
"""

PLAIN = {signal: signal for signal in study.SIGNALS}


def write(tmp_path, netlist=NETLIST):
    (tmp_path / "case.bodies.json").write_text(json.dumps(RECORD))
    (tmp_path / "case.spice").write_text(netlist)
    return tmp_path / "case.spice", tmp_path / "case.bodies.json"


# ----------------------------------------------------------------------------
# Net names
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("net, expected", [
    ("OPPLATE1", ("OP", "PLATE")),
    ("ONBUS", ("ON", "BUS")),
    ("DN", ("DN", "RISER")),
    ("DPSTUB", ("DP", "STUB")),
    ("VSS", ("VSS", "ring")),
    ("VSSDUMMY2", ("VSS", "dummy")),
    ("net_0_68_0", None),
])
def test_labelled_pieces(net, expected):
    assert study.piece(net) == expected


@pytest.mark.parametrize("net", ["OPX", "OPPLATE", "ONBUS1", "VSSDUMMY", "VDD"])
def test_unknown_net_refused(net):
    with pytest.raises(study.StudyError):
        study.piece(net)


# ----------------------------------------------------------------------------
# Netlist and grouping
# ----------------------------------------------------------------------------
def test_terms_grouped_by_net_and_half(tmp_path):
    netlist, record = write(tmp_path)
    rows, inner = study.terms(netlist, record, PLAIN)
    sums = study.totals(rows)
    assert inner == 0.0
    assert sums[("OP", "VSS")] == pytest.approx(1.0)
    assert sums[("OP", study.OTHER_OUTPUT)] == pytest.approx(2.0)
    assert sums[("ON", study.OTHER_OUTPUT)] == pytest.approx(2.0)
    assert sums[("OP", "A output half")] == pytest.approx(0.1)
    assert sums[("ON", "B input half")] == pytest.approx(0.34)
    assert not any(key[1] in ("DP", "DN") for key in sums)


def test_table_rows_in_order(tmp_path):
    netlist, record = write(tmp_path)
    rows, _ = study.terms(netlist, record, PLAIN)
    table = study.rows(rows)
    assert [key[0] for key in table] == ["VSS", study.OTHER_OUTPUT, "A output half", "B input half"]
    assert table[("VSS", "rings and substrate", "Metal3 riser and via stack")] == pytest.approx({"OP": 1.0})


def test_missing_netlist_fails(tmp_path):
    _, record = write(tmp_path)
    with pytest.raises(study.StudyError, match="not found"):
        study.terms(tmp_path / "none.spice", record, PLAIN)


@pytest.mark.parametrize("line", ["C7 OP VSS one", "C7 OP 1e-15", "Q7 OP VSS 1e-15"])
def test_garbled_line_fails(tmp_path, line):
    netlist, record = write(tmp_path, NETLIST.replace("C6 DP DN 5e-15", line))
    with pytest.raises(study.StudyError):
        study.terms(netlist, record, PLAIN)


def test_unplaced_net_fails(tmp_path):
    netlist, record = write(tmp_path, NETLIST.replace("C6 DP DN", "C6 OP net_9_9_9"))
    with pytest.raises(study.StudyError, match="no resistor"):
        study.terms(netlist, record, PLAIN)


def test_netlist_without_capacitance_fails(tmp_path):
    text = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("C")) + "\n"
    netlist, record = write(tmp_path, text)
    with pytest.raises(study.StudyError, match="no capacitance"):
        study.terms(netlist, record, PLAIN)


# ----------------------------------------------------------------------------
# Largest group
# ----------------------------------------------------------------------------
def test_largest_in_both_orders():
    assert study.largest({"riser": 5.48, "bus": 5.34}) == ("riser", 5.48)
    assert study.largest({"bus": 5.34, "riser": 5.48}) == ("riser", 5.48)


def test_largest_of_nothing_fails():
    with pytest.raises(study.StudyError):
        study.largest({})


# ----------------------------------------------------------------------------
# Kit coefficients and the fringe share
# ----------------------------------------------------------------------------
TECH = """\
extract
 style ngspice variants (),(lvs),(hrhc)
 sidehalo 8
variants (),(hrhc)
 resist (allm3)/metal3 100
variants ()
 defaultsidewall    allm6 metal6 162.172 0.343
 defaultoverlap     allm3 metal3 allm1 metal1 23.122
variants (hrhc)
 defaultoverlap     allm3 metal3 allm1 metal1 30.0
 style other
variants ()
 defaultoverlap     allm3 metal3 allm1 metal1 40.0
end
"""


def test_coefficients_of_the_nominal_first_style(tmp_path):
    path = tmp_path / "case.tech"
    path.write_text(TECH)
    table = study.coefficients(path)
    assert table == {
        ("defaultsidewall", "allm6", "metal6"): 162.172,
        ("defaultoverlap", "allm3", "metal3", "allm1", "metal1"): 23.122,
    }


def test_missing_tech_fails(tmp_path):
    with pytest.raises(study.StudyError, match="not found"):
        study.coefficients(tmp_path / "none.tech")


def test_garbled_coefficient_fails(tmp_path):
    path = tmp_path / "case.tech"
    path.write_text(TECH.replace("23.122", "many"))
    with pytest.raises(study.StudyError, match="cannot read"):
        study.coefficients(path)


def test_share_of_the_whole_halo():
    assert study.share(0.3, 0.0, math.inf) == pytest.approx(1.0, abs=1e-4)
    assert study.share(0.3, 2.0, 2.0) == 0.0
    assert study.share(0.3, 0.0, 1.0) + study.share(0.3, 1.0, 8.0) == pytest.approx(study.share(0.3, 0.0, 8.0))
