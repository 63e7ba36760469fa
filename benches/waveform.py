"""Reading ngspice wrdata files and printed figures, and finding level crossings, shared by the post scripts."""

import math
import os
import re

import numpy as np


class MeasurementError(Exception):
    pass


def read_table(path):
    """Header names and rows of numbers of a wrdata file written with wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasurementError(f"no data file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header) or len(data) < 10:
        raise MeasurementError(f"{path}: {len(rows)} rows do not match the header {header}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    return header, data


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, keyed by header name."""
    header, data = read_table(path)
    if header[0] != "time":
        raise MeasurementError(f"{path}: first column is not time")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")

    # ngspice can write a few points at one time where it cuts its step; the last one stands
    last = np.append(np.diff(data[:, 0]) > 0, True)
    return {name: data[last, column] for column, name in enumerate(header)}


def crossings(time, value, level, rising):
    """Interpolated times at which value crosses level in one direction."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])


def read_figures(log, names):
    """Each named figure of a log, printed exactly once as `name = number`."""
    found = {}
    for name in names:
        values = re.findall(rf"^{name} = (\S+)\s*$", log, re.M)
        if len(values) != 1:
            raise MeasurementError(f"{name} printed {len(values)} times")
        try:
            value = float(values[0])
        except ValueError:
            raise MeasurementError(f"{name} is not a number: {values[0]}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is {value}")
        found[name] = value
    return found
