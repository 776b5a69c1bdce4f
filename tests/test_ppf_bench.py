# ----------------------------------------------------------------------------
# test_ppf_bench.py   eq. (5) bench of the filter on a lumped stand-in
# ----------------------------------------------------------------------------
import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from bench_runs import BenchError, read_figures, run_folder
from tafloc import kit
from test_capacitor_bench import card as capacitor_card, unit_ff
from tafloc.models import ppf

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "ppf_model.py"
RUNS = run_folder("ppf_bench")

FIGURES = (
    "rc_ns", "period_ns", "period_error_pct", "swing_error_pct", "op_swing_error_pct", "on_swing_error_pct", "drive_ua",
    "drawn_r_kohm", "drawn_c_ff", "drawn_period_ns", "parasitic_share_pct",
    "drawn_r_a_kohm", "drawn_r_b_kohm", "drawn_c_a_ff", "drawn_c_b_ff", "run_s",
)
FIGURE_LINE = re.compile(r"^\w+ = ", re.MULTILINE)

# stand-in values and the tt corner at 27 C. Each capacitor is one square
# cap_cmim, so that the bench finds it, and C is the kit's value of it.
R     = 80e3      # ohm
SIDE  = 20.0      # um, about 0.6 pF
V_A   = 1.2       # V
C     = unit_ff(capacitor_card(), SIDE * 1e-6, SIDE * 1e-6) * 1e-15

# relative
MODEL_TOLERANCE  = 1e-3     # RC, lock period and swing against the closed forms
DRAWN_TOLERANCE  = 1e-5     # drawn R and C against the stand-in's
DRIVE_TOLERANCE  = 1e-2     # drive current against the model
SETTLE_TOLERANCE = 1e-6     # one more settling period
FAR              = 10       # a fault lies this many tolerances away, at least


def load_bench():
    spec = importlib.util.spec_from_file_location("ppf_model_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


# ----------------------------------------------------------------------------
# Inputs as signoff gives them
# ----------------------------------------------------------------------------
# The header copies the one that signoff 1.6c writes for a command bench at
# the tt corner and 27 C, where SIGNOFF_SEED is empty.
def header():
    models = kit.path("models")
    return "\n".join([
        "* tt temp=27",
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".lib {models}/cornerMOShv.lib mos_tt",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".lib {models}/cornerHBT.lib hbt_typ",
        f".lib {models}/cornerDIO.lib dio_tt",
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=1",
        ".temp 27",
        f".param vdd={V_A}",
        "",
    ])


def stand_in(rp=R, rn=R, cp=SIDE, cn=SIDE, ports="DP DN OP ON VSS", name="polyphase_filter"):
    """Lumped filter, CP and CN being the sides of its cap_cmim squares in um."""
    return "\n".join([
        "* The cells of bench ppf_model",
        f"* {name}",
        f".subckt {name} {ports}",
        f"rp DP OP {rp:.12g}",
        f"xcp OP DN cap_cmim w={cp:g}u l={cp:g}u",
        f"rn DN ON {rn:.12g}",
        f"xcn ON DP cap_cmim w={cn:g}u l={cn:g}u",
        f".ends {name}",
        "",
    ])


def run(case, netlist=None, arguments=(), python="python3", **changes):
    """Run the bench in its own folder as signoff would. CHANGES set or, with None, drop variables."""
    folder = RUNS / case
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(header())
    (folder / "cells.spice").write_text(stand_in() if netlist is None else netlist)

    environment = dict(
        os.environ,
        PDK="ihp-sg13g2",
        PDK_ROOT=str(kit.root().parent),
        SIGNOFF_DIR=str(folder),
        SIGNOFF_HEADER=str(folder / "header.spice"),
        SIGNOFF_NETLIST=str(folder / "cells.spice"),
        SIGNOFF_CORNER="tt",
        SIGNOFF_PROCESS="tt",
        SIGNOFF_VDD=str(V_A),
        SIGNOFF_TEMP="27",
        SIGNOFF_SEED="",
    )
    for name, value in changes.items():
        if value is None:
            environment.pop(name, None)
        else:
            environment[name] = value

    result = subprocess.run([python, "benches/ppf_model.py", *arguments], cwd=ROOT, env=environment, capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


def figures(outcome):
    returncode, stdout, stderr = outcome
    return read_figures(returncode, stdout + stderr, FIGURES)


def refused(outcome, message):
    returncode, stdout, stderr = outcome
    assert returncode != 0, stdout
    assert not FIGURE_LINE.search(stdout), stdout
    assert re.search(message, stderr), stderr
    with pytest.raises(BenchError):
        figures(outcome)


@pytest.fixture(scope="module")
def nominal():
    return run("nominal")


# ----------------------------------------------------------------------------
# Lumped filter against eq. (5)
# ----------------------------------------------------------------------------
def test_lumped_filter_matches_model(nominal):
    found = figures(nominal)
    lock = ppf.lock_period(R, C)

    assert found["rc_ns"] == pytest.approx(R * C * 1e9, rel=MODEL_TOLERANCE)
    assert found["period_ns"] == pytest.approx(lock * 1e9, rel=MODEL_TOLERANCE)
    for name in ("period_error_pct", "swing_error_pct", "op_swing_error_pct", "on_swing_error_pct"):
        assert abs(found[name]) < 100 * MODEL_TOLERANCE, f"{name} = {found[name]}"
    assert found["drive_ua"] == pytest.approx(ppf.supply_current(lock, R, C, V_A) * 1e6, rel=DRIVE_TOLERANCE)
    assert found["run_s"] > 0

    # a lumped filter has no parasitics
    for name in ("drawn_r_kohm", "drawn_r_a_kohm", "drawn_r_b_kohm"):
        assert found[name] == pytest.approx(R * 1e-3, rel=DRAWN_TOLERANCE), name
    for name in ("drawn_c_ff", "drawn_c_a_ff", "drawn_c_b_ff"):
        assert found[name] == pytest.approx(C * 1e15, rel=DRAWN_TOLERANCE), name
    assert found["drawn_period_ns"] == pytest.approx(lock * 1e9, rel=DRAWN_TOLERANCE)
    assert abs(found["parasitic_share_pct"]) < 100 * MODEL_TOLERANCE


def test_decks_follow_run_rules(nominal):
    figures(nominal)
    folder = RUNS / "nominal"
    assert (folder / ".spiceinit").read_bytes() == kit.path("spiceinit").read_bytes()

    decks = sorted(folder.glob("*.sp"))
    assert [deck.stem for deck in decks][:4] == ["ac", "cap_cmim", "dc", "tran_1"]
    for deck in decks:
        lines = deck.read_text().splitlines()
        cells = "cap_cmim.spice" if deck.stem == "cap_cmim" else "cells.spice"
        assert lines[1:3] == [f'.include "{folder / "header.spice"}"', f'.include "{folder / cells}"'], deck.name
        assert "set num_threads=1" in lines, deck.name
        assert not [line for line in lines if re.match(r"\s*\.(lib|temp|option)\b", line, re.IGNORECASE)], deck.name
        assert "Doing analysis at TEMP = 27.000000" in deck.with_suffix(".log").read_text(), deck.name

    # the capacitor deck holds the cell's cap_cmim lines and nothing else of it
    plates = [line for line in (folder / "cap_cmim.spice").read_text().splitlines() if not line.startswith(("*", "."))]
    assert plates == [f"xcp OP DN cap_cmim w={SIDE:g}u l={SIDE:g}u", f"xcn ON DP cap_cmim w={SIDE:g}u l={SIDE:g}u"]


def test_steady_state_no_longer_moves(nominal):
    settled = figures(nominal)
    longer = figures(run("settle_3", arguments=["--settle", "3"]))
    for name in ("rc_ns", "period_ns", "drive_ua"):
        assert longer[name] == pytest.approx(settled[name], rel=SETTLE_TOLERANCE), name
    for name in ("period_error_pct", "swing_error_pct"):
        assert longer[name] == pytest.approx(settled[name], abs=100 * SETTLE_TOLERANCE), name

    # The first period after the .ic still moves, so the comparison can see it
    first = figures(run("settle_0", arguments=["--settle", "0"]))
    assert abs(first["period_ns"] / settled["period_ns"] - 1) > SETTLE_TOLERANCE


def test_caller_kit_is_ignored(nominal):
    found = figures(run("caller_kit", PDK="nokit"))
    assert found["period_ns"] == figures(nominal)["period_ns"]


# ----------------------------------------------------------------------------
# Faults of the filter
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("half", ["p", "n"])
def test_doubled_resistor_is_caught(half):
    values = {f"r{half}": 2 * R}
    found = figures(run(f"doubled_r{half}", stand_in(**values)))
    lock = ppf.lock_period(R, C)

    assert abs(found["rc_ns"] / (R * C * 1e9) - 1) > FAR * MODEL_TOLERANCE
    assert abs(found["period_ns"] / (lock * 1e9) - 1) > FAR * MODEL_TOLERANCE
    assert abs(found["swing_error_pct"]) > FAR * 100 * MODEL_TOLERANCE
    assert abs(found["drive_ua"] / (ppf.supply_current(lock, R, C, V_A) * 1e6) - 1) > FAR * DRIVE_TOLERANCE

    # The output behind the doubled resistor has the worse swing, and is picked
    own, other = ("op_swing_error_pct", "on_swing_error_pct") if half == "p" else ("on_swing_error_pct", "op_swing_error_pct")
    assert abs(found[own]) > abs(found[other])
    assert found["swing_error_pct"] == found[own]

    # the doubled resistor is drawn in its own half
    doubled, plain = ("drawn_r_a_kohm", "drawn_r_b_kohm") if half == "p" else ("drawn_r_b_kohm", "drawn_r_a_kohm")
    assert found[doubled] == pytest.approx(2 * R * 1e-3, rel=DRAWN_TOLERANCE)
    assert found[plain] == pytest.approx(R * 1e-3, rel=DRAWN_TOLERANCE)
    assert found["drawn_r_kohm"] == pytest.approx(1.5 * R * 1e-3, rel=DRAWN_TOLERANCE)
    assert found["drawn_period_ns"] == pytest.approx(ppf.lock_period(1.5 * R, C) * 1e9, rel=DRAWN_TOLERANCE)


def test_swapped_outputs_fail():
    refused(run("swapped", stand_in(ports="DP DN ON OP VSS")), r"no DC path from DP to OP")


def simulator_on(case, netlist):
    """A simulator in its own folder, for one step of the bench."""
    folder = RUNS / case
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(header())
    (folder / "cells.spice").write_text(netlist)
    return bench.Simulator(folder, folder / "header.spice", folder / "cells.spice")


def test_swapped_outputs_have_no_quarter_phase():
    simulator = simulator_on("swapped_ac", stand_in(ports="DP DN ON OP VSS"))
    with pytest.raises(bench.BenchError, match="does not reach -90 degrees"):
        bench.time_constant(simulator, V_A)


def test_swapped_outputs_have_no_rising_crossing():
    simulator = simulator_on("swapped_transient", stand_in(ports="DP DN ON OP VSS"))
    with pytest.raises(bench.BenchError, match="does not rise through zero"):
        bench.transient(simulator, "tran_1", ppf.lock_period(R, C), R * C, V_A, bench.SETTLE_PERIODS)


# ----------------------------------------------------------------------------
# Drawn parts
# ----------------------------------------------------------------------------
WIDER = 28.0       # um, about twice the area


@pytest.mark.parametrize("half", ["a", "b"])
def test_unequal_capacitors_in_either_order(half):
    sides = {"cp": WIDER, "cn": SIDE} if half == "a" else {"cp": SIDE, "cn": WIDER}
    simulator = simulator_on(f"wider_c_{half}", stand_in(**sides))
    farads = bench.capacitances(simulator, simulator.netlist)
    wider = unit_ff(capacitor_card(), WIDER * 1e-6, WIDER * 1e-6) * 1e-15
    other = "b" if half == "a" else "a"
    assert farads[half] == pytest.approx(wider, rel=DRAWN_TOLERANCE)
    assert farads[other] == pytest.approx(C, rel=DRAWN_TOLERANCE)


@pytest.mark.parametrize("half, start, end", [("p", "DP", "OP"), ("n", "DN", "ON")])
def test_open_resistor_fails(half, start, end):
    # the resistor is cut in two, so each end keeps a DC path of its own
    whole = f"r{half} {start} {end} {R:.12g}"
    cut = f"r{half}1 {start} cut_1 {R / 2:.12g}\nr{half}2 cut_2 {end} {R / 2:.12g}"
    netlist = stand_in()
    assert whole in netlist
    refused(run(f"open_r{half}", netlist.replace(whole, cut)), rf"no DC path from {start} to {end}")


def test_netlist_without_cmim_fails():
    netlist = stand_in()
    for name, ends in (("cp", "OP DN"), ("cn", "ON DP")):
        square = f"x{name} {ends} cap_cmim w={SIDE:g}u l={SIDE:g}u"
        assert square in netlist
        netlist = netlist.replace(square, f"c{name} {ends} {C:.12g}")
    refused(run("plain_capacitors", netlist), r"polyphase_filter in .* holds no cap_cmim")


@pytest.mark.parametrize("name, ends, message", [("cp", "OP DN", "OP to DN"), ("cn", "ON DP", "ON to DP")])
def test_misplaced_cmim_fails(name, ends, message):
    square = f"x{name} {ends} cap_cmim"
    netlist = stand_in()
    assert square in netlist
    refused(run(f"misplaced_{name}", netlist.replace(square, f"x{name} {ends.split()[0]} VSS cap_cmim")), rf"no cap_cmim from {message}")


def test_garbled_cmim_fails():
    square = f"xcp OP DN cap_cmim w={SIDE:g}u"
    netlist = stand_in()
    assert square in netlist
    refused(run("garbled_cmim", netlist.replace(square, "xcp OP DN cap_cmim w=2O0u")), r"ngspice (exited with|reported)")


@pytest.mark.parametrize("current, passes", [(1.01e-9, True), (0.99e-9, False), (0.0, False), (-1e-6, False)])
def test_resistance_limit(current, passes):
    # 1 V over OPEN_OHM is 1 nA
    assert bench.OPEN_OHM == 1e9
    if passes:
        assert bench.resistance(1.0, current, "dp", "op") == pytest.approx(1.0 / current)
    else:
        with pytest.raises(bench.BenchError, match="no DC path from DP to OP"):
            bench.resistance(1.0, current, "dp", "op")


@pytest.mark.parametrize("farad, passes", [(1.01e-15, True), (0.99e-15, False), (0.0, False), (-1e-13, False)])
def test_capacitance_limit(farad, passes):
    assert bench.NO_FARAD == 1e-15
    if passes:
        assert bench.capacitance(farad, "op", "dn") == farad
    else:
        with pytest.raises(bench.BenchError, match="no cap_cmim from OP to DN"):
            bench.capacitance(farad, "op", "dn")


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------
def test_missing_netlist_fails():
    refused(run("missing_netlist", SIGNOFF_NETLIST=str(RUNS / "missing_netlist" / "absent.spice")), r"SIGNOFF_NETLIST names .* not a file")


def test_unset_netlist_fails():
    refused(run("unset_netlist", SIGNOFF_NETLIST=None), r"SIGNOFF_NETLIST is not set")


@pytest.mark.parametrize("name", ["resistor_pair", "polyphase_filter_resistors"])
def test_netlist_without_subcircuit_fails(name):
    refused(run(f"subcircuit_{name}", stand_in(name=name)), r"holds no subcircuit polyphase_filter")


def test_ngspice_failure_fails():
    netlist = stand_in().replace(f"rp DP OP {R:.12g}", "xrp DP OP nokit_resistor")
    refused(run("ngspice_failure", netlist), r"ngspice (exited with|reported)")


def test_missing_ngspice_fails(tmp_path):
    refused(run("missing_ngspice", python=sys.executable, PATH=str(tmp_path)), r"ngspice is not on PATH")


def test_missing_kit_fails(tmp_path):
    refused(run("missing_kit", PDK_ROOT=str(tmp_path)), r"the kit has no \.spiceinit")


def test_missing_header_fails():
    refused(run("missing_header", SIGNOFF_HEADER=str(RUNS / "missing_header" / "absent.spice")), r"SIGNOFF_HEADER names .* not a file")


SUPPLIES = {"empty": "", "unit": "1.2V", "nan": "nan", "negative": "-1.2"}


@pytest.mark.parametrize("supply", SUPPLIES)
def test_garbled_supply_fails(supply):
    refused(run(f"supply_{supply}", SIGNOFF_VDD=SUPPLIES[supply]), r"SIGNOFF_VDD")


def test_exhausted_search_fails():
    refused(run("exhausted_search", stand_in(rp=2 * R), ["--runs", "1"]), r"did not settle in 1 transients")


# ----------------------------------------------------------------------------
# Lock search on the model's own crossing
# ----------------------------------------------------------------------------
DELAY = 2e-9    # s, a detector delay that moves the lock off eq. (5)


def delayed_crossing(period, run):
    return {"crossing": ppf.crossing_time(period, R, C) + DELAY}


def search():
    """Periods that the delayed search simulates, and the period it returns."""
    periods = []

    def simulate(period, run):
        periods.append(period)
        return delayed_crossing(period, run)

    period, _, used, _ = bench.lock(simulate, R * C)
    assert used == len(periods)
    return periods, period


def test_search_finds_delayed_lock():
    periods, period = search()
    assert len(periods) > 1
    assert abs(period - periods[-1]) <= bench.TOLERANCE * periods[-1]
    assert ppf.crossing_time(period, R, C) + DELAY == pytest.approx(period / 4, rel=1e-6)

    # eq. (5)'s period moves by 4.62 times the delay
    gain = ppf.timing_gain(period, R, C)
    assert period - ppf.lock_period(R, C) == pytest.approx(DELAY / (0.25 - gain), rel=1e-2)


def test_search_stops_at_its_count():
    used = len(search()[0])
    bench.lock(delayed_crossing, R * C, runs=used)
    with pytest.raises(bench.BenchError, match=f"did not settle in {used - 1} transients"):
        bench.lock(delayed_crossing, R * C, runs=used - 1)


def test_search_stops_at_its_tolerance():
    # the step after the last run but one decides whether that run ends the search
    periods, _ = search()
    step = abs(periods[-1] - periods[-2]) / periods[-2]
    shorter = len(periods) - 1
    assert bench.lock(delayed_crossing, R * C, runs=shorter, tolerance=step * 1.01)[2] == shorter
    with pytest.raises(bench.BenchError, match=f"did not settle in {shorter} transients"):
        bench.lock(delayed_crossing, R * C, runs=shorter, tolerance=step * 0.99)


# ----------------------------------------------------------------------------
# Waveform measures
# ----------------------------------------------------------------------------
TIMES = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]


@pytest.mark.parametrize("errors, expected", [
    ([0.5, -1.0], -1.0),
    ([-1.0, 0.5], -1.0),
    ([1.0, -0.5], 1.0),
    ([-0.5, 1.0], 1.0),
])
def test_worst_takes_greatest_magnitude(errors, expected):
    assert bench.worst(errors) == expected


@pytest.mark.parametrize("values", [[0.0, 2.0, 1.0, -1.0, 0.5, 0.0], [0.0, -1.0, 1.0, 2.0, 0.5, 0.0]])
def test_peak_to_peak_in_either_order(values):
    assert bench.peak_to_peak(TIMES, values, 0.0, 5.0) == pytest.approx(3.0)


def test_peak_to_peak_interpolates_window_ends():
    assert bench.peak_to_peak(TIMES, [0.0, 2.0, 1.0, -1.0, 0.5, 0.0], 1.5, 2.5) == pytest.approx(1.5)


def test_rising_zero_takes_first_rise():
    values = [1.0, -1.0, 1.0, -1.0, 3.0, 1.0]
    assert bench.rising_zero(TIMES, values, 0.0, 5.0) == pytest.approx(1.5)
    assert bench.rising_zero(TIMES, values, 2.0, 5.0) == pytest.approx(3.25)


def test_rising_zero_ignores_falling_crossing():
    with pytest.raises(bench.BenchError, match="does not rise through zero"):
        bench.rising_zero(TIMES, [1.0, 0.5, -0.5, -1.0, -2.0, -3.0], 0.0, 5.0)


@pytest.mark.parametrize("start, stop", [(-0.1, 5.0), (0.0, 5.1), (3.0, 2.0)])
def test_window_outside_run_fails(start, stop):
    with pytest.raises(bench.BenchError, match="lies outside"):
        bench.integral(TIMES, [1.0] * 6, start, stop)


def test_integral_of_ramp():
    assert bench.integral(TIMES, TIMES, 1.0, 3.5) == pytest.approx((3.5**2 - 1.0) / 2)


def all_pass(rc, frequencies):
    response = [(1 - 2j * math.pi * f * rc) / (1 + 2j * math.pi * f * rc) for f in frequencies]
    return [value.real for value in response], [value.imag for value in response]


def sweep():
    return [1e3 * 10 ** (index / bench.AC_POINTS) for index in range(7 * bench.AC_POINTS + 1)]


def test_phase_crossing_of_all_pass():
    frequencies = sweep()
    frequency = bench.phase_crossing(frequencies, *all_pass(R * C, frequencies))
    assert 1 / (2 * math.pi * frequency) == pytest.approx(R * C, rel=1e-5)


def test_phase_crossing_takes_lowest():
    # falls through -90 degrees between 1 and 2 Hz and again between 3 and 4 Hz
    frequencies = [1.0, 2.0, 3.0, 4.0, 5.0]
    phases = [math.radians(degrees) for degrees in (0, -100, -80, -120, -130)]
    frequency = bench.phase_crossing(frequencies, [math.cos(phase) for phase in phases], [math.sin(phase) for phase in phases])
    assert frequency == pytest.approx(2**0.9)


def test_phase_crossing_of_swapped_outputs_fails():
    frequencies = sweep()
    real, imaginary = all_pass(R * C, frequencies)
    with pytest.raises(bench.BenchError, match="does not reach -90 degrees"):
        bench.phase_crossing(frequencies, [-value for value in real], [-value for value in imaginary])


GARBLES = {
    "nan": " 1.0e-09  nan  2.0\n",
    "letter": " 1.0e-09  1.2O  2.0\n",
    "short": " 1.0e-09  1.2\n",
    "long": " 1.0e-09  1.2  2.0  3.0\n",
}


@pytest.mark.parametrize("garble", GARBLES)
def test_garbled_data_fails(garble, tmp_path):
    data = tmp_path / "tran.data"
    good = " time  v(op)  v(on)\n 0.0  0.1  1.1\n 5.0e-10  0.2  1.0\n"
    data.write_text(good)
    assert bench.read_columns(data)["v(on)"] == [1.1, 1.0]
    data.write_text(good + GARBLES[garble])
    with pytest.raises(bench.BenchError):
        bench.read_columns(data)


@pytest.mark.parametrize("text", ["", " time  v(op)\n", " time  time\n 0.0  0.0\n 1.0  1.0\n"], ids=["empty", "header_only", "twice"])
def test_short_or_doubled_data_fails(text, tmp_path):
    data = tmp_path / "tran.data"
    data.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.read_columns(data)


@pytest.mark.parametrize("text, passes", [
    (" a_dp  i(va_op)\n 1.2  7.5e-06\n", True),
    (" a_dp  i(va_op)\n", False),
    (" a_dp  i(va_op)\n 1.2  7.5e-O6\n", False),
    (" a_dp  i(va_op)\n 1.2  nan\n", False),
], ids=["one_row", "header_only", "letter", "nan"])
def test_operating_point_data(text, passes, tmp_path):
    data = tmp_path / "dc.data"
    data.write_text(text)
    if passes:
        assert bench.read_columns(data, rows=1)["i(va_op)"] == [7.5e-06]
    else:
        with pytest.raises(bench.BenchError):
            bench.read_columns(data, rows=1)
