# ----------------------------------------------------------------------------
# bench_runs.py   ngspice runs of a bench deck as signoff gives it
# ----------------------------------------------------------------------------
import os
import shutil
import subprocess

from tafloc import kit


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


def statements(text):
    """Lines of a SPICE netlist with their '+' continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined
