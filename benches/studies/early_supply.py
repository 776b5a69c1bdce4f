#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# early_supply.py   supply movement of the drive path at fast, -40 C
# ----------------------------------------------------------------------------
# Run once outside CI, from the repository root, after make layouts bodies:
#   python3 benches/studies/early_supply.py [--reuse | --from SIM_OUTPUT]
# It runs the drive bench through signoff sim at fast, -40 C, converts its
# supply figures to C/V at that point's lock period, and repeats the
# crossing on the same extracted filter driven by ideal sources
# (benches/ppf_model.py), to which the chain's measured delay is added.

import argparse
import importlib.util
import re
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
CONFIG   = "signoff/thermal_sensor.toml"
CORNER   = "fast"
TEMP     = -40
RUN      = ROOT / "build" / "runs" / "early_supply"
SUPPLIES = (1.08, 1.32)
DEGREE   = 0.0031       # of T per kelvin, the rsil coefficient
FIGURE   = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def drive_run(reuse, earlier):
    if earlier:
        found = sorted((earlier / "spec" / "drive").glob(f"{CORNER}_temp_{TEMP}*"))
        if len(found) != 1:
            raise SystemExit(f"{earlier} holds {len(found)} drive runs at {CORNER}, {TEMP} C")
        folder = found[0]
    else:
        folder = RUN / "spec" / "drive" / f"{CORNER}_temp_{float(TEMP)}"
    if not earlier and not (reuse and (folder / "post.log").is_file()):
        command = ["signoff", "sim", CONFIG, "drive", "--corner", CORNER, "--at", f"temp={TEMP}", "-j", "1", "--out", str(RUN)]
        print(" ".join(command), flush=True)
        # signoff sim exits 1 when a row is missed, which is not a failed run
        subprocess.run(command, cwd=ROOT, check=False)
    log = folder / "post.log"
    if not log.is_file():
        raise SystemExit(f"the drive bench wrote no {log}")
    return folder, read_figures(log)


def degree_timing(period):
    """Timing gain and the edge timing of one degree at lock period PERIOD."""
    gain = 1 / (0.25 - ppf.timing_gain(period, period / ppf.LOCK_RATIO, 1.0))
    return gain, DEGREE * period / gain


def read_figures(log):
    """Figures that the drive bench printed into LOG, each one a number."""
    figures = {}
    for name, value in FIGURE.findall(log.read_text()):
        try:
            figures[name] = float(value)
        except ValueError:
            raise SystemExit(f"{log}: {name} = {value} is not a number") from None
    for name in ("period_ns", "cross_shift_ps", "skew_shift_ps", "chain_shift_ps", "resistance_shift_ps"):
        if name not in figures:
            raise SystemExit(f"{log} holds no {name}")
    return figures


def header_of(folder):
    """The corner's libraries, temperature and supply that signoff wrote ahead of the deck."""
    lines = []
    for line in (folder / "run.sp").read_text().splitlines():
        if line.startswith(".include") and "cells.spice" in line:
            break
        lines.append(line)
    if not any(line.startswith(".temp") for line in lines):
        raise SystemExit(f"{folder / 'run.sp'} holds no .temp ahead of its cells")
    target = folder / "ideal" / "header.spice"
    target.parent.mkdir(exist_ok=True)
    target.write_text("\n".join(lines[1:]) + "\n")
    return target


def ideal_crossings(folder, period):
    """Crossing after the DP edge of the extracted filter on ideal sources, at each supply."""
    header = header_of(folder)
    simulator = bench.Simulator(header.parent.resolve(), header.resolve(), (folder / "cells.spice").resolve())
    rc = period / ppf.LOCK_RATIO
    return {
        supply: bench.transient(simulator, f"tran_{supply:g}", period, rc, supply, bench.SETTLE_PERIODS)["crossing"]
        for supply in SUPPLIES
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--reuse", action="store_true", help="read the drive run of an earlier call")
    parser.add_argument("--from", dest="earlier", type=Path, help="output folder of an earlier signoff sim of the drive bench")
    options = parser.parse_args()

    folder, figures = drive_run(options.reuse, options.earlier)
    period = figures["period_ns"] * 1e-9
    gain, degree = degree_timing(period)
    span = SUPPLIES[1] - SUPPLIES[0]

    print(f"lock period {period * 1e9:.2f} ns, timing gain {gain:.3f}, one degree {degree * 1e12:.1f} ps of edge timing")
    for label, name in (
        ("without replica (P to crossing)", "cross_shift_ps"),
        ("with replica (QD to crossing)", "skew_shift_ps"),
        ("on-resistance alone (crossing less DP edge)", "resistance_shift_ps"),
    ):
        shift = figures[name] * 1e-12
        print(f"{label:45s} {shift * 1e12:8.2f} ps  {shift / degree / span:7.3f} C/V")

    crossings = ideal_crossings(folder, period)
    ideal = (crossings[SUPPLIES[1]] - crossings[SUPPLIES[0]]) * 1e12
    predicted = ideal + figures["chain_shift_ps"]
    print(f"ideal-source filter, crossing change {ideal:.2f} ps; with the chain's {figures['chain_shift_ps']:.2f} ps: {predicted:.2f} ps")
    print(f"drive bench, crossing change {figures['cross_shift_ps']:.2f} ps; difference {figures['cross_shift_ps'] - predicted:.2f} ps")


if __name__ == "__main__":
    main()
