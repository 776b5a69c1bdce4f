# ----------------------------------------------------------------------------
# test_pair_bench.py   offset bench of the differential pair
# ----------------------------------------------------------------------------

import math
import re
import statistics
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from bench_runs import run_bench
from tafloc import kit, sizing
from tafloc.netlist import statements

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "pair.sp"
CELL = ROOT / "cells" / "differential_pair.spice"
PAIR = sizing.entry("differential_pair")

OFFSET = re.compile(r"^offset_mv\s*=\s*(\S+)", re.MULTILINE)
FAILED = re.compile(r"^\s*meas dc offset_mv .*failed", re.MULTILINE)

# 1 % of a 3 mV plant
TOLERANCE_MV = 0.03


# ----------------------------------------------------------------------------
# Bench runs
# ----------------------------------------------------------------------------
def simulate(folder, cell, library="mos_tt", seed=None):
    # signoff gives the bench its models, seed, cell and vdd
    head = [f".lib cornerMOShv.lib {library}", ".include cell.spice", ".param vdd = 1.2"]
    if seed is not None:
        head.append(f".option seed={seed}")
    return run_bench(folder, BENCH.read_text(), cell, head)


def offset(returncode, output):
    assert returncode == 0, output
    found = OFFSET.findall(output)
    assert len(found) == 1, f"expected one offset_mv in ngspice output:\n{output}"
    return float(found[0])


def sweep():
    found = re.search(r"^dc vdiff (\S+) (\S+) \S+$", BENCH.read_text(), re.MULTILINE)
    assert found, "benches/pair.sp has no dc sweep of vdiff"
    return float(found.group(1)), float(found.group(2))


# ----------------------------------------------------------------------------
# Altered cells
# ----------------------------------------------------------------------------
FIELDS = {"drain": 1, "gate": 2, "model": 5}


def altered(extra=(), **changes):
    lines = statements(CELL.read_text())
    found = [index for index, line in enumerate(lines) if line.lower().startswith("xa ")]
    assert len(found) == 1, f"{CELL.name} does not hold device xa once"
    fields = lines[found[0]].split()
    assert fields[1:6] == ["DA", "GA", "TAIL", "VSS", "sg13_hv_nmos"], lines[found[0]]
    for name, value in changes.items():
        fields[FIELDS[name]] = value
    lines[found[0]] = " ".join(fields)

    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".ends"]
    assert len(ends) == 1, f"{CELL.name} does not end one subcircuit"
    lines[ends[0]:ends[0]] = list(extra)
    return "\n".join(lines) + "\n"


def planted(dv_mv):
    # A's gate sits dV below GA, so A acts as if its threshold were dV higher
    return altered([f"vplant GA GA_PLANTED {dv_mv}m"], gate="GA_PLANTED")


# ----------------------------------------------------------------------------
# Bench setup
# ----------------------------------------------------------------------------
def test_bias_matches_sizing():
    text = BENCH.read_text()
    params = dict(re.findall(r"^\.param (\w+)\s*=\s*(\S+)", text, re.MULTILINE))
    assert float(params["vgate"]) == PAIR["vgate"]
    assert params["itail"] == f"{PAIR['itail_ua']:g}u"
    assert float(params["vdrain"]) == PAIR["vdrain"]
    assert "set num_threads=1" in text
    assert not re.search(r"^\s*\.(lib|include|inc)\b", text, re.IGNORECASE | re.MULTILINE)


# ----------------------------------------------------------------------------
# Sign and scale against a planted offset
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("dv_mv", [3.0, -3.0, 0.0])
def test_planted_offset(dv_mv, tmp_path):
    cell = planted(dv_mv) if dv_mv else CELL.read_text()
    assert offset(*simulate(tmp_path, cell)) == pytest.approx(dv_mv, abs=TOLERANCE_MV)


@pytest.mark.parametrize("edge, inside", [(0, True), (0, False), (1, True), (1, False)])
def test_sweep_ends(edge, inside, tmp_path):
    limit = sweep()[edge]
    outward = math.copysign(0.5, limit)
    dv_mv = limit - outward if inside else limit + outward
    returncode, output = simulate(tmp_path, planted(dv_mv))

    if inside:
        assert offset(returncode, output) == pytest.approx(dv_mv, abs=TOLERANCE_MV)
    else:
        assert not OFFSET.search(output), f"offset printed for {dv_mv} mV:\n{output}"
        assert FAILED.search(output), output


def test_large_offset_fails(tmp_path):
    _, output = simulate(tmp_path, planted(200.0))
    assert not OFFSET.search(output), output
    assert FAILED.search(output), output


# ----------------------------------------------------------------------------
# Missing and garbled cells
# ----------------------------------------------------------------------------
def test_missing_cell(tmp_path):
    returncode, output = simulate(tmp_path, None)
    assert not OFFSET.search(output), output
    assert returncode != 0, output


def test_unknown_model(tmp_path):
    returncode, output = simulate(tmp_path, altered(model="sg13_hv_nmoz"))
    assert not OFFSET.search(output), output
    assert returncode != 0, output


def test_open_drain(tmp_path):
    _, output = simulate(tmp_path, altered(drain="DA_OPEN"))
    assert not OFFSET.search(output), output
    assert FAILED.search(output), output


# ----------------------------------------------------------------------------
# Spread against the kit's mismatch
# ----------------------------------------------------------------------------
def delvto():
    text = (kit.path("models") / "sg13g2_moshv_mismatch.lib").read_text()
    found = re.search(r"^\.param\s+sg13g2_hv_nmos_delvto_mm\s*=\s*(\S+)", text, re.MULTILINE)
    assert found, "no sg13g2_hv_nmos_delvto_mm in the kit's mismatch library"
    return float(found.group(1))


@pytest.mark.long
def test_spread_matches_kit(tmp_path):
    # 200 seeds put the relative standard error of the sampled sigma at
    # 1/sqrt(2 * 199) = 5 %, so the +-25 % band lies five errors out and still
    # rejects a factor of 2 or a lost sqrt(2).
    seeds = range(1, 201)
    cell = CELL.read_text()

    def run(seed):
        return offset(*simulate(tmp_path / f"seed_{seed}", cell, "mos_tt_mismatch", seed))

    with ThreadPoolExecutor(max_workers=4) as pool:
        offsets = list(pool.map(run, seeds))

    # schematic, so one threshold draw for each side
    width, length = PAIR["w"] * PAIR["fingers"], PAIR["l"]
    hand = 3 * math.sqrt(2) * delvto() / math.sqrt(width * length) * 1e3
    three_sigma = 3 * statistics.stdev(offsets)
    assert 0.75 * hand < three_sigma < 1.25 * hand, f"3 sigma {three_sigma:.3f} mV, hand value {hand:.3f} mV"
