"""Reference spur of a locked output from a transient waveform."""

import numpy as np


class SpectrumError(Exception):
    pass


# cosine-sum windows, whose main lobe spans as many bins either side as they have terms:
# four-term Blackman-Harris (sidelobes below -92 dB) and Hann (sidelobes falling 18 dB an octave)
HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
HANN = (0.5, 0.5)
POINTS_PER_CYCLE = 32


def window(count, weights=HARRIS):
    phase = 2 * np.pi * np.arange(count) / count
    return sum(((-1) ** order) * weight * np.cos(order * phase) for order, weight in enumerate(weights))


def spur(time, value, start, ref_period, cycles, carrier, weights=HARRIS):
    """Carrier and both reference sidebands over a whole number of reference cycles.

    The waveform from start to start + cycles * ref_period is resampled uniformly, so the carrier
    (a whole multiple of the reference when locked) and both sidebands fall on exact bins, and
    the window (weights of a cosine sum) keeps the carrier off the sidebands. The sidebands lie
    cycles bins from the carrier, so a window of fewer terms allows fewer cycles. Returns
    amplitudes and dBc of each sideband.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or len(time) < 4:
        raise SpectrumError("time and value must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise SpectrumError("a value is not finite")
    if not np.all(np.diff(time) > 0):
        raise SpectrumError("time does not increase")
    lobe = len(weights)
    if lobe < 1 or not np.isclose(sum(weights), 1.0):
        raise SpectrumError(f"window weights {weights} do not sum to one")
    if cycles < 2 * lobe:
        raise SpectrumError(f"{cycles} reference cycles keep the carrier's lobe on the sidebands, need {2 * lobe}")
    stop = start + cycles * ref_period
    if start < time[0] or stop > time[-1]:
        raise SpectrumError(f"window {start:.4g} to {stop:.4g} s is outside the waveform")
    harmonic = carrier * ref_period
    if abs(harmonic - round(harmonic)) > 1e-6 or round(harmonic) < 2:
        raise SpectrumError("the carrier is not a whole multiple of the reference")
    harmonic = int(round(harmonic))

    per_ref = POINTS_PER_CYCLE * harmonic
    count = cycles * per_ref
    grid = start + np.arange(count) * (ref_period / per_ref)
    if np.count_nonzero((time >= start) & (time <= stop)) < count / 8:
        raise SpectrumError("the waveform is too sparse in the window")
    samples = np.interp(grid, time, value)
    samples = samples - np.mean(samples)
    amplitude = np.abs(np.fft.rfft(samples * window(count, weights)))

    def tone(index):
        # power over the main lobe, so a tone slightly off its bin is still read whole
        return np.sqrt(np.sum(amplitude[index - lobe + 1:index + lobe] ** 2))

    centre = harmonic * cycles
    main = tone(centre)
    if main <= 0:
        raise SpectrumError("no carrier")
    upper, lower = tone(centre + cycles), tone(centre - cycles)
    return {
        "carrier": main,
        "upper_dbc": 20 * np.log10(upper / main),
        "lower_dbc": 20 * np.log10(lower / main),
        "spur_dbc": 20 * np.log10(max(upper, lower) / main),
    }


def worst(values):
    """The larger of several figures, which must all be finite."""
    values = [float(value) for value in values]
    if not values or not np.all(np.isfinite(values)):
        raise SpectrumError(f"cannot pick the worst of {values}")
    return max(values)
