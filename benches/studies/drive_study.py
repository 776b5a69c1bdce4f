#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# drive_study.py   sizes of the drive chain and its replica
# ----------------------------------------------------------------------------
# Run once outside CI, from the repository root, after make bodies:
#   python3 benches/studies/drive_study.py [--corners fast,slow] [--temps=-40,85] CANDIDATE ...
# Chains are schematic lv inverters of 2 um NMOS fingers, the filter is
# build/bodies/polyphase_filter.spice, and each point runs in
# build/runs/drive_study/CANDIDATE/CORNER_TEMP. STUDY_STEP sets the largest
# time step in s (200e-12 unless given).

import argparse
import concurrent.futures
import importlib.util
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from tafloc.models import ppf  # noqa: E402

spec = importlib.util.spec_from_file_location("ppf_model", ROOT / "benches" / "ppf_model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

# ----------------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------------
KIT      = "ihp-sg13g2"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS   = PDK_ROOT / KIT / "libs.tech" / "ngspice" / "models"
FILTER   = ROOT / "build" / "bodies" / "polyphase_filter.spice"
RUNS     = ROOT / "build" / "runs" / "drive_study"
SUPPLIES = (1.08, 1.2, 1.32)
EDGE     = 50e-12
STEP     = float(os.environ.get("STUDY_STEP", "200e-12"))
REUSE    = False
SETTLE   = 2

CORNERS = {
    "tt":   ("mos_tt", "res_typ", "cap_typ"),
    "slow": ("mos_ss", "res_wcs", "cap_wcs"),
    "fast": ("mos_ff", "res_bcs", "cap_bcs"),
}

# Stage widths of the NMOS in um (PMOS twice), and each replica's stages
# and ideal load capacitor. Replicas of one candidate share its chain and
# filter in one transient.
CANDIDATES = {
    "bare_4":     {"chain": [0.5, 1, 2, 4]},
    "bare_16":    {"chain": [0.5, 1.5, 5, 16]},
    "bare_64":    {"chain": [1, 4, 16, 64]},
    "w32_a":      {"chain": [1, 3, 10, 32], "replica": {"chain": [1, 3, 10, 4], "load": {"c_ff": 50}}},
    "w32_b":      {"chain": [1, 3, 10, 32], "replica": {"chain": [1, 3, 10, 4], "load": {"c_ff": 150}}},
    "w16_r1_100": {"chain": [1, 3, 6, 16], "replica": {"chain": [1, 3, 6, 1], "load": {"c_ff": 100}}},
    "w16_multi":  {"chain": [1, 3, 6, 16], "replicas": {
        "a": {"chain": [1, 3, 6, 1], "load": {"c_ff": 85}},
        "b": {"chain": [1, 3, 6, 2], "load": {"c_ff": 170}},
        "c": {"chain": [1, 3, 6, 3], "load": {"c_ff": 250}},
        "d": {"chain": [1, 3, 6, 4], "load": {"c_ff": 330}},
        "e": {"chain": [1, 2, 4, 2], "load": {"c_ff": 170}},
        "f": {"chain": [1, 3, 3, 2], "load": {"c_ff": 170}},
        "g": {"chain": [1, 3, 6, 2], "load": {"c_ff": 120}},
        "h": {"chain": [1, 3, 6, 6], "load": {"c_ff": 400}},
    }},
    "w20_multi":  {"chain": [1, 3, 7, 20], "replicas": {
        "a": {"chain": [1, 3, 7, 1], "load": {"c_ff": 70}},
        "b": {"chain": [1, 3, 7, 2], "load": {"c_ff": 140}},
        "c": {"chain": [1, 3, 7, 3], "load": {"c_ff": 210}},
        "d": {"chain": [1, 3, 7, 5], "load": {"c_ff": 300}},
    }},
}


def header(corner, temp):
    mos, res, cap = CORNERS[corner]
    return [
        f".lib {MODELS}/cornerMOSlv.lib {mos}",
        f".lib {MODELS}/cornerMOShv.lib {mos}",
        f".lib {MODELS}/cornerRES.lib {res}",
        f".lib {MODELS}/cornerCAP.lib {cap}",
        f".temp {temp}",
    ]


def inverter(name, a, y, vdd, wn, length=0.13):
    wp = 2 * wn
    return [
        f"{name}n {y} {a} 0 0 sg13_lv_nmos w={wn:g}u l={length:g}u ng={max(1, round(wn / 2))}",
        f"{name}p {y} {a} {vdd} {vdd} sg13_lv_pmos w={wp:g}u l={length:g}u ng={max(1, round(wp / 4))}",
    ]


def chain(prefix, start, end, vdd, widths):
    lines, node = [], start
    for number, width in enumerate(widths, start=1):
        out = end if number == len(widths) else f"{prefix}_{number}"
        lines += inverter(f"x{prefix}{number}", node, out, vdd, width)
        node = out
    return lines


def circuit(candidate, period, supplies):
    lines = []
    quarter = period / 4
    half = period / 2 - EDGE
    for index, supply in enumerate(supplies):
        tag = f"s{index}"
        lines += [
            f"v{tag} vdd_{tag} 0 {supply}",
            f"vp_{tag} p_{tag} 0 pulse(0 {supply} 0 {EDGE} {EDGE} {half} {period})",
            f"vpb_{tag} pb_{tag} 0 pulse({supply} 0 0 {EDGE} {EDGE} {half} {period})",
            f"vq_{tag} q_{tag} 0 pulse(0 {supply} {quarter} {EDGE} {EDGE} {half} {period})",
            f"vqb_{tag} qb_{tag} 0 pulse({supply} 0 {quarter} {EDGE} {EDGE} {half} {period})",
            *chain(f"cp{tag}", f"p_{tag}", f"dp_{tag}", f"vdd_{tag}", candidate["chain"]),
            *chain(f"cn{tag}", f"pb_{tag}", f"dn_{tag}", f"vdd_{tag}", candidate["chain"]),
            f"xf_{tag} dp_{tag} dn_{tag} op_{tag} on_{tag} 0 polyphase_filter",
        ]
        for label, replica in replicas(candidate).items():
            lines += chain(f"r{label}{tag}", f"q_{tag}", f"qd{label}_{tag}", f"vdd{label}_{tag}", replica["chain"])
            lines.append(f"vr{label}_{tag} vdd{label}_{tag} vdd_{tag} 0")
            lines.append(f"cr{label}_{tag} qd{label}_{tag} 0 {replica['load']['c_ff']}f")
    return lines


def replicas(candidate):
    """Replica variants of a candidate by label, each on the same chain and filter."""
    if candidate.get("replica"):
        return {"": candidate["replica"]}
    return candidate.get("replicas", {})


def crossing_up(times, values, level, start, stop):
    samples = bench.window(times, values, start, stop)
    for (t0, v0), (t1, v1) in zip(samples, samples[1:]):
        if v0 < level <= v1:
            return t0 + (t1 - t0) * (level - v0) / (v1 - v0)
    raise bench.BenchError(f"no rising crossing of {level} between {start} and {stop}")


def run_point(name, candidate, corner, temp):
    try:
        return measure_point(name, candidate, corner, temp)
    except Exception as problem:
        return f"{type(problem).__name__}: {problem}"


def measure_point(name, candidate, corner, temp):
    folder = RUNS / name / f"{corner}_{temp}"
    folder.mkdir(parents=True, exist_ok=True)
    head = folder / "header.spice"
    head.write_text("\n".join(header(corner, temp)) + "\n")
    simulator = bench.Simulator(folder, head, FILTER)
    rc = bench.time_constant(simulator, 1.2)
    period = ppf.LOCK_RATIO * rc

    settle = SETTLE * period
    stop = settle + period + 1e-9
    lines = circuit(candidate, period, SUPPLIES)
    saves = []
    for index, _ in enumerate(SUPPLIES):
        tag = f"s{index}"
        saves += [f"v(op_{tag})", f"v(on_{tag})", f"v(dp_{tag})", f"v(dn_{tag})", f"i(v{tag})"]
        for label in replicas(candidate):
            saves += [f"v(qd{label}_{tag})", f"i(vr{label}_{tag})"]
    lets = [f"let d_s{index} = v(op_s{index}) - v(on_s{index})" for index, _ in enumerate(SUPPLIES)]
    control = [
        f"save {' '.join(saves)}",
        "option reltol=1e-5",
        f"tran {STEP:.6g} {stop:.9g} {settle - 2e-9:.9g} {STEP:.6g}",
        *lets,
        f"wrdata tran.data {' '.join(saves)} {' '.join(f'd_s{i}' for i, _ in enumerate(SUPPLIES))}",
    ]
    if REUSE and (folder / "tran.data").is_file():
        columns = bench.read_columns(folder / "tran.data")
    else:
        columns = simulator.run("tran", lines, control, "tran.data")
    times = columns["time"]
    result = {"period_ns": period * 1e9, "rc_ns": rc * 1e9}
    for index, supply in enumerate(SUPPLIES):
        tag = f"s{index}"
        edge = settle + EDGE / 2
        cross = bench.rising_zero(times, columns[f"d_{tag}"], edge, edge + period / 2) - edge
        dp = crossing_up(times, columns[f"v(dp_{tag})"], supply / 2, edge, edge + period / 4) - edge
        charge = -bench.integral(times, columns[f"i(v{tag})"], times[-1] - period, times[-1])
        entry = {"cross_ps": cross * 1e12, "dp_ps": dp * 1e12, "idd_ua": charge / period * 1e6}
        qedge = edge + period / 4
        for label in replicas(candidate):
            rep = (crossing_up(times, columns[f"v(qd{label}_{tag})"], supply / 2, qedge, qedge + period / 4) - qedge) * 1e12
            entry[f"rep{label}_ps"] = rep
            entry[f"fig{label}_ps"] = (edge + cross) * 1e12 - (qedge * 1e12 + rep)
            entry[f"irep{label}_ua"] = -bench.integral(times, columns[f"i(vr{label}_{tag})"], times[-1] - period, times[-1]) / period * 1e6
        entry["idd_core_ua"] = entry["idd_ua"] - sum(entry[f"irep{label}_ua"] for label in replicas(candidate))
        result[f"{supply:g}"] = entry
    low, high = result[f"{SUPPLIES[0]:g}"], result[f"{SUPPLIES[-1]:g}"]
    result["shift_cross_ps"] = high["cross_ps"] - low["cross_ps"]
    result["shift_dp_ps"] = high["dp_ps"] - low["dp_ps"]
    for label in replicas(candidate):
        result[f"shift_fig{label}_ps"] = high[f"fig{label}_ps"] - low[f"fig{label}_ps"]
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("names", nargs="*")
    parser.add_argument("--corners", default="fast")
    parser.add_argument("--temps", default="-40")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--candidates", help="JSON file of more candidates")
    parser.add_argument("--reuse", action="store_true", help="read an earlier tran.data where there is one")
    options = parser.parse_args()
    global REUSE
    REUSE = options.reuse
    if options.candidates:
        CANDIDATES.update(json.loads(Path(options.candidates).read_text()))
    names = options.names or list(CANDIDATES)
    points = [(name, corner, int(temp)) for name in names for corner in options.corners.split(",") for temp in options.temps.split(",")]
    with concurrent.futures.ProcessPoolExecutor(options.jobs) as pool:
        futures = {pool.submit(run_point, name, CANDIDATES[name], corner, temp): (name, corner, temp) for name, corner, temp in points}
        for future in concurrent.futures.as_completed(futures):
            name, corner, temp = futures[future]
            result = future.result()
            if isinstance(result, str):
                print(f"{name} {corner} {temp}: FAILED {result}", flush=True)
                continue
            print(f"{name} {corner} {temp}: {json.dumps(result)}", flush=True)


if __name__ == "__main__":
    main()
