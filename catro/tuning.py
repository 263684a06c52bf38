"""Harmonics of the differential tuning curve, from the knots that dc measures."""

import sys

import numpy as np

from .report import figure, run
from .waves import WaveError

# 200 mV peak differential is -6 dBFS of the 400 mV full scale
AMPLITUDE = 0.2
POINTS = 1024


def read_knots(path):
    """Rows of level (V), ring P and ring N frequency (MHz) from a knots file."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveError(f"{path}: cannot read the knots ({error.strerror})")
    rows = []
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 3:
            raise WaveError(f"{path}:{number}: a knot needs level, ring P and ring N, got '{line.strip()}'")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise WaveError(f"{path}:{number}: knot is not numeric: '{line.strip()}'")
        if not all(np.isfinite(row)):
            raise WaveError(f"{path}:{number}: knot is not finite: '{line.strip()}'")
        rows.append(row)
    if len(rows) < 4:
        raise WaveError(f"{path}: {len(rows)} knots, a cubic needs at least 4")
    return np.array(rows)


def write_knots(path, rows):
    with open(path, "w") as handle:
        handle.write("# level_v f_p_mhz f_n_mhz\n")
        for level, frequency_p, frequency_n in rows:
            handle.write(f"{level:+.3f} {frequency_p:.4f} {frequency_n:.4f}\n")


def interpolate(levels, values, x):
    """Cubic through the four knots around each point, exact for a cubic curve."""
    levels = np.asarray(levels, dtype=float)
    values = np.asarray(values, dtype=float)
    x = np.asarray(x, dtype=float)
    if np.any(np.diff(levels) <= 0):
        raise WaveError("knot levels must rise")
    if np.any(x < levels[0]) or np.any(x > levels[-1]):
        raise WaveError(f"input beyond the knots ({levels[0]:+.3f} to {levels[-1]:+.3f} V)")
    first = np.clip(np.searchsorted(levels, x, side="right") - 2, 0, len(levels) - 4)
    result = np.zeros_like(x)
    for j in range(4):
        term = values[first + j].copy()
        for m in range(4):
            if m != j:
                term *= (x - levels[first + m]) / (levels[first + j] - levels[first + m])
        result += term
    return result


def differential(rows):
    """fP - fN at each knot, after checking that ring P rises and ring N falls with the input."""
    rows = np.asarray(rows, dtype=float)
    levels, frequency_p, frequency_n = rows[:, 0], rows[:, 1], rows[:, 2]
    if not frequency_p[-1] > frequency_p[0] or not frequency_n[-1] < frequency_n[0]:
        raise WaveError("ring P must speed up and ring N slow down as the input rises (swapped rings?)")
    return levels, frequency_p - frequency_n


def harmonics(levels, values, amplitude=AMPLITUDE, points=POINTS):
    """Third and fifth harmonic in dBc of the curve driven by a sine of the given peak."""
    phase = 2 * np.pi * np.arange(points) / points
    output = interpolate(levels, values, amplitude * np.sin(phase))
    spectrum = np.abs(np.fft.rfft(output))
    if spectrum[1] <= 0:
        raise WaveError("the curve has no fundamental")
    floor = 1e-12 * spectrum[1]
    return (20 * np.log10(max(spectrum[3], floor) / spectrum[1]),
            20 * np.log10(max(spectrum[5], floor) / spectrum[1]))


def main():
    if len(sys.argv) != 2:
        raise WaveError("usage: python3 -m catro.tuning knots.txt")
    hd3, hd5 = harmonics(*differential(read_knots(sys.argv[1])))
    figure("hd3_dbc", hd3)
    figure("hd5_dbc", hd5)


if __name__ == "__main__":
    run(main)
