#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# replica_study.py   replica variants against the extracted chain and filter
# ----------------------------------------------------------------------------
# Run once outside CI, from the repository root, after make layouts bodies:
#   python3 benches/studies/replica_study.py [--reuse] [--jobs 9]
# signoff sim runs a deck written here at every corner and temperature of
# the drive rows. Each supply copy holds the extracted drive_chain and
# polyphase_filter, the extracted q_path_replica with extra capacitors on
# QD, and schematic replicas with cap_cmim loads, all fed by the same Q.

import argparse
import importlib.util
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

from ppf_model import read_columns, rising_zero  # noqa: E402

spec = importlib.util.spec_from_file_location("drive_edges", ROOT / "benches" / "drive_edges.py")
edges = importlib.util.module_from_spec(spec)
spec.loader.exec_module(edges)

# ----------------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------------
RUN      = ROOT / "build" / "runs" / "replica_study"
COPIES   = {"lo": 1.08, "hi": 1.32}

# extra capacitance in fF on the drawn replica's QD
EXTRA    = {"drawn": 0, "drawn_m8": -8, "drawn_m4": -4, "drawn_p4": 4}

# schematic replicas: stage strengths and the cap_cmim side in um
SCHEMATIC = {
    "s1_7p5":   ([1, 3, 6, 1], 7.5),
    "s2_9p5":   ([1, 3, 6, 2], 9.5),
    "s2_10p6":  ([1, 3, 6, 2], 10.6),
    "s3_10p6":  ([1, 3, 3, 2], 10.6),
    "s4_13":    ([1, 3, 6, 3], 13.0),
    "s6_10p6":  ([1, 2, 4, 2], 10.6),
}


def replica_lines(copy, supply_node):
    lines, labels = [], []
    for label, extra in EXTRA.items():
        node = f"qd_{label}_{copy}"
        lines.append(f"xr_{label}_{copy} q_{copy} {node} vdd_{label}_{copy} 0 q_path_replica")
        lines.append(f"vr_{label}_{copy} vdd_{label}_{copy} {supply_node} 0")
        if extra:
            lines.append(f"cx_{label}_{copy} {node} 0 {extra}f")
        labels.append(label)
    for label, (stages, side) in SCHEMATIC.items():
        node = f"q_{copy}"
        rail = f"vdd_{label}_{copy}"
        for number, strength in enumerate(stages, start=1):
            out = f"qd_{label}_{copy}" if number == len(stages) else f"n{number}_{label}_{copy}"
            lines.append(f"xn{number}_{label}_{copy} {out} {node} 0 0 sg13_lv_nmos w={strength}u l=0.13u ng={strength}")
            lines.append(f"xp{number}_{label}_{copy} {out} {node} {rail} {rail} sg13_lv_pmos w={2 * strength}u l=0.13u ng={strength}")
            node = out
        lines.append(f"xc_{label}_{copy} 0 {node} cap_cmim w={side}u l={side}u")
        lines.append(f"vr_{label}_{copy} {rail} {supply_node} 0")
        labels.append(label)
    return lines, labels


def deck():
    lines = [
        "* replica_study   replica variants on the extracted chain and filter",
        ".param period = 300n",
        ".param edge   = 50p",
    ]
    saves = []
    for copy, supply in COPIES.items():
        lines += [
            f"v{copy} vdd_{copy} 0 {supply}",
            f"vp_{copy} p_{copy} 0 pulse(0 {supply} 0 {{edge}} {{edge}} {{period/2-edge}} {{period}})",
            f"vpb_{copy} pb_{copy} 0 pulse({supply} 0 0 {{edge}} {{edge}} {{period/2-edge}} {{period}})",
            f"vq_{copy} q_{copy} 0 pulse(0 {supply} {{period/4}} {{edge}} {{edge}} {{period/2-edge}} {{period}})",
            f"xchain_{copy} p_{copy} pb_{copy} dp_{copy} dn_{copy} vdd_{copy} 0 drive_chain",
            f"xfilter_{copy} dp_{copy} dn_{copy} op_{copy} on_{copy} 0 polyphase_filter",
        ]
        extra, labels = replica_lines(copy, f"vdd_{copy}")
        lines += extra
        saves += [f"v(p_{copy})", f"v(q_{copy})", f"v(op_{copy})", f"v(on_{copy})"]
        saves += [f"v(qd_{label}_{copy})" for label in labels]
        saves += [f"i(vr_{label}_{copy})" for label in labels]
    lines += [
        "vnom vdd_nom 0 {vdd}",
        "vref_p rdp 0 dc {vdd/2} ac 0.5",
        "vref_n rdn 0 dc {vdd/2} ac 0.5 180",
        "xfilter_ref rdp rdn rop ron 0 polyphase_filter",
        ".control",
        "set num_threads=1",
        "ac dec 50 100k 1g",
        "let phase = cph(v(rop) - v(ron))",
        "meas ac f90 when phase=-1.5707963268 fall=1",
        "let lock = 4 * ln(2 + sqrt(3)) / (2 * pi * f90)",
        "alterparam period = $&lock",
        "reset",
        "option reltol=1e-5",
        "print lock",
        "let start = 2 * lock - 5n",
        "let stop = 3 * lock + 5n",
        f"save {' '.join(saves)}",
        "tran 0.2n $&stop $&start 0.2n",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata replicas.data {' '.join(saves)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def config():
    return "\n".join([
        'include = "signoff/thermal_sensor.limits.toml"',
        'name = "thermal_sensor"',
        "[vars]",
        'tied_polyphase_filter = "build/bodies/polyphase_filter.spice"',
        "[library]",
        'cells = ["polyphase_filter", "drive_chain", "q_path_replica"]',
        'layout = "build/gds/{cell}.gds"',
        'schematic = "cells/{cell}.spice"',
        "[[cell]]",
        'name = "polyphase_filter"',
        'ports = "DP DN OP ON VSS"',
        'extracted = "$tied_polyphase_filter"',
        "[[cell]]",
        'name = "drive_chain"',
        'ports = "P PB DP DN VDD VSS"',
        "[[cell]]",
        'name = "q_path_replica"',
        'ports = "Q QD VDD VSS"',
        "[[bench]]",
        'name = "replicas"',
        f'deck = "{(RUN / "replicas.sp").relative_to(ROOT)}"',
        "[[spec]]",
        'name = "replica_study_lock"',
        'figure = "replicas.lock"',
        'cell = "drive_chain"',
        "stretch = true",
        "at = {temp = [-40, 27, 85]}",
        "",
    ])


def figures(folder):
    columns = read_columns(folder / "replicas.data")
    times = columns["time"]
    labels = list(EXTRA) + list(SCHEMATIC)
    found = {}
    for copy, supply in COPIES.items():
        half = supply / 2
        first = edges.rising(times, columns[f"v(p_{copy})"], half, times[0], times[-1], "P")
        second = edges.rising(times, columns[f"v(p_{copy})"], half, first + (times[-1] - first) / 2, times[-1], "P")
        period = second - first
        difference = [high - low for high, low in zip(columns[f"v(op_{copy})"], columns[f"v(on_{copy})"])]
        crossing = rising_zero(times, difference, first, first + period / 2)
        q = edges.rising(times, columns[f"v(q_{copy})"], half, first, first + period / 2, "Q")
        for label in labels:
            qd = edges.rising(times, columns[f"v(qd_{label}_{copy})"], half, q, q + period / 4, label)
            current = -edges.integral(times, columns[f"i(vr_{label}_{copy})"], first, first + period) / period
            found.setdefault(label, {})[copy] = (crossing - qd, current)
    return {label: ((pair["hi"][0] - pair["lo"][0]) * 1e12, pair["lo"][1] * 1e6, pair["hi"][1] * 1e6) for label, pair in found.items()}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--reuse", action="store_true")
    parser.add_argument("--jobs", type=int, default=9)
    options = parser.parse_args()
    RUN.mkdir(parents=True, exist_ok=True)
    if not options.reuse:
        (RUN / "replicas.sp").write_text(deck())
        (RUN / "config.toml").write_text(config())
        command = ["signoff", "sim", str((RUN / "config.toml").relative_to(ROOT)), "replicas", "-j", str(options.jobs), "--out", str((RUN / "out").relative_to(ROOT))]
        print(" ".join(command), flush=True)
        subprocess.run(command, cwd=ROOT, check=False)

    points = sorted((RUN / "out" / "spec" / "replicas").iterdir())
    table = {point.name: figures(point) for point in points}
    labels = list(EXTRA) + list(SCHEMATIC)
    print("skew shift from 1.08 to 1.32 V in ps, replica current at 1.08 V in uA")
    print(f"{'replica':10s} " + " ".join(f"{name.replace('_temp_', ' '):>10s}" for name in table) + "  current")
    for label in labels:
        values = " ".join(f"{table[name][label][0]:10.2f}" for name in table)
        print(f"{label:10s} {values}  {max(table[name][label][1] for name in table):.2f}")


if __name__ == "__main__":
    main()
