"""Reader for ngspice raw files written with filetype=ascii."""

import sys

import numpy as np


class RawError(Exception):
    pass


def read(path):
    """Return {vector name: numpy array} for the first plot of an ascii raw file."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error.strerror}") from error

    header = {}
    index = 0
    while index < len(lines) and lines[index] != "Variables:":
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: no variable or point count in the header") from error
    if "complex" in header.get("Flags", ""):
        raise RawError(f"{path}: complex data is not read here")

    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 2:
            raise RawError(f"{path}: unreadable variable line {line!r}")
        names.append(fields[1])
    index += 1 + count
    if index >= len(lines) or lines[index] != "Values:":
        raise RawError(f"{path}: no Values section after the variables")

    # each point is its index and first value, then one value per line
    numbers = []
    for line in lines[index + 1:]:
        fields = line.split()
        if not fields:
            continue
        numbers.append(fields[-1])
    if len(numbers) != count * points:
        raise RawError(f"{path}: {len(numbers)} values for {points} points of {count} vectors")
    try:
        table = np.array(numbers, dtype=float).reshape(points, count)
    except ValueError as error:
        raise RawError(f"{path}: a value is not a number") from error
    return {name: table[:, column] for column, name in enumerate(names)}


def vector(vectors, name, path="raw file"):
    if name not in vectors:
        raise RawError(f"{path}: no vector {name} (has {', '.join(sorted(vectors))})")
    return vectors[name]


def report(script, compute):
    """Print what COMPUTE returns as name = value lines; 1 when an input is missing or garbled."""
    try:
        result = compute()
    except (RawError, ValueError) as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0
