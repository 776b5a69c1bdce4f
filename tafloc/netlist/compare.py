# ----------------------------------------------------------------------------
# compare.py   Netgen comparison of two netlists of one cell
# ----------------------------------------------------------------------------

import json
import os
import re
import shutil
import signal
import subprocess
import tempfile
from pathlib import Path

from .. import kit

TIMEOUT         = 120                             # s, one Netgen run
MATCH           = ["Circuits match uniquely."]    # the only passing final result
UNMATCHED_PIN   = "(no matching pin)"
PROPERTY_ERRORS = re.compile(r"Property errors were found|had property errors")


class ComparisonError(Exception):
    """Netgen could not be run or its output could not be read."""


class Mismatch(ComparisonError):
    """Netgen ran and found the two netlists different."""


# ----------------------------------------------------------------------------
# Netgen output
# ----------------------------------------------------------------------------
def final_result(output):
    lines = output.splitlines()
    starts = [index for index, text in enumerate(lines) if text.startswith("Final result:")]
    if len(starts) != 1:
        raise ComparisonError(f"Netgen printed {len(starts)} final results, expected exactly one:\n{output}")

    found = []
    first = lines[starts[0]][len("Final result:"):].strip()
    if first:
        found.append(first)
    for text in lines[starts[0] + 1:]:
        text = text.strip()
        if not text or text == "." or text.startswith(("Logging to file", "LVS Done")):
            break
        found.append(text)
    if not found:
        raise ComparisonError(f"Netgen printed an empty final result:\n{output}")
    return found


def circuits(report):
    """Entries of the JSON report, one per compared circuit."""
    try:
        entries = json.loads(report)
    except json.JSONDecodeError as error:
        raise ComparisonError(f"Netgen JSON report does not parse: {error}") from None
    if not isinstance(entries, list):
        raise ComparisonError("Netgen JSON report is not a list of circuits")
    return entries


def top_report(report, cell):
    # Pin tables of the kit models come first, so the top cell is looked up
    # by name.
    entries = circuits(report)
    tops = [entry for entry in entries if isinstance(entry, dict) and entry.get("name") == [cell, cell]]
    if len(tops) != 1:
        raise ComparisonError(f"Netgen JSON report has {len(tops)} entries for cell {cell}, expected exactly one")
    top = tops[0]
    for key in ("devices", "nets", "badnets", "badelements", "pins"):
        if key not in top:
            raise ComparisonError(f"Netgen JSON report of {cell} has no '{key}'")
    return top


def verdict(output, report, cell):
    result = final_result(output)
    top = top_report(report, cell)

    # Final result and properties. Netgen names a subcircuit with property
    # errors only after a final result that reads as a match.
    below = [entry for entry in circuits(report) if isinstance(entry, dict) and entry is not top]
    if result != MATCH or PROPERTY_ERRORS.search(output) or top.get("properties") or any(entry.get("properties") for entry in below):
        raise Mismatch(f"{cell}: Netgen final result: {' '.join(result)}\n{output}")
    if top["badnets"] or top["badelements"]:
        raise Mismatch(f"{cell}: Netgen reports unmatched nets or devices despite its final result")

    # Counts of both sides
    try:
        devices = [sum(count for _, count in side) for side in top["devices"]]
        nets = [int(count) for count in top["nets"]]
        pins = [sorted(side) for side in top["pins"]]
    except (TypeError, ValueError) as error:
        raise ComparisonError(f"Netgen JSON report of {cell} does not parse: {error}") from None
    if len(devices) != 2 or len(nets) != 2 or len(pins) != 2:
        raise ComparisonError(f"Netgen JSON report of {cell} does not hold two circuits")
    if devices[0] != devices[1] or nets[0] != nets[1] or pins[0] != pins[1]:
        raise Mismatch(f"{cell}: {devices} devices, {nets} nets, pins {pins}")
    if not devices[0] or UNMATCHED_PIN in pins[0] + pins[1]:
        raise Mismatch(f"{cell}: {devices[0]} devices, pins {pins}")
    return {"devices": devices[0], "nets": nets[0], "pins": pins[0]}


# ----------------------------------------------------------------------------
# Netgen run
# ----------------------------------------------------------------------------
def netlists(first, second, cell, kit_name=kit.KIT, timeout=TIMEOUT):
    """Compare cell in two SPICE files. Returns the matched counts, raises otherwise.

    Netgen reads every element of both files itself; this module reads no
    netlist. The kit's setup ignores instances of the classes Rparasitic and
    cparasitic on purpose, so those alone are left out of the comparison.
    """
    netgen = shutil.which("netgen")
    if not netgen:
        raise ComparisonError("netgen is not on PATH")
    setup = kit.path("netgen", kit_name)
    for path in (first, second):
        if not Path(path).is_file():
            raise ComparisonError(f"no netlist at {path}")

    environment = dict(os.environ, PDK=kit_name, PDK_ROOT=str(kit.root(kit_name).parent))

    # Netgen takes each netlist as a Tcl list "file cell", which breaks on
    # spaces in a path. Both files are copied into the run folder under
    # fixed names to avoid that.
    with tempfile.TemporaryDirectory(prefix="netgen-") as folder:
        shutil.copy(first, Path(folder) / "first.spice")
        shutil.copy(second, Path(folder) / "second.spice")
        command = [
            netgen, "-batch", "lvs", f"first.spice {cell}", f"second.spice {cell}",
            str(setup), "report.txt", "-json",
        ]

        # The netgen command is a shell script that starts Tcl, so a time-out
        # kills the whole process group of the run, not the script alone.
        process = subprocess.Popen(
            command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, start_new_session=True,
        )
        try:
            stdout, stderr = process.communicate(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.communicate()
            raise ComparisonError(f"{cell}: Netgen did not finish within {timeout} s") from None

        # Netgen exits with 0 on a mismatch too, so only the printed result
        # and the JSON report decide.
        output = stdout + stderr
        if process.returncode != 0:
            raise ComparisonError(f"{cell}: Netgen exited with {process.returncode}:\n{output}")
        if "LVS Done." not in output:
            raise ComparisonError(f"{cell}: Netgen stopped before the end of the comparison:\n{output}")
        report = Path(folder) / "report.json"
        if not report.is_file():
            raise ComparisonError(f"{cell}: Netgen wrote no JSON report:\n{output}")
        return verdict(output, report.read_text(), cell)
