"""Fit of the behavioural oscillator and divider of the settling run to the transistor deck."""

import math

import numpy as np

# differential inductance of the coil model in spice/coil.spice
COIL = 7.5e-9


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

