"""Worst cases and the figure lines that the sign-off tool reads."""
import re

import numpy as np

from .checks import MeasureError, number

NAME = re.compile(r"[A-Za-z_]\w*")


def worst(values, sense):
    """The smallest ("min") or largest ("max") of the values."""
    if sense not in ("min", "max"):
        raise MeasureError(f"sense must be 'min' or 'max', got {sense!r}")
    items = [number(value, f"value {index}") for index, value in enumerate(values)]
    if not items:
        raise MeasureError("no values to take the worst of")
    return min(items) if sense == "min" else max(items)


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
