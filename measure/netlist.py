"""SPICE netlists: numbers, subcircuits, and the parasitic capacitance per net of a flat extraction."""
import re
from pathlib import Path

from .checks import MeasureError

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*")


def spice_number(word):
    """A SPICE number with its scale suffix; letters after the suffix (a unit) are ignored, as SPICE does."""
    match = NUMBER.fullmatch(word.strip().lower())
    if not match:
        raise MeasureError(f"{word!r} is not a number")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def cards(text, source="netlist"):
    """(line number, words) of each card, comments dropped and continuation lines joined."""
    joined = []
    for index, line in enumerate(text.splitlines(), 1):
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise MeasureError(f"{source}:{index}: a continuation with no card before it")
            joined[-1][1].extend(line[1:].split())
        else:
            joined.append((index, line.split()))
    return joined


def subcircuits(text, source="netlist"):
    """{name: (ports, X cards, other cards)} of one SPICE text, names and ports in lower case.

    An X card is (line number, words); another card is its words joined by single spaces.
    """
    found, current = {}, None
    for line, words in cards(text, source):
        head = words[0].lower()
        if head == ".subckt":
            if current or len(words) < 2:
                raise MeasureError(f"{source}:{line}: a .subckt inside another, or with no name")
            current = (words[1].lower(), [port.lower() for port in words[2:] if "=" not in port], [], [])
        elif head == ".ends":
            if not current:
                raise MeasureError(f"{source}:{line}: .ends with no .subckt")
            found[current[0]] = current[1:]
            current = None
        elif current is None:
            continue
        elif head[0] == "x":
            current[2].append((line, words))
        else:
            current[3].append(" ".join(words))
    if current:
        raise MeasureError(f"{source}: .subckt {current[0]} has no .ends")
    return found


def _farads(word, line):
    try:
        return spice_number(word)
    except MeasureError:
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
