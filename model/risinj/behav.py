"""Fit of the behavioural oscillator and divider of the settling run to the transistor deck."""

import math

import numpy as np

from .placement import PlacementError, _edges

# differential inductance of the coil model in spice/coil.spice
COIL = 7.5e-9
# two runs alike differ by less than this before a pulse, and a pulse takes out at least this much amplitude.
# The behavioural deck's twins wander apart by up to 0.13 ps (ff_cold) with the same start; runs that
# start another way differ by many ps.
ALIKE = 0.5e-12
LEAST_DIP = 5e-3


class FitError(ValueError):
    pass


def capacitance(freq, inductance=COIL):
    return 1.0 / (inductance * (2 * math.pi * freq) ** 2)


def parabola(points):
    """Coefficients (c0, c1, c2) of the parabola through three (control, value) points."""
    try:
        pairs = sorted((float(x), float(y)) for x, y in points)
    except (TypeError, ValueError):
        raise FitError(f"unreadable points {points!r}") from None
    if len(pairs) != 3 or len({x for x, _ in pairs}) != 3:
        raise FitError(f"three distinct points are needed, got {len(pairs)}")
    if not all(math.isfinite(x) and math.isfinite(y) for x, y in pairs):
        raise FitError(f"a point is not finite: {pairs}")
    c2, c1, c0 = np.polyfit([x for x, _ in pairs], [y for _, y in pairs], 2)
    return float(c0), float(c1), float(c2)


def tank_fit(target, measured, wanted, cload):
    """The target parabola that gives the wanted frequencies, from one run of the expression.

    target is (ft0, ft1, ft2) as run, measured and wanted map each control to the frequency the
    behavioural tank gave and the frequency the transistor deck gave. The tank is taken as an
    inductance Lx across the expression's capacitance plus a load Cx, both fitted.
    """
    controls = sorted(measured)
    if len(controls) != 3 or sorted(wanted) != controls:
        raise FitError("measured and wanted need the same three controls")
    values = [measured[x] for x in controls] + [wanted[x] for x in controls]
    if not all(isinstance(v, (int, float)) and math.isfinite(v) and v > 0 for v in values):
        raise FitError(f"a frequency is not a positive number: {values}")

    def expression(x):
        return target[0] + target[1] * x + target[2] * x * x

    built = np.array([capacitance(expression(x)) - cload for x in controls])
    inverse = np.array([1 / (2 * math.pi * measured[x]) ** 2 for x in controls])
    slope, intercept = np.polyfit(built, inverse, 1)
    if not slope > 0:
        raise FitError(f"the behavioural tank does not slow down with capacitance (slope {slope:g})")
    extra = intercept / slope

    points = []
    for x in controls:
        needed = 1 / (slope * (2 * math.pi * wanted[x]) ** 2) - extra
        if needed <= 0:
            raise FitError(f"no capacitance gives {wanted[x] / 1e9:.4f} GHz at {x:+.3f} V")
        points.append((x, 1 / (2 * math.pi * math.sqrt(COIL * (needed + cload)))))
    return parabola(points)


def scaled(value, wanted, measured):
    """A drive scaled by the ratio of wanted to measured, both positive."""
    if not (measured > 0 and wanted > 0 and math.isfinite(measured) and math.isfinite(wanted)):
        raise FitError(f"cannot scale by {wanted!r} over {measured!r}")
    return value * wanted / measured


def shifted_delay(delay, wanted, measured, period):
    """A divider delay moved so that the measured delay lands on the wanted one, modulo period."""
    if not period > 0:
        raise FitError(f"period {period}")
    step = (wanted - measured + period / 2) % period - period / 2
    moved = delay + step
    return moved + period if moved < 20e-12 else moved



# phase-domain oscillator and divider of the settling acquisition

def _times(values, name, least):
    try:
        return _edges(values, name, least)
    except PlacementError as error:
        raise FitError(str(error)) from None


def strobe_kicks(tank, strobes, fnom, before, after):
    """Phase kicks of a free-running tank at the sampler's strobes.

    tank holds the rising zero crossings, strobes the falls of trk. The tank's phase less
    fnom*time is taken as one line with a step at every strobe, fitted to the crossings that lie
    outside (strobe - before, strobe + after). Returns the tank phase at each strobe (cycles, in
    [0, 1)), each step (cycles, positive when the tank moves ahead) and the frequency between
    strobes.
    """
    [(at_strobe, steps)], freq = event_kicks(tank, [(strobes, before, after)], fnom)
    return at_strobe, steps, freq


def event_kicks(tank, groups, fnom):
    """Phase kicks of a free-running tank at several kinds of event.

    groups holds (times, before, after) for each kind. The tank's phase less fnom*time is one
    line with a step at every event, fitted to the crossings outside every (time - before,
    time + after). Returns, for each kind, the tank phase at its events (cycles, in [0, 1)) and
    their steps (cycles, positive when the tank moves ahead), and the frequency between events.
    """
    tank = _times(tank, "tank crossings", 8)
    if not (fnom > 0) or not groups:
        raise FitError(f"fnom {fnom}, {len(groups)} kinds of event")
    events, kinds, kept = [], [], np.ones(len(tank), dtype=bool)
    for kind, (times, before, after) in enumerate(groups):
        times = _times(times, "event times", 3)
        if not (before >= 0 and after >= 0):
            raise FitError(f"window before {before}, after {after}")
        times = times[(times > tank[0]) & (times < tank[-1])]
        if len(times) < 2:
            raise FitError(f"{len(times)} events of kind {kind} inside the tank's crossings")
        for time in times:
            kept &= ~((tank > time - before) & (tank < time + after))
        events.append(times)
        kinds.append(np.full(len(times), kind))
    events, kinds = np.concatenate(events), np.concatenate(kinds)
    order = np.argsort(events, kind="stable")
    events, kinds = events[order], kinds[order]
    # every interval between events needs crossings of its own, so that each step is seen
    side = np.searchsorted(events, tank[kept])
    if len(np.unique(side)) != len(events) + 1:
        raise FitError("an interval between events has no tank crossing outside the windows")

    phase = np.arange(len(tank))[kept] - fnom * tank[kept]
    columns = [np.ones(len(phase)), tank[kept] - tank[0]]
    columns += [(tank[kept] > event).astype(float) for event in events]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), phase, rcond=None)
    offset, slope, steps = solution[0], solution[1], solution[2:]
    # the phase just before each event, from the line and the steps before it
    reached = offset + slope * (events - tank[0]) + np.concatenate([[0.0], np.cumsum(steps)[:-1]])
    at_event = np.mod(reached + fnom * events, 1.0)
    found = [(at_event[kinds == kind], steps[kinds == kind]) for kind in range(len(groups))]
    return found, fnom + slope


def pull_fit(phases, kicks):
    """Mean and first two harmonics of the kick against the tank phase at the strobe.

    Returns (mean, a1, b1, a2, b2) with kick = mean + a1 cos 2 pi p + b1 sin 2 pi p + a2 cos 4 pi p + b2 sin 4 pi p.
    """
    phases = np.asarray(phases, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if phases.shape != kicks.shape or phases.ndim != 1 or len(phases) < 10:
        raise FitError(f"{phases.size} phases and {kicks.size} kicks, at least 10 of each needed")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(kicks))):
        raise FitError("a phase or kick is not finite")
    ordered = np.sort(np.mod(phases, 1.0))
    gaps = np.diff(np.concatenate([ordered, [ordered[0] + 1.0]]))
    if gaps.max() > 0.2:
        raise FitError(f"the strobes leave {gaps.max():.2f} of the cycle unseen")
    angle = 2 * np.pi * phases
    basis = np.column_stack([np.ones(len(phases)), np.cos(angle), np.sin(angle), np.cos(2 * angle), np.sin(2 * angle)])
    solution, *_ = np.linalg.lstsq(basis, kicks, rcond=None)
    return tuple(float(value) for value in solution)


def phase_crossings(time, phase, fnom):
    """Rising tank crossings of the phase-domain oscillator, where fnom*time + phase is whole."""
    time = np.asarray(time, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if time.shape != phase.shape or time.ndim != 1 or len(time) < 2:
        raise FitError("time and phase differ in shape or hold under two samples")
    total = fnom * time + phase
    if not (np.all(np.isfinite(total)) and np.all(np.diff(total) > 0)):
        raise FitError("the tank phase does not advance")
    whole = np.arange(np.ceil(total[0]), np.floor(total[-1]) + 1)
    return np.interp(whole, total, time)


# the tank's amplitude after one injection pulse, and the frequency's pull by it

def half_cycle_peaks(time, tank):
    """Amplitude of the tank in each half cycle: the largest |tank| between two zero crossings, refined
    by a parabola through that sample and its neighbours. Returns the crossings, the times midway
    between them and the amplitudes."""
    time = np.asarray(time, dtype=float)
    tank = np.asarray(tank, dtype=float)
    if time.shape != tank.shape or time.ndim != 1 or not np.all(np.isfinite(tank)):
        raise FitError("time and tank differ in shape or hold a value that is not finite")
    sign = np.signbit(tank)
    edges = np.nonzero(sign[1:] != sign[:-1])[0]
    if len(edges) < 8:
        raise FitError(f"{len(edges)} tank crossings, at least 8 needed")
    # the crossing between samples k and k+1, by linear interpolation
    crossing = time[edges] - tank[edges] * (time[edges + 1] - time[edges]) / (tank[edges + 1] - tank[edges])
    middles, peaks = [], []
    for first, last, start, stop in zip(edges[:-1], edges[1:], crossing[:-1], crossing[1:]):
        span = np.abs(tank[first + 1:last + 1])
        if len(span) < 3:
            raise FitError(f"under three samples in the half cycle at {start:.4g} s")
        index = first + 1 + int(np.clip(np.argmax(span), 1, len(span) - 2))
        # ngspice's time points are not evenly spaced, so the parabola is fitted on their times
        near = slice(index - 1, index + 2)
        curve, slope, level = np.polyfit(time[near] - time[index], np.abs(tank[near]), 2)
        peaks.append(level - slope ** 2 / (4 * curve) if curve < 0 else np.abs(tank[index]))
        middles.append(0.5 * (start + stop))
    return crossing, np.array(middles), np.array(peaks)


def amplitude_pull(pulse, twin, centre, window, guard=150e-12):
    """Pull of the frequency by the amplitude, from one injection pulse on a free-running tank.

    pulse and twin are (time, differential tank voltage) of two runs alike but for the pulse, whose
    centre is given. After centre + guard the pulse run's crossings less the twin's are fitted over
    window as a step plus -pull/f0 times the integral of the amplitude difference, so a pulse off
    the crossing leaves its first-order phase step in the step alone. Returns the pull (Hz per volt
    of differential peak amplitude), the step (s, positive when the pulse run falls behind), the
    fit's rms (s), the deepest amplitude difference (V), the recovery time (the integral over the
    deepest difference, s), the pulse's place after the twin's nearest crossing (s) and the twin's
    frequency. The twins must agree within ALIKE from 1.5 to 0.8 ns before the pulse.
    """
    runs = []
    for time, tank in (pulse, twin):
        crossing, middles, peaks = half_cycle_peaks(time, tank)
        runs.append((crossing, middles, peaks))
    (crossing, middles, peaks), (twin_crossing, twin_middles, twin_peaks) = runs
    if not (window > guard >= 0 and np.isfinite(centre)):
        raise FitError(f"window {window}, guard {guard}, centre {centre}")
    if not (twin_crossing[0] < centre - 1.5e-9 and centre + window < min(crossing[-1], twin_crossing[-1])):
        raise FitError(f"the runs do not cover 1.5 ns before the pulse at {centre:.4g} s and {window:.3g} s after it")
    before = twin_crossing[(twin_crossing > centre - 1.5e-9) & (twin_crossing < centre - 0.8e-9)]
    frequency = 0.5 * (len(before) - 1) / (before[-1] - before[0])

    # the runs' crossings pair up by count, and they must agree before the pulse's reference edge
    count = min(len(crossing), len(twin_crossing))
    difference = crossing[:count] - twin_crossing[:count]
    alike = (twin_crossing[:count] > centre - 1.5e-9) & (twin_crossing[:count] < centre - 0.8e-9)
    if np.max(np.abs(difference[alike])) > ALIKE:
        raise FitError(f"the runs differ by {np.max(np.abs(difference[alike])) * 1e12:.3g} ps before the pulse, "
                       f"more than {ALIKE * 1e12:g} ps")

    start = centre + guard
    grid = np.linspace(start, centre + window, 2000)
    lost = np.interp(grid, middles, peaks) - np.interp(grid, twin_middles, twin_peaks)
    integral = np.concatenate([[0.0], np.cumsum(0.5 * (lost[1:] + lost[:-1]) * np.diff(grid))])
    inside = (twin_crossing[:count] > start) & (twin_crossing[:count] < centre + window)
    if np.count_nonzero(inside) < 8:
        raise FitError("under 8 crossings in the window after the pulse")
    basis = np.column_stack([np.ones(np.count_nonzero(inside)), np.interp(crossing[:count][inside], grid, integral)])
    (step, slope), *_ = np.linalg.lstsq(basis, difference[inside], rcond=None)
    rms = float(np.sqrt(np.mean((basis @ np.array([step, slope]) - difference[inside]) ** 2)))
    nearest = twin_crossing[np.argmin(np.abs(twin_crossing - centre))]
    if not lost.min() < -LEAST_DIP:
        raise FitError(f"the pulse took out {-lost.min() * 1e3:.3g} mV of amplitude, under {LEAST_DIP * 1e3:g} mV")
    return {"pull": float(-slope * frequency), "step": float(step), "rms": rms, "dip": float(lost.min()),
            "recovery": float(integral[-1] / lost.min()), "place": float(centre - nearest),
            "frequency": float(frequency)}
