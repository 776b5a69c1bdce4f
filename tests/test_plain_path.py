# ----------------------------------------------------------------------------
# test_plain_path.py   plain netlist path in a venv without Hdl21
# ----------------------------------------------------------------------------

import importlib.metadata
import os
import re
import shutil
import subprocess
import sys
import venv
from pathlib import Path

import pytest

from tafloc import sizing

ROOT = Path(__file__).resolve().parents[1]

# what the plain path, the named-part check and pytest need
DISTRIBUTIONS = ("klayout", "numpy", "pytest", "iniconfig", "packaging", "pluggy", "pygments", "pytest-xdist", "execnet")


def make(folder, *arguments):
    # make exports its command-line variables, NETLIST among them
    environment = dict(os.environ, PDK="ihp-sg13g2")
    for name in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS", "NETLIST", "VENV"):
        environment.pop(name, None)
    return subprocess.run(["make", "--no-print-directory", *arguments], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=900)


def without_hdl21(folder):
    """A venv that holds links to DISTRIBUTIONS of this one, and nothing else."""
    venv.create(folder, with_pip=False)
    site = folder / "lib" / f"python{sys.version_info.major}.{sys.version_info.minor}" / "site-packages"
    for name in DISTRIBUTIONS:
        distribution = importlib.metadata.distribution(name)
        for top in {Path(file).parts[0] for file in distribution.files}:
            if top in ("..", "__pycache__") or (site / top).exists():
                continue
            (site / top).symlink_to(Path(distribution.locate_file(top)).resolve())
    return folder / "bin" / "python"


def project_copy(folder):
    """The committed files of the project, with the views that make test built."""
    listed = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for name in listed:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, folder / name)
    gds = ROOT / "build" / "gds"
    missing = [name for name in sizing.ALL if not (gds / f"{name}.gds").is_file()]
    assert not missing, f"no layout of {', '.join(missing)} in build/gds: run make layouts first"
    resistors = [name for name, entry in sizing.ALL.items() if entry["primitive"] == "resistor_pair"]
    for views in ("magic", "bodies"):
        missing = [name for name in resistors if not (ROOT / "build" / views / f"{name}.spice").is_file()]
        assert not missing, f"no extraction of {', '.join(missing)} in build/{views}: run make bodies first"
    (folder / "build").mkdir(parents=True)
    for views in ("gds", "magic", "bodies"):
        (folder / "build" / views).symlink_to(ROOT / "build" / views)
    return folder


# ----------------------------------------------------------------------------
# Make targets
# ----------------------------------------------------------------------------
def test_plain_make_installs_no_hdl21(tmp_path):
    plain = make(ROOT, "-n", "NETLIST=plain", f"VENV={tmp_path / 'venv'}", "netlists", "test")
    default = make(ROOT, "-n", f"VENV={tmp_path / 'venv'}", "netlists", "test")

    assert "-r requirements.txt" in plain.stdout
    assert "requirements-hdl21.txt" not in plain.stdout
    assert '-m "not hdl21"' in plain.stdout
    assert "-r requirements-hdl21.txt" in default.stdout
    assert "not hdl21" not in default.stdout


def test_writer_is_checked(tmp_path):
    result = make(ROOT, "NETLIST=nowriter", "netlists")
    assert result.returncode != 0
    assert "NETLIST is 'nowriter': use hdl21 or plain" in result.stdout + result.stderr


# ----------------------------------------------------------------------------
# Netlists to named parts without Hdl21
# ----------------------------------------------------------------------------
@pytest.mark.long
def test_plain_path_without_hdl21(tmp_path):
    project = project_copy(tmp_path / "project")
    python = without_hdl21(tmp_path / "venv")
    (tmp_path / "venv" / "base.installed").touch()

    def run(*arguments):
        return subprocess.run([str(python), *arguments], cwd=project, capture_output=True, text=True, timeout=900)

    # no Hdl21 in the venv, and the default writer fails there
    missing = run("-c", "import hdl21")
    assert missing.returncode != 0 and "No module named 'hdl21'" in missing.stderr
    assert run("-c", "import klayout.db, numpy, pytest").returncode == 0
    default = run("-m", "tafloc.netlist", "--out", str(tmp_path / "hdl"), "guard_rings")
    assert default.returncode != 0 and "No module named 'hdl21'" in default.stderr

    # netlists and named parts
    written = make(project, "NETLIST=plain", f"VENV={tmp_path / 'venv'}", "netlists", "check-parts")
    assert written.returncode == 0, written.stdout + written.stderr
    for name in sizing.ALL:
        first = (project / "cells" / f"{name}.spice").read_text().splitlines()[0]
        assert first.startswith("* Generated by tafloc.netlist.plain "), name
        assert f"{name}: parts ok" in written.stdout, name

    # every test that is not marked hdl21, on the plain netlists, this one left
    # out. pytest-xdist prints no deselected count, so the selection is
    # counted in a collection of its own.
    selection = ("-p", "no:cacheprovider", "-m", "not hdl21", "--ignore", "tests/test_plain_path.py", "tests")
    listed = run("-m", "pytest", "-q", "--collect-only", *selection)
    counts = re.search(r"^(\d+)/\d+ tests collected \((\d+) deselected\)", listed.stdout, re.MULTILINE)
    assert listed.returncode == 0 and counts and int(counts[2]) > 0, listed.stdout[-2000:] + listed.stderr[-2000:]

    tested = run("-m", "pytest", "-q", "-n", str(os.cpu_count() or 1), *selection)
    assert tested.returncode == 0, tested.stdout[-4000:] + tested.stderr[-4000:]
    passed = re.search(r"^(\d+) passed(?:, (\d+) xfailed)? in ", tested.stdout, re.MULTILINE)
    assert passed and int(passed[1]) + int(passed[2] or 0) == int(counts[1]), tested.stdout[-2000:]


def empty_root(folder, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "ROOT", folder)
    folder.mkdir()
    subprocess.run(["git", "init", "-q"], cwd=folder, check=True)


def test_missing_layout_fails(tmp_path, monkeypatch):
    empty_root(tmp_path / "empty", monkeypatch)
    with pytest.raises(AssertionError, match="no layout of guard_rings"):
        project_copy(tmp_path / "copy")


def test_missing_extraction_fails(tmp_path, monkeypatch):
    empty_root(tmp_path / "empty", monkeypatch)
    (tmp_path / "empty" / "build" / "gds").mkdir(parents=True)
    for name in sizing.ALL:
        (tmp_path / "empty" / "build" / "gds" / f"{name}.gds").write_bytes(b"")
    with pytest.raises(AssertionError, match="no extraction of resistor_pair"):
        project_copy(tmp_path / "copy")
