"""The loop model against the whole transistor deck: the lock bench's ten-cycle runs, and the whole-deck
acquisition over its settling."""

import math

import numpy as np

from .loop import F_TARGET, HARMONIC, REF_PERIOD, Loop, LoopParams, Pins

HALF_PERIOD = 0.5 / F_TARGET
# a divided edge this close to the reference edge is on it; rounding moves an edge at rest by less
ON_EDGE = 1e-15
# the settled cycles, as the lock rule reads them
SETTLED_CYCLES = 50
# a divided edge that moves more than this in a cycle has slipped
SLIP = REF_PERIOD / 4
# a start closer to the settled offset than this is no phase step
LEAST_STEP = 10e-12


class AgreementError(ValueError):
    pass


def sine_curve(beta, points=51):
    """Correction curve e - beta T/(4 pi) sin(4 pi e / T) of one lock state, T the output period."""
    if not 0 < beta < 1:
        raise AgreementError(f"beta {beta}")
    before = np.linspace(-HALF_PERIOD / 2, HALF_PERIOD / 2, points)
    after = before - beta * HALF_PERIOD / (2 * math.pi) * np.sin(2 * math.pi * before / HALF_PERIOD)
    return before.tolist(), after.tolist()


def lock_lag(beta, errors, drifts):
    """Lag a cycle (s) that the pulse and strobe add at zero error, from a run in lock: the mean of
    the sine curve's correction less the measured one over its cycles."""
    before, after = sine_curve(beta)
    errors = np.asarray(errors, dtype=float)
    corrections = deck_corrections(errors, drifts)
    return float(np.mean(errors[:-1] - np.interp(errors[:-1], before, after) - corrections))


def deck_params(run, band, points, beta, lag, blocks, temperature):
    """Model parameters from the lock bench's own runs.

    points: (control, frequency) of the whole deck free running, strobes included, so the strobe's
    lag is in the frequency. lag: the lag a cycle that the pulse and strobe add at zero error (s).
    blocks: detector, pump and filter figures as benches/model.py measures them.
    """
    points = sorted((float(control), float(frequency)) for control, frequency in points)
    if len(points) < 3:
        raise AgreementError(f"{len(points)} free-running points, three needed")
    before, after = sine_curve(beta)
    return LoopParams(run=run, temperatures=[float(temperature)], bands=[int(band)],
                      controls=[control for control, _ in points],
                      frequency=[[[frequency for _, frequency in points]]], beta=beta, curve_before=before,
                      curve_after=after, detector_slope=blocks["slope"], detector_offset=blocks["offset"],
                      strobe_delay=0.0, switch_pull=lag, pfd_current=blocks["pfd"], track_gm=blocks["gm"],
                      filter_r=blocks["filter_r"], filter_c1=blocks["filter_c1"], filter_c2=blocks["filter_c2"],
                      vcm=blocks["vcm"])


def acquisition_changes(params, band, control, starts, cycles, temperature, deck_places):
    """Change of the control over each reference cycle, read half a cycle after each reference edge
    as the deck is read, the first run's less the second's.

    Each start holds the divided edge's place from where it rests (s, negative when it leads), the
    control and C1's voltage (V), all half a cycle before the first reference edge; control is the
    settled control, where the table's frequency is taken as the rest. The first change holds the
    pulse of that edge. deck_places holds, for each run, the deck's divided edge less each of the
    cycles' reference edges as its PFD takes them (pfd_places). The divided edge must stay on one side of the
    reference edge over the cycles, in the deck and in the model and on the same side in both, so
    that each pulse is over before the control is read; AgreementError is raised where it does not.
    """
    if len(deck_places) != len(starts):
        raise AgreementError(f"{len(deck_places)} runs of divider places for {len(starts)} starts")
    results = []
    for run, ((error, start, capacitor), places) in enumerate(zip(starts, deck_places)):
        loop = Loop(params, temperature)
        loop.detuning_hz = F_TARGET - loop.frequency_at(control, band)
        loop.place(start)
        loop.q = loop.c1 * capacitor + loop.c2 * start
        loop.u = start - capacitor
        loop.theta = -error * F_TARGET
        controls = [loop.control]
        model = [divided_place(loop.theta)]
        loop.relax(REF_PERIOD / 2)
        pins = Pins(band=band, pump_en=1)
        if error <= 0:
            # a leading divided edge runs its down pulse up to the reference edge, so it is charged
            # here and each cycle's state is read half a cycle after the edge that ends it
            loop.add_charge(params.pfd_current * error)
            loop.up, loop.down, loop.next_edge = False, True, float(HARMONIC)
            controls.append(loop.control_after(REF_PERIOD / 2))
            for _ in range(cycles - 1):
                loop.run(pins, 1)
                controls.append(loop.control_after(REF_PERIOD / 2))
                model.append(divided_place(loop.theta))
        else:
            # a lagging one runs its up pulse after the reference edge that starts the cycle
            for _ in range(cycles):
                loop.run(pins, 1)
                controls.append(loop.control_after(-REF_PERIOD / 2))
                model.append(divided_place(loop.theta))
        check_sides(places, model[:cycles], f"run {run + 1}")
        results.append(np.diff(controls))
    return results[0] - results[1]


def divided_place(theta):
    """The divided edge less the reference edge (s) of a model at phase theta (output cycles)."""
    return -((theta + HARMONIC / 2) % HARMONIC - HARMONIC / 2) / F_TARGET


def _nearest_places(first, second, at, what, missing):
    """For the edge of first nearest each time of at, the nearest edge of second less it (s)."""
    first, second, at = (floats(edges, f"{what} times") for edges in (first, second, at))
    if first.ndim != 1 or second.ndim != 1 or at.ndim != 1 or not (len(first) and len(second) and len(at)):
        raise AgreementError(f"no {missing} to place")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second)) and np.all(np.isfinite(at))):
        raise AgreementError(f"a {what} time is not finite")
    edges = first[np.argmin(np.abs(first[:, None] - at[None, :]), axis=0)]
    places = second[np.argmin(np.abs(second[:, None] - edges[None, :]), axis=0)] - edges
    if np.any(np.abs(edges - at) > REF_PERIOD / 2) or np.any(np.abs(places) > REF_PERIOD / 2):
        return None
    return places


def divider_places(reference, feedback, at):
    """For the reference edge nearest each time of at, the nearest divided edge less it (s)."""
    places = _nearest_places(reference, feedback, at, "edge", "reference or divided edges")
    if places is None:
        raise AgreementError("a reference or divided edge is missing near a compared cycle")
    return places


def pfd_places(up, down, at):
    """The divided edge less the reference edge as the PFD takes them, for the cycle at each time of
    at: the rise of DN less the nearest rise of UP (s, negative when the divided edge leads).

    The PFD's inputs can differ from its pins by an edge's slew, so its own pulses are read."""
    places = _nearest_places(up, down, at, "pulse", "UP or DN pulses")
    if places is None:
        raise AgreementError("an UP or DN pulse is missing near a compared cycle")
    return places


def side(places, name):
    """-1 when the divided edge leads the reference edge in every cycle, +1 when it lags in every
    cycle, 0 when it sits on it; AgreementError when it crosses."""
    places = floats(places, f"{name}: divider places")
    if places.ndim != 1 or not len(places) or not np.all(np.isfinite(places)):
        raise AgreementError(f"{name}: no finite divider places")
    ahead, behind = places < -ON_EDGE, places > ON_EDGE
    if ahead.any() and behind.any():
        raise AgreementError(f"{name}: the divided edge crosses the reference edge over the compared cycles "
                             f"({places.min() * 1e12:+.2f} to {places.max() * 1e12:+.2f} ps), so a reading half "
                             "a cycle after each edge does not hold that edge's pulse")
    return -1 if ahead.any() else 1 if behind.any() else 0


def floats(values, name):
    try:
        return np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise AgreementError(f"{name} are not numbers") from None


def check_sides(deck, model, name):
    deck = floats(deck, f"{name}: deck divider places")
    if deck.shape != (len(model),):
        raise AgreementError(f"{name}: {deck.size} deck divider places for {len(model)} cycles")
    if side(deck, f"{name}, deck") * side(model, f"{name}, model") < 0:
        raise AgreementError(f"{name}: the divided edge leads in one of the deck and the model and lags in the other "
                             f"(deck {np.mean(deck) * 1e12:+.2f} ps, model {np.mean(model) * 1e12:+.2f} ps)")


def injection_corrections(params, band, control, start, drifts, temperature, tracking=True):
    """Correction of each pulse (s): the error before it plus the drift to the next, less the error
    before the next. The tank's frequency between pulses follows the deck's drift of each cycle."""
    loop = Loop(params, temperature)
    loop.place(control, start)
    base = loop.frequency_at(control, band)
    pins = Pins(band=band, inj_en=1, pump_en=int(tracking), mode_trk=1)
    errors = [loop.error]
    for drift in drifts:
        # a lag a cycle d needs a frequency f (1 - d / T), less the lag that the pulse adds
        loop.detuning_hz = F_TARGET * (1 - drift / REF_PERIOD) - base
        loop.run(pins, 1)
        errors.append(loop.error)
    errors = np.unwrap(np.array(errors), period=HALF_PERIOD)
    return errors[:-1] + np.asarray(drifts) - errors[1:]


def deck_corrections(errors, drifts):
    errors = np.asarray(errors, dtype=float)
    drifts = np.asarray(drifts, dtype=float)
    if len(drifts) != len(errors) - 1 or len(errors) < 3:
        raise AgreementError(f"{len(errors)} errors and {len(drifts)} drifts")
    return errors[:-1] + drifts - errors[1:]


def samples(time, value, at):
    """value at each time of at, by linear interpolation inside the run."""
    time = np.asarray(time, dtype=float)
    at = np.asarray(at, dtype=float)
    if len(at) == 0 or at.min() < time[0] or at.max() > time[-1]:
        raise AgreementError("a sample time lies outside the run")
    return np.interp(at, time, np.asarray(value, dtype=float))


def disagreement(model, deck):
    """Largest difference of model and deck, cycle by cycle, in percent of the deck's largest."""
    model = np.asarray(model, dtype=float)
    deck = np.asarray(deck, dtype=float)
    if model.shape != deck.shape or model.ndim != 1 or not len(model):
        raise AgreementError(f"model and deck differ in length ({model.size} and {deck.size})")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(deck))):
        raise AgreementError("a response is not finite")
    scale = float(np.max(np.abs(deck)))
    if scale == 0:
        raise AgreementError("the deck does not respond")
    return 100 * float(np.max(np.abs(model - deck))) / scale


def deck_settling(reference, feedback, up, down, release, end):
    """The divided edge less the reference edge as the PFD takes them (pfd_places) at each reference
    edge of a deck's acquisition, from the edge nearest the first divided edge after release to the
    last that ends half a cycle before end: the edges' times, the places (s), and the pins' place
    less the PFD's over the last cycles, the skew that the divided edge's slew adds at the pins."""
    reference, feedback = floats(reference, "reference edges"), floats(feedback, "divided edges")
    if reference.ndim != 1 or feedback.ndim != 1 or not np.all(np.isfinite(reference)) \
            or not np.all(np.isfinite(feedback)):
        raise AgreementError("garbled edge times")
    after = feedback[feedback > release]
    if not len(after) or not len(reference):
        raise AgreementError("no divided or reference edge after the release")
    first = reference[np.argmin(np.abs(reference - after[0]))]
    edges = reference[(reference >= first) & (reference < end - REF_PERIOD / 2)]
    if len(edges) < 2 * SETTLED_CYCLES:
        raise AgreementError(f"{len(edges)} reference edges in the settling, {2 * SETTLED_CYCLES} needed")
    places = pfd_places(up, down, edges)
    jumps = np.abs(np.diff(places))
    if np.any(jumps > SLIP):
        raise AgreementError(f"the divided edge jumps {jumps.max() * 1e12:.0f} ps in a cycle at "
                             f"{edges[np.argmax(jumps) + 1] * 1e9:.1f} ns, a slip")
    pins = divider_places(reference, feedback, edges)
    skew = float(np.mean(pins[-SETTLED_CYCLES:] - places[-SETTLED_CYCLES:]))
    return edges, places, skew


def model_settling(params, band, rest, start, cycles, temperature):
    """The divided edge less the reference edge (s) of the model in acquisition at each of cycles
    reference edges, the first being the deck's first edge.

    start holds that edge's place as the PFD takes it (s, negative when it leads), the control and
    C1's voltage (V). A leading start is read half a cycle after the edge, where its down pulse
    is over, and a lagging one half a cycle before it, where its up pulse has not begun. rest is
    the control at which the deck settles, where the table's frequency is taken as 4 GHz.
    """
    error, control, capacitor = start
    loop = Loop(params, temperature)
    loop.detuning_hz = F_TARGET - loop.frequency_at(rest, band)
    loop.q = loop.c1 * capacitor + loop.c2 * control
    loop.u = control - capacitor
    loop.theta = -error * F_TARGET
    if error <= 0:
        # back to the edge with the pulse over; its charge is already in the reading
        loop.u *= math.exp(REF_PERIOD / 2 / loop.tau)
        loop.up, loop.down, loop.next_edge = False, True, float(HARMONIC)
    else:
        loop.relax(REF_PERIOD / 2)
        loop.up, loop.down, loop.next_edge = False, False, 0.0
    places = [divided_place(loop.theta)]
    pins = Pins(band=band, pump_en=1)
    for _ in range(cycles - 1):
        loop.run(pins, 1)
        places.append(divided_place(loop.theta))
    return np.array(places)


def start_read(edge, place):
    """When the deck's state is read for model_settling: half a cycle after a leading edge's
    reference edge, half a cycle before a lagging one's."""
    return edge + REF_PERIOD / 2 if place <= 0 else edge - REF_PERIOD / 2


def settling_difference(model, deck):
    """Largest difference of model and deck over the settling, in percent of the deck's initial
    error, and the cycle where it lies."""
    model, deck = floats(model, "model places"), floats(deck, "deck places")
    if model.shape != deck.shape or model.ndim != 1 or len(model) < 2:
        raise AgreementError(f"model and deck differ in length ({model.size} and {deck.size})")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(deck))):
        raise AgreementError("a place is not finite")
    if abs(deck[0]) < LEAST_STEP:
        raise AgreementError(f"the deck starts {deck[0] * 1e12:.1f} ps from its settled offset, no phase step")
    difference = np.abs(model - deck)
    worst = int(np.argmax(difference))
    return 100 * float(difference[worst]) / abs(float(deck[0])), worst
