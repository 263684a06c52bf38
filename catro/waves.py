"""Waveform tables written by ngspice's wrdata, and threshold crossings."""

import numpy as np


class WaveError(Exception):
    pass


def _name(column):
    column = column.strip()
    if column.lower().startswith("v(") and column.endswith(")"):
        column = column[2:-1]
    return column.lower()


def read_table(path, required=()):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveError(f"{path}: cannot read the waveform table ({error.strerror})")

    lines = [line for line in lines if line.strip()]
    if not lines:
        raise WaveError(f"{path}: the waveform table is empty")
    names = [_name(column) for column in lines[0].split()]
    if not names or names[0] != "time":
        raise WaveError(f"{path}: first line is not a header starting with 'time'")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveError(f"{path}:{number}: unparsed line '{line.strip()[:60]}'")
    if len(rows) < 2:
        raise WaveError(f"{path}: fewer than two samples")

    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveError(f"{path}: time runs backwards")
    table = {name: data[:, index] for index, name in enumerate(names)}
    missing = [name for name in required if name.lower() not in table]
    if missing:
        raise WaveError(f"{path}: missing columns {', '.join(missing)}")
    return table


def crossings(time, value, level, direction):
    """Interpolated times where value crosses level; direction is 'rise', 'fall' or 'both'."""
    above = value >= level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if direction == "rise":
        change = change[above[change + 1]]
    elif direction == "fall":
        change = change[~above[change + 1]]
    elif direction != "both":
        raise ValueError(f"unknown direction {direction}")
    v0, v1 = value[change], value[change + 1]
    t0, t1 = time[change], time[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, value, instants):
    return np.interp(instants, time, value)


def bus(table, prefix, width, instants, level, signed=False):
    """Integer value of a bus written bit by bit as prefix0 .. prefix{width-1}."""
    total = np.zeros(len(instants), dtype=int)
    for bit in range(width):
        name = f"{prefix}{bit}"
        if name not in table:
            raise WaveError(f"missing bus bit {name}")
        high = sample(table["time"], table[name], instants) > level
        total += high.astype(int) << bit
    if signed:
        total = np.where(total >= 1 << (width - 1), total - (1 << width), total)
    return total


def ring_frequency(time, taps, level, low, high):
    """Ring frequency from the crossings of all its taps inside [low, high].

    Every tap crosses twice a period, so the 15 taps of a ring give 30 events
    a period and a ring of 30 MHz still gives a figure in a 35 ns window. An
    even number of intervals is kept, because rising and falling taps can sit
    unevenly on the period.
    """
    if len(taps) == 0:
        raise WaveError("no taps to time the ring by")
    events = np.sort(np.concatenate([crossings(time, value, level, "both") for value in taps]))
    events = events[(events >= low) & (events <= high)]
    intervals = len(events) - 1
    intervals -= intervals % 2
    if intervals < 2:
        raise WaveError(f"{len(events)} tap crossings between {low * 1e9:.1f} and {high * 1e9:.1f} ns, "
                        f"the ring has stopped or runs below {1e-6 / (high - low) * 3 / (2 * len(taps)):.1f} MHz")
    return intervals / (events[intervals] - events[0]) / (2 * len(taps))
