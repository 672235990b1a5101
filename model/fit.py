"""Fits of the model bench"""

import math

import numpy

DAC_STEP = 0.05
MID_CODE = 16
BITS = 5


class FitError(ValueError):
    """A fit that has no trustworthy answer."""


def crossings(time, signal, level, rising=True, start=-math.inf, stop=math.inf):
    """Times at which a signal crosses a level in one direction, interpolated between samples."""
    time = numpy.asarray(time, float)
    above = numpy.asarray(signal, float) - level
    if rising:
        index = numpy.nonzero((above[:-1] < 0) & (above[1:] >= 0))[0]
    else:
        index = numpy.nonzero((above[:-1] > 0) & (above[1:] <= 0))[0]
    share = above[index] / (above[index] - above[index + 1])
    found = time[index] + share * (time[index + 1] - time[index])
    return found[(found >= start) & (found <= stop)]


def first_crossing(time, signal, level, rising, start, stop, what):
    """The first crossing inside a window, which must exist."""
    found = crossings(time, signal, level, rising, start, stop)
    if found.size == 0:
        edge = "rise" if rising else "fall"
        raise FitError(f"{what}: no {edge} through {level:.4g} between {start:.4g} and {stop:.4g} s")
    return float(found[0])


def mean_between(time, signal, start, stop, what):
    """Time average of a signal over a window that holds samples."""
    time = numpy.asarray(time, float)
    inside = (time >= start) & (time <= stop)
    if numpy.count_nonzero(inside) < 2:
        raise FitError(f"{what}: fewer than two samples between {start:.4g} and {stop:.4g} s")
    span = time[inside][-1] - time[inside][0]
    return float(numpy.trapezoid(numpy.asarray(signal, float)[inside], time[inside]) / span)


def value_at(time, signal, when):
    """Signal interpolated at one time inside the record."""
    time = numpy.asarray(time, float)
    if not time[0] <= when <= time[-1]:
        raise FitError(f"{when:.4g} s lies outside the record")
    return float(numpy.interp(when, time, signal))


# static transfer

def transfer_knots(units, volts):
    """Knots of the static transfer, sorted; the output must fall as the input current rises."""
    units = numpy.asarray(units, float)
    volts = numpy.asarray(volts, float)
    order = numpy.argsort(units)
    units, volts = units[order], volts[order]
    if units.size < 3 or numpy.any(numpy.diff(units) <= 0):
        raise FitError(f"the transfer needs three or more distinct input levels, got {units.tolist()}")
    if numpy.any(numpy.diff(volts) >= 0):
        raise FitError(f"OUT_MAIN does not fall as the input current rises: {volts.tolist()}")
    return units, volts


def transfer(x, knots):
    """Piecewise-linear transfer through the knots, extended by the end segments, as the model has it."""
    units, volts = knots
    x = numpy.asarray(x, float)
    segment = numpy.clip(numpy.searchsorted(units, x, side="right") - 1, 0, units.size - 2)
    share = (x - units[segment]) / (units[segment + 1] - units[segment])
    result = volts[segment] + share * (volts[segment + 1] - volts[segment])
    return float(result) if result.ndim == 0 else result


def inverse_transfer(v, knots):
    """Input current in units that gives an output level, on the same segments."""
    units, volts = knots
    order = numpy.argsort(volts)
    upward = (volts[order], units[order])
    return transfer(v, upward)


def chord_kohm(idle_v, one_v, unit_a):
    """Transimpedance of the 1 u chord in kOhm."""
    if unit_a <= 0:
        raise FitError(f"the unit current is not positive: {unit_a:g} A")
    return (idle_v - one_v) / unit_a / 1e3


# replicas and the trim search

def replica_units(code, threshold, offset):
    """Replica input current in main-input units at a trim code."""
    return threshold + (code - MID_CODE) * DAC_STEP + offset


def replica_offset(volts, code, threshold, knots):
    """Offset in units that puts the replica's output level on the main transfer at its code."""
    return inverse_transfer(volts, knots) - replica_units(code, threshold, 0.0)


def search_code(reference_below):
    """Binary search from the most significant bit: a trial bit stays set while the reference lies below
    the calibration current, as the calibration logic does it."""
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if reference_below(trial):
            code = trial
    return code


# second-order section

def second_order_step(time, omega0, zeta):
    """Unit step response of omega0^2 / (s^2 + 2 zeta omega0 s + omega0^2), zero before time 0."""
    time = numpy.asarray(time, float)
    t = numpy.maximum(time, 0.0) * omega0
    if abs(zeta - 1.0) < 1e-6:
        response = 1.0 - numpy.exp(-t) * (1.0 + t)
    elif zeta < 1.0:
        damped = math.sqrt(1.0 - zeta * zeta)
        response = 1.0 - numpy.exp(-zeta * t) * (numpy.cos(damped * t) + zeta / damped * numpy.sin(damped * t))
    else:
        root = math.sqrt(zeta * zeta - 1.0)
        fast, slow = -zeta - root, -zeta + root
        response = 1.0 - (fast * numpy.exp(slow * t) - slow * numpy.exp(fast * t)) / (fast - slow)
    return numpy.where(time > 0, response, 0.0)


def _levenberg_marquardt(residual, start, iterations=200):
    """Least squares by Levenberg-Marquardt with a numerical Jacobian."""
    params = numpy.array(start, float)
    error = residual(params)
    cost = float(error @ error)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = numpy.empty((error.size, params.size))
        for column in range(params.size):
            step = 1e-6 * max(abs(params[column]), 1e-3)
            moved = params.copy()
            moved[column] += step
            jacobian[:, column] = (residual(moved) - error) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        improved = False
        while damping < 1e12:
            change = numpy.linalg.solve(normal + damping * numpy.diag(numpy.diag(normal) + 1e-30), -gradient)
            trial = params + change
            trial_error = residual(trial)
            trial_cost = float(trial_error @ trial_error)
            if numpy.isfinite(trial_cost) and trial_cost < cost:
                params, error, cost = trial, trial_error, trial_cost
                damping = max(damping / 3.0, 1e-12)
                improved = True
                break
            damping *= 4.0
        if not improved or numpy.max(numpy.abs(change) / (numpy.abs(params) + 1e-12)) < 1e-9:
            break
    return params, cost


def fit_second_order(time, signal, before, after, start_guess, free_height=False):
    """omega0, zeta and the start time of a step from level 'before' towards 'after' in a sampled signal.

    With free_height the height of the step is fitted too, for a record that ends before a slow tail
    has settled. Returns a dict with omega0 (rad/s), zeta, start (s), height (share of after - before)
    and rms (share of the step)."""
    time = numpy.asarray(time, float)
    step = after - before
    if step == 0:
        raise FitError("the step has no height")
    normalised = (numpy.asarray(signal, float) - before) / step
    scale = 1e-9

    def residual(params):
        if not (-20 < params[0] < 20 and 0.05 < params[1] < 20):
            return numpy.full(time.size, 1e3)
        omega0, zeta, start = math.exp(params[0]) / scale, params[1], params[2] * scale
        height = params[3] if free_height else 1.0
        return height * second_order_step(time - start, omega0, zeta) - normalised

    rise = crossings(time, normalised, 0.9, True, start_guess)
    settle = (rise[0] - start_guess) if rise.size else 1e-9
    best = None
    for zeta in (0.5, 0.7, 0.9, 1.2, 2.0):
        for factor in (0.5, 1.0, 2.0):
            omega0 = factor * 2.5 / max(settle, 1e-12)
            start = [math.log(omega0 * scale), zeta, start_guess / scale, 1.0]
            params, cost = _levenberg_marquardt(residual, start)
            if best is None or cost < best[1]:
                best = (params, cost)
    params, cost = best
    rms = math.sqrt(cost / time.size)
    if rms > 0.02:
        raise FitError(f"a second-order step fits the response only to {rms:.3f} of its height")
    return {"omega0": math.exp(params[0]) / scale, "zeta": float(params[1]), "start": float(params[2] * scale),
            "height": float(params[3]) if free_height else 1.0, "rms": rms}


# comparator delay

def fit_delay(overdrive, delay):
    """t0 and k of delay = t0 + k / |overdrive| by least squares; t0 is held at zero if it comes out negative."""
    inverse = 1.0 / numpy.abs(numpy.asarray(overdrive, float))
    delay = numpy.asarray(delay, float)
    if numpy.unique(inverse).size < 2:
        raise FitError("the delay fit needs two or more distinct overdrives")
    if numpy.any(~numpy.isfinite(inverse)) or numpy.any(delay <= 0):
        raise FitError(f"a delay or an overdrive is not usable: {delay.tolist()}, {overdrive}")
    slope, intercept = numpy.polyfit(inverse, delay, 1)
    if intercept < 0:
        intercept, slope = 0.0, float(inverse @ delay / (inverse @ inverse))
    if slope <= 0:
        raise FitError(f"the delay does not grow as the overdrive falls: {delay.tolist()}")
    return float(intercept), float(slope)


# coincidence window

def bisect_window(passes, low, high, resolution):
    """Largest skew that still passes, by bisection between a passing low and a failing high end.

    passes(skew) runs one trial. Returns the skew and the list of (skew, passed) trials."""
    if not low < high:
        raise FitError(f"the bisection interval is empty: {low}, {high}")
    trials = []
    while high - low > resolution * (1 + 1e-9):
        middle = 0.5 * (low + high)
        result = bool(passes(middle))
        trials.append((middle, result))
        if result:
            low = middle
        else:
            high = middle
    return low, trials


# model agreement

def error_pct(model, transistors):
    """Relative error of a model figure against the transistors, in percent."""
    if transistors == 0:
        raise FitError("the transistor figure is zero")
    return (model - transistors) / transistors * 100.0
