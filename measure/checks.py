"""Input checks shared by the measurements."""
import math

import numpy as np


class MeasureError(Exception):
    """An input that cannot give a trustworthy figure."""


def number(value, what):
    raw = np.asarray(value)
    if raw.ndim != 0 or raw.dtype.kind not in "iuf":
        raise MeasureError(f"{what} must be a real number, got {value!r}")
    result = float(raw)
    if not math.isfinite(result):
        raise MeasureError(f"{what} is {result}")
    return result


def positive(value, what):
    result = number(value, what)
    if result <= 0:
        raise MeasureError(f"{what} must be positive, got {result!r}")
    return result


def whole(value, what, least):
    raw = np.asarray(value)
    if raw.ndim != 0 or raw.dtype.kind not in "iu":
        raise MeasureError(f"{what} must be a whole number, got {value!r}")
    result = int(raw)
    if result < least:
        raise MeasureError(f"{what} must be at least {least}, got {result}")
    return result


def values(data, what, kinds="iuf"):
    raw = np.asarray(data)
    if raw.ndim != 1:
        raise MeasureError(f"{what} must be a one-dimensional sequence, got shape {raw.shape}")
    if raw.dtype.kind == "c" and "c" not in kinds:
        raise MeasureError(f"{what} is complex where real values are needed")
    if raw.dtype.kind not in kinds:
        raise MeasureError(f"{what} holds {raw.dtype} data, not numbers")
    array = raw.astype(complex if "c" in kinds else float)
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise MeasureError(f"{what} is {array[bad[0]]} at point {bad[0]}")
    return array


def axis(data, what, strictly_positive=False):
    array = values(data, what)
    if array.size < 2:
        raise MeasureError(f"{what} has {array.size} point(s), at least 2 are needed")
    bad = np.flatnonzero(np.diff(array) <= 0)
    if bad.size:
        index = bad[0] + 1
        raise MeasureError(f"{what} is not strictly increasing: {array[index]!r} at point {index} "
                           f"follows {array[index - 1]!r}")
    if strictly_positive and array[0] <= 0:
        raise MeasureError(f"{what} starts at {array[0]!r}, a log axis needs positive values")
    return array


def paired(axis_array, data, axis_name, what, kinds="iuf"):
    array = values(data, what, kinds)
    if array.size != axis_array.size:
        raise MeasureError(f"{what} has {array.size} points but {axis_name} has {axis_array.size}")
    return array


def inside(array, point, what, axis_name):
    """The point, pulled onto the axis end when it misses it only by print rounding."""
    # ngspice prints nine significant digits, so a sweep end can differ from
    # the requested frequency by a few parts in 1e9.
    if point < array[0] - 1e-8 * abs(array[0]) or point > array[-1] + 1e-8 * abs(array[-1]):
        raise MeasureError(f"{what} = {point!r} lies outside the {axis_name}, "
                           f"which runs from {array[0]!r} to {array[-1]!r}")
    return min(max(point, array[0]), array[-1])
