# ----------------------------------------------------------------------------
# test_early_supply.py   degree conversion and figures of the early supply run
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("early_supply", ROOT / "benches" / "studies" / "early_supply.py")
early = importlib.util.module_from_spec(spec)
spec.loader.exec_module(early)

FIGURES = {
    "period_ns": 287.47, "cross_shift_ps": -75.15, "skew_shift_ps": -6.25,
    "chain_shift_ps": -46.76, "resistance_shift_ps": -28.40,
}


def test_degree_at_the_plan_period():
    # the plan's hand value: 151 ps of edge timing per degree at 225 ns
    gain, degree = early.degree_timing(225e-9)
    assert gain == pytest.approx(4.62, abs=0.005)
    assert degree * 1e12 == pytest.approx(151, abs=0.5)


def test_degree_grows_with_the_period():
    assert early.degree_timing(450e-9)[1] == pytest.approx(2 * early.degree_timing(225e-9)[1], rel=1e-9)


def write(folder, figures):
    log = folder / "post.log"
    log.write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    return log


def test_every_figure_is_read(tmp_path):
    assert early.read_figures(write(tmp_path, FIGURES)) == FIGURES


@pytest.mark.parametrize("name", sorted(FIGURES))
def test_missing_figure_fails(tmp_path, name):
    figures = {key: value for key, value in FIGURES.items() if key != name}
    with pytest.raises(SystemExit, match=name):
        early.read_figures(write(tmp_path, figures))


def test_garbled_figure_fails(tmp_path):
    with pytest.raises(SystemExit, match="not a number"):
        early.read_figures(write(tmp_path, {**FIGURES, "skew_shift_ps": "-6.2.5"}))
