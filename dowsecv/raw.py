"""ngspice ASCII raw files."""

import numpy as np


def read_raw(path):
    """The first plot of an ASCII raw file as {name: array}; complex values come back as complex."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip().lower()] = value.strip()
        index += 1
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: not an ngspice raw file") from None
    complex_data = "complex" in header.get("flags", "")
    names = []
    for line in lines[index + 1:index + 1 + count]:
        words = line.split()
        if len(words) < 2:
            raise ValueError(f"{path}: garbled variable line {line!r}")
        names.append(words[1])
    index += 1 + count
    if index >= len(lines) or not lines[index].startswith("Values:"):
        raise ValueError(f"{path}: no Values section")
    words = " ".join(lines[index + 1:]).split()
    if len(words) != points * (count + 1):
        raise ValueError(f"{path}: expected {points} points of {count} values, file is truncated or garbled")
    table = np.empty((points, count), dtype=complex if complex_data else float)
    for point in range(points):
        chunk = words[point * (count + 1):(point + 1) * (count + 1)]
        if int(chunk[0]) != point:
            raise ValueError(f"{path}: point {point} out of order")
        for column, word in enumerate(chunk[1:]):
            try:
                if complex_data:
                    real, imaginary = word.split(",")
                    table[point, column] = complex(float(real), float(imaginary))
                else:
                    table[point, column] = float(word)
            except ValueError:
                raise ValueError(f"{path}: unparsable value {word!r}") from None
    return {name: table[:, column] for column, name in enumerate(names)}
