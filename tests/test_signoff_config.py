# ----------------------------------------------------------------------------
# test_signoff_config.py   sign-off configurations against tafloc/sizing.py
# ----------------------------------------------------------------------------
import re
import tomllib
from pathlib import Path

import pytest

from tafloc import sizing

SIGNOFF = Path(__file__).resolve().parents[1] / "signoff"

# the configuration that signs off each group of cells
CONFIGS = {
    "primitives.toml":     {**sizing.CELLS, **sizing.VARIANTS},
    "thermal_sensor.toml": {**sizing.LOGIC, **sizing.DRIVERS, **sizing.SENSOR},
}


def load(name):
    with (SIGNOFF / name).open("rb") as handle:
        return tomllib.load(handle)


def test_every_cell_has_one_configuration():
    grouped = [name for cells in CONFIGS.values() for name in cells]
    assert sorted(grouped) == sorted(sizing.ALL)


@pytest.mark.parametrize("config, name", [(config, name) for config, cells in CONFIGS.items() for name in cells])
def test_every_sized_cell_is_signed_off(config, name):
    found = load(config)
    assert name in found["library"]["cells"], f"{name} is not in [library] cells of {config}"

    entries = [cell for cell in found.get("cell", []) if cell["name"] == name]
    assert len(entries) == 1, f"{config} has {len(entries)} [[cell]] entries for {name}"
    assert entries[0]["ports"].split() == sizing.entry(name)["ports"]


# ----------------------------------------------------------------------------
# Cells not built yet
# ----------------------------------------------------------------------------
def pending_keys():
    return {line.split()[0] for line in (SIGNOFF / "pending").read_text().splitlines() if line.strip()}


@pytest.mark.parametrize("config", CONFIGS)
def test_listed_cells_are_built_or_pending(config):
    name = config.removesuffix(".toml")
    keys = pending_keys()
    for cell in load(config)["library"]["cells"]:
        if cell in sizing.ALL:
            assert not {f"{name}:{check}:{cell}" for check in ("drc", "lvs", "pex")} & keys, f"{cell} is built but pending"
        else:
            missing = [check for check in ("drc", "lvs", "pex") if f"{name}:{check}:{cell}" not in keys]
            assert not missing, f"{cell} of {config} is neither in tafloc/sizing.py nor pending for {', '.join(missing)}"


# ----------------------------------------------------------------------------
# Faults on layouts with resistor bodies
# ----------------------------------------------------------------------------
# A fault that changes such a layout must remake the tied-back netlist, or
# signoff would simulate the clean one.
BODY_GENERATORS = ("tafloc/layout/resistor_pair.py", "tafloc/layout/polyphase_filter.py", "tafloc/layout/bodies.py")


@pytest.mark.parametrize("config", CONFIGS)
def test_faults_on_bodies_remake_the_netlist(config):
    root = SIGNOFF.parent
    for fault in load(config).get("fault", []):
        text = (root / fault["patch"]).read_text()
        touched = set(re.findall(r"^\+\+\+ b/(\S+)", text, re.MULTILINE))
        if touched & set(BODY_GENERATORS):
            assert "bodies" in fault.get("build", "").split(), f"fault {fault['name']} changes a layout with resistor bodies but its build does not run make bodies"
