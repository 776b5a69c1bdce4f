#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ppf_study.py   R0, C, spacing and well fraction of the filter
# ----------------------------------------------------------------------------
# Run once outside CI, from the repository root:
#   python3 benches/studies/ppf_study.py {validate | screen | corners} [NAME ...]
# Each point runs benches/ppf_model.py in build/runs/ppf_study/NAME.
# validate reads build/bodies/polyphase_filter.spice (make bodies), or
# without it the tied-back resistor pair and build/extracted/capacitor_array
# (signoff extract signoff/primitives.toml capacitor_array).
#
# The capacitances beside the kit devices come from Magic's extraction of
# the signed-off resistor pair and capacitor array (build/bodies and
# build/extracted), reduced to values per face and per joint, and are
# placed on the geometry that the generators draw for each candidate.

import argparse
import concurrent.futures
import csv
import importlib.util
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from tafloc.netlist import tie_back  # noqa: E402

# ----------------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------------
KIT         = "ihp-sg13g2"
PDK_ROOT    = os.environ.get("PDK_ROOT", "/opt/pdk")
RUNS        = ROOT / "build" / "runs" / "ppf_study"
BENCH       = ROOT / "benches" / "ppf_model.py"
LAYOUT      = Path(__file__).with_name("ppf_layout.py")
JOBS        = 4

V_A         = 1.2       # V
LOCK_US     = 20.0      # lock_time limit
DRIVERS_UA  = 2.4       # drivers at fast, -40 C
DEGREE      = 0.0031    # of T, at 27 C
TIMING_GAIN = 4.62      # period per unit of detector delay

# rsil segment of w = 0.5 um at 27 C typical
SEGMENTS    = 68
SHEET       = 7.0       # ohm/sq
EFFECTIVE   = 0.52      # um, w as the model simulates it
HEADS       = 18.0      # ohm, both heads of one segment

# cap_cmim at 27 C typical
CAP_AREA    = 1.5       # fF/um2
CAP_EDGE    = 0.04      # fF/um
PLATES      = 2         # per capacitor
SIGNED_PLATE = 14.1     # um

# Magic's poly sidewall rule, 11.722 aF/um over the space less 0.023 um.
# Magic's own figure for the signed-off pair (6.30057 fF for two 86 um
# bodies 0.18 um apart) lies below the hand value, so the rule is scaled.
SIDEWALL    = 11.722e-3     # fF um / um
SIDE_OFFSET = 0.023         # um
SIGNED_GAP  = 0.18          # um
SIGNED_L    = 86.0          # um
MAGIC_PAIR  = 6.30057       # fF
MAGIC_RATIO = MAGIC_PAIR / (SIDEWALL / (SIGNED_GAP - SIDE_OFFSET) * SIGNED_L)

# per-face and per-joint values of the signed-off extraction, in fF
HEAD_FACE     = 0.16607     # heads across a face between A and B
JUMPER_CHAIN  = 0.1048      # consecutive open ends of one resistor
JOINT_BULK    = 0.2248      # each joint and port to the bulk beneath
JUMPER_WELL   = 0.239       # a jumper over a unit of the other resistor's well
BODY_ENDS     = (0.0323, 0.02085)   # a body to its own two ends
BODY_WELL     = 0.36395     # a body beside a unit of the other resistor's well
WELL_MARGIN   = 0.09        # um, well beyond its unit
WELL_RAIL     = 0.188633    # well to VSS per unit over it

# capacitor array, TA OP, BA DN, TB ON, BB DP
ARRAY = [
    ("DN", "DP", 7.86652), ("DN", "OP", 6.78048), ("DN", "ON", 0.68996), ("DN", "VSS", 9.3087),
    ("DP", "OP", 0.73067), ("DP", "ON", 7.08788), ("DP", "VSS", 6.34766), ("OP", "ON", 6.42964),
    ("OP", "VSS", 5.7041), ("ON", "VSS", 3.34767),
]

NETS = {"A": ("DP", "OP", "DN"), "B": ("DN", "ON", "DP")}    # input, output, well

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
CORNERS = {
    "tt":   {"MOSlv": "mos_tt", "MOShv": "mos_tt", "RES": "res_typ", "CAP": "cap_typ", "HBT": "hbt_typ", "DIO": "dio_tt"},
    "slow": {"MOSlv": "mos_ss", "MOShv": "mos_ss", "RES": "res_wcs", "CAP": "cap_wcs", "HBT": "hbt_wcs", "DIO": "dio_ss"},
    "fast": {"MOSlv": "mos_ff", "MOShv": "mos_ff", "RES": "res_bcs", "CAP": "cap_bcs", "HBT": "hbt_bcs", "DIO": "dio_ff"},
}
TEMPERATURES = (-40, 27, 85)
SCREEN = (("tt", 27), ("fast", -40), ("slow", 85))
NINE = tuple((corner, temp) for corner in CORNERS for temp in TEMPERATURES)

# ----------------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------------
# name: segment length (um), capacitance (pF), order, extra A-to-B space (um),
# well fraction, and optionally the scale of the array's parasitics on OP and ON
CANDIDATES = {
    "signed_off":   (86.0, 0.6, "interdigitated", 0.0, 0.3),
    "r72":          (77.3, 0.6, "interdigitated", 0.0, 0.3),
    "r88":          (94.8, 0.6, "interdigitated", 0.0, 0.3),
    "c030":         (86.0, 0.3, "interdigitated", 0.0, 0.3),
    "c040":         (86.0, 0.4, "interdigitated", 0.0, 0.3),
    "c050":         (86.0, 0.5, "interdigitated", 0.0, 0.3),
    "space036":     (86.0, 0.6, "interdigitated", 0.18, 0.3),
    "grouped":      (86.0, 0.6, "grouped", 0.0, 0.3),
    "well0":        (86.0, 0.6, "interdigitated", 0.0, 0.0),
    "well50":       (86.0, 0.6, "interdigitated", 0.0, 0.5),
    "well100":      (86.0, 0.6, "interdigitated", 0.0, 1.0),
    "grouped_c050": (86.0, 0.5, "grouped", 0.0, 0.3),
    "grouped_c045": (86.0, 0.45, "grouped", 0.0, 0.3),
    "grouped_c050_r76":     (81.85, 0.5, "grouped", 0.0, 0.3),
    "grouped_c050_array50": (86.0, 0.5, "grouped", 0.0, 0.3, 0.5),
    "grouped_c050_array0":  (86.0, 0.5, "grouped", 0.0, 0.3, 0.0),
}
SCREENED = ("signed_off", "r72", "r88", "c030", "c040", "c050", "space036", "grouped", "well0", "well50", "well100")
OUTPUTS = ("OP", "ON")
PLATE_PAIRS = ({"OP", "DN"}, {"ON", "DP"})


def resistance(length):
    return SEGMENTS * (SHEET * length / EFFECTIVE + HEADS) / 1e3


def plate(capacitance):
    """Side of a square plate that gives CAPACITANCE (pF) from two plates, to 0.01 um."""
    # the signed-off plate itself, not its rounded solution
    if abs(capacitance - 0.6) < 1e-9:
        return SIGNED_PLATE
    each = capacitance * 1e3 / PLATES
    side = (-4 * CAP_EDGE + math.sqrt(16 * CAP_EDGE ** 2 + 4 * CAP_AREA * each)) / (2 * CAP_AREA)
    return round(side, 2)


def describe(name):
    length, capacitance, order, extra, fraction, *rest = CANDIDATES[name]
    return {"name": name, "l": length, "c": capacitance, "order": order, "extra": extra, "fraction": fraction,
            "plate": plate(capacitance), "r0": resistance(length), "outputs": rest[0] if rest else 1.0}


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
def draw(names):
    """Bounding boxes and body records of NAMES, drawn by the generators in KLayout."""
    RUNS.mkdir(parents=True, exist_ok=True)
    wanted = RUNS / "layout_candidates.json"
    found = RUNS / "layout.json"
    wanted.write_text(json.dumps({"candidates": [describe(name) for name in names]}, indent=1))
    environment = dict(os.environ, PDK=KIT, PDK_ROOT=PDK_ROOT, KLAYOUT_PATH=f"{PDK_ROOT}/{KIT}/libs.tech/klayout")
    with tempfile.TemporaryDirectory() as scratch:
        environment["TMPDIR"] = scratch
        result = subprocess.run(["klayout", "-zz", "-r", str(LAYOUT), "-rd", f"candidates={wanted}", "-rd", f"out={found}"],
                                cwd=ROOT, env=environment, capture_output=True, text=True)
    if result.returncode != 0 or not found.is_file():
        raise SystemExit(f"ppf_layout.py failed:\n{result.stdout}{result.stderr}")
    results = json.loads(found.read_text())
    return {item["name"]: item for item in results["candidates"]}, results.get("drawn")


def area(box):
    return (box[2] - box[0]) * (box[3] - box[1])


# ----------------------------------------------------------------------------
# Parametric netlist
# ----------------------------------------------------------------------------
class Netlist:
    def __init__(self, name):
        self.lines = [f"* {name}   polyphase filter with the bodies tied back, written by ppf_study.py",
                      ".subckt polyphase_filter DP DN OP ON VSS"]
        self.count = 0
        self.totals = {}

    def capacitor(self, first, second, value, kind):
        if first == second or value <= 0:
            return
        self.count += 1
        self.lines.append(f"cs{self.count} {first} {second} {value * 1e-15:.6g}")
        self.totals[kind] = self.totals.get(kind, 0.0) + value

    def text(self):
        return "\n".join(self.lines + [".ends polyphase_filter", ""])


def node(device, index, last):
    """Net of joint INDEX of resistor DEVICE (0 is its input, LAST its output)."""
    inlet, outlet, _ = NETS[device]
    if index == 0:
        return inlet
    if index == last:
        return outlet
    return f"{device.lower()}{index}"


def open_end(index):
    """The joint of segment INDEX (from 1) at its open end; the other end is a bend."""
    return index if index % 2 == 0 else index - 1


def sidewall(gap, facing):
    return MAGIC_RATIO * SIDEWALL / (gap - SIDE_OFFSET) * facing


def write_netlist(candidate, layout):
    """Subcircuit polyphase_filter of CANDIDATE on the bodies that LAYOUT drew."""
    netlist = Netlist(candidate["name"])
    defaults = tie_back.model_defaults("rsil")
    shared = " ".join(f"{key}={defaults[key] / 2:.6g}" for key in tie_back.SHARED)

    # segments in halves, each body on the middle node
    bodies = []
    for device, chain in sorted(layout["chains"].items()):
        last = len(chain)
        for index, body in enumerate(chain, start=1):
            left, bottom, right, top = body["box"]
            bulk = NETS[device][2] if body["well"] else "VSS"
            middle = f"{device.lower()}m{index}"
            start, stop = node(device, index - 1, last), node(device, index, last)
            half = (top - bottom) / 2
            for end, (first, second) in zip("ab", ((start, middle), (middle, stop))):
                netlist.lines.append(f"x{device.lower()}{index}{end} {first} {second} {bulk} rsil w={right - left:g}u l={half:g}u {shared}")
            bodies.append({"device": device, "index": index, "last": last, "box": body["box"], "well": body["well"],
                           "middle": middle, "bulk": bulk, "ends": (start, stop)})
    for box in layout["dummies"]:
        bodies.append({"device": None, "box": box, "middle": "VSS"})
    bodies.sort(key=lambda body: body["box"][0])

    # body to body, and a body to its own ends
    for left, right in zip(bodies, bodies[1:]):
        gap = right["box"][0] - left["box"][2]
        facing = min(left["box"][3], right["box"][3]) - max(left["box"][1], right["box"][1])
        kind = "dummy" if None in (left["device"], right["device"]) else "same" if left["device"] == right["device"] else "across"
        netlist.capacitor(left["middle"], right["middle"], sidewall(gap, facing), kind)
    for body in bodies:
        if body["device"]:
            for end, value in zip(body["ends"], BODY_ENDS):
                netlist.capacitor(body["middle"], end, value, "signal")

    # heads facing across A and B, on the row where the left body has its open end
    for left, right in zip(bodies, bodies[1:]):
        if None in (left["device"], right["device"]) or left["device"] == right["device"]:
            continue
        gap = right["box"][0] - left["box"][2]
        scale = (SIGNED_GAP - SIDE_OFFSET) / (gap - SIDE_OFFSET)
        first = node(left["device"], open_end(left["index"]), left["last"])
        bend = right["index"] if right["index"] % 2 else right["index"] - 1
        second = node(right["device"], bend, right["last"])
        netlist.capacitor(first, second, HEAD_FACE * scale, "heads")

    # a body beside a unit of the other resistor over its well
    for left, right in zip(bodies, bodies[1:]):
        if None in (left["device"], right["device"]) or left["device"] == right["device"]:
            continue
        gap = right["box"][0] - left["box"][2]
        for body, other in ((left, right), (right, left)):
            if other["well"]:
                facing = body["box"][3] - body["box"][1]
                value = BODY_WELL * facing / SIGNED_L * WELL_MARGIN / max(gap - WELL_MARGIN, WELL_MARGIN)
                netlist.capacitor(body["middle"], other["bulk"], value, "signal")

    # joints: to the bulk beneath, along the open ends, over the other well
    for device, chain in sorted(layout["chains"].items()):
        last = len(chain)
        mine = [body for body in bodies if body["device"] == device]
        mine.sort(key=lambda body: body["index"])
        for joint in range(last + 1):
            touching = [body for body in mine if joint in (body["index"] - 1, body["index"])]
            netlist.capacitor(node(device, joint, last), touching[-1]["bulk"], JOINT_BULK, "joints")
        for joint in range(0, last - 1, 2):
            netlist.capacitor(node(device, joint, last), node(device, joint + 2, last), JUMPER_CHAIN, "joints")
        for joint in range(2, last - 1, 2):
            low, high = sorted((mine[joint - 1]["box"][0], mine[joint]["box"][0]))
            between = [body for body in bodies if body["device"] not in (None, device) and low < body["box"][0] < high]
            wells = [body["bulk"] for body in between if body["well"]]
            if wells:
                netlist.capacitor(node(device, joint, last), wells[0], JUMPER_WELL, "joints")

    # wells to VSS
    for device, chain in layout["chains"].items():
        units = sum(1 for body in chain if body["well"]) / 2
        netlist.capacitor(NETS[device][2], "VSS", WELL_RAIL * units, "wells")

    # capacitors, with the array's parasitics scaled by the plate side
    side = candidate["plate"]
    for device, (top_net, bottom_net) in (("a", ("OP", "DN")), ("b", ("ON", "DP"))):
        for number in range(PLATES):
            netlist.lines.append(f"xc{device}{number + 1} {top_net} {bottom_net} cap_cmim w={side:g}u l={side:g}u")
    for first, second, value in ARRAY:
        shunt = bool({first, second} & set(OUTPUTS)) and {first, second} not in PLATE_PAIRS
        scale = candidate["outputs"] if shunt else 1.0
        netlist.capacitor(first, second, value * side / SIGNED_PLATE * scale, "array")
    return netlist


def extracted_filter():
    """The real filter with its bodies tied back, or the signed-off parts joined as the filter joins them."""
    whole = ROOT / "build" / "bodies" / "polyphase_filter.spice"
    if whole.is_file():
        return whole.read_text(), str(whole.relative_to(ROOT))
    resistors = ROOT / "build" / "bodies" / "resistor_pair.spice"
    capacitors = ROOT / "build" / "extracted" / "capacitor_array.spice"
    joined = "\n".join([
        resistors.read_text(), capacitors.read_text(),
        ".subckt polyphase_filter DP DN OP ON VSS",
        "xr DP OP DN ON DN DP VSS resistor_pair",
        "xc OP DN ON DP VSS capacitor_array",
        ".ends polyphase_filter", "",
    ])
    return joined, f"{resistors.relative_to(ROOT)} and {capacitors.relative_to(ROOT)}"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def header(corner, temp):
    models = f"{PDK_ROOT}/{KIT}/libs.tech/ngspice/models"
    lines = [f"* {corner} temp={temp}"]
    lines += [f".lib {models}/corner{name}.lib {section}" for name, section in CORNERS[corner].items()]
    lines += [f".include {models}/sg13g2_bondpad.lib", ".option seed=1", f".temp {temp}", f".param vdd={V_A}", ""]
    return "\n".join(lines)


def folder_name(name, corner, temp):
    return f"{name}_{corner}_{'m40' if temp < 0 else temp}"


def load_bench():
    spec = importlib.util.spec_from_file_location("ppf_model_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_point(name, netlist_text, corner, temp):
    folder = RUNS / folder_name(name, corner, temp)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(f"{PDK_ROOT}/{KIT}/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / "header.spice").write_text(header(corner, temp))
    (folder / "cells.spice").write_text(netlist_text)
    environment = dict(
        os.environ, PDK=KIT, PDK_ROOT=PDK_ROOT,
        SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
        SIGNOFF_CORNER=corner, SIGNOFF_PROCESS=CORNERS[corner]["MOSlv"][4:], SIGNOFF_VDD=str(V_A), SIGNOFF_TEMP=str(temp), SIGNOFF_SEED="",
    )
    started = time.monotonic()
    result = subprocess.run(["python3", str(BENCH.relative_to(ROOT))], cwd=ROOT, env=environment, capture_output=True, text=True)
    (folder / "bench.out").write_text(result.stdout + result.stderr)
    figures = {"name": name, "corner": corner, "temp": temp, "wall_s": time.monotonic() - started}
    if result.returncode != 0:
        figures["error"] = (result.stderr.strip().splitlines() or ["no message"])[-1]
        return figures
    for line in result.stdout.splitlines():
        found = re.match(r"^(\w+) = (\S+)$", line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    figures.update(crossing(folder, figures["period_ns"] * 1e-9))
    return figures


def crossing(folder, period):
    """Slope of OP - ON at its rising zero, from the bench's last transient."""
    bench = load_bench()
    columns = bench.read_columns(folder / "tran.data")
    times, difference = columns["time"], columns["difference"]
    start = times[0]
    zero = bench.rising_zero(times, difference, start, start + period / 2)
    near = [(time, value) for time, value in zip(times, difference) if abs(time - zero) <= period / 200]
    mean_t = sum(time for time, _ in near) / len(near)
    mean_v = sum(value for _, value in near) / len(near)
    slope = sum((time - mean_t) * (value - mean_v) for time, value in near) / sum((time - mean_t) ** 2 for time, _ in near)
    return {"slope_v_per_us": slope * 1e-6}


def run_all(points):
    """Run (name, netlist, corner, temp) points side by side, one ngspice each."""
    results = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = [pool.submit(run_point, *point) for point in points]
        for future in concurrent.futures.as_completed(futures):
            figures = future.result()
            results.append(figures)
            state = figures.get("error", f"T {figures.get('period_ns', float('nan')):.2f} ns")
            print(f"  {folder_name(figures['name'], figures['corner'], figures['temp']):32s} {figures['wall_s']:6.1f} s  {state}", flush=True)
    return results


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def pick(results, name, corner, temp):
    for figures in results:
        if (figures["name"], figures["corner"], figures["temp"]) == (name, corner, temp):
            return figures
    return {}


def show(rows, columns):
    widths = [max(len(title), *(len(row[index]) for row in rows)) for index, title in enumerate(columns)]
    print("  ".join(title.rjust(width) for title, width in zip(columns, widths)))
    for row in rows:
        print("  ".join(cell.rjust(width) for cell, width in zip(row, widths)))


def summary(names, results, layouts):
    """One row per candidate: sizes, areas, and the figures of the screening points."""
    rows = []
    for name in names:
        candidate = describe(name)
        layout = layouts[name]
        tt = pick(results, name, "tt", 27)
        fast = pick(results, name, "fast", -40)
        slow = pick(results, name, "slow", 85)
        filter_area = area(layout["filter"]) if "filter" in layout else area(layout["resistors"]) + area(layout["capacitors"])
        if "error" in tt or "error" in fast or "error" in slow or not (tt and fast and slow):
            rows.append({"name": name, "error": tt.get("error") or fast.get("error") or slow.get("error") or "not run"})
            continue
        degree_ps = DEGREE * fast["period_ns"] * 1e3 / TIMING_GAIN
        rows.append({
            "name": name,
            "r0_kohm": candidate["r0"], "c_pf": candidate["c"], "plate_um": candidate["plate"], "order": candidate["order"],
            "ab_space_um": SIGNED_GAP + candidate["extra"], "well_pct": 100 * round(candidate["fraction"] * 34) / 34,
            "resistors_um2": area(layout["resistors"]), "capacitors_um2": area(layout["capacitors"]), "filter_um2": filter_area,
            "rc_tt_ns": tt["rc_ns"], "t_tt_ns": tt["period_ns"], "period_err_tt_pct": tt["period_error_pct"], "swing_err_tt_pct": tt["swing_error_pct"],
            "drive_tt_ua": tt["drive_ua"],
            "t_fast_m40_ns": fast["period_ns"], "drive_fast_m40_ua": fast["drive_ua"], "with_drivers_ua": fast["drive_ua"] + DRIVERS_UA,
            "swing_err_fast_m40_pct": fast["swing_error_pct"], "slope_fast_m40_v_per_us": fast["slope_v_per_us"],
            "degree_fast_m40_ps": degree_ps, "degree_fast_m40_mv": fast["slope_v_per_us"] * degree_ps * 1e-3,
            "t_slow_85_ns": slow["period_ns"], "swing_err_slow_85_pct": slow["swing_error_pct"], "period_err_slow_85_pct": slow["period_error_pct"],
            "periods_in_lock": LOCK_US * 1e3 / slow["period_ns"],
            "cco_mhz": (4e3 / slow["period_ns"], 4e3 / fast["period_ns"]),
        })
    return rows


def print_summary(rows):
    print()
    print("Candidates: sizes and areas (um2)")
    show([[row["name"], f"{row['r0_kohm']:.2f}", f"{row['c_pf']:.2f}", f"{row['plate_um']:.2f}", row["order"][:5], f"{row['ab_space_um']:.2f}",
           f"{row['well_pct']:.1f}", f"{row['resistors_um2']:.0f}", f"{row['capacitors_um2']:.0f}", f"{row['filter_um2']:.0f}"]
          for row in rows if "error" not in row],
         ["name", "R0 kOhm", "C pF", "plate", "order", "A-B um", "well %", "resistors", "capacitors", "filter"])
    print()
    print("Candidates: tt 27 C, fast -40 C, slow 85 C")
    show([[row["name"], f"{row['rc_tt_ns']:.2f}", f"{row['t_tt_ns']:.1f}", f"{row['period_err_tt_pct']:+.2f}", f"{row['swing_err_tt_pct']:+.2f}",
           f"{row['drive_tt_ua']:.2f}", f"{row['t_fast_m40_ns']:.1f}", f"{row['drive_fast_m40_ua']:.2f}", f"{row['with_drivers_ua']:.2f}",
           f"{row['slope_fast_m40_v_per_us']:.2f}", f"{row['degree_fast_m40_ps']:.0f}", f"{row['degree_fast_m40_mv']:.2f}",
           f"{row['t_slow_85_ns']:.1f}", f"{row['swing_err_slow_85_pct']:+.2f}", f"{row['periods_in_lock']:.1f}",
           f"{row['cco_mhz'][0]:.2f}-{row['cco_mhz'][1]:.2f}"]
          for row in rows if "error" not in row],
         ["name", "RC tt", "T tt", "dT %", "swing %", "I tt", "T fast", "I fast", "+drv", "slope V/us", "1C ps", "1C mV",
          "T slow", "swing slow %", "periods", "CCO MHz"])
    for row in rows:
        if "error" in row:
            print(f"{row['name']}: {row['error']}")


def print_points(results, names, points):
    print()
    print("Points: RC, lock period, errors against eq. (5), drive current")
    rows = []
    for name in names:
        for corner, temp in points:
            figures = pick(results, name, corner, temp)
            if not figures or "error" in figures:
                rows.append([name, corner, str(temp), "-", "-", "-", "-", "-", figures.get("error", "not run")[:40]])
                continue
            rows.append([name, corner, str(temp), f"{figures['rc_ns']:.2f}", f"{figures['period_ns']:.1f}", f"{figures['period_error_pct']:+.3f}",
                         f"{figures['swing_error_pct']:+.3f}", f"{figures['drive_ua']:.2f}", f"{figures['slope_v_per_us']:.2f}"])
    show(rows, ["name", "corner", "temp", "RC ns", "T ns", "dT %", "swing %", "I uA", "slope V/us"])


def print_ranges(results, names):
    print()
    print("Nine points: period range, worst errors, current and slope at fast -40 C")
    rows = []
    for name in names:
        found = [figures for figures in results if figures["name"] == name and "error" not in figures]
        if len(found) != len(NINE):
            rows.append([name] + ["-"] * 10)
            continue
        shortest = min(found, key=lambda figures: figures["period_ns"])
        longest = max(found, key=lambda figures: figures["period_ns"])
        fast = pick(found, name, "fast", -40)
        degree_ps = DEGREE * fast["period_ns"] * 1e3 / TIMING_GAIN
        rows.append([
            name, f"{shortest['period_ns']:.1f}", f"{longest['period_ns']:.1f}",
            f"{4e3 / longest['period_ns']:.2f}-{4e3 / shortest['period_ns']:.2f}", f"{LOCK_US * 1e3 / longest['period_ns']:.1f}",
            f"{max((figures['period_error_pct'] for figures in found), key=abs):+.3f}",
            f"{max((figures['swing_error_pct'] for figures in found), key=abs):+.3f}",
            f"{max(figures['drive_ua'] for figures in found):.2f}", f"{fast['drive_ua'] + DRIVERS_UA:.2f}",
            f"{fast['slope_v_per_us']:.2f}", f"{degree_ps:.0f}",
        ])
    show(rows, ["name", "T min ns", "T max ns", "CCO MHz", "periods", "worst dT %", "worst swing %", "I max uA", "+drv uA", "slope V/us", "1C ps"])


def write_csv(path, results):
    keys = ["name", "corner", "temp", "rc_ns", "period_ns", "period_error_pct", "swing_error_pct", "drive_ua", "slope_v_per_us"]
    with open(path, "w", newline="") as handle:
        handle.write(f"# written by benches/studies/ppf_study.py {' '.join(sys.argv[1:])}\n")
        writer = csv.writer(handle)
        writer.writerow(keys)
        for figures in sorted(results, key=lambda item: (item["name"], item["corner"], item["temp"])):
            if "error" in figures:
                continue
            writer.writerow([figures[key] if isinstance(figures[key], str) or key == "temp" else f"{figures[key]:.5g}" for key in keys])


# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------
def study(names, points, table):
    layouts, drawn = draw(names)
    if drawn:
        parts = ", ".join(f"{part} {area(drawn[part]):.1f}" for part in ("filter", "resistors", "capacitors") if part in drawn)
        print(f"drawn cell {drawn['name']} (um2): {parts}")
    netlists = {}
    for name in names:
        netlist = write_netlist(describe(name), layouts[name])
        netlists[name] = netlist
        totals = ", ".join(f"{kind} {value:.1f}" for kind, value in sorted(netlist.totals.items()))
        print(f"{name}: filter {area(layouts[name]['filter']) if 'filter' in layouts[name] else float('nan'):.0f} um2, added fF: {totals}")
    started = time.monotonic()
    results = run_all([(name, netlists[name].text(), corner, temp) for name in names for corner, temp in points])
    print(f"{len(results)} points in {time.monotonic() - started:.0f} s")
    if table:
        print_summary(summary(names, results, layouts))
    print_points(results, names, points)
    if points == NINE:
        print_ranges(results, names)
    return results


def validate():
    layouts, drawn = draw(["signed_off"])
    ours = write_netlist(describe("signed_off"), layouts["signed_off"])
    real, source = extracted_filter()
    print(f"extracted: {source}")
    print("added fF: " + ", ".join(f"{kind} {value:.1f}" for kind, value in sorted(ours.totals.items())))
    results = run_all([("validate_parametric", ours.text(), "tt", 27), ("validate_extracted", real, "tt", 27)])
    print_points(results, ["validate_parametric", "validate_extracted"], [("tt", 27)])
    first, second = pick(results, "validate_parametric", "tt", 27), pick(results, "validate_extracted", "tt", 27)
    if "error" not in first and "error" not in second:
        for key in ("rc_ns", "period_ns", "drive_ua", "swing_error_pct", "period_error_pct", "slope_v_per_us"):
            change = first[key] - second[key]
            relative = f" ({100 * change / second[key]:+.2f} %)" if key.endswith(("_ns", "_ua", "_us")) else ""
            print(f"  {key:18s} parametric {first[key]:10.4f}  extracted {second[key]:10.4f}  difference {change:+.4f}{relative}")
    return results


def main(arguments=None):
    global JOBS
    parser = argparse.ArgumentParser(description="filter study of the poly-phase filter")
    parser.add_argument("command", choices=("screen", "corners", "validate"))
    parser.add_argument("names", nargs="*", help="candidates for corners (default: all of the screen)")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs side by side, at most 4")
    parser.add_argument("--csv", type=Path, help="write the point figures to this file")
    options = parser.parse_args(arguments)
    JOBS = max(1, min(options.jobs, 4))
    unknown = [name for name in options.names if name not in CANDIDATES]
    if unknown:
        parser.error(f"unknown candidates {', '.join(unknown)}: use {', '.join(CANDIDATES)}")

    started = time.monotonic()
    if options.command == "validate":
        results = validate()
    elif options.command == "screen":
        results = study(options.names or list(SCREENED), SCREEN, table=True)
    else:
        results = study(options.names or list(SCREENED), NINE, table=False)
    if options.csv:
        write_csv(options.csv, results)
    print(f"wall time {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
