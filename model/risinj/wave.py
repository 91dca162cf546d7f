"""Waveform files written by ngspice's wrdata, and edge times taken from them."""

import warnings

import numpy as np


class WaveError(Exception):
    pass


def read_wrdata(path):
    """Read a file written with wr_singlescale and wr_vecnames set."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            with warnings.catch_warnings():
                warnings.simplefilter("error")
                body = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError, UserWarning) as error:
        raise WaveError(f"{path}: {error}") from None
    if not header or header[0] != "time":
        raise WaveError(f"{path}: no vector names, or time is not the first column")
    if body.shape[0] < 2 or body.shape[1] != len(header):
        raise WaveError(f"{path}: {body.shape[1] if body.size else 0} columns under {len(header)} names")
    if not np.all(np.diff(body[:, 0]) > 0):
        raise WaveError(f"{path}: time does not increase")
    if not np.all(np.isfinite(body)):
        raise WaveError(f"{path}: a value is not finite")
    return {name: body[:, index] for index, name in enumerate(header)}


def crossings(time, value, level, rising=True):
    """Times where value passes level, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    before, after = value[:-1], value[1:]
    if rising:
        hit = (before < 0) & (after >= 0)
    else:
        hit = (before > 0) & (after <= 0)
    index = np.nonzero(hit)[0]
    fraction = before[index] / (before[index] - after[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, value, level, skip=0.0, cycles=None):
    """Mean frequency from rising crossings after time skip."""
    edges = crossings(time, value, level)
    edges = edges[edges >= skip]
    if cycles is not None:
        edges = edges[: cycles + 1]
    if len(edges) < 3:
        raise WaveError(f"only {len(edges)} rising crossings after {skip:g} s")
    return (len(edges) - 1) / (edges[-1] - edges[0])
