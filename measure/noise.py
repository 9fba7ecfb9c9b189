"""Integrated noise from a .noise spectrum."""
import math

import numpy as np

from .checks import MeasureError, axis, inside, paired, positive


def integrate_noise_vrms(freq, density, f_lo, f_hi):
    """RMS voltage of a V/sqrt(Hz) density over [f_lo, f_hi], trapezoidal in density squared."""
    freq = axis(freq, "frequency")
    density = paired(freq, density, "frequency", "noise density")
    if np.any(density < 0):
        raise MeasureError(f"the noise density is negative at {freq[np.argmax(density < 0)]:.4g} Hz")
    low = positive(f_lo, "f_lo")
    high = positive(f_hi, "f_hi")
    if low >= high:
        raise MeasureError(f"the band {low:.4g} Hz to {high:.4g} Hz is empty")
    low = inside(freq, low, "f_lo", "sweep")
    high = inside(freq, high, "f_hi", "sweep")

    # Interpolate the ends in density squared against frequency, the same
    # straight line that the trapezoidal rule integrates.
    power = density**2
    interior = (freq > low) & (freq < high)
    points = np.concatenate(([low], freq[interior], [high]))
    level = np.concatenate(([np.interp(low, freq, power)], power[interior], [np.interp(high, freq, power)]))
    return math.sqrt(float(np.sum((level[1:] + level[:-1]) / 2 * np.diff(points))))
