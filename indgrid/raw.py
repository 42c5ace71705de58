# ============================================================================
# raw.py -- ngspice ASCII raw files
# ============================================================================

import math
from pathlib import Path

from indgrid.spice import SpiceError


class Plot:
    """One analysis of a raw file: its name and a list of values per vector."""

    def __init__(self, name, vectors):
        self.name = name
        self.vectors = vectors

    def __getitem__(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            raise SpiceError(f"plot {self.name!r} has no vector {name}") from None

    def __contains__(self, name):
        return name.lower() in self.vectors

    def names(self):
        return list(self.vectors)


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def _value(word, complex_values, where):
    try:
        if complex_values:
            real, imaginary = word.split(",")
            value = complex(float(real), float(imaginary))
            finite = math.isfinite(value.real) and math.isfinite(value.imag)
        else:
            value = float(word)
            finite = math.isfinite(value)
    except ValueError:
        raise SpiceError(f"{where}: {word!r} is not a number") from None
    if not finite:
        raise SpiceError(f"{where}: {word} is not a finite number")
    return value


def read(path):
    """The one plot of an ngspice ASCII raw file, written with 'set filetype=ascii'."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: no raw file")
    lines = path.read_text(errors="replace").splitlines()

    # header
    header, index = {}, 0
    while index < len(lines) and lines[index].strip() != "Variables:":
        key, _, value = lines[index].partition(":")
        header[key.strip().lower()] = value.strip()
        index += 1
    if index == len(lines):
        raise SpiceError(f"{path}: no 'Variables:' line; not an ASCII raw file")
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
        flags = header["flags"].lower()
        name = header["plotname"]
    except (KeyError, ValueError):
        raise SpiceError(f"{path}: header lacks a plot name, flags or counts") from None
    complex_values = "complex" in flags
    if count < 1 or points < 1:
        raise SpiceError(f"{path}: {count} vectors of {points} points")

    # variable names
    names = []
    for line in lines[index + 1:index + 1 + count]:
        words = line.split()
        if len(words) < 2 or words[0] != str(len(names)):
            raise SpiceError(f"{path}: garbled variable line {line!r}")
        if words[1].lower() in names:
            raise SpiceError(f"{path}: vector {words[1]} is named twice")
        names.append(words[1].lower())
    index += 1 + count
    if len(names) != count or index >= len(lines) or lines[index].strip() != "Values:":
        raise SpiceError(f"{path}: no 'Values:' line after {count} variables")

    # values, point by point
    words = " ".join(lines[index + 1:]).split()
    if len(words) != points * (count + 1):
        raise SpiceError(f"{path}: {len(words)} words of values, expected {points * (count + 1)}")
    vectors = {vector: [] for vector in names}
    for point in range(points):
        start = point * (count + 1)
        if words[start] != str(point):
            raise SpiceError(f"{path}: point {point} is numbered {words[start]!r}")
        for offset, vector in enumerate(names):
            where = f"{path} point {point} {vector}"
            vectors[vector].append(_value(words[start + 1 + offset], complex_values, where))
    return Plot(name, vectors)
