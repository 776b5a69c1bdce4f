# ----------------------------------------------------------------------------
# test_example.py   the README's drawing example, run as shown
# ----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tafloc import kit
from tafloc.checks import parts

ROOT   = Path(__file__).resolve().parents[1]
README = ROOT / "README.md"
SCRIPT = "examples/sink_mirror.py"

DRAW_TIMEOUT = 180

PROMISED = {"sink_mirror": {"parts": ["guard_ring", "dummy_left", "dummy_right"]}}


def readme_command():
    blocks = re.findall(r"```sh\n(.*?)```", README.read_text(), re.DOTALL)
    commands = [block.replace("\\\n", " ").strip() for block in blocks if SCRIPT in block]
    assert len(commands) == 1, f"README.md shows {len(commands)} sh blocks that run {SCRIPT}"
    return commands[0]


def test_readme_example_draws_sink_mirror(tmp_path):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    try:
        pdk_root = kit.root().parent
    except kit.KitError as error:
        pytest.fail(str(error))

    # The command makes its own temporary folder, here under tmp_path.
    scratch = tmp_path / "scratch"
    scratch.mkdir()
    gds = tmp_path / "sink_mirror.gds"
    environment = {**os.environ, "PDK_ROOT": str(pdk_root), "TMPDIR": str(scratch)}
    result = subprocess.run(
        ["bash", "-c", f"{readme_command()} -rd out={gds}"],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=DRAW_TIMEOUT,
    )
    output = (result.stdout + result.stderr).strip()

    assert result.returncode == 0, f"example exit {result.returncode}\n{output}"
    assert gds.is_file(), f"example wrote no {gds.name}\n{output}"
    assert parts.missing_parts(gds, cells=PROMISED) == []
