"""Parasitic capacitance per net, from a flat extracted netlist."""
from pathlib import Path

from .checks import MeasureError

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def _farads(word, line):
    text = word.lower()
    try:
        if text[-1] in SCALE:
            return float(text[:-1]) * SCALE[text[-1]]
        return float(text)
    except ValueError:
        raise MeasureError(f"cannot read a capacitance in: {line}") from None


def net_capacitance(path, nets):
    """Total of the plain capacitors (C lines) that touch each net, in farads.

    A capacitor between two of the nets counts for both.
    """
    path = Path(path)
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    totals = {net: 0.0 for net in nets}
    found = set()
    capacitors = 0
    for line in lines:
        words = line.split()
        if not words or words[0][0] in "*.+":
            continue
        found.update(word for word in words[1:] if word in totals)
        if words[0][0] in "cC":
            if len(words) < 4:
                raise MeasureError(f"{path}: short capacitor line: {line}")
            value = _farads(words[3], line)
            capacitors += 1
            for node in set(words[1:3]):
                if node in totals:
                    totals[node] += value
    if capacitors == 0:
        raise MeasureError(f"{path}: no capacitor lines")
    missing = sorted(set(nets) - found)
    if missing:
        raise MeasureError(f"{path}: no net named {', '.join(missing)}")
    return totals
