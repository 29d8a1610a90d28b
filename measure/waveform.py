"""Waveform files written by ngspice's wrdata."""

from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """The input can't give the figure."""


def read(path, names):
    """Columns of a wrdata file with one time scale and a header line, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty waveform file")
    header = lines[0].split()
    missing = [name for name in ["time", *names] if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} in the header")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable line ({error})") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(header):
        raise MeasureError(f"{path}: expected {len(header)} columns of numbers under the header")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path}: values that are not finite, or time running backwards")
    return {name: table[:, header.index(name)] for name in ["time", *names]}


def falling_edges(time, signal, level):
    """Times where the signal falls through the level, by linear interpolation."""
    above = signal >= level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (signal[index] - level) / (signal[index] - signal[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def at(time, signal, moments):
    """The signal at the given moments, by linear interpolation."""
    moments = np.asarray(moments)
    if moments.size and (moments.min() < time[0] or moments.max() > time[-1]):
        raise MeasureError("a sample time lies outside the waveform")
    return np.interp(moments, time, signal)
