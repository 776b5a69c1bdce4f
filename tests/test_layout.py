# ----------------------------------------------------------------------------
# test_layout.py   mirror generator refusals, variants and gate count
# ----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import klayout.db as db

from tafloc import kit
from tafloc.checks import parts

ROOT   = Path(__file__).resolve().parents[1]
DRIVER = ROOT / "tests" / "cases" / "draw_variant.py"
BUILD  = ROOT / "layout" / "build.py"

DRAW_TIMEOUT = 180
DRC_TIMEOUT  = 600

EXIT_REFUSED  = 3
EXIT_ARGUMENT = 2

# known to draw, so that a refusal comes from the one changed value
BASE = {"kind": "mirror", "flavour": "lv_nmos", "w": 1.5, "l": 1, "fingers": 2, "ratio": 2, "dummies": 1, "ring": "ptap"}

REFUSALS = {
    "odd_fingers":              ({"fingers": 3},         EXIT_REFUSED,  r"fingers per input device must be even"),
    "pmos_in_ptap_ring":        ({"flavour": "lv_pmos"}, EXIT_REFUSED,  r"a lv_pmos mirror needs a ntap ring, not ptap"),
    "width_under_kit_minimum":  ({"w": 0.1},             EXIT_REFUSED,  r"w = 0\.1 um per finger is outside the kit's 0\.15 to 10\.0 um"),
    "unknown_flavour":          ({"flavour": "lv_pnp"},  EXIT_REFUSED,  r"unknown device flavour 'lv_pnp'"),
    "fractional_ratio":         ({"ratio": 1.5},         EXIT_REFUSED,  r"ratio must be a whole number of at least 1, not 1\.5"),
    "width_under_drain_tracks": ({"w": 1.0},             EXIT_REFUSED,  r"finger width 1(\.0)? um leaves no room for two drain tracks \(1\.25 um at least\)"),
    "width_just_under_tracks":  ({"w": 1.245},           EXIT_REFUSED,  r"finger width 1\.245 um leaves no room for two drain tracks"),
    "unreadable_argument":      ({"fingers": "two"},     EXIT_ARGUMENT, r"-rd fingers=two is not a whole number"),
}

# the hv variant takes the flavour's own ring
VARIANTS = {
    "nmos_ratio_two":  {"flavour": "lv_nmos", "w": 1.5, "l": 1,   "fingers": 2, "ratio": 2, "dummies": 1, "ring": "ptap"},
    "hv_nmos_unity":   {"flavour": "hv_nmos", "w": 2,   "l": 1,   "fingers": 4, "ratio": 1, "dummies": 1},
    "pmos_no_dummies": {"flavour": "lv_pmos", "w": 1.25, "l": 0.5, "fingers": 4, "ratio": 1, "dummies": 0, "ring": "ntap"},
}

SIGNED_OFF_DEVICE_GATES = 8
SIGNED_OFF_DUMMY_GATES  = 2


# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------
def klayout_environment():
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    try:
        folder = kit.path("klayout")
    except kit.KitError as error:
        pytest.fail(str(error))
    return {**os.environ, "KLAYOUT_PATH": str(folder)}


def drc_script():
    try:
        script = kit.root() / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    except kit.KitError as error:
        pytest.fail(str(error))
    if not script.is_file():
        pytest.fail(f"kit DRC runner not found at {script}")
    return script


def klayout_run(script, settings, environment):
    command = ["klayout", "-zz", "-r", str(script)]
    for key, value in settings.items():
        command += ["-rd", f"{key}={value}"]

    # The kit's PCell library writes its preprocessed modules under fixed
    # names in the temporary folder, so parallel runs need one each.
    with tempfile.TemporaryDirectory() as scratch:
        return subprocess.run(
            command, cwd=ROOT, env={**environment, "TMPDIR": scratch},
            capture_output=True, text=True, timeout=DRAW_TIMEOUT,
        )


def output(result):
    return (result.stdout + result.stderr).strip()


def tail(result, lines=20):
    return "\n".join(output(result).splitlines()[-lines:])


# ----------------------------------------------------------------------------
# DRC report
# ----------------------------------------------------------------------------
class ReportError(Exception):
    pass


def read_report(path, top):
    """Return {rule: [locations]} from a KLayout .lyrdb file of cell top."""
    if not path.is_file():
        raise ReportError(f"DRC report {path.name} was not written")
    try:
        root = ElementTree.parse(path).getroot()
    except (ElementTree.ParseError, OSError) as error:
        raise ReportError(f"DRC report {path.name} is unreadable ({error})") from None

    if root.tag != "report-database":
        raise ReportError(f"{path.name} is not a KLayout report database")
    if root.findtext("top-cell") != top:
        raise ReportError(f"{path.name} reports top cell {root.findtext('top-cell')!r}, not {top!r}")
    items = root.find("items")
    if items is None:
        raise ReportError(f"{path.name} has no items section")

    violations = {}
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if not rule:
            raise ReportError(f"{path.name} holds an item without a rule")
        location = (item.findtext("values/value") or "").strip()
        violations.setdefault(rule, []).append(location)
    return violations


def run_drc(script, gds, top, run_dir):
    """Main and extra rule decks, density and antenna off."""
    run_dir.mkdir(parents=True, exist_ok=True)

    # --density_thr also sets the thread count of the main deck, which
    # otherwise takes every core of the machine.
    command = [
        sys.executable, str(script),
        f"--path={gds}", f"--topcell={top}", f"--run_dir={run_dir}",
        "--mp=1", "--density_thr=1", "--no_density",
    ]
    # Without KLAYOUT_PATH the deck's KLayout does not load the PCell library
    # and its fixed temporary files, which parallel draws also write.
    environment = {key: value for key, value in os.environ.items() if key != "KLAYOUT_PATH"}
    return subprocess.run(command, cwd=run_dir, env=environment, capture_output=True, text=True, timeout=DRC_TIMEOUT)


def drc_verdict(gds, top, run_dir, result):
    # The runner merges the main and extra decks into NAME_TOP_full.lyrdb, so
    # a report under any other name means one deck did not run.
    report = run_dir / f"{gds.stem}_{top}_full.lyrdb"
    violations = read_report(report, top)
    if result.returncode not in (0, 1) or bool(violations) != (result.returncode == 1):
        raise ReportError(
            f"DRC runner exit {result.returncode} does not match {sum(map(len, violations.values()))} "
            f"reported violations\n{tail(result)}"
        )
    return violations


def summary(violations):
    return "; ".join(f"{rule} x{len(places)} at {places[0]}" for rule, places in sorted(violations.items()))


def test_report_reader(tmp_path):
    path = tmp_path / "cell_cell_full.lyrdb"
    path.write_text(
        "<?xml version='1.0' encoding='utf-8'?>\n<report-database><top-cell>cell</top-cell><items>"
        "<item><category>'M1.a'</category><values><value>edge-pair: (0,0;0,0.1)|(0.1,0.1;0.1,0)</value></values></item>"
        "<item><category>'M1.a'</category><values><value>edge-pair: (1,0;1,0.1)|(1.1,0.1;1.1,0)</value></values></item>"
        "<item><category>'Cnt.b'</category><values><value>polygon: (0,0;0,1;1,1;1,0)</value></values></item>"
        "</items></report-database>\n"
    )
    violations = read_report(path, "cell")
    assert Counter({rule: len(places) for rule, places in violations.items()}) == Counter({"M1.a": 2, "Cnt.b": 1})
    assert violations["Cnt.b"] == ["polygon: (0,0;0,1;1,1;1,0)"]

    with pytest.raises(ReportError, match="not written"):
        read_report(tmp_path / "absent.lyrdb", "cell")
    path.write_text("<report-database><top-cell>cell</top-cell><items>")
    with pytest.raises(ReportError, match="unreadable"):
        read_report(path, "cell")
    path.write_text("<report-database><top-cell>cell</top-cell></report-database>")
    with pytest.raises(ReportError, match="no items section"):
        read_report(path, "cell")
    path.write_text("<report-database><top-cell>other</top-cell><items/></report-database>")
    with pytest.raises(ReportError, match="top cell 'other'"):
        read_report(path, "cell")
    path.write_text("<report-database><top-cell>cell</top-cell><items><item><values/></item></items></report-database>")
    with pytest.raises(ReportError, match="without a rule"):
        read_report(path, "cell")


# ----------------------------------------------------------------------------
# Refused sizes
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def refusals(tmp_path_factory):
    environment = klayout_environment()
    folder = tmp_path_factory.mktemp("refusals")

    def attempt(case):
        settings = {**BASE, **REFUSALS[case][0], "name": case, "out": folder / f"{case}.gds"}
        return case, klayout_run(DRIVER, settings, environment), folder / f"{case}.gds"

    with ThreadPoolExecutor(max_workers=len(REFUSALS)) as pool:
        return {case: (result, gds) for case, result, gds in pool.map(attempt, REFUSALS)}


@pytest.mark.parametrize("case", REFUSALS)
def test_mirror_refuses(refusals, case):
    result, gds = refusals[case]
    _, status, message = REFUSALS[case]
    assert result.returncode == status, f"exit {result.returncode}, expected {status}\n{tail(result)}"
    assert re.search(message, output(result)), f"message not found: {message}\n{tail(result)}"
    assert not gds.exists(), f"{gds.name} was written although the sizes were refused"


# ----------------------------------------------------------------------------
# Variants
# ----------------------------------------------------------------------------
def promised(case):
    names = ["guard_ring"] + (["dummy_left", "dummy_right"] if VARIANTS[case]["dummies"] else [])
    return {case: {"parts": names}}


@pytest.fixture(scope="module")
def variants(tmp_path_factory):
    environment = klayout_environment()
    script = drc_script()
    folder = tmp_path_factory.mktemp("variants")

    # one thread per variant, each DRC run on one core
    def build(case):
        gds = folder / f"{case}.gds"
        run_dir = folder / f"drc_{case}"
        drawn = klayout_run(DRIVER, {"kind": "mirror", **VARIANTS[case], "name": case, "out": gds}, environment)
        checked = run_drc(script, gds, case, run_dir) if drawn.returncode == 0 and gds.is_file() else None
        return case, {"gds": gds, "drawn": drawn, "checked": checked, "run_dir": run_dir}

    with ThreadPoolExecutor(max_workers=len(VARIANTS)) as pool:
        return dict(pool.map(build, VARIANTS))


def drawn_variant(variants, case):
    run = variants[case]
    assert run["drawn"].returncode == 0, f"{case} was not drawn (exit {run['drawn'].returncode})\n{tail(run['drawn'])}"
    assert run["gds"].is_file(), f"{case}: no GDS written\n{tail(run['drawn'])}"
    return run


@pytest.mark.parametrize("case", VARIANTS)
def test_variant_parts(variants, case):
    run = drawn_variant(variants, case)
    assert parts.missing_parts(run["gds"], case, cells=promised(case)) == []


@pytest.mark.parametrize("case", VARIANTS)
def test_variant_drc(variants, case):
    run = drawn_variant(variants, case)
    try:
        violations = drc_verdict(run["gds"], case, run["run_dir"], run["checked"])
    except ReportError as error:
        pytest.fail(f"{case}: {error}")
    assert not violations, f"{case}: {summary(violations)}"


# ----------------------------------------------------------------------------
# Signed-off mirror
# ----------------------------------------------------------------------------
def gate_count(layout, cell):
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("GatPoly.drawing"))))
    active = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("Activ.drawing"))))
    return (poly & active).merged().count()


def test_signed_off_mirror_gates(tmp_path):
    result = klayout_run(BUILD, {"cells": "current_mirror", "out": tmp_path}, klayout_environment())
    gds = tmp_path / "current_mirror.gds"
    assert result.returncode == 0, f"build exit {result.returncode}\n{tail(result)}"
    assert gds.is_file(), f"build wrote no current_mirror.gds\n{tail(result)}"

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("current_mirror")
    assert top is not None, "no current_mirror cell in the GDS"

    # end dummies
    dummies = [layout.cell(f"current_mirror_dummy_{side}") for side in ("left", "right")]
    assert None not in dummies, "end dummy cells are missing"
    assert sum(gate_count(layout, dummy) for dummy in dummies) == SIGNED_OFF_DUMMY_GATES

    # whole cell, flattened
    top.flatten(True)
    assert gate_count(layout, top) == SIGNED_OFF_DEVICE_GATES + SIGNED_OFF_DUMMY_GATES


def test_build_refuses_unknown_cell(tmp_path):
    result = klayout_run(BUILD, {"cells": "nokit_cell", "out": tmp_path}, klayout_environment())
    assert result.returncode != 0, f"build passed an unknown cell\n{tail(result)}"
    assert "no layout generator for cell 'nokit_cell'" in output(result)
    assert not list(tmp_path.glob("*.gds"))
