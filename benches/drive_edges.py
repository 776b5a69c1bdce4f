# ----------------------------------------------------------------------------
# drive_edges.py   edge times and supply current of the drive bench
# ----------------------------------------------------------------------------
# Runs after benches/drive.sp and reads drive.data in SIGNOFF_DIR. Every time
# is taken in the period that starts at the first rising edge of P in the
# file, and every edge at half the supply of its copy, which is the high
# level of its ideal P.
#
# skew is the time from the replica's output edge to the filter's rising
# crossing, cross the time from P to that crossing, chain the time from P
# to DP and replica the time from Q to QD. A _shift figure is the value at
# 1.32 V less the value at 1.08 V, and resistance_shift_ps is the part of
# cross_shift_ps that the DP edge does not carry.

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from ppf_model import BenchError, integral, read_columns, rising_zero, window  # noqa: E402

COPIES = ("lo", "hi", "nom")
NODES  = ("p", "q", "dp", "op", "on", "qd")
DATA   = "drive.data"


def rising(times, values, level, start, stop, what):
    """First time in [start, stop] at which VALUES rise through LEVEL."""
    samples = window(times, values, start, stop)
    for (earlier, low), (later, high) in zip(samples, samples[1:]):
        if low < level <= high:
            return earlier + (later - earlier) * (level - low) / (high - low)
    raise BenchError(f"{what} does not rise through {level:.4g} V between {start:.6e} and {stop:.6e} s")


def copy_edges(columns, copy):
    """Period, edge times and level of one copy, from the first rising edge of P."""
    names = {node: f"v({node}_{copy})" for node in NODES}
    missing = [name for name in names.values() if name not in columns]
    if missing:
        raise BenchError(f"{DATA} holds no column {', '.join(missing)}")
    times = columns["time"]
    voltage = {node: columns[name] for node, name in names.items()}

    level = max(voltage["p"])
    if not level > 0:
        raise BenchError(f"P of copy {copy} never rises above 0 V")
    half = level / 2
    first = rising(times, voltage["p"], half, times[0], times[-1], f"P of copy {copy}")
    second = rising(times, voltage["p"], half, first + (times[-1] - first) / 2, times[-1], f"P of copy {copy}, a period later,")
    period = second - first

    difference = [high - low for high, low in zip(voltage["op"], voltage["on"])]
    crossing = rising_zero(times, difference, first, first + period / 2)
    q = rising(times, voltage["q"], half, first, first + period / 2, f"Q of copy {copy}")
    qd = rising(times, voltage["qd"], half, q, q + period / 4, f"QD of copy {copy}")
    dp = rising(times, voltage["dp"], half, first, first + period / 4, f"DP of copy {copy}")
    return {
        "level": level, "first": first, "period": period,
        "skew": crossing - qd, "cross": crossing - first, "chain": dp - first, "replica": qd - q,
    }


def figures(columns):
    if "time" not in columns:
        raise BenchError(f"{DATA} holds no time column")
    edges = {copy: copy_edges(columns, copy) for copy in COPIES}
    low, high, nominal = edges["lo"], edges["hi"], edges["nom"]
    if not low["level"] < nominal["level"] < high["level"]:
        raise BenchError(f"the copies' supplies are {low['level']:.4g}, {nominal['level']:.4g} and {high['level']:.4g} V, not rising from lo to nom to hi")

    # A source delivers current out of its positive node, so i() is negative
    if "i(vnom)" not in columns:
        raise BenchError(f"{DATA} holds no column i(vnom)")
    start, period = nominal["first"], nominal["period"]
    charge = -integral(columns["time"], columns["i(vnom)"], start, start + period)

    found = {"period_ns": period * 1e9, "idd_ua": charge / period * 1e6}
    for name in ("skew", "cross", "chain", "replica"):
        found[f"{name}_ps"] = nominal[name] * 1e12
        found[f"{name}_lo_ps"] = low[name] * 1e12
        found[f"{name}_hi_ps"] = high[name] * 1e12
        found[f"{name}_shift_ps"] = (high[name] - low[name]) * 1e12
    found["resistance_shift_ps"] = found["cross_shift_ps"] - found["chain_shift_ps"]
    return found


def main():
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        data = folder / DATA
        if not data.is_file():
            raise BenchError(f"{data} is missing")
        found = figures(read_columns(data))
    except (BenchError, OSError) as problem:
        print(f"drive_edges: {problem}", file=sys.stderr)
        return 1
    for name, value in found.items():
        if not math.isfinite(value):
            print(f"drive_edges: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
