"""Timing error of an injection-locked tank, its decay after a reference step, and the spur at a held voltage."""

import numpy as np

from risinj.wave import crossings


class InjectionError(Exception):
    pass


def cycle_errors(time, tank, centres, half_period, lead=(1.0e-9, 0.15e-9)):
    """Tank crossing offset from each pulse centre, positive when the tank crosses after it.

    The crossings of tank (both directions) in the window lead[0] to lead[1] before each
    centre are brought onto the nearest half period of the locked tank and extended to the
    centre by a straight line, so the pulse's own disturbance of the tank is left out.
    """
    times = np.sort(np.concatenate([crossings(time, tank, 0.0, True), crossings(time, tank, 0.0, False)]))
    errors = []
    for centre in centres:
        inside = times[(times >= centre - lead[0]) & (times <= centre - lead[1])]
        if len(inside) < 3:
            raise InjectionError(f"{len(inside)} tank crossings before the pulse at {centre:.4g} s")
        residual = (inside - centre + 0.5 * half_period) % half_period - 0.5 * half_period
        residual = np.unwrap(residual, period=half_period)
        slope, intercept = np.polyfit(inside - centre, residual, 1)
        errors.append(intercept - half_period * np.round(intercept / half_period))
    return np.array(errors)


def between_rates(time, tank, centres, half_period, window=(0.5e-9, 3.5e-9)):
    """Drift of the tank crossings between pulses, seconds per second, positive when the tank
    runs slower than the locked frequency. The detuning is minus this times the frequency."""
    times = np.sort(np.concatenate([crossings(time, tank, 0.0, True), crossings(time, tank, 0.0, False)]))
    rates = []
    for centre in centres:
        inside = times[(times >= centre + window[0]) & (times <= centre + window[1])]
        if len(inside) < 3:
            rates.append(np.nan)
            continue
        residual = np.unwrap((inside - centre + 0.5 * half_period) % half_period - 0.5 * half_period,
                             period=half_period)
        rates.append(np.polyfit(inside - centre, residual, 1)[0])
    return np.array(rates)


def beta(errors, settled, count=5):
    """Share of a timing error that one injection removes, from the decay after a step.

    errors: timing errors from the first cycle after the step on. settled: the error the
    decay ends at. The least-squares ratio of successive deviations over count cycles gives 1 - beta.
    """
    errors = np.asarray(errors, dtype=float)[:count + 1]
    if len(errors) < 3 or not np.all(np.isfinite(errors)) or not np.isfinite(settled):
        raise InjectionError(f"need three finite errors after the step, got {list(errors)}")
    deviation = errors - settled
    before, after = deviation[:-1], deviation[1:]
    if np.sum(before ** 2) == 0:
        raise InjectionError("no deviation after the step")
    ratio = np.sum(before * after) / np.sum(before ** 2)
    if not 0.0 < ratio < 1.0:
        raise InjectionError(f"the error does not decay (ratio {ratio:.3g} a cycle)")
    return 1.0 - ratio


def at_held(held, values, target, what):
    """values linearly interpolated to where the held voltage equals target."""
    held = np.asarray(held, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(held) < 2 or len(held) != len(values) or not (np.all(np.isfinite(held)) and np.all(np.isfinite(values))):
        raise InjectionError(f"{what}: need two or more finite points")
    order = np.argsort(held)
    held, values = held[order], values[order]
    if np.any(np.diff(held) <= 0):
        raise InjectionError(f"{what}: two points at the same held voltage")
    if not held[0] <= target <= held[-1]:
        raise InjectionError(f"{what}: held voltage {target * 1e3:.1f} mV is outside the points "
                             f"({held[0] * 1e3:.1f} to {held[-1] * 1e3:.1f} mV)")
    return float(np.interp(target, held, values))


def spur_at_offsets(held, spur_dbc, slope, offset):
    """Spur where the held voltage equals that of a +offset and a -offset detector offset.

    held: settled held voltage at each point (V). spur_dbc: reference spur there. slope: held
    volts per second of crossing offset. The spur is interpolated as an amplitude, and the
    larger of the two sides is the figure.
    """
    amplitude = 10 ** (np.asarray(spur_dbc, dtype=float) / 20)
    result = {}
    for sign, name in ((1, "plus"), (-1, "minus")):
        value = at_held(held, amplitude, sign * offset * slope, f"spur at {sign * offset * 1e12:+g} ps")
        result[name] = 20 * np.log10(value)
    result["worst"] = max(result["plus"], result["minus"])
    return result
