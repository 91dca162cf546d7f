"""Lock of the output to the reference, judged from edge times."""

from dataclasses import dataclass

import numpy as np

RATIO = 16


class LockError(Exception):
    pass


@dataclass
class Lock:
    locked: bool
    counts_ok: bool
    error_s: float
    spread_s: float
    drift_s: float
    settle_s: float


def cycles(ref_edges, out_edges, ratio=RATIO):
    """Output edge count and raw timing error for each reference cycle.

    The raw error is the first output edge at or after the reference edge,
    less that edge, so it lies in [0, one output period).
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    out_edges = np.asarray(out_edges, dtype=float)
    if ref_edges.ndim != 1 or len(ref_edges) < 3:
        raise LockError(f"{len(ref_edges)} reference edges, at least 3 needed")
    if len(out_edges) < ratio:
        raise LockError(f"{len(out_edges)} output edges, fewer than one reference cycle holds")
    if np.any(np.diff(ref_edges) <= 0) or np.any(np.diff(out_edges) <= 0):
        raise LockError("edge times do not increase")

    starts, ends = ref_edges[:-1], ref_edges[1:]
    counts = np.searchsorted(out_edges, ends, "left") - np.searchsorted(out_edges, starts, "left")
    first = np.searchsorted(out_edges, starts, "left")
    if first[-1] >= len(out_edges):
        raise LockError("no output edge after the last reference cycle starts")
    raw = out_edges[first] - starts
    return starts, counts, raw


def wrap(raw, period):
    """Errors taken about their circular mean, the mean itself in (-period/2, period/2]."""
    angle = 2 * np.pi * np.asarray(raw) / period
    centre = np.angle(np.mean(np.exp(1j * angle)))
    offset = np.angle(np.exp(1j * (angle - centre)))
    mean = centre * period / (2 * np.pi)
    if mean <= -period / 2:
        mean += period
    return mean + offset * period / (2 * np.pi)


def deviation(raw, mean, period):
    """Raw errors less the mean, each taken into [-period/2, period/2)."""
    return np.mod(np.asarray(raw) - mean + period / 2, period) - period / 2


def judge(ref_edges, out_edges, ratio=RATIO, window=50, spread=5e-12, drift=1e-12):
    """The lock rule over the last window reference cycles.

    Every cycle holds exactly ratio output edges, the timing error stays
    within spread of its mean, and that mean moves by less than drift
    between the two halves of the window.
    """
    starts, counts, raw = cycles(ref_edges, out_edges, ratio)
    if len(counts) < window:
        raise LockError(f"{len(counts)} reference cycles, the rule needs {window}")
    period = np.median(np.diff(ref_edges)) / ratio

    last = slice(len(counts) - window, None)
    errors = wrap(raw[last], period)
    mean = float(np.mean(errors))
    half = window // 2
    moved = float(abs(np.mean(errors[half:]) - np.mean(errors[:half])))
    worst = float(np.max(np.abs(errors - mean)))
    counts_ok = bool(np.all(counts[last] == ratio))
    locked = counts_ok and worst <= spread and moved < drift

    # settling: the earliest cycle from which every later one keeps the rule's spread about the final mean
    good = (counts == ratio) & (np.abs(deviation(raw, mean, period)) <= spread)
    bad = np.nonzero(~good)[0]
    if not len(bad):
        settle = 0.0
    elif bad[-1] + 1 < len(starts):
        settle = float(starts[bad[-1] + 1] - starts[0])
    else:
        settle = float("nan")
    return Lock(locked, counts_ok, mean, worst, moved, settle)
