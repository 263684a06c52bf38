"""Differential tuning composed from the ring's own curve and the transconductor's currents at the knots.

Usage: python3 tools/compose.py CURVE_LOG GM_DC_LOG

CURVE_LOG is the output of the ring's curve bench (f_<current>ua_mhz lines) and
GM_DC_LOG that of gm_dc (ictl_p_<level>_ua and ictl_n_<level>_ua lines). Ring P
takes ICTL_P and ring N takes ICTL_N, and both are the same ring cell. Given the
two outputs swapped, ring P slows down as the input rises, and the composition
stops with an error rather than report the sign-swapped curve.
"""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from catro import tuning  # noqa: E402
from catro.report import figure, run  # noqa: E402
from catro.waves import WaveError  # noqa: E402

LEVELS_MV = tuple(range(-400, 401, 100))
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FREQUENCY = re.compile(rf"^\s*f_({NUMBER})ua_mhz\s*=\s*(\S+)\s*$", re.M)


def read_text(path, what):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise WaveError(f"{path}: cannot read the {what} ({error.strerror})")


def value(text, path):
    try:
        number = float(text)
    except ValueError:
        raise WaveError(f"{path}: '{text}' is not a number")
    if not np.isfinite(number):
        raise WaveError(f"{path}: '{text}' is not finite")
    return number


def read_curve(path):
    """Ring frequency (MHz) against its starving current (uA), in rising current."""
    text = read_text(path, "ring curve")
    points = {}
    for match in FREQUENCY.finditer(text):
        current = value(match.group(1), path)
        if current in points:
            raise WaveError(f"{path}: {current:g} uA printed twice")
        points[current] = value(match.group(2), path)
    if len(points) < 4:
        raise WaveError(f"{path}: {len(points)} points of the ring curve, a cubic needs at least 4")
    currents = np.array(sorted(points))
    frequencies = np.array([points[current] for current in currents])
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise WaveError(f"{path}: the ring frequency does not rise with its current")
    return currents, frequencies


def read_currents(path):
    """Input levels (V) with ICTL_P and ICTL_N (uA) at each knot, from the gm_dc output."""
    text = read_text(path, "transconductor currents")
    rows = []
    for level in LEVELS_MV:
        label = f"m{-level}" if level < 0 else f"p{level}"
        row = [level / 1000]
        for ring in ("p", "n"):
            name = f"ictl_{ring}_{label}_ua"
            found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.M)
            if len(found) != 1:
                raise WaveError(f"{path}: {name} printed {len(found)} times, expected once")
            row.append(value(found[0], path))
        rows.append(row)
    rows = np.array(rows)
    if np.any(rows[:, 1:] <= 0):
        raise WaveError(f"{path}: a knot current is not positive")
    return rows


def compose(curve, currents):
    """Knot frequencies of both rings and the figures of their difference."""
    ring_currents, frequencies = curve
    rows = np.array(currents, dtype=float)
    knots = np.column_stack([rows[:, 0],
                             tuning.interpolate(ring_currents, frequencies, rows[:, 1]),
                             tuning.interpolate(ring_currents, frequencies, rows[:, 2])])
    hd3, hd5 = tuning.harmonics(*tuning.differential(knots))
    return knots, {
        "hd3_dbc": hd3,
        "hd5_dbc": hd5,
        "span_mhz": min(knots[-1, 1] - knots[0, 1], knots[0, 2] - knots[-1, 2]),
        "lowest_mhz": knots[:, 1:].min(),
        "highest_mhz": knots[:, 1:].max(),
        "least_current_ua": rows[:, 1:].min(),
        "centre_ua": (rows[4, 1] + rows[4, 2]) / 2,
        "slope_ua_per_v": (rows[-1, 1] - rows[0, 1]) / (rows[-1, 0] - rows[0, 0]),
    }


def main():
    if len(sys.argv) != 3:
        raise WaveError("usage: python3 tools/compose.py CURVE_LOG GM_DC_LOG")
    knots, figures = compose(read_curve(sys.argv[1]), read_currents(sys.argv[2]))
    for level, frequency_p, frequency_n in knots:
        print(f"# {level:+.1f} V  {frequency_p:8.2f}  {frequency_n:8.2f} MHz")
    for name, number in figures.items():
        figure(name, float(number))


if __name__ == "__main__":
    run(main)
