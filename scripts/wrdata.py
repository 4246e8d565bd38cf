"""Reader of the tables that ngspice's wrdata writes."""

import math

import numpy as np


class BenchDataError(Exception):
    pass


def read_table(path, columns, fewest_rows=100):
    """Rows of `columns` finite numbers with increasing time in the first, as an array."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BenchDataError(f"cannot read {path}: {error}") from None

    rows = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0] == "time":
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchDataError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
        if len(values) != columns or not all(map(math.isfinite, values)):
            raise BenchDataError(f"{path}:{number}: expected {columns} finite columns, got {len(values)}")
        rows.append(values)
    if len(rows) < fewest_rows:
        raise BenchDataError(f"{path}: only {len(rows)} rows")

    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise BenchDataError(f"{path}: time is not increasing")
    return table
