"""Figures of a frequency response and of a loop gain."""
import math
import operator

import numpy as np

from .checks import MeasureError, axis, inside, number, paired, positive, values


def _response(freq, mag_db):
    freq = axis(freq, "frequency", strictly_positive=True)
    return freq, paired(freq, mag_db, "frequency", "magnitude")


def _at(freq, data, f):
    """data at f, linear against log frequency."""
    return float(np.interp(math.log10(f), np.log10(freq), data))


def cutoff_hz(freq, mag_db, ref_db=None, drop_db=3.0):
    """First frequency where the magnitude is drop_db below ref_db (default: the first point)."""
    freq, mag_db = _response(freq, mag_db)
    ref = float(mag_db[0]) if ref_db is None else number(ref_db, "ref_db")
    target = ref - positive(drop_db, "drop_db")

    below = np.flatnonzero(mag_db <= target)
    if below.size == 0:
        lowest = int(np.argmin(mag_db))
        raise MeasureError(f"the response never falls to {target:.4g} dB (lowest {mag_db[lowest]:.4g} dB "
                           f"at {freq[lowest]:.4g} Hz), so the sweep stops short of the cutoff")
    index = below[0]
    if index == 0:
        if mag_db[0] == target:
            return float(freq[0])
        raise MeasureError(f"the response starts at {mag_db[0]:.4g} dB, already below {target:.4g} dB")

    low, high = np.log10(freq[index - 1 : index + 1])
    fraction = (target - mag_db[index - 1]) / (mag_db[index] - mag_db[index - 1])
    return float(10 ** (low + fraction * (high - low)))


def gain_at_db(freq, mag_db, f):
    freq, mag_db = _response(freq, mag_db)
    f = inside(freq, positive(f, "f"), "f", "sweep")
    return _at(freq, mag_db, f)


def dc_gain_db(freq, mag_db, f_max):
    """Magnitude at the first point, which must lie at or below f_max."""
    freq, mag_db = _response(freq, mag_db)
    f_max = positive(f_max, "f_max")
    if freq[0] > f_max:
        raise MeasureError(f"the sweep starts at {freq[0]:.4g} Hz, above the {f_max:.4g} Hz "
                           f"allowed for a DC gain")
    return float(mag_db[0])


def attenuation_db(freq, mag_db, f, ref_db):
    return number(ref_db, "ref_db") - gain_at_db(freq, mag_db, f)


def butterworth_db(freq, fc, order=4):
    """Ideal Butterworth magnitude, -10 log10(1 + (f/fc)^(2 order))."""
    scalar = np.ndim(freq) == 0
    freq = values(np.atleast_1d(freq), "frequency")
    if np.any(freq < 0):
        raise MeasureError("frequency is negative")
    fc = positive(fc, "fc")
    try:
        order = operator.index(order)
    except TypeError:
        raise MeasureError(f"order must be a whole number, got {order!r}") from None
    if order < 1:
        raise MeasureError(f"order must be at least 1, got {order}")

    ideal = -10 * np.log10(1 + (freq / fc) ** (2 * order))
    return float(ideal[0]) if scalar else ideal


def passband_error_db(freq, mag_db, fc, ref_db, f_lo_ratio=0.1, f_hi_ratio=1.0):
    """Largest deviation of mag_db - ref_db from a fourth-order Butterworth of cutoff fc."""
    freq, mag_db = _response(freq, mag_db)
    fc = positive(fc, "fc")
    ref = number(ref_db, "ref_db")
    low = positive(f_lo_ratio, "f_lo_ratio") * fc
    high = positive(f_hi_ratio, "f_hi_ratio") * fc
    if low >= high:
        raise MeasureError(f"the band {low:.4g} Hz to {high:.4g} Hz is empty")
    low = inside(freq, low, "band start", "sweep")
    high = inside(freq, high, "band end", "sweep")

    within = (freq >= low) & (freq <= high)
    if np.count_nonzero(within) < 5:
        raise MeasureError(f"only {np.count_nonzero(within)} sweep points lie between "
                           f"{low:.4g} Hz and {high:.4g} Hz, at least 5 are needed")

    interior = (freq > low) & (freq < high)
    points = np.concatenate(([low], freq[interior], [high]))
    measured = np.concatenate(([_at(freq, mag_db, low)], mag_db[interior], [_at(freq, mag_db, high)]))
    deviation = measured - ref - butterworth_db(points, fc, order=4)
    return float(np.max(np.abs(deviation)))


def phase_margin_deg(freq, loop_gain):
    """180 deg plus the phase of the loop gain where |T| first falls through 1.

    The loop gain is the return ratio, with a phase near 0 deg at low frequency.
    """
    freq = axis(freq, "frequency", strictly_positive=True)
    loop = paired(freq, loop_gain, "frequency", "loop gain", kinds="iufc")
    magnitude = np.abs(loop)
    if np.any(magnitude == 0):
        raise MeasureError(f"the loop gain is zero at {freq[np.argmax(magnitude == 0)]:.4g} Hz")

    above = magnitude >= 1
    if not above.any():
        raise MeasureError(f"|T| stays below 1 (at most {magnitude.max():.4g}), "
                           f"so there is no unity-gain crossing")
    if above.all():
        raise MeasureError(f"|T| stays above 1 (at least {magnitude.min():.4g}) up to "
                           f"{freq[-1]:.4g} Hz, so there is no unity-gain crossing")
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if falls.size == 0:
        raise MeasureError("|T| rises through 1 but never falls through it")
    index = falls[0]

    level = 20 * np.log10(magnitude[index : index + 2])
    fraction = -level[0] / (level[1] - level[0])
    phase = np.degrees(np.unwrap(np.angle(loop)))
    return float(180 + phase[index] + fraction * (phase[index + 1] - phase[index]))


def biquad_pole(freq, response):
    """Pole frequency and Q of a low-pass second-order section from its complex response.

    The first point is taken as DC. The pole lies where the phase has turned by
    90 deg from there, and Q is the magnitude at that point over the DC magnitude.
    """
    freq = axis(freq, "frequency", strictly_positive=True)
    response = paired(freq, response, "frequency", "response", kinds="c")
    if response[0] == 0:
        raise MeasureError("the response is zero at the first point")
    relative = response / response[0]
    phase = np.degrees(np.unwrap(np.angle(relative)))

    past = np.flatnonzero(phase <= -90)
    if past.size == 0:
        raise MeasureError(f"the phase turns only {-phase.min():.4g} deg by {freq[-1]:.4g} Hz, "
                           f"so the sweep stops short of the pole")
    index = past[0]
    fraction = (-90 - phase[index - 1]) / (phase[index] - phase[index - 1])
    low, high = np.log10(freq[index - 1 : index + 1])
    f0 = 10 ** (low + fraction * (high - low))
    magnitude = np.abs(relative[index - 1 : index + 1])
    q = magnitude[0] + fraction * (magnitude[1] - magnitude[0])
    return float(f0), float(q)
