# ----------------------------------------------------------------------------
# klayout_runs.py   KLayout batch runs shared by the layout tests
# ----------------------------------------------------------------------------
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import pytest

from tafloc import kit

ROOT = Path(__file__).resolve().parents[1]

DRAW_TIMEOUT = 180


def klayout_environment():
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    try:
        folder = kit.path("klayout")
    except kit.KitError as error:
        pytest.fail(str(error))
    return {**os.environ, "PDK": kit.KIT, "KLAYOUT_PATH": str(folder)}


def klayout_run(script, settings, environment=None):
    command = ["klayout", "-zz", "-r", str(script)]
    for key, value in settings.items():
        command += ["-rd", f"{key}={value}"]

    # The kit's PCell library writes its preprocessed modules under fixed
    # names in the temporary folder, so parallel runs need one each.
    with tempfile.TemporaryDirectory() as scratch:
        return subprocess.run(
            command, cwd=ROOT, env={**(environment or klayout_environment()), "TMPDIR": scratch},
            capture_output=True, text=True, timeout=DRAW_TIMEOUT,
        )


def output(result):
    return (result.stdout + result.stderr).strip()


def tail(result, lines=20):
    return "\n".join(output(result).splitlines()[-lines:])
