# ----------------------------------------------------------------------------
# ppf_model.py   lock period and swing of the filter against eq. (5)
# ----------------------------------------------------------------------------
# signoff passes SIGNOFF_HEADER and SIGNOFF_NETLIST as paths of files, which
# the decks include. The header holds the corner's libraries, .temp, .param
# vdd and the seed, and the cell keeps its own name.
#
# swing_error_pct is the worse of OP and ON. drive_ua counts each drive
# source from the middle of its rising edge to the middle of its falling
# edge, which is the charge that a CMOS driver would take from VDD, and
# current pushed back into a high source counts negative.
#
# The drawn figures take resistor A (DP to OP) and B (DN to ON) at DC on the
# whole netlist, and capacitor A (OP to DN) and B (ON to DP) from the cell's
# cap_cmim lines alone, so neither holds the extracted wiring capacitance or
# the rsil bulk capacitance. parasitic_share_pct is the part of the lock
# period that the drawn R and C do not account for.
#
# A filter with OP and ON exchanged has no DC path from DP to OP, no -90
# degree point and no rising crossing, so its run fails instead of printing
# figures.

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tafloc.models import ppf  # noqa: E402
from tafloc.netlist import statements  # noqa: E402

# ----------------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------------
KIT             = "ihp-sg13g2"
CELL            = "polyphase_filter"
SPICEINIT       = "libs.tech/ngspice/.spiceinit"

AC_START_HZ     = 1e3
AC_STOP_HZ      = 1e10
AC_POINTS       = 200       # per decade

# OP peaks at the end of each drive edge and loses its slope times the edge,
# which took 0.36 % off the swing of the lumped filter at edges of T/1000, so
# the edges are ten times shorter.
EDGE            = 1e-4      # rise and fall time of the drive, of T
STEP            = 1e-3      # largest time step, of T
SETTLE_PERIODS  = 2         # simulated ahead of the measured period

SEARCH_RUNS     = 8         # transients of the lock search
TOLERANCE       = 1e-5      # last secant step, of T

# input, output and far plate of each half
HALVES          = {"a": ("dp", "op", "dn"), "b": ("dn", "on", "dp")}
PORTS           = ("dp", "dn", "op", "on")
CMIM            = "cap_cmim"
CMIM_HZ         = 1e6       # cap_cmim reads as a plain capacitor here
OPEN_OHM        = 1e9       # a resistor above this counts as no path
NO_FARAD        = 1e-15     # a capacitance below this counts as no capacitor

FAILURE         = re.compile(r"^\s*error\b|timestep too small|aborted", re.IGNORECASE)


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------
def setting(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def input_file(name):
    path = Path(setting(name))
    if not path.is_file():
        raise BenchError(f"{name} names {path}, which is not a file")
    return path.resolve()


def supply():
    text = setting("SIGNOFF_VDD")
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD = '{text}' is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise BenchError(f"SIGNOFF_VDD = '{text}' is not a positive supply")
    return value


def check_netlist(path):
    if not re.search(rf"^\s*\.subckt\s+{CELL}\b", path.read_text(), re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"{path} holds no subcircuit {CELL}")


def cmim_lines(path):
    """Ports of the cell and its own cap_cmim instance lines."""
    ports, found, inside = None, [], False
    for line in statements(path.read_text()):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == CELL:
            ports, inside = fields[2:], True
        elif inside and keyword == ".ends":
            break
        elif inside and keyword.startswith("x"):
            nodes = [field for field in fields[1:] if "=" not in field]
            if nodes and nodes[-1].lower() == CMIM:
                found.append(line.strip())
    if not found:
        raise BenchError(f"{CELL} in {path} holds no {CMIM}")
    return ports, found


# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------
class Simulator:
    """Writes each deck into the run folder and runs ngspice there."""

    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.header = header
        self.netlist = netlist

        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT
        spiceinit = kit / SPICEINIT
        if not spiceinit.is_file():
            raise BenchError(f"the kit has no .spiceinit at {spiceinit}")
        shutil.copy(spiceinit, folder / ".spiceinit")
        self.environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(kit.parent))

    def run(self, name, circuit, control, output, netlist=None, rows=2):
        deck = [
            f"* {name}   {CELL} against eq. (5)",
            f'.include "{self.header}"',
            f'.include "{netlist or self.netlist}"',
            *circuit,
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            *control,
            ".endc",
            ".end",
            "",
        ]
        (self.folder / f"{name}.sp").write_text("\n".join(deck))
        data = self.folder / output
        data.unlink(missing_ok=True)

        try:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, env=self.environment, capture_output=True, text=True)
        except FileNotFoundError:
            raise BenchError("ngspice is not on PATH") from None
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)

        if result.returncode != 0:
            raise BenchError(f"ngspice exited with {result.returncode} on {name}.sp, see {name}.log")

        # ngspice can report an error in the control section and still exit 0
        errors = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
        if errors:
            raise BenchError(f"ngspice reported '{errors[0]}' on {name}.sp, see {name}.log")
        if not data.is_file():
            raise BenchError(f"{name}.sp wrote no {output}, see {name}.log")
        return read_columns(data, rows)


def read_columns(path, rows=2):
    """Columns of a wrdata file by name, at least ROWS of them, every value a finite number."""
    lines = path.read_text().splitlines()
    if len(lines) < rows + 1:
        raise BenchError(f"{path.name} holds {len(lines)} lines")
    names = lines[0].split()
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise BenchError(f"{path.name} names a column twice: {lines[0]}")

    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise BenchError(f"line {number} of {path.name} holds {len(fields)} values, expected {len(names)}")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise BenchError(f"line {number} of {path.name}: '{field}' is not a number") from None
            if not math.isfinite(value):
                raise BenchError(f"line {number} of {path.name}: {name} is {field}")
            columns[name].append(value)
    return columns


# ----------------------------------------------------------------------------
# Waveform measures
# ----------------------------------------------------------------------------
def window(times, values, start, stop):
    """Samples inside [start, stop], with both ends interpolated."""
    if not times:
        raise BenchError("the transient holds no time points")
    if start < times[0] or stop > times[-1] or stop <= start:
        raise BenchError(f"window {start:.6e} to {stop:.6e} s lies outside the simulated {times[0]:.6e} to {times[-1]:.6e} s")
    inside = [(instant, value) for instant, value in zip(times, values) if start < instant < stop]
    return [(start, interpolate(times, values, start)), *inside, (stop, interpolate(times, values, stop))]


def interpolate(times, values, at):
    for index in range(1, len(times)):
        if times[index] >= at:
            earlier, later = times[index - 1], times[index]
            if later == earlier:
                return values[index]
            share = (at - earlier) / (later - earlier)
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise BenchError(f"{at:.6e} s lies after the simulated time")


def rising_zero(times, values, start, stop):
    """First time in [start, stop] at which the values rise through zero."""
    samples = window(times, values, start, stop)
    for (earlier, low), (later, high) in zip(samples, samples[1:]):
        if low < 0 <= high:
            return earlier + (later - earlier) * -low / (high - low)
    raise BenchError(f"OP - ON does not rise through zero between {start:.6e} and {stop:.6e} s")


def peak_to_peak(times, values, start, stop):
    levels = [value for _, value in window(times, values, start, stop)]
    return max(levels) - min(levels)


def integral(times, values, start, stop):
    samples = window(times, values, start, stop)
    return sum((later - earlier) * (low + high) / 2 for (earlier, low), (later, high) in zip(samples, samples[1:]))


def phase_crossing(frequencies, real, imaginary):
    """Lowest frequency at which the phase, unwrapped from the first point, falls through -90 degrees."""
    phases = []
    for re_part, im_part in zip(real, imaginary):
        phase = math.atan2(im_part, re_part)
        if phases:
            phase += 2 * math.pi * round((phases[-1] - phase) / (2 * math.pi))
        phases.append(phase)

    target = -math.pi / 2
    for index in range(1, len(phases)):
        if phases[index - 1] > target >= phases[index]:
            share = (phases[index - 1] - target) / (phases[index - 1] - phases[index])
            low, high = math.log(frequencies[index - 1]), math.log(frequencies[index])
            return math.exp(low + share * (high - low))
    raise BenchError(f"the phase of OP - ON does not reach -90 degrees between {frequencies[0]:.3e} and {frequencies[-1]:.3e} Hz")


def worst(errors):
    """The error of greatest magnitude."""
    return max(errors, key=abs)


# ----------------------------------------------------------------------------
# RC from the -90 degree frequency
# ----------------------------------------------------------------------------
def time_constant(simulator, v_a):
    # Both drives sit at V_A/2, the mean of the square wave
    circuit = [
        f"vdp dp 0 dc {v_a / 2:.12g} ac 0.5",
        f"vdn dn 0 dc {v_a / 2:.12g} ac 0.5 180",
        f"xdut dp dn op on 0 {CELL}",
    ]
    control = [
        "save v(op) v(on)",
        f"ac dec {AC_POINTS} {AC_START_HZ:g} {AC_STOP_HZ:g}",
        "let difference_re = real(v(op) - v(on))",
        "let difference_im = imag(v(op) - v(on))",
        "wrdata ac.data difference_re difference_im",
    ]
    columns = simulator.run("ac", circuit, control, "ac.data")
    frequency = phase_crossing(columns["frequency"], columns["difference_re"], columns["difference_im"])
    return 1 / (2 * math.pi * frequency)


# ----------------------------------------------------------------------------
# Drawn resistors and capacitors
# ----------------------------------------------------------------------------
def instance(half, cell):
    return f"x{half} {' '.join(f'{half}_{port}' for port in PORTS)} 0 {cell}"


def resistance(volts, current, start, end):
    if not current > volts / OPEN_OHM:
        raise BenchError(f"no DC path from {start.upper()} to {end.upper()}: {current:.3e} A at {volts:g} V, less than {OPEN_OHM:.0e} ohm would carry")
    return volts / current


def capacitance(farad, end, plate):
    if not farad >= NO_FARAD:
        raise BenchError(f"no {CMIM} from {end.upper()} to {plate.upper()}: {farad:.3e} F, less than {NO_FARAD:.0e} F")
    return farad


def resistances(simulator, v_a):
    """DC resistance of A and B on the whole netlist, in ohm."""
    # One copy of the filter per half. Its input steps to V_A, every other
    # port is held at V_A/2, the operating point of the AC analysis, and the
    # held output takes the resistor's current. The rsil bias dependence
    # moved this by less than 1e-6 over the swing.
    circuit = []
    for half, (start, _, _) in HALVES.items():
        for port in PORTS:
            circuit.append(f"v{half}_{port} {half}_{port} 0 dc {v_a if port == start else v_a / 2:.12g}")
        circuit.append(instance(half, CELL))
    currents = [f"i(v{half}_{end})" for half, (_, end, _) in HALVES.items()]
    columns = simulator.run("dc", circuit, ["op", f"wrdata dc.data {' '.join(currents)}"], "dc.data", rows=1)
    return {half: resistance(v_a / 2, columns[f"i(v{half}_{end})"][0], start, end) for half, (start, end, _) in HALVES.items()}


def capacitances(simulator, netlist):
    """Capacitance of A and B from the cell's cap_cmim lines alone, in F."""
    ports, lines = cmim_lines(netlist)
    cell = f"{CELL}_{CMIM}"
    plates = simulator.folder / f"{CMIM}.spice"
    plates.write_text("\n".join([f"* {CMIM} lines of {CELL} in {netlist}", f".subckt {cell} {' '.join(ports)}", *lines, f".ends {cell}", ""]))

    # Each output is driven by 1 V AC with every other port held, so the far
    # plate's source carries j 2 pi f C
    circuit = []
    for half, (_, end, _) in HALVES.items():
        for port in PORTS:
            circuit.append(f"v{half}_{port} {half}_{port} 0 dc 0 ac {1 if port == end else 0}")
        circuit.append(instance(half, cell))
    control = [
        f"ac lin 1 {CMIM_HZ:g} {CMIM_HZ:g}",
        *(f"let current_{half} = imag(i(v{half}_{plate}))" for half, (_, _, plate) in HALVES.items()),
        f"wrdata {CMIM}.data {' '.join(f'current_{half}' for half in HALVES)}",
    ]
    columns = simulator.run(CMIM, circuit, control, f"{CMIM}.data", netlist=plates, rows=1)
    return {half: capacitance(columns[f"current_{half}"][0] / (2 * math.pi * CMIM_HZ), end, plate) for half, (_, end, plate) in HALVES.items()}


# ----------------------------------------------------------------------------
# Square-wave transient
# ----------------------------------------------------------------------------
def transient(simulator, name, period, rc, v_a, settle):
    """Crossing time, OP and ON swings and drive current of the period after SETTLE periods."""
    edge = EDGE * period
    step = STEP * period
    start = settle * period
    stop = start + period + 2 * edge

    # DP rises at t = 0. Just before that edge OP lies V_A above its eq. (5)
    # value after it, because OP follows DN through its capacitor. The model
    # depends on RC alone, which is passed as r with c = 1.
    op_before = ppf.steady_state(0.0, period, rc, 1.0, v_a) + v_a
    circuit = [
        f"vdp dp 0 pulse(0 {v_a:.12g} 0 {edge:.12g} {edge:.12g} {period / 2 - edge:.12g} {period:.12g})",
        f"vdn dn 0 pulse({v_a:.12g} 0 0 {edge:.12g} {edge:.12g} {period / 2 - edge:.12g} {period:.12g})",
        f"xdut dp dn op on 0 {CELL}",
        f".ic v(op)={op_before:.12g} v(on)={v_a - op_before:.12g}",
    ]
    control = [
        "save v(op) v(on) i(vdp) i(vdn)",
        f"tran {step:.12g} {stop:.12g} {start:.12g} {step:.12g}",
        "let difference = v(op) - v(on)",
        "wrdata tran.data v(op) v(on) difference i(vdp) i(vdn)",
    ]
    columns = simulator.run(name, circuit, control, "tran.data")
    times = columns["time"]

    rise = start + edge / 2
    fall = rise + period / 2
    crossing = rising_zero(times, columns["difference"], rise, fall) - rise
    swings = [peak_to_peak(times, columns[node], rise, rise + period) for node in ("v(op)", "v(on)")]

    # A source delivers current out of its positive node, so i() is negative
    charge = -integral(times, columns["i(vdp)"], rise, fall) - integral(times, columns["i(vdn)"], fall, fall + period / 2)
    return {"crossing": crossing, "swings": swings, "current": charge / period}


# ----------------------------------------------------------------------------
# Lock search
# ----------------------------------------------------------------------------
def lock(simulate, rc, runs=SEARCH_RUNS, tolerance=TOLERANCE):
    """Secant search from eq. (5)'s period for the period whose crossing sits at T/4.

    SIMULATE(period, run) returns the measures of one transient. Returns the
    period, those measures, the number of runs and the last secant step.
    """
    period = ppf.LOCK_RATIO * rc
    previous = None
    for run in range(1, runs + 1):
        found = simulate(period, run)
        error = found["crossing"] - period / 4

        # The first step takes the model's slope, later ones the secant
        if previous and error != previous[1]:
            slope = (error - previous[1]) / (period - previous[0])
        else:
            slope = ppf.timing_gain(period, rc, 1.0) - 0.25
        change = -error / slope

        # The last transient's swing and current stand for the lock, as its
        # period lies within the tolerance of the secant's root
        if abs(change) <= tolerance * period:
            return period + change, found, run, change
        previous = (period, error)
        period += change
    raise BenchError(f"the lock search did not settle in {runs} transients, its last step was {change / (period - change):.2e} of T")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def measure(folder, header, netlist, v_a, settle, runs):
    simulator = Simulator(folder, header, netlist)
    ohms = resistances(simulator, v_a)
    farads = capacitances(simulator, netlist)
    rc = time_constant(simulator, v_a)

    def simulate(period, run):
        return transient(simulator, f"tran_{run}", period, rc, v_a, settle)

    period, found, used, change = lock(simulate, rc, runs)

    swing = ppf.swing(v_a)
    op_error, on_error = (100 * (level / swing - 1) for level in found["swings"])
    figures = {
        "rc_ns": rc * 1e9,
        "period_ns": period * 1e9,
        "period_error_pct": 100 * (period / (ppf.LOCK_RATIO * rc) - 1),
        "swing_error_pct": worst([op_error, on_error]),
        "op_swing_error_pct": op_error,
        "on_swing_error_pct": on_error,
        "drive_ua": found["current"] * 1e6,
    }

    # drawn parts, the means of both halves
    r, c = (sum(values.values()) / len(values) for values in (ohms, farads))
    drawn_period = ppf.LOCK_RATIO * r * c
    figures.update({
        "drawn_r_kohm": r * 1e-3,
        "drawn_c_ff": c * 1e15,
        "drawn_period_ns": drawn_period * 1e9,
        "parasitic_share_pct": 100 * (period / drawn_period - 1),
        **{f"drawn_r_{half}_kohm": value * 1e-3 for half, value in ohms.items()},
        **{f"drawn_c_{half}_ff": value * 1e15 for half, value in farads.items()},
    })
    notes = [
        f"{used} of {runs} transients in the lock search, last secant step {change / period:.2e} of T",
        f"edges {EDGE * period * 1e9:.4g} ns, largest step {STEP * period * 1e9:.4g} ns, {settle} periods settled",
    ]
    return figures, notes


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--settle", type=int, default=SETTLE_PERIODS, help="periods simulated ahead of the measured one")
    parser.add_argument("--runs", type=int, default=SEARCH_RUNS, help="transients that the lock search may take")
    options = parser.parse_args(arguments)
    started = time.monotonic()

    try:
        if options.settle < 0 or options.runs < 1:
            raise BenchError(f"--settle {options.settle} --runs {options.runs}: expected 0 or more periods and at least one run")
        folder = Path(setting("SIGNOFF_DIR"))
        if not folder.is_dir():
            raise BenchError(f"SIGNOFF_DIR names {folder}, which is not a folder")
        header, netlist = input_file("SIGNOFF_HEADER"), input_file("SIGNOFF_NETLIST")
        check_netlist(netlist)
        figures, notes = measure(folder.resolve(), header, netlist, supply(), options.settle, options.runs)
    except (BenchError, ValueError, OSError) as problem:
        print(f"ppf_model: {problem}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"# {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.6e}")
    print(f"run_s = {time.monotonic() - started:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
