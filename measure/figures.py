"""Worst cases and the figure lines that the sign-off tool reads."""
import re

import numpy as np

from .checks import MeasureError, axis, inside, number, paired

NAME = re.compile(r"[A-Za-z_]\w*")


def worst(values, sense):
    """The smallest ("min") or largest ("max") of the values."""
    if sense not in ("min", "max"):
        raise MeasureError(f"sense must be 'min' or 'max', got {sense!r}")
    items = [number(value, f"value {index}") for index, value in enumerate(values)]
    if not items:
        raise MeasureError("no values to take the worst of")
    return min(items) if sense == "min" else max(items)


def span_within(x, y, low, high, start):
    """Edges of the stretch of x around start over which y stays within low to high.

    An edge is interpolated linearly where y leaves the window, and is the end of the
    sweep where y never does.
    """
    x = axis(x, "x")
    y = paired(x, y, "x", "y")
    low, high = number(low, "low"), number(high, "high")
    if low >= high:
        raise MeasureError(f"the window {low!r} to {high!r} is empty")
    start = inside(x, number(start, "start"), "start", "sweep")
    within = (y >= low) & (y <= high)
    first = int(np.argmin(np.abs(x - start)))
    if not within[first]:
        raise MeasureError(f"y is {y[first]!r} at x = {x[first]!r}, already outside {low!r} to {high!r}")

    def edge(step):
        index = first
        while 0 <= index + step < x.size and within[index + step]:
            index += step
        if not 0 <= index + step < x.size:
            return float(x[index])
        outside = index + step
        bound = low if y[outside] < low else high
        fraction = (bound - y[index]) / (y[outside] - y[index])
        return float(x[index] + fraction * (x[outside] - x[index]))

    return edge(-1), edge(1)


def print_figure(name, value):
    """Print 'name = value' on one line, without a unit."""
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise MeasureError(f"figure name {name!r} is not a plain identifier")
    raw = np.asarray(value)
    integral = raw.ndim == 0 and raw.dtype.kind in "iu"
    value = number(value, f"figure {name}")
    # repr gives the shortest text that reads back to the same float.
    text = str(int(raw)) if integral else repr(value)
    print(f"{name} = {text}", flush=True)
