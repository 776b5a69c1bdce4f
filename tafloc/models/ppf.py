# ----------------------------------------------------------------------------
# ppf.py   periodic steady state of the RC poly-phase filter
# ----------------------------------------------------------------------------
# Times run from the rising edge of DP, and a value at a drive edge is the
# one just after it. Standard library only, because the ppf_model bench
# imports this module under the system python3.

import math
import numbers

# ----------------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------------
ROOT_THREE    = math.sqrt(3.0)
LOCK_RATIO    = 4.0 * math.log(2.0 + ROOT_THREE)    # T / RC at lock, about 5.27
SWING_RATIO   = 1.0 + ROOT_THREE                    # swing / V_A at lock, about 2.73
LEAST_RATIO   = 2.0 * math.log(3.0)                 # T / RC below which d has no crossing


# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------
def number(name, value):
    """Return VALUE as a float, or raise ValueError naming it unless it is a finite number."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, not {value!r}")
    return value


def positive(name, value):
    """Return VALUE as a float, or raise ValueError naming it unless it is finite and above zero."""
    value = number(name, value)
    if value <= 0.0:
        raise ValueError(f"{name} must be above zero, not {value!r}")
    return value


def half_decay(period, r, c):
    """Return RC and e^(-T/2RC), the decay of either output over half a period."""
    period = positive("period", period)
    time_constant = positive("r", r) * positive("c", c)
    return time_constant, math.exp(-0.5 * period / time_constant)


def crossing_decay(period, r, c):
    """Like half_decay, but refuse a period at which d changes sign only at the drive edges."""
    period = positive("period", period)
    time_constant, decay = half_decay(period, r, c)
    if period <= LEAST_RATIO * time_constant:
        raise ValueError(
            f"period {period!r} s is not above 2 RC ln 3 = {LEAST_RATIO * time_constant!r} s, "
            "so d changes sign only at the drive edges"
        )
    return time_constant, decay


# ----------------------------------------------------------------------------
# Lock point
# ----------------------------------------------------------------------------
def lock_period(r, c):
    """Drive period at which d crosses zero exactly T/4 after the DP rising edge."""
    return LOCK_RATIO * positive("r", r) * positive("c", c)


def swing(v_a):
    """Peak-to-peak swing of either output at the lock period."""
    return SWING_RATIO * positive("v_a", v_a)


# ----------------------------------------------------------------------------
# Waveform
# ----------------------------------------------------------------------------
def steady_state(t, period, r, c, v_a):
    """OP at time t in the periodic steady state, eq. (5) with a 50 % duty cycle.

    ON is the same waveform half a period later, and OP + ON = V_A.
    """
    t = number("t", t)
    period = positive("period", period)
    time_constant, decay = half_decay(period, r, c)
    v_a = positive("v_a", v_a)

    # Python's modulo can return the period itself for a tiny negative t
    phase = t % period
    if phase >= period:
        phase = 0.0

    # Both halves are written in decaying exponentials, so that the long
    # periods of a lock search cannot overflow as e^(T/RC) of eq. (5) would.
    half = 0.5 * period
    if phase < half:
        return v_a * (1.0 - 2.0 * math.exp(-phase / time_constant) / (1.0 + decay))
    return 2.0 * v_a * math.exp(-(phase - half) / time_constant) / (1.0 + decay)


def peaks(period, r, c, v_a):
    """(least, greatest) of OP in the periodic steady state."""
    _, decay = half_decay(period, r, c)
    v_a = positive("v_a", v_a)

    # Segment ends
    after_rise = -v_a * (1.0 - decay) / (1.0 + decay)
    before_fall = -after_rise
    after_fall = v_a - after_rise
    before_rise = v_a + after_rise

    # Each half is a single exponential, so its extremes sit at its ends
    ends = (after_rise, before_fall, after_fall, before_rise)
    return min(ends), max(ends)


# ----------------------------------------------------------------------------
# Crossing
# ----------------------------------------------------------------------------
def crossing_time(period, r, c):
    """Time after the DP rising edge at which d = OP - ON rises through zero.

    d falls through zero half a period later.
    """
    time_constant, decay = crossing_decay(period, r, c)
    return time_constant * math.log(4.0 / (1.0 + decay))


def crossing_slope(period, r, c, v_a):
    """Slope of d = OP - ON at its rising zero, in V/s."""
    # At the crossing OP sits at V_A/2, so both resistors carry V_A/2R
    # whatever the period, and only the check of the period is needed.
    time_constant, _ = crossing_decay(period, r, c)
    return positive("v_a", v_a) / time_constant


def timing_gain(period, r, c):
    """Derivative of the crossing time by the period."""
    _, decay = crossing_decay(period, r, c)
    return 0.5 * decay / (1.0 + decay)


# ----------------------------------------------------------------------------
# Supply
# ----------------------------------------------------------------------------
def supply_current(period, r, c, v_a):
    """Mean supply current of ideal drivers that source each drive node while it is at V_A."""
    _, decay = half_decay(period, r, c)
    v_a = positive("v_a", v_a)
    c = positive("c", c)

    # With OP + ON = V_A, the high node carries the resistor current of its
    # own half and an equal displacement current into the other half's
    # capacitor. No charge moves at the edges themselves, because each
    # capacitor is the only one on its output node.
    charge = 4.0 * c * v_a * (1.0 - decay) / (1.0 + decay)
    return 2.0 * charge / float(period)
