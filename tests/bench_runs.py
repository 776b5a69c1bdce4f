# ----------------------------------------------------------------------------
# bench_runs.py   ngspice runs of a bench deck as signoff gives it
# ----------------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from tafloc import kit

ROOT = Path(__file__).resolve().parents[1]
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


def run_folder(name):
    """build/runs/pytest/WORKER/NAME: each pytest-xdist worker, and a run
    without workers, keeps its bench runs in a folder of its own."""
    return ROOT / "build" / "runs" / "pytest" / os.environ.get("PYTEST_XDIST_WORKER", "main") / name


class BenchError(Exception):
    pass


def run_bench(folder, text, cell, head, timeout=300):
    """Run the deck TEXT in FOLDER with HEAD after its title line and CELL as cell.spice.

    Returns the exit status and the joined output of ngspice.
    """
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.path("spiceinit"), folder / ".spiceinit")
    if cell is not None:
        (folder / "cell.spice").write_text(cell)

    title, *body = text.splitlines()
    (folder / "deck.sp").write_text("\n".join([title, *head, *body, ""]))

    environment = dict(os.environ, PDK=kit.KIT, PDK_ROOT=str(kit.root().parent))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True, timeout=timeout)
    return result.returncode, result.stdout + result.stderr


# ----------------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------------
def read_figures(returncode, output, names):
    """Every figure of NAMES printed exactly once as a finite number, or BenchError."""
    if returncode != 0:
        raise BenchError(f"ngspice exited with {returncode}:\n{output}")

    found = {}
    for name in names:
        printed = re.findall(rf"^{name}\s*=(.*)$", output, re.MULTILINE)
        if len(printed) != 1:
            raise BenchError(f"{len(printed)} lines of {name} in the ngspice output, expected one:\n{output}")
        text = printed[0].strip()
        if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
            raise BenchError(f"{name} = '{text}' is not a finite number")
        found[name] = float(text)
    return found


def dropped(output, name):
    return re.sub(rf"^{name}\s*=.*\n", "", output, flags=re.MULTILINE)


def replaced(output, name, text):
    return re.sub(rf"^({name}\s*=).*$", rf"\g<1> {text}", output, flags=re.MULTILINE)
