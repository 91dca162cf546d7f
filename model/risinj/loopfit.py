"""Loop model parameters from block runs: tuning table, strobe kicks, correction curve, filter."""

import math

import numpy as np

HALF_PERIOD = 125e-12


class FitError(ValueError):
    pass


def _finite(name, values, least):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise FitError(f"{name} holds something that is not a number") from None
    if array.ndim != 1 or len(array) < least:
        raise FitError(f"{name} needs at least {least} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise FitError(f"{name} holds a value that is not finite")
    return array


def between_strobes(rises, strobes, fnom, before=150e-12, after=100e-12):
    """Frequency of a free-running tank between the sampler's strobes, and its step at each.

    The tank's phase (rising crossings counted, less fnom * time) is fitted as one line with a step
    at every strobe, leaving out the crossings from before ahead of a strobe to after behind it.
    Returns the frequency (Hz), the steps (s, positive when the tank falls behind) and the tank's
    phase at each strobe (cycles, in [0, 1)).
    """
    rises = _finite("tank crossings", rises, 6)
    strobes = _finite("strobes", strobes, 1)
    if np.any(np.diff(rises) <= 0):
        raise FitError("tank crossings must rise")
    if not (fnom > 0 and before >= 0 and after >= 0):
        raise FitError(f"fnom {fnom}, before {before}, after {after}")
    strobes = strobes[(strobes > rises[0]) & (strobes < rises[-1])]
    if not len(strobes):
        raise FitError("no strobe inside the tank's crossings")
    kept = np.ones(len(rises), dtype=bool)
    for strobe in strobes:
        kept &= ~((rises > strobe - before) & (rises < strobe + after))
    sides = np.searchsorted(strobes, rises[kept])
    counts = np.bincount(sides, minlength=len(strobes) + 1)
    if np.any(counts < 2):
        raise FitError("a stretch between strobes holds fewer than two tank crossings")

    phase = np.arange(len(rises))[kept] - fnom * rises[kept]
    columns = [np.ones(len(phase)), rises[kept] - rises[0]]
    columns += [(rises[kept] > strobe).astype(float) for strobe in strobes]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), phase, rcond=None)
    offset, slope, steps = solution[0], solution[1], solution[2:]
    frequency = fnom + slope
    reached = offset + slope * (strobes - rises[0]) + np.concatenate([[0.0], np.cumsum(steps)[:-1]])
    return frequency, -steps / frequency, np.mod(reached + fnom * (strobes - rises[0]), 1.0)


def fill_table(bands, controls, temperatures, measured, home, centre_temperature):
    """The frequency table (temperature, band, control) from the runs that were made.

    measured maps (band, control, temperature) to a frequency. Every band is run at zero control
    at centre_temperature, and the band home at every control there and at zero and the inner
    controls at the other temperatures. The rest follows from the tank's capacitance: the varactor
    adds the same capacitance in every band, so 1/f^2 moves by the same amount as in band home.
    Returns the table and the share of it that was measured.
    """
    def inverse(band, control, temperature):
        try:
            value = measured[(band, control, temperature)]
        except KeyError:
            raise FitError(f"no run of band {band} at {control:+g} V and {temperature:g} C") from None
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise FitError(f"band {band} at {control:+g} V and {temperature:g} C has frequency {value!r}")
        return 1.0 / value ** 2

    if 0.0 not in controls or centre_temperature not in temperatures:
        raise FitError("the table needs zero control and the centre temperature")
    others = [temperature for temperature in temperatures if temperature != centre_temperature]
    inner = [control for control in controls
             if all((home, control, temperature) in measured for temperature in others)]
    if not inner:
        raise FitError(f"band {home} has no control run at every temperature")
    table = np.zeros((len(temperatures), len(bands), len(controls)))
    for t_index, temperature in enumerate(temperatures):
        for c_index, control in enumerate(controls):
            # the temperature shift of band home at the nearest control run at every temperature
            nearest = min(inner, key=lambda value: (abs(value - control), -abs(value)))
            shift = inverse(home, nearest, temperature) - inverse(home, nearest, centre_temperature)
            varactor = inverse(home, control, centre_temperature) - inverse(home, 0.0, centre_temperature)
            for b_index, band in enumerate(bands):
                value = inverse(band, 0.0, centre_temperature) + varactor + shift
                if value <= 0:
                    raise FitError(f"band {band} at {control:+g} V and {temperature:g} C has no frequency")
                table[t_index, b_index, c_index] = value ** -0.5
    count = sum(1 for key in measured if key[0] in bands and key[1] in controls and key[2] in temperatures)
    return table, count / table.size


def correction_fit(errors, drifts, harmonics=2, half=HALF_PERIOD, points=51):
    """The correction curve of one lock state from the errors before successive pulses.

    errors: the tank's timing error before each pulse (s, positive when late). drifts: the error
    the tank gains between each pulse and the next from its frequency there (s). Each pulse and
    its strobe move the error by e - (e' - d) = c(e) - k, with c periodic in the half period and
    zero at zero error. The errors are read modulo the half period, so a jump is brought onto the
    nearest half period before the fit, which holds while |c(e) - k| stays below half / 2.
    Returns the curve's points (before, after), beta, k (the lag a cycle that
    pulse and strobe add at zero error, s, positive when the tank falls behind) and the span of
    errors that the run covered.
    """
    errors = _finite("errors", errors, 4)
    drifts = _finite("drifts", drifts, len(errors) - 1)
    if len(drifts) != len(errors) - 1:
        raise FitError(f"{len(errors)} errors need {len(errors) - 1} drifts, got {len(drifts)}")
    if harmonics < 1 or 2 * harmonics + 1 >= len(errors) - 1:
        raise FitError(f"{harmonics} harmonics from {len(errors) - 1} pulses")
    before = errors[:-1]
    jumps = before - (errors[1:] - drifts)

    # an error that passes the lock state's edge comes back a half period away
    jumps = jumps - half * np.round(jumps / half)

    def basis(values):
        angle = 2 * math.pi * np.asarray(values) / half
        columns = [np.sin(order * angle) for order in range(1, harmonics + 1)]
        columns += [np.cos(order * angle) - 1 for order in range(1, harmonics + 1)]
        return np.column_stack(columns)

    design = np.column_stack([np.ones(len(before)), basis(before)])
    solution, *_ = np.linalg.lstsq(design, jumps, rcond=None)
    lag, weights = -solution[0], solution[1:]

    grid = np.linspace(-half / 2, half / 2, points)
    after = grid - basis(grid) @ weights
    if np.any(np.diff(after) <= 0):
        raise FitError("the fitted correction curve folds back, so an error would be over-corrected")
    beta = sum(order * weight for order, weight in enumerate(weights[:harmonics], 1)) * 2 * math.pi / half
    if not 0 < beta < 1:
        raise FitError(f"the fitted small-error beta is {beta:.3g}")
    return grid, after, float(beta), float(lag), float(np.ptp(before))


def filter_fit(frequencies, impedances):
    """R, C1 and C2 of R in series with C1, C2 across, from the impedance at several frequencies."""
    frequencies = _finite("frequencies", frequencies, 3)
    try:
        impedances = np.asarray(impedances, dtype=complex)
    except (TypeError, ValueError):
        raise FitError("impedances hold something that is not a number") from None
    if impedances.shape != frequencies.shape or not np.all(np.isfinite(impedances)):
        raise FitError("one finite impedance is needed for every frequency")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise FitError("frequencies must be positive and rise")
    omega = 2 * math.pi * frequencies
    admittance = 1 / impedances
    total = admittance[0].imag / omega[0]
    across = admittance[-1].imag / omega[-1]
    if not 0 < across < total:
        raise FitError(f"capacitances {total:.3g} and {across:.3g} F do not fit the network")
    series = 1 / (admittance - 1j * omega * across)
    middle = len(frequencies) // 2
    resistance = float(np.median(series.real[1:-1])) if len(frequencies) > 2 else float(series.real[middle])
    if not resistance > 0:
        raise FitError(f"series resistance {resistance:.3g} Ohm")
    return resistance, float(total - across), float(across)


def worst_in_band(values, low, high):
    """The value nearest to leaving low to high, by ratio."""
    values = _finite("values", values, 1)
    if not 0 < low < high:
        raise FitError(f"band {low} to {high}")
    if np.any(values <= 0):
        raise FitError("values must be positive")
    margins = np.minimum(values / low, high / values)
    return float(values[int(np.argmin(margins))])


def settle_time(times, errors, tolerance):
    """First time after which every error stays within tolerance of the last one, which must hold
    for at least the last quarter of the run."""
    times = _finite("times", times, 2)
    errors = _finite("errors", errors, len(times))
    if len(errors) != len(times) or not tolerance > 0:
        raise FitError("times and errors must be equal, the tolerance positive")
    outside = np.nonzero(np.abs(errors - errors[-1]) > tolerance)[0]
    if not len(outside):
        return float(times[0])
    # a settled stretch shorter than a quarter of the run is taken as still moving
    if len(times) - 1 - outside[-1] < len(times) / 4:
        raise FitError("the error has not settled over the last quarter of the run")
    return float(times[outside[-1] + 1])
