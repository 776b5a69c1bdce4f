# ----------------------------------------------------------------------------
# test_ppf_model.py   closed-form PPF model against a transient
# ----------------------------------------------------------------------------
import math

import numpy
import pytest

from tafloc.models import ppf

R        = 80e3      # ohm
C        = 0.6e-12   # F
V_A      = 1.2       # V
LOCK     = ppf.lock_period(R, C)

PERIODS  = 40        # from rest, enough to settle at 1.5 RC
STEPS    = 4000      # per period, even so that both edges fall on the grid

# Limits of the comparison, about a thousand times the integration error
VOLTAGE  = 1e-4 * V_A
TIME     = 1e-5      # of the period
RELATIVE = 1e-4      # of a current or slope


# ----------------------------------------------------------------------------
# Transient of the lumped network
# ----------------------------------------------------------------------------
def square_wave(count):
    """DP and DN just after each of COUNT grid points, DP high for the first half of each period."""
    high = (numpy.arange(count) % STEPS) < STEPS // 2
    dp = numpy.where(high, V_A, 0.0)
    return dp, V_A - dp


def simulate(period, r=R, c=C):
    """Integrate the two-node network from rest by the trapezoidal rule.

    The states are the capacitor charges, which are continuous through the
    drive edges. Return the time, OP, ON and the mean supply current over
    the last period.
    """
    step = period / STEPS
    time = numpy.arange(PERIODS * STEPS + 1) * step
    dp, dn = square_wave(time.size)
    factor = step / (2.0 * r * c)
    keep = (1.0 - factor) / (1.0 + factor)
    gain = 2.0 * factor * c / (1.0 + factor)

    # P: R from DP to OP, C from OP to DN. N: R from DN to ON, C from ON to DP.
    # The loop runs on Python floats because numpy scalars are slower here.
    charge_p, charge_n = [0.0], [0.0]
    for drive in (dp - dn)[:-1].tolist():
        charge_p.append(keep * charge_p[-1] + gain * drive)
        charge_n.append(keep * charge_n[-1] - gain * drive)
    charge_p, charge_n = numpy.array(charge_p), numpy.array(charge_n)
    op = dn + charge_p / c
    on = dp + charge_n / c

    # Supply charge of the last period
    last = slice((PERIODS - 1) * STEPS, PERIODS * STEPS)
    middle_p = dn[last] + 0.5 * (charge_p[last] + charge_p[1:][last]) / c
    middle_n = dp[last] + 0.5 * (charge_n[last] + charge_n[1:][last]) / c
    rise_p = numpy.diff(charge_p)[last]
    rise_n = numpy.diff(charge_n)[last]
    from_dp = step * (dp[last] - middle_p) / r - rise_n
    from_dn = step * (dn[last] - middle_n) / r - rise_p
    charge = numpy.where(dp[last] > 0.0, from_dp, 0.0) + numpy.where(dn[last] > 0.0, from_dn, 0.0)

    # Times of the last period are rebuilt from the grid index, so that the
    # edge samples fall exactly on T/2 and T and the model sees them as after the edge.
    shown = slice((PERIODS - 1) * STEPS, PERIODS * STEPS + 1)
    local = numpy.arange(STEPS + 1) / STEPS * period
    return local, op[shown], on[shown], charge.sum() / period


def rising_crossings(time, difference):
    """Interpolated times and slopes where DIFFERENCE rises through zero between samples."""
    found = []
    gradient = numpy.gradient(difference, time)
    for index in numpy.flatnonzero((difference[:-1] < 0.0) & (difference[1:] >= 0.0)):
        step = time[index + 1] - time[index]
        secant = (difference[index + 1] - difference[index]) / step
        fraction = -difference[index] / (secant * step)
        slope = (1.0 - fraction) * gradient[index] + fraction * gradient[index + 1]
        found.append((time[index] + fraction * step, slope))
    return found


@pytest.fixture(scope="module", params=[1.0, 0.9, 1.1], ids=["lock", "lock-10%", "lock+10%"])
def transient(request):
    period = request.param * LOCK
    return (period, *simulate(period))


# ----------------------------------------------------------------------------
# Closed forms against the transient
# ----------------------------------------------------------------------------
def model_waveform(time, period, r=R, c=C, shift=0.0):
    return numpy.array([ppf.steady_state(t + shift, period, r, c, V_A) for t in time])


def test_waveforms_match(transient):
    period, time, op, on, _ = transient
    assert numpy.abs(op - model_waveform(time, period)).max() < VOLTAGE
    assert numpy.abs(on - model_waveform(time, period, shift=0.5 * period)).max() < VOLTAGE
    assert numpy.abs(op + on - V_A).max() < VOLTAGE


def test_swapped_outputs_would_fail(transient):
    period, time, op, on, _ = transient
    assert numpy.abs(op - model_waveform(time, period, shift=0.5 * period)).max() > 100 * VOLTAGE
    assert numpy.abs(on - model_waveform(time, period)).max() > 100 * VOLTAGE


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_wrong_time_constant_would_fail(transient, scale):
    period, time, op, on, current = transient
    wrong_c = scale * C
    assert numpy.abs(op - model_waveform(time, period, c=wrong_c)).max() > 100 * VOLTAGE
    crossing, _ = rising_crossings(time, op - on)[0]
    assert abs(ppf.crossing_time(period, R, wrong_c) - crossing) > 100 * TIME * period
    least, greatest = ppf.peaks(period, R, wrong_c, V_A)
    assert abs(least - op.min()) > 100 * VOLTAGE and abs(greatest - op.max()) > 100 * VOLTAGE
    assert abs(ppf.supply_current(period, R, wrong_c, V_A) / current - 1.0) > 100 * RELATIVE


def test_crossing_matches(transient):
    period, time, op, on, _ = transient
    crossings = rising_crossings(time, op - on)
    assert len(crossings) == 1
    crossing, slope = crossings[0]
    assert abs(ppf.crossing_time(period, R, C) - crossing) < TIME * period
    assert abs(ppf.crossing_slope(period, R, C, V_A) / slope - 1.0) < RELATIVE


def test_swapped_edge_would_fail(transient):
    period, time, op, on, _ = transient
    crossing, _ = rising_crossings(time, op - on)[0]
    after_fall = ppf.crossing_time(period, R, C) + 0.5 * period
    assert abs(after_fall - crossing) > 100 * TIME * period

    # The falling zero comes the same time after the falling edge, so only
    # its sign tells the edges apart.
    falling = rising_crossings(time, on - op)
    assert len(falling) == 1
    assert abs(falling[0][0] - after_fall) < TIME * period


def test_peaks_match(transient):
    period, _, op, on, _ = transient
    least, greatest = ppf.peaks(period, R, C, V_A)
    assert abs(least - op.min()) < VOLTAGE and abs(greatest - op.max()) < VOLTAGE
    assert abs(least - on.min()) < VOLTAGE and abs(greatest - on.max()) < VOLTAGE


def test_supply_current_matches(transient):
    period, _, _, _, current = transient
    assert abs(ppf.supply_current(period, R, C, V_A) / current - 1.0) < RELATIVE


def test_timing_gain_matches_crossing_derivative(transient):
    period = transient[0]
    step = 1e-4 * period
    derivative = (ppf.crossing_time(period + step, R, C) - ppf.crossing_time(period - step, R, C)) / (2.0 * step)
    assert abs(ppf.timing_gain(period, R, C) - derivative) < 1e-7


# ----------------------------------------------------------------------------
# Peaks of either ordering
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("ratio, end_above_start", [(1.5, True), (ppf.LOCK_RATIO, False)])
def test_peaks_in_both_orders(ratio, end_above_start):
    # Below 2 RC ln 3 the value before the DP rising edge lies above the
    # value before the falling edge, and above it the order is reversed.
    period = ratio * R * C
    _, op, _, _ = simulate(period)
    half = STEPS // 2
    assert (op[-2] > op[half - 1]) == end_above_start
    least, greatest = ppf.peaks(period, R, C, V_A)
    assert least < greatest
    assert abs(least - op.min()) < VOLTAGE and abs(greatest - op.max()) < VOLTAGE


# ----------------------------------------------------------------------------
# Printed ratios
# ----------------------------------------------------------------------------
def test_printed_ratios():
    assert ppf.lock_period(R, C) / (R * C) == pytest.approx(5.27, abs=0.005)
    assert ppf.swing(V_A) / V_A == pytest.approx(2.73, abs=0.005)
    assert ppf.crossing_time(LOCK, R, C) == pytest.approx(LOCK / 4.0, rel=1e-12)
    assert ppf.steady_state(LOCK / 4.0, LOCK, R, C, V_A) == pytest.approx(V_A / 2.0, rel=1e-12)
    assert ppf.timing_gain(LOCK, R, C) == pytest.approx(0.0335, abs=5e-5)


def test_lock_peaks_and_swing():
    least, greatest = ppf.peaks(LOCK, R, C, V_A)
    assert least == pytest.approx(-math.sqrt(3.0) / 2.0 * V_A, rel=1e-12)
    assert greatest == pytest.approx((1.0 + math.sqrt(3.0) / 2.0) * V_A, rel=1e-12)
    assert greatest - least == pytest.approx(ppf.swing(V_A), rel=1e-12)


@pytest.mark.parametrize("c", [0.3e-12, 0.6e-12, 1.2e-12])
def test_lock_supply_current(c):
    current = ppf.supply_current(ppf.lock_period(R, c), R, c, V_A)
    assert current * R / V_A == pytest.approx(math.sqrt(3.0) / math.log(2.0 + math.sqrt(3.0)), rel=1e-12)
    assert current * R / V_A == pytest.approx(1.315, abs=5e-4)


def test_steady_state_repeats():
    for t in (0.1 * LOCK, 0.6 * LOCK):
        value = ppf.steady_state(t, LOCK, R, C, V_A)
        for shift in (-3, -1, 1, 7):
            assert ppf.steady_state(t + shift * LOCK, LOCK, R, C, V_A) == pytest.approx(value, abs=1e-9)
    assert ppf.steady_state(-1e-30, LOCK, R, C, V_A) == ppf.steady_state(0.0, LOCK, R, C, V_A)


# ----------------------------------------------------------------------------
# Refused arguments
# ----------------------------------------------------------------------------
CALLS = {
    "lock_period":    (ppf.lock_period,    ("r", "c")),
    "swing":          (ppf.swing,          ("v_a",)),
    "steady_state":   (ppf.steady_state,   ("t", "period", "r", "c", "v_a")),
    "crossing_time":  (ppf.crossing_time,  ("period", "r", "c")),
    "crossing_slope": (ppf.crossing_slope, ("period", "r", "c", "v_a")),
    "peaks":          (ppf.peaks,          ("period", "r", "c", "v_a")),
    "supply_current": (ppf.supply_current, ("period", "r", "c", "v_a")),
    "timing_gain":    (ppf.timing_gain,    ("period", "r", "c")),
}
GOOD = {"t": 0.1 * LOCK, "period": LOCK, "r": R, "c": C, "v_a": V_A}
SIZES = [0.0, -1.0]                                          # any finite time is valid
WRONG = [math.nan, math.inf, -math.inf, None, "80k", True]
CASES = [
    (function, argument, value)
    for function, (_, names) in CALLS.items()
    for argument in names
    for value in (WRONG if argument == "t" else SIZES + WRONG)
]


@pytest.mark.parametrize("function, argument, value", CASES, ids=[f"{f}-{a}-{v}" for f, a, v in CASES])
def test_bad_argument_is_refused(function, argument, value):
    call, names = CALLS[function]
    arguments = {name: GOOD[name] for name in names}
    arguments[argument] = value
    with pytest.raises(ValueError, match=rf"^{argument} "):
        call(**arguments)


@pytest.mark.parametrize("function", ["crossing_time", "crossing_slope", "timing_gain"])
def test_period_without_crossing_is_refused(function):
    call, names = CALLS[function]
    limit = ppf.LEAST_RATIO * R * C
    arguments = {name: GOOD[name] for name in names}
    arguments["period"] = limit
    with pytest.raises(ValueError, match=r"^period .* only at the drive edges"):
        call(**arguments)
    arguments["period"] = 1.001 * limit
    assert call(**arguments) > 0.0


def test_negative_time_is_accepted():
    assert ppf.steady_state(-0.9 * LOCK, LOCK, R, C, V_A) == pytest.approx(
        ppf.steady_state(0.1 * LOCK, LOCK, R, C, V_A), abs=1e-12)
