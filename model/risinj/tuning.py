"""Band coverage and overlap from an oscillator tuning table."""

import math


# vtune_p against vcm, volts: vt_window's trk and vt thresholds
TRACK_LIMIT = 0.30
SEARCH_WINDOW = 0.13


class TuningError(ValueError):
    pass


def _curves(rows):
    curves = {}
    for row in rows:
        try:
            band, vtune, freq = row
            band, vtune, freq = int(band), float(vtune), float(freq)
        except (TypeError, ValueError):
            raise TuningError(f"unreadable row {row!r}") from None
        if not (math.isfinite(vtune) and math.isfinite(freq)) or freq <= 0:
            raise TuningError(f"band {band} at {vtune:+g} V has frequency {freq}")
        points = curves.setdefault(band, {})
        if round(vtune, 6) in points:
            raise TuningError(f"band {band} has two rows at {vtune:+g} V")
        points[round(vtune, 6)] = freq
    if len(curves) < 2:
        raise TuningError(f"{len(curves)} band(s) in the table")
    return curves


def _at(points, band, vtune):
    try:
        return points[round(vtune, 6)]
    except KeyError:
        raise TuningError(f"band {band} has no point at {vtune:+g} V") from None


def _span(points, band, *vtunes):
    values = [_at(points, band, v) for v in vtunes]
    return min(values), max(values)


def summarize(rows, target=4.0, limit=TRACK_LIMIT, window=SEARCH_WINDOW):
    """Coverage, overlap and gain from (band, vtune, freq) rows.

    vtune is vtune_p - vcm in volts, so the differential control is twice it. Frequencies
    are in GHz. Bands may come in any order; they are ranked by their centre frequency.
    """
    curves = _curves(rows)
    ranked = sorted(curves, key=lambda band: _at(curves[band], band, 0.0))

    # unbroken coverage holding the target, control inside the tracking limit
    reach = [_span(curves[band], band, -limit, limit) for band in ranked]
    home = [index for index, (low, high) in enumerate(reach) if low <= target <= high]
    if not home:
        raise TuningError(f"no band reaches {target} GHz")
    first = last = home[0]
    cover_low, cover_high = reach[first]
    while first > 0 and reach[first - 1][1] >= cover_low:
        first -= 1
        cover_low = min(cover_low, reach[first][0])
    while last < len(ranked) - 1 and reach[last + 1][0] <= cover_high:
        last += 1
        cover_high = max(cover_high, reach[last][1])

    # overlap at the search window, as a share of the step between centres; a coverage
    # of one band is judged against its neighbours, so a gap reads negative
    if first == last:
        pairs = [index for index in (first - 1, first) if 0 <= index < len(ranked) - 1]
    else:
        pairs = range(first, last)
    overlaps = []
    for index in pairs:
        below, above = ranked[index], ranked[index + 1]
        high_below = _span(curves[below], below, -window, window)[1]
        low_above = _span(curves[above], above, -window, window)[0]
        centre_below, centre_above = _at(curves[below], below, 0.0), _at(curves[above], above, 0.0)
        step = centre_above - centre_below
        if step <= 0:
            raise TuningError(f"bands {below} and {above} have the same centre")
        fine = (high_below - centre_below) + (centre_above - low_above)
        overlaps.append((100.0 * (high_below - low_above) / step, below, above, step, fine))
    if not overlaps:
        raise TuningError("no neighbouring band to judge the overlap")
    overlap, pair_low, pair_high, pair_step, pair_fine = min(overlaps)

    # band nearest the target at zero control, and its gain per differential volt
    nearest = min(ranked, key=lambda band: abs(_at(curves[band], band, 0.0) - target))
    rise = _at(curves[nearest], nearest, window) - _at(curves[nearest], nearest, -window)
    room_low, room_high = drift_room(curves[nearest], nearest, limit, window)
    return {
        "cover_low_ghz": cover_low,
        "cover_high_ghz": cover_high,
        "overlap_min_pct": overlap,
        "pair_low_band": pair_low,
        "pair_high_band": pair_high,
        "step_mhz": 1000.0 * pair_step,
        "fine_mhz": 1000.0 * pair_fine,
        "band_4g": nearest,
        "f_center_ghz": _at(curves[nearest], nearest, 0.0),
        "kvco_mhz_per_v": 1000.0 * rise / (4 * window),
        "drift_room_low_mhz": room_low,
        "drift_room_high_mhz": room_high,
    }


def drift_room(points, band, limit, window):
    """Tuning left beyond the search window up to the tracking limit, in MHz, on the side
    of lower and of higher frequency. A curve that folds back gives a negative room."""
    edge_low, edge_high = (_at(points, band, -window), _at(points, band, window))
    stop_low, stop_high = (_at(points, band, -limit), _at(points, band, limit))
    if edge_high < edge_low:
        edge_low, edge_high = edge_high, edge_low
        stop_low, stop_high = stop_high, stop_low
    return 1000.0 * (edge_low - stop_low), 1000.0 * (stop_high - edge_high)


def frequency_at(points, control):
    """Free-running frequency at a control voltage, by the parabola through three measured points."""
    controls, frequencies = _three(points)
    return sum(frequencies[i] * _basis(controls, i, control) for i in range(3))


def control_for(points, target):
    """The control voltage inside the measured span at which the parabola gives the target frequency."""
    controls, frequencies = _three(points)
    low, high = controls[0], controls[-1]
    f_low, f_high = frequency_at(points, low), frequency_at(points, high)
    if (f_low - target) * (f_high - target) > 0:
        raise TuningError(f"{target:g} lies outside {f_low:g} to {f_high:g}")
    for _ in range(60):
        middle = (low + high) / 2
        if (frequency_at(points, middle) - target) * (f_low - target) > 0:
            low, f_low = middle, frequency_at(points, middle)
        else:
            high = middle
    return (low + high) / 2


def _three(points):
    try:
        pairs = sorted((float(control), float(freq)) for control, freq in points)
    except (TypeError, ValueError):
        raise TuningError(f"unreadable points {points!r}") from None
    if len(pairs) != 3 or len({control for control, _ in pairs}) != 3:
        raise TuningError(f"three distinct control points are needed, got {len(pairs)}")
    if not all(math.isfinite(freq) and freq > 0 for _, freq in pairs):
        raise TuningError(f"a frequency is not a positive number: {pairs}")
    controls = [control for control, _ in pairs]
    frequencies = [freq for _, freq in pairs]
    if not (frequencies[0] < frequencies[1] < frequencies[2] or frequencies[0] > frequencies[1] > frequencies[2]):
        raise TuningError(f"frequency is not monotonic in the control: {pairs}")
    return controls, frequencies


def _basis(controls, index, control):
    value = 1.0
    for other in range(3):
        if other != index:
            value *= (control - controls[other]) / (controls[index] - controls[other])
    return value
