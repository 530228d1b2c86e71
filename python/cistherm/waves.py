"""Waveform files written by ngspice's wrdata, and sampling at phase edges."""

import numpy as np


class WaveError(ValueError):
    """A waveform file is missing, garbled or lacks a column."""


def read_table(path):
    """Return the column names and the rows of a wrdata file written with wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = handle.read().split()
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from error
    if not header:
        raise WaveError(f"{path}: the first line must name the columns")
    try:
        values = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveError(f"{path}: a value is not a number ({error})") from error
    if values.size == 0 or values.size % len(header):
        raise WaveError(f"{path}: {values.size} values do not fill rows of {len(header)} columns")
    return header, values.reshape(-1, len(header))


def read(path):
    """Return a dict of columns from a wrdata file written with wr_singlescale and wr_vecnames."""
    header, table = read_table(path)
    if header[0] != "time":
        raise WaveError(f"{path}: the first line must name the columns, starting with time")
    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return {name: table[:, index] for index, name in enumerate(header)}


def column(waves, name):
    """Return one column, failing clearly when the bench did not write it."""
    if name not in waves:
        raise WaveError(f"the waveform file has no column {name}; it has {sorted(waves)}")
    return waves[name]


def crossings(time, signal, level, rising=True):
    """Return the interpolated times at which signal crosses level in one direction."""
    above = signal > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 + (level - s0) * (t1 - t0) / (s1 - s0)


def lasting_crossings(time, signal, level, hold, rising=True):
    """Return the crossings after which signal stays on the new side of level for at least hold.

    A stay that runs to the end of the simulated time ends there.
    """
    onto = crossings(time, signal, level, rising)
    back = crossings(time, signal, level, not rising)
    stay_end = np.append(back, time[-1])[np.searchsorted(back, onto)]
    return onto[stay_end - onto >= hold]


def sample(time, signal, instants):
    """Return signal linearly interpolated at the given instants."""
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise WaveError("a sampling instant lies outside the simulated time")
    return np.interp(instants, time, signal)


def nearest_distance(events, edges):
    """Return, for each event, the distance to the nearest edge."""
    events = np.asarray(events, dtype=float)
    edges = np.sort(np.asarray(edges, dtype=float))
    if edges.size == 0:
        raise WaveError("no phase edge to compare with")
    position = np.clip(np.searchsorted(edges, events), 1, max(edges.size - 1, 1))
    before = edges[position - 1]
    after = edges[np.minimum(position, edges.size - 1)]
    return np.minimum(np.abs(events - before), np.abs(events - after))
