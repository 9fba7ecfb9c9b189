"""Fits of a measured transfer curve."""
import numpy as np

from .checks import MeasureError, axis, paired


def odd_fit(volts, amps, span):
    """Least-squares a1 v + a3 v^3 through the points with |v| <= span.

    The points must reach both ends of the span and lie on both sides of zero,
    so that the cubic term is pinned by the data rather than extrapolated.
    """
    volts = axis(volts, "input")
    amps = paired(volts, amps, "input", "output")
    if not span > 0:
        raise MeasureError(f"span must be positive, got {span!r}")
    inside = np.abs(volts) <= span * (1 + 1e-9)
    if np.count_nonzero(inside) < 5:
        raise MeasureError(f"only {np.count_nonzero(inside)} points lie within +-{span:g}, at least 5 are needed")
    if volts[inside].min() > -0.9 * span or volts[inside].max() < 0.9 * span:
        raise MeasureError(f"the sweep {volts.min():g} to {volts.max():g} does not cover +-{span:g}")
    basis = np.column_stack([volts[inside], volts[inside] ** 3])
    (a1, a3), *_ = np.linalg.lstsq(basis, amps[inside], rcond=None)
    return float(a1), float(a3)
