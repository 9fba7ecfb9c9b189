"""Reader for the text tables that ngspice's wrdata writes."""
import math
import re
from pathlib import Path

import numpy as np

from .checks import MeasureError

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?(?:nan|inf)", re.IGNORECASE)


def read_wrdata(path, names=None):
    """Vectors of a wrdata file written with wr_singlescale and wr_vecnames, by name.

    A complex vector is written as two columns under the same name (real, then
    imaginary) and comes back as one complex array. With names, exactly those
    vectors are returned in that order.
    """
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from None

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: empty file")

    header = lines[0].split()
    if all(NUMBER.fullmatch(word) for word in header):
        raise MeasureError(f"{path}: the first line holds numbers, not vector names "
                           f"(was wr_vecnames set?)")
    rows = lines[1:]
    if not rows:
        raise MeasureError(f"{path}: a header but no data rows")

    widths = {len(line.split()) for line in rows}
    if len(widths) == 1 and widths != {len(header)}:
        raise MeasureError(f"{path}: the header splits into {len(header)} names but every row "
                           f"holds {widths.pop()} numbers. A vector name with a space in it "
                           f"(such as 'v(a) - v(b)') must be renamed with let before wrdata.")
    columns = _columns(path, header)

    table = np.empty((len(rows), len(header)))
    for offset, line in enumerate(rows):
        number = offset + 2
        words = line.split()
        if len(words) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(words)} numbers, "
                               f"the header names {len(header)} columns")
        for position, word in enumerate(words):
            if not NUMBER.fullmatch(word):
                raise MeasureError(f"{path}: line {number}, column {position + 1}: "
                                   f"{word!r} is not a number")
            value = float(word)
            if not math.isfinite(value):
                raise MeasureError(f"{path}: line {number}: {header[position]} is {word}")
            table[offset, position] = value

    vectors = {}
    for name, (first, count) in columns.items():
        if count == 2:
            vectors[name] = table[:, first] + 1j * table[:, first + 1]
        else:
            vectors[name] = table[:, first].copy()
    if names is None:
        return vectors
    return _select(path, vectors, names)


def _columns(path, header):
    """{name: (first column, 1 for real or 2 for complex)} in header order."""
    columns = {}
    position = 0
    while position < len(header):
        name = header[position]
        count = 1
        while position + count < len(header) and header[position + count] == name:
            count += 1
        if count > 2:
            raise MeasureError(f"{path}: {name} heads {count} adjacent columns")
        if name in columns:
            raise MeasureError(f"{path}: {name} appears twice in the header "
                               f"(was wr_singlescale set?)")
        columns[name] = position, count
        position += count
    return columns


def _select(path, vectors, names):
    if isinstance(names, str) or not isinstance(names, (list, tuple)) \
            or not all(isinstance(name, str) for name in names):
        raise MeasureError(f"{path}: names must be a list of vector names, got {names!r}")
    if not names:
        raise MeasureError(f"{path}: no vector names asked for")

    # ngspice ignores case in vector names but writes them as the deck spelt them.
    folded = {}
    for name in vectors:
        folded.setdefault(name.lower(), []).append(name)
    chosen = {}
    for name in names:
        if name in vectors:
            chosen[name] = vectors[name]
        elif len(folded.get(name.lower(), [])) == 1:
            chosen[name] = vectors[folded[name.lower()][0]]
        else:
            raise MeasureError(f"{path}: no vector {name!r}; the file holds "
                               + ", ".join(vectors))
    return chosen
