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


def step_beta(errors, first_step, step_cycles, step):
    """Shares of a timing error that one injection removes, from a run with the reference stepped
    late by step at cycle first_step and back step_cycles later.

    The errors are fitted as a line (the lock point's slow drift), the decay of the start from the
    first cycle, the decay after the late step (tank early) and the decay after the step back (tank
    late), each decay with a ratio of its own a cycle. A drift of the lock point then does not read
    as a difference between the two steps. Returns beta of the early and of the late tank and the
    rms residual of the fit.
    """
    try:
        errors = np.asarray(errors, dtype=float)
    except (TypeError, ValueError):
        raise InjectionError("errors are not numbers") from None
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise InjectionError("errors are not one row of finite numbers")
    if not (first_step >= 3 and step_cycles >= 3 and len(errors) >= first_step + step_cycles + 3):
        raise InjectionError(f"{len(errors)} errors for a step at cycle {first_step} lasting {step_cycles}")
    if not (np.isfinite(step) and step != 0):
        raise InjectionError(f"step {step}")
    cycle = np.arange(len(errors), dtype=float)
    back = first_step + step_cycles
    during = (cycle >= first_step) & (cycle < back)

    def fit(ratios):
        start, early, late = ratios
        left = -early ** step_cycles + 1.0
        steps = np.where(during, -early ** np.clip(cycle - first_step, 0, None), 0.0)
        steps += np.where(cycle >= back, left * late ** np.clip(cycle - back, 0, None), 0.0)
        basis = np.column_stack([np.ones(len(cycle)), cycle - first_step, start ** cycle])
        target = errors - step * steps
        solution, *_ = np.linalg.lstsq(basis, target, rcond=None)
        return float(np.sqrt(np.mean((basis @ solution - target) ** 2)))

    # a coarse grid, then each ratio in turn by golden section
    grid = np.linspace(0.05, 0.95, 19)
    ratios = list(min(((a, b, c) for a in grid for b in grid for c in grid), key=fit))
    for _ in range(8):
        for index in range(3):
            low, high = max(ratios[index] - 0.1, 0.01), min(ratios[index] + 0.1, 0.99)
            for _ in range(30):
                one, two = low + (high - low) * 0.382, low + (high - low) * 0.618
                trial_one, trial_two = list(ratios), list(ratios)
                trial_one[index], trial_two[index] = one, two
                if fit(trial_one) < fit(trial_two):
                    high = two
                else:
                    low = one
            ratios[index] = (low + high) / 2
    if not all(0.02 < ratio < 0.98 for ratio in ratios[1:]):
        raise InjectionError(f"the decays after the steps have no ratio inside (0, 1) ({ratios[1]:.2f}, {ratios[2]:.2f})")
    return 1.0 - ratios[1], 1.0 - ratios[2], fit(ratios)


def crossings_of(held, values, target):
    """values interpolated wherever the held voltage, taken in the order of the points, passes target."""
    found = []
    for index in range(len(held) - 1):
        low, high = held[index], held[index + 1]
        if low != high and min(low, high) <= target <= max(low, high):
            share = (target - low) / (high - low)
            found.append(values[index] + share * (values[index + 1] - values[index]))
    return found


def spur_at_offsets(held, spur_dbc, slope, offset):
    """Spur where the held voltage equals that of a +offset and a -offset detector offset.

    held and spur_dbc: settled held voltage (V) and reference spur at each point, in the order of
    the control. slope: held volts per second of crossing offset. The held voltage need not be
    monotonic, so every place where it passes a target counts. The spur is interpolated as an
    amplitude, and the largest over both sides is the figure.
    """
    held = np.asarray(held, dtype=float)
    spur_dbc = np.asarray(spur_dbc, dtype=float)
    if len(held) < 2 or len(held) != len(spur_dbc) or not (np.all(np.isfinite(held)) and np.all(np.isfinite(spur_dbc))):
        raise InjectionError("need two or more points with a finite held voltage and spur")
    if not np.isfinite(slope) or slope == 0:
        raise InjectionError(f"held voltage slope {slope} is unusable")
    amplitude = 10 ** (spur_dbc / 20)
    result = {}
    for sign, name in ((1, "plus"), (-1, "minus")):
        target = sign * offset * slope
        found = crossings_of(held, amplitude, target)
        if not found:
            raise InjectionError(f"spur at {sign * offset * 1e12:+g} ps: held voltage {target * 1e3:.1f} mV is "
                                 f"outside the points ({held.min() * 1e3:.1f} to {held.max() * 1e3:.1f} mV)")
        result[name] = 20 * np.log10(max(found))
    result["worst"] = max(result["plus"], result["minus"])
    return result


def next_point(detunings, held, slope, offset, shortest, longest):
    """Detuning of the next point toward a held-voltage target that the points do not reach yet.

    detunings and held: the points in the order of the control. The target of each sign is
    sign * offset * slope. A target above every held voltage is sought beyond the end whose held
    voltage is higher, and one below beyond the lower end. The step from that end is where a
    straight line through the points reaches the target, plus a quarter of shortest, and lies
    between shortest and longest. Returns None when both targets are reached.
    """
    detunings = np.asarray(detunings, dtype=float)
    held = np.asarray(held, dtype=float)
    if len(held) < 2 or len(held) != len(detunings) or not (np.all(np.isfinite(held)) and np.all(np.isfinite(detunings))):
        raise InjectionError("need two or more points with a finite detuning and held voltage")
    if not np.all(np.diff(detunings) > 0):
        raise InjectionError("the points are not in the order of their detuning")
    if not np.isfinite(slope) or slope == 0 or not 0 < shortest <= longest:
        raise InjectionError(f"held voltage slope {slope} or steps {shortest}, {longest} are unusable")
    gain, intercept = np.polyfit(detunings, held, 1)
    for sign in (1, -1):
        target = sign * offset * slope
        if crossings_of(held, held, target):
            continue
        upward = target > held.max()
        direction = 1 if upward == (held[-1] > held[0]) else -1
        end = detunings[-1] if direction > 0 else detunings[0]
        distance = shortest
        if gain != 0:
            distance = ((target - intercept) / gain - end) * direction + 0.25 * shortest
        return float(end + direction * np.clip(distance, shortest, longest))
    return None


def loop_sense(gm, kvco):
    """Sign of the tracking loop's gain from the held voltage to the detuning: the pump's
    transconductance (control current per volt of vs_p - vs_n) times the oscillator's gain."""
    product = float(gm) * float(kvco)
    if not np.isfinite(product) or product == 0:
        raise InjectionError(f"no loop sign from a transconductance of {gm} S and an oscillator gain of {kvco} Hz/V")
    return 1 if product > 0 else -1


def feeds_back(detunings, held, sense):
    """Whether the held voltage, through the pump and the oscillator (sense, see loop_sense),
    pulls the detuning back: the loop has negative feedback when the held voltage moves against
    the detuning once multiplied by sense."""
    if sense not in (1, -1):
        raise InjectionError(f"loop sense {sense} is not +1 or -1")
    return np.polyfit(detunings, held, 1)[0] * sense < 0


def tracking_run(detunings, held, pol, sense):
    """First and last index of the points where the tracking loop can rest.

    The points, in the order of the control, are split into runs of equal pol. Only a run of two
    or more points with negative feedback (feeds_back) can hold the loop, and the longest such
    run is returned.
    """
    detunings = np.asarray(detunings, dtype=float)
    held = np.asarray(held, dtype=float)
    pol = list(pol)
    if not len(detunings) == len(held) == len(pol) or not (np.all(np.isfinite(detunings)) and np.all(np.isfinite(held))):
        raise InjectionError("need a finite detuning, held voltage and pol at every point")
    runs, first = [], 0
    for index in range(1, len(pol) + 1):
        if index == len(pol) or pol[index] != pol[first]:
            runs.append((first, index - 1))
            first = index
    usable = [(first, last) for first, last in runs if last > first
              and feeds_back(detunings[first:last + 1], held[first:last + 1], sense)]
    if not usable:
        raise InjectionError(f"no two neighbouring points in one lock state where the held voltage pulls the "
                             f"detuning back through the pump and the oscillator (sense {sense:+d}, pol {pol})")
    return max(usable, key=lambda run: run[1] - run[0])


def strobe_delays(time, tank, strobes, half_period, span=1.5e-9, guard=(0.2e-9, 0.1e-9)):
    """Step of the tank's phase at each strobe, seconds, positive when the tank falls behind.

    The crossings of tank (both directions) from span before to span after each strobe, less
    guard[0] before and guard[1] after it, are brought onto the nearest half period and fitted
    by one line with a step at the strobe. The step, scaled from the residual's time base to the
    tank's own period, is the delay.
    """
    times = np.sort(np.concatenate([crossings(time, tank, 0.0, True), crossings(time, tank, 0.0, False)]))
    delays = []
    for strobe in strobes:
        before = times[(times >= strobe - span) & (times <= strobe - guard[0])]
        after = times[(times >= strobe + guard[1]) & (times <= strobe + span)]
        if len(before) < 3 or len(after) < 3:
            raise InjectionError(f"{len(before)} and {len(after)} tank crossings about the strobe at {strobe:.4g} s")
        inside = np.concatenate([before, after])
        residual = (inside - strobe + 0.5 * half_period) % half_period - 0.5 * half_period
        residual = np.unwrap(residual, period=half_period)
        design = np.column_stack([np.ones_like(inside), inside - strobe, (inside > strobe).astype(float)])
        solution = np.linalg.lstsq(design, residual, rcond=None)[0]
        delays.append(solution[2] / (1.0 - solution[1]))
    return np.array(delays)


def crossing_direction(time, tank, centres, window=20e-12):
    """+1 when the tank rises through zero at the pulse centres, -1 when it falls.

    The slope of tank over window about each centre gives the direction, and every centre must agree.
    """
    time = np.asarray(time, dtype=float)
    tank = np.asarray(tank, dtype=float)
    signs = []
    for centre in centres:
        inside = (time >= centre - window) & (time <= centre + window)
        if np.count_nonzero(inside) < 3:
            raise InjectionError(f"no samples about the pulse centre at {centre:.4g} s")
        signs.append(np.sign(np.polyfit(time[inside] - centre, tank[inside], 1)[0]))
    if not signs or signs.count(signs[0]) != len(signs) or signs[0] == 0:
        raise InjectionError(f"the tank's direction at the pulse centres changes: {signs}")
    return int(signs[0])


def balance(detunings, held, reach=2e6):
    """Detuning at which the held voltage crosses zero, from points of one lock state.

    Between points the held voltage is interpolated. Outside them a line through the two end
    points nearest zero is extended by at most reach, and further out the balance is refused.
    """
    detunings = np.asarray(detunings, dtype=float)
    held = np.asarray(held, dtype=float)
    if len(held) < 2 or len(held) != len(detunings) or not (np.all(np.isfinite(held)) and np.all(np.isfinite(detunings))):
        raise InjectionError("need two or more points with a finite detuning and held voltage")
    order = np.argsort(detunings)
    detunings, held = detunings[order], held[order]
    if len(np.unique(detunings)) != len(detunings):
        raise InjectionError("two points share a detuning")
    found = crossings_of(held, detunings, 0.0)
    if len(found) > 1:
        raise InjectionError(f"the held voltage crosses zero {len(found)} times")
    if found:
        return float(found[0])
    pair = slice(0, 2) if abs(held[0]) < abs(held[-1]) else slice(-2, None)
    gain = (held[pair][1] - held[pair][0]) / (detunings[pair][1] - detunings[pair][0])
    if gain == 0:
        raise InjectionError("the held voltage does not change with the detuning")
    value = float(detunings[pair][0] - held[pair][0] / gain)
    if not detunings[0] - reach <= value <= detunings[-1] + reach:
        raise InjectionError(f"the held voltage crosses zero at {value / 1e6:+.2f} MHz, more than "
                             f"{reach / 1e6:g} MHz outside the points")
    return value


def state_balance(offsets, held, detunings, sense):
    """Balance (Hz) and held-voltage slope against the crossing (V/s) of the points of one lock state.

    Only negative feedback lets the tracking loop rest at a balance, so a state whose held voltage
    drives the detuning further away through the pump and the oscillator (sense, see loop_sense) is
    refused.
    """
    offsets = np.asarray(offsets, dtype=float)
    held = np.asarray(held, dtype=float)
    detunings = np.asarray(detunings, dtype=float)
    if (len(offsets) < 2 or not len(offsets) == len(held) == len(detunings)
            or not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(held)) and np.all(np.isfinite(detunings)))):
        raise InjectionError("need two or more points with a finite offset, held voltage and detuning")
    slope = np.polyfit(offsets, held, 1)[0]
    if not feeds_back(detunings, held, sense):
        gain = np.polyfit(detunings, held, 1)[0]
        raise InjectionError(f"positive feedback: the held voltage moves {gain * 1e9:+.2f} mV/MHz with the detuning "
                             f"({slope * 1e-9:+.2f} mV/ps with the crossing) and the pump and oscillator have "
                             f"sign {sense:+d}")
    return balance(detunings, held), float(slope)
