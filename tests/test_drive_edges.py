# ----------------------------------------------------------------------------
# test_drive_edges.py   figures of the drive bench on drawn waveforms
# ----------------------------------------------------------------------------
import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "drive_edges.py"

spec = importlib.util.spec_from_file_location("drive_edges", SCRIPT)
edges = importlib.util.module_from_spec(spec)
spec.loader.exec_module(edges)

# waveform of each copy: supply, and delays after P in s
PERIOD  = 300e-9
RAMP    = 50e-12
STEP    = 20e-12
START   = 2 * PERIOD - 5e-9
STOP    = 3 * PERIOD + 5e-9
COPIES  = {
    "lo":  {"level": 1.08, "crossing": 75.030e-9, "chain": 190e-12, "replica": 200e-12},
    "hi":  {"level": 1.32, "crossing": 74.960e-9, "chain": 130e-12, "replica": 135e-12},
    "nom": {"level": 1.20, "crossing": 74.990e-9, "chain": 155e-12, "replica": 162e-12},
}
CURRENT = 31.5e-6


# ----------------------------------------------------------------------------
# Drawn waveforms
# ----------------------------------------------------------------------------
def square(time, level, delay):
    """Square wave of PERIOD rising at DELAY with ramps of RAMP."""
    phase = (time - delay) % PERIOD
    if phase < RAMP:
        return level * phase / RAMP
    if phase < PERIOD / 2:
        return level
    if phase < PERIOD / 2 + RAMP:
        return level * (1 - (phase - PERIOD / 2) / RAMP)
    return 0.0


def outputs(time, level, crossing):
    """OP and ON whose difference rises through zero at CROSSING after each P edge."""
    phase = (time - crossing + PERIOD / 4) % PERIOD - PERIOD / 4
    slope = 4 * level / PERIOD
    difference = slope * phase if phase < PERIOD / 4 else slope * (PERIOD / 2 - phase)
    return level / 2 + difference / 2, level / 2 - difference / 2


def columns(copies=COPIES, current=CURRENT):
    count = int(round((STOP - START) / STEP)) + 1
    times = [START + number * STEP for number in range(count)]
    found = {"time": times}
    for copy, shape in copies.items():
        level = shape["level"]
        found[f"v(p_{copy})"] = [square(time, level, 0.0) for time in times]
        found[f"v(q_{copy})"] = [square(time, level, PERIOD / 4) for time in times]
        found[f"v(dp_{copy})"] = [square(time, level, shape["chain"]) for time in times]
        found[f"v(qd_{copy})"] = [square(time, level, PERIOD / 4 + shape["replica"]) for time in times]
        pairs = [outputs(time, level, shape["crossing"] + RAMP / 2) for time in times]
        found[f"v(op_{copy})"] = [pair[0] for pair in pairs]
        found[f"v(on_{copy})"] = [pair[1] for pair in pairs]
    found["i(vnom)"] = [-current] * count
    return found


def expected(copy, name):
    shape = COPIES[copy]
    crossing = shape["crossing"]
    quarter = PERIOD / 4 + shape["replica"]
    return {
        "skew": crossing - quarter,
        "cross": crossing,
        "chain": shape["chain"],
        "replica": shape["replica"],
    }[name] * 1e12


def write(folder, found):
    names = list(found)
    lines = [" ".join(names)]
    for index in range(len(found["time"])):
        lines.append(" ".join(f"{found[name][index]:.12e}" for name in names))
    (folder / "drive.data").write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def drawn():
    return edges.figures(columns())


@pytest.mark.parametrize("name", ["skew", "cross", "chain", "replica"])
def test_each_edge_time_of_each_copy(drawn, name):
    assert drawn[f"{name}_ps"] == pytest.approx(expected("nom", name), abs=0.5)
    assert drawn[f"{name}_lo_ps"] == pytest.approx(expected("lo", name), abs=0.5)
    assert drawn[f"{name}_hi_ps"] == pytest.approx(expected("hi", name), abs=0.5)


@pytest.mark.parametrize("name", ["skew", "cross", "chain", "replica"])
def test_shift_is_high_less_low(drawn, name):
    assert drawn[f"{name}_shift_ps"] == pytest.approx(expected("hi", name) - expected("lo", name), abs=1.0)


def test_shift_takes_its_sign_from_the_supplies():
    # the same delays on exchanged supplies give the opposite shift
    swapped = {
        "lo":  dict(COPIES["hi"], level=1.08),
        "hi":  dict(COPIES["lo"], level=1.32),
        "nom": COPIES["nom"],
    }
    found = edges.figures(columns(swapped))
    assert found["skew_shift_ps"] == pytest.approx(-(expected("hi", "skew") - expected("lo", "skew")), abs=1.0)


def test_resistance_shift_is_what_the_dp_edge_does_not_carry(drawn):
    assert drawn["resistance_shift_ps"] == pytest.approx(drawn["cross_shift_ps"] - drawn["chain_shift_ps"])
    assert drawn["resistance_shift_ps"] == pytest.approx(-70.0 - -60.0, abs=1.0)


def test_period_and_current(drawn):
    assert drawn["period_ns"] == pytest.approx(PERIOD * 1e9, abs=1e-3)
    assert drawn["idd_ua"] == pytest.approx(CURRENT * 1e6, rel=1e-6)


def test_current_is_the_mean_of_the_nominal_copy_only():
    found = columns()
    found["i(vnom)"] = [-2 * CURRENT] * len(found["time"])
    assert edges.figures(found)["idd_ua"] == pytest.approx(2 * CURRENT * 1e6, rel=1e-6)


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("column", ["time", "v(qd_hi)", "v(op_lo)", "i(vnom)"])
def test_missing_column_fails(column):
    found = columns()
    del found[column]
    with pytest.raises(edges.BenchError):
        edges.figures(found)


def test_outputs_exchanged_fail():
    # a falling crossing in the first half period is not a crossing of the bench
    found = columns()
    found["v(op_hi)"], found["v(on_hi)"] = found["v(on_hi)"], found["v(op_hi)"]
    with pytest.raises(edges.BenchError, match="does not rise through zero"):
        edges.figures(found)


def test_replica_without_edge_fails():
    found = columns()
    found["v(qd_lo)"] = [0.0] * len(found["time"])
    with pytest.raises(edges.BenchError, match="QD of copy lo"):
        edges.figures(found)


def test_supplies_out_of_order_fail():
    found = columns({"lo": dict(COPIES["lo"], level=1.32), "hi": dict(COPIES["hi"], level=1.08), "nom": COPIES["nom"]})
    with pytest.raises(edges.BenchError, match="not rising"):
        edges.figures(found)


def test_run_without_data_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode == 1
    assert "drive.data" in result.stderr
    assert " = " not in result.stdout


def test_garbled_data_fails(tmp_path):
    found = columns()
    write(tmp_path, found)
    text = (tmp_path / "drive.data").read_text().splitlines()
    text[5] = text[5].replace(text[5].split()[3], "nonsense", 1)
    (tmp_path / "drive.data").write_text("\n".join(text) + "\n")
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode == 1
    assert "not a number" in result.stderr


def test_written_data_prints_every_figure(tmp_path):
    write(tmp_path, columns())
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["skew_shift_ps"]) == pytest.approx(expected("hi", "skew") - expected("lo", "skew"), abs=1.0)
    assert len(printed) == 2 + 4 * 4 + 1
