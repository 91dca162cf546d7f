"""Charge pump figures from held-control runs: PFD flatness, tracking transconductance, leakage."""

import numpy as np

# detector slope at tt, mV/ps
DETECTOR_SLOPE = 16.5


class PumpError(Exception):
    pass


def cycle_average(time, current, period, cycles, stop=None):
    """Mean of current over the last whole reference cycles of a run that must reach stop."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or len(time) < 2:
        raise PumpError("time and current must be equal, one-dimensional and at least two long")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise PumpError("a sample is not finite")
    if np.any(np.diff(time) <= 0):
        raise PumpError("time does not increase")
    if period <= 0 or cycles < 1:
        raise PumpError("period and cycle count must be positive")
    if stop is not None and time[-1] < stop - 1e-3 * period:
        raise PumpError(f"the run ends at {time[-1]:.4g} s, before {stop:.4g} s")
    stop = time[-1]
    start = stop - cycles * period
    if start < time[0]:
        raise PumpError(f"the run is {time[-1] - time[0]:.3g} s long, {cycles} cycles need {cycles * period:.3g} s")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    return np.trapezoid(np.interp(grid, time, current), grid) / (stop - start)


def flatness(currents):
    """Average current at zero control and the worst deviation from it, in percent.

    currents maps the differential control (V) to the average current at that control.
    The worst is the largest deviation in magnitude, its sign kept.
    """
    if not currents:
        raise PumpError("no control points")
    points = {}
    for control, current in currents.items():
        control, current = float(control), float(current)
        if not (np.isfinite(control) and np.isfinite(current)):
            raise PumpError(f"control {control} gives a current that is not finite")
        points[round(control, 6)] = current
    if 0.0 not in points:
        raise PumpError("no point at zero control")
    others = {control: current for control, current in points.items() if control != 0.0}
    if not others:
        raise PumpError("no point away from zero control")
    center = points[0.0]
    if center == 0.0:
        raise PumpError("the current at zero control is zero")
    deviations = {control: 100.0 * (current / center - 1.0) for control, current in others.items()}
    worst = max(deviations, key=lambda control: abs(deviations[control]))
    return center, deviations[worst], worst


def transconductance(inputs, currents):
    """Least-squares slope of output current over input voltage."""
    inputs = np.asarray(inputs, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if inputs.ndim != 1 or inputs.shape != currents.shape:
        raise PumpError("inputs and currents must be equal and one-dimensional")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(currents))):
        raise PumpError("a point is not finite")
    if len(np.unique(inputs)) < 2:
        raise PumpError("two different inputs are needed")
    return np.polyfit(inputs, currents, 1)[0]


def worst_magnitude(values):
    """The value of largest magnitude, its sign kept."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise PumpError("no values, or a value that is not finite")
    return max(values, key=abs)


def offset_ps(leakage, gm, slope_mv_per_ps=DETECTOR_SLOPE):
    """Timing offset that the tracking loop needs to cancel a leakage current.

    leakage in A, gm in S, slope in mV/ps.
    """
    if not gm > 0 or not slope_mv_per_ps > 0:
        raise PumpError("transconductance and detector slope must be positive")
    return leakage / (gm * slope_mv_per_ps * 1e-3)


def gain_change(near_current, near_lag, far_current, far_lag):
    """Change of the PFD gain (current per lag) at the near lag against the far lag, in percent."""
    values = [float(near_current), float(near_lag), float(far_current), float(far_lag)]
    if not all(np.isfinite(values)):
        raise PumpError("a current or lag is not finite")
    if not 0 < near_lag < far_lag:
        raise PumpError("the lags must be positive and the near lag the shorter")
    far_gain = far_current / far_lag
    if far_gain == 0:
        raise PumpError("no current at the far lag")
    return (near_current / near_lag / far_gain - 1) * 100


def small_error_gain(currents, far_lag):
    """PFD gain at each small lag against the gain at far_lag, in percent, and the worst of them.

    currents maps the feedback lag (s, negative when the feedback leads) to the average current.
    Every lag needs its mirror, so each gain is (I(+lag) - I(-lag)) / (2 lag) and the pump's
    offset drops out. Returns the changes by lag and the lag of the largest change in magnitude.
    """
    points = {}
    for lag, current in currents.items():
        lag, current = float(lag), float(current)
        if not (np.isfinite(lag) and np.isfinite(current)):
            raise PumpError(f"lag {lag} gives a current that is not finite")
        points[round(lag * 1e15)] = current
    far = round(float(far_lag) * 1e15)
    if far <= 0:
        raise PumpError("the far lag must be positive")
    for key in list(points):
        if key != 0 and -key not in points:
            raise PumpError(f"lag {key / 1e15:.3g} s has no mirror")
    if far not in points:
        raise PumpError("no point at the far lag")
    far_gain = (points[far] - points[-far]) / (2 * far)
    if far_gain == 0:
        raise PumpError("no gain at the far lag")
    changes = {}
    for key in sorted(points):
        if 0 < key < far:
            gain = (points[key] - points[-key]) / (2 * key)
            changes[key / 1e15] = (gain / far_gain - 1) * 100
    if not changes:
        raise PumpError("no lag shorter than the far lag")
    worst = max(changes, key=lambda lag: abs(changes[lag]))
    return changes, worst
