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

DRAW_TIMEOUT = 180

# cell drawn by each example script, with the parts it promises
EXAMPLES = {
    "examples/sink_mirror.py": ("sink_mirror", ["guard_ring", "dummy_left", "dummy_right"]),
    "examples/filter_caps.py": ("filter_caps", ["guard_ring", "dummy_left", "dummy_right", "shield"]),
}


def readme_command(script):
    blocks = re.findall(r"```sh\n(.*?)```", README.read_text(), re.DOTALL)
    commands = [block.replace("\\\n", " ").strip() for block in blocks if script in block]
    assert len(commands) == 1, f"README.md shows {len(commands)} sh blocks that run {script}"
    return commands[0]


@pytest.mark.parametrize("script", EXAMPLES)
def test_readme_example_draws(script, tmp_path):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    try:
        pdk_root = kit.root().parent
    except kit.KitError as error:
        pytest.fail(str(error))

    # The command makes its own temporary folder, here under tmp_path.
    name, promised = EXAMPLES[script]
    scratch = tmp_path / "scratch"
    scratch.mkdir()
    gds = tmp_path / f"{name}.gds"
    environment = {**os.environ, "PDK_ROOT": str(pdk_root), "TMPDIR": str(scratch)}
    result = subprocess.run(
        ["bash", "-c", f"{readme_command(script)} -rd out={gds}"],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=DRAW_TIMEOUT,
    )
    output = (result.stdout + result.stderr).strip()

    assert result.returncode == 0, f"example exit {result.returncode}\n{output}"
    assert gds.is_file(), f"example wrote no {gds.name}\n{output}"
    assert parts.missing_parts(gds, cells={name: {"parts": promised}}) == []


def test_readme_call_is_the_script_call():
    # the call quoted in the README must be the one the example runs
    calls = re.findall(r"```python\n(.*?)```", README.read_text(), re.DOTALL)
    assert len(calls) == 1, f"README.md shows {len(calls)} python blocks, expected one"
    script = (ROOT / "examples" / "filter_caps.py").read_text()
    assert calls[0].strip() in script, f"examples/filter_caps.py does not make the call {calls[0].strip()!r}"
