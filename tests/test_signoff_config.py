# ----------------------------------------------------------------------------
# test_signoff_config.py   sign-off configuration against tafloc/sizing.py
# ----------------------------------------------------------------------------
import tomllib
from pathlib import Path

import pytest

from tafloc import sizing

CONFIG = Path(__file__).resolve().parents[1] / "signoff" / "primitives.toml"


@pytest.fixture(scope="module")
def config():
    with CONFIG.open("rb") as handle:
        return tomllib.load(handle)


@pytest.mark.parametrize("name", sizing.ALL)
def test_every_sized_cell_is_signed_off(config, name):
    assert name in config["library"]["cells"], f"{name} is not in [library] cells of {CONFIG.name}"

    entries = [cell for cell in config.get("cell", []) if cell["name"] == name]
    assert len(entries) == 1, f"{CONFIG.name} has {len(entries)} [[cell]] entries for {name}"
    assert entries[0]["ports"].split() == sizing.entry(name)["ports"]
