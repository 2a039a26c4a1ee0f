"""Reading ngspice wrdata tables and finding threshold crossings."""

import math


class WaveError(Exception):
    pass


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by lower-case name."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error.strerror}") from None
    if not header or not rows:
        raise WaveError(f"{path} holds no table")
    columns = {name.lower(): [] for name in header}
    if len(columns) != len(header):
        raise WaveError(f"{path} names a column twice")
    for number, row in enumerate(rows, 2):
        if len(row) != len(header):
            raise WaveError(f"{path} line {number} has {len(row)} fields, not {len(header)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise WaveError(f"{path} line {number} is not numeric") from None
        if any(math.isnan(value) for value in values):
            raise WaveError(f"{path} line {number} holds nan")
        for name, value in zip(columns, values):
            columns[name].append(value)
    time = columns[header[0].lower()]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise WaveError(f"{path}: time runs backwards")
    return columns


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise WaveError(f"the table has no column {name}") from None


def crossings(time, values, level, rising=True):
    """Times at which values cross level in one direction, linearly interpolated."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        crossed = before < level <= after if rising else before > level >= after
        if crossed:
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def peak(time, values, start, stop):
    """Largest value with start <= time < stop."""
    inside = [value for moment, value in zip(time, values) if start <= moment < stop]
    if not inside:
        raise WaveError(f"no samples between {start:g} and {stop:g} s")
    return max(inside)


def value_at(time, values, moment):
    """Linear interpolation at one moment inside the table."""
    if not time or moment < time[0] or moment > time[-1]:
        raise WaveError(f"{moment:g} s lies outside the table")
    for index in range(1, len(time)):
        if time[index] >= moment:
            span = time[index] - time[index - 1]
            share = 0.0 if span == 0 else (moment - time[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]
