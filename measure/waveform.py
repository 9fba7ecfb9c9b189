"""Figures of transient waveforms."""
import math

import numpy as np

from .checks import MeasureError, axis, inside, number, paired, positive, values, whole

SAMPLES_PER_PERIOD = 256


def _waveform(time, signal):
    time = axis(time, "time")
    return time, paired(time, signal, "time", "signal")


def _cubic(time, signal, points):
    """Four-point Lagrange interpolation on the uneven time steps."""
    start = np.searchsorted(time, points, side="right") - 2
    start = np.clip(start, 0, time.size - 4)
    nodes = start[:, None] + np.arange(4)
    t = time[nodes]
    y = signal[nodes]

    result = np.zeros(points.size)
    for j in range(4):
        weight = np.ones(points.size)
        for k in range(4):
            if k != j:
                weight *= (points - t[:, k]) / (t[:, j] - t[:, k])
        result += weight * y[:, j]
    return result


def _spectrum(time, signal, duration, samples):
    """FFT magnitudes of the record's last stretch of the given duration, resampled evenly."""
    step = duration / samples
    grid = time[-1] - step * np.arange(samples - 1, -1, -1)
    return np.abs(np.fft.rfft(_cubic(time, signal, grid)))


def harmonic_dbc(time, signal, f0, harmonic=3, periods=None):
    """Level of a harmonic against the fundamental, over whole periods ending at the last sample."""
    time, signal = _waveform(time, signal)
    if time.size < 4:
        raise MeasureError(f"the waveform has {time.size} points, at least 4 are needed")
    f0 = positive(f0, "f0")
    harmonic = whole(harmonic, "harmonic", 2)
    if harmonic >= SAMPLES_PER_PERIOD // 2:
        raise MeasureError(f"harmonic {harmonic} is beyond the resampled band")

    # Count a period that is short by a part in a million as whole, so that
    # rounding in the time values cannot drop the last period.
    fit = math.floor((time[-1] - time[0]) * f0 + 1e-6)
    count = fit if periods is None else whole(periods, "periods", 2)
    if count > fit:
        raise MeasureError(f"{count} periods of {f0:.4g} Hz asked for, only {fit} fit in the waveform")
    if count < 2:
        raise MeasureError(f"only {fit} whole period(s) of {f0:.4g} Hz in the waveform, at least 2 are needed")

    # Resample with cubic rather than linear interpolation. On 50 uneven steps
    # a period, linear interpolation of a clean sine leaves a floor near
    # -95 dBc, cubic near -130 dBc.
    spectrum = _spectrum(time, signal, count / f0, count * SAMPLES_PER_PERIOD)

    # one-sided AC power, Nyquist bin once
    weights = np.full(spectrum.size, 2.0)
    weights[0] = 0
    weights[-1] = 1
    total = np.sum(weights * spectrum**2)
    fundamental = spectrum[count]
    if fundamental == 0 or 2 * fundamental**2 < 0.01 * total:
        raise MeasureError(f"no fundamental at {f0:.4g} Hz: it carries under 1 % of the signal's AC power")
    return float(20 * np.log10(spectrum[harmonic * count] / fundamental))


def two_tone_spectrum(time, signal, f1, f2, periods):
    """Amplitude spectrum over whole periods of the tones' spacing, ending at the last sample.

    Both tones must be whole multiples of their spacing, so that every tone and
    every intermodulation product falls on a bin. Returns the bin frequencies and
    the peak amplitude in each bin.
    """
    time, signal = _waveform(time, signal)
    if time.size < 4:
        raise MeasureError(f"the waveform has {time.size} points, at least 4 are needed")
    f1, f2 = positive(f1, "f1"), positive(f2, "f2")
    if f2 <= f1:
        raise MeasureError(f"f2 ({f2:.6g} Hz) must lie above f1 ({f1:.6g} Hz)")
    spacing = f2 - f1
    for name, f in (("f1", f1), ("f2", f2)):
        if abs(f / spacing - round(f / spacing)) > 1e-6:
            raise MeasureError(f"{name} = {f:.6g} Hz is not a whole multiple of the spacing {spacing:.6g} Hz")
    count = whole(periods, "periods", 1)
    if count / spacing > (time[-1] - time[0]) * (1 + 1e-6):
        raise MeasureError(f"{count} period(s) of the {spacing:.4g} Hz spacing asked for, "
                           f"the waveform lasts only {time[-1] - time[0]:.4g} s")

    # resampled well past the upper third-order product
    highest = round((2 * f2 - f1) / spacing)
    per_period = SAMPLES_PER_PERIOD
    while per_period < 8 * highest:
        per_period *= 2
    samples = count * per_period
    spectrum = _spectrum(time, signal, count / spacing, samples) * 2 / samples
    return np.arange(spectrum.size) * spacing / count, spectrum


def intermod_dbc(time, signal, f1, f2, periods):
    """Worse third-order product (2 f1 - f2, 2 f2 - f1) against the tone beside it, in dBc."""
    freq, spectrum = two_tone_spectrum(time, signal, f1, f2, periods)
    spacing = (f2 - f1) / whole(periods, "periods", 1)

    def level(f):
        return spectrum[int(round(f / spacing))]

    tones = level(f1), level(f2)
    total = np.sqrt(np.sum(spectrum[1:] ** 2) / 2)
    if min(tones) == 0 or min(tones) ** 2 / 2 < 0.01 * total ** 2:
        raise MeasureError(f"no tone at {f1:.4g} Hz and {f2:.4g} Hz: one carries under 1 % of the AC power")
    lower = level(2 * f1 - f2) / tones[0]
    upper = level(2 * f2 - f1) / tones[1]
    return float(20 * np.log10(max(lower, upper)))


def line_amplitudes(time, signal, frequencies, base, periods):
    """Peak amplitude of each line, over whole periods of base ending at the last sample.

    Every line must be a whole multiple of base, so that it falls on a bin,
    which lets tones far apart (blockers and a product below them) share one record.
    """
    time, signal = _waveform(time, signal)
    if time.size < 4:
        raise MeasureError(f"the waveform has {time.size} points, at least 4 are needed")
    base = positive(base, "base")
    count = whole(periods, "periods", 1)
    lines = values(frequencies, "line frequencies")
    if lines.size == 0:
        raise MeasureError("no line frequencies given")
    harmonics = []
    for f in lines:
        f = positive(f, "line frequency")
        if abs(f / base - round(f / base)) > 1e-6:
            raise MeasureError(f"{f:.6g} Hz is not a whole multiple of the base {base:.6g} Hz")
        harmonics.append(int(round(f / base)))
    if count / base > (time[-1] - time[0]) * (1 + 1e-6):
        raise MeasureError(f"{count} period(s) of the {base:.4g} Hz base asked for, "
                           f"the waveform lasts only {time[-1] - time[0]:.4g} s")

    per_period = SAMPLES_PER_PERIOD
    while per_period < 8 * max(harmonics):
        per_period *= 2
    samples = count * per_period
    spectrum = _spectrum(time, signal, count / base, samples) * 2 / samples
    return np.array([spectrum[harmonic * count] for harmonic in harmonics])


def intercept_dbv(tone, product):
    """Third-order intercept in dBV from the peak amplitude of one tone and of its IM3 product.

    Both must be referred to the same point. The product grows as the cube of the
    tones, so the two lines meet 10 log10(tone / product) dB above the tone.
    """
    tone = positive(tone, "tone")
    product = positive(product, "product")
    return float(20 * np.log10(tone) + 10 * np.log10(tone / product))


def settle_error_pct(time, signal, t_check, final, reference=None):
    """100 |v(t_check) - final| / |reference|, the reference being final unless given."""
    time, signal = _waveform(time, signal)
    t_check = inside(time, number(t_check, "t_check"), "t_check", "waveform")
    final = number(final, "final")
    reference = final if reference is None else number(reference, "reference")
    if reference == 0:
        raise MeasureError("the reference level is 0, so a relative error has no meaning")
    level = float(np.interp(t_check, time, signal))
    return 100 * abs(level - final) / abs(reference)


def settle_time(time, signal, target, tolerance):
    """Time from which the signal stays within tolerance of target, or None if it ends outside."""
    time, signal = _waveform(time, signal)
    target = number(target, "target")
    tolerance = positive(tolerance, "tolerance")
    outside = np.flatnonzero(np.abs(signal - target) > tolerance)
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    if last == time.size - 1:
        return None

    # crossing into the band, linear between the two samples
    low, high = signal[last], signal[last + 1]
    edge = target + math.copysign(tolerance, low - target)
    fraction = (edge - low) / (high - low)
    return float(time[last] + fraction * (time[last + 1] - time[last]))
