"""Oscillation mode of the rings once started (run after benches/startup.sp and benches/ring_startup.sp)."""

import os
import re

import numpy as np

from .report import environment, figure, run
from .waves import WaveError, crossings, read_table

STAGES = 15
RAMP = 10e-9
PERIODS = 1
START = re.compile(r"^start_ns = (\S+)\s*$", re.M)
NOT_STARTED = re.compile(r"^ring .*did not start\s*$", re.M)


class NotStarted(WaveError):
    pass


def start_time(log_path):
    """End of the ramp plus the start_ns that the deck printed, in seconds."""
    try:
        with open(log_path) as handle:
            text = handle.read()
    except OSError as error:
        raise WaveError(f"{log_path}: cannot read the deck's log ({error.strerror})")
    found = START.findall(text)
    if not found and NOT_STARTED.search(text):
        raise NotStarted(f"{log_path}: the deck reports a ring that did not start, so no mode can be measured")
    if not found:
        raise WaveError(f"{log_path}: no start_ns, so no ring settled and no mode can be measured")
    try:
        start_ns = float(found[-1])
    except ValueError:
        raise WaveError(f"{log_path}: start_ns is not a number: '{found[-1]}'")
    if not np.isfinite(start_ns) or start_ns < 0:
        raise WaveError(f"{log_path}: start_ns is {start_ns}")
    return RAMP + start_ns * 1e-9


def mode(first_rises, third_rises, after):
    """15 times the delay from each rise of T0 to the next rise of T2, over that period of T0.

    Stage k drives node k from node k-1, so T2 follows T0 by two stage delays
    in every mode, while the period is 30 delays in the fundamental and 10 in
    the third, so the figure is 1 or 3. Returns the figure of each period.
    """
    rises = np.asarray(first_rises, dtype=float)
    rises = rises[rises >= after]
    if len(rises) < PERIODS + 1:
        raise WaveError(f"{max(len(rises) - 1, 0)} steady periods of T0 after "
                        f"{after * 1e9:.1f} ns, the mode needs {PERIODS}")
    later = np.asarray(third_rises, dtype=float)
    index = np.searchsorted(later, rises[:-1], side="right")
    if np.any(index >= len(later)):
        raise WaveError("T2 stops rising before the last period of T0 ends")
    delay = later[index] - rises[:-1]
    return STAGES * delay / np.diff(rises)


def rings(table):
    """Pairs of T0 and T2 columns by ring: p and n in the converter, one unnamed ring alone."""
    if "t_p0" in table or "t_n0" in table:
        pairs = {ring: (f"t_{ring}0", f"t_{ring}2") for ring in ("p", "n")}
    else:
        pairs = {"": ("t0", "t2")}
    missing = [name for pair in pairs.values() for name in pair if name not in table]
    if missing:
        raise WaveError(f"missing columns {', '.join(missing)}")
    return pairs


def measure(folder, vdd):
    """Mean mode figure and its per-period range for each ring, over the steady part after start_ns."""
    after = start_time(os.path.join(folder, "run.log"))
    table = read_table(os.path.join(folder, "startup.txt"))
    if table["time"][-1] < after:
        raise WaveError(f"the record ends at {table['time'][-1] * 1e9:.1f} ns, before the start at {after * 1e9:.1f} ns")
    results = {}
    for ring, (first, third) in rings(table).items():
        time = table["time"]
        values = mode(crossings(time, table[first], vdd / 2, "rise"), crossings(time, table[third], vdd / 2, "rise"), after)
        if not np.all(np.isfinite(values)):
            raise WaveError(f"ring {ring or 'alone'}: the mode figure is not finite")
        results[ring] = (float(np.mean(values)), float(np.min(values)), float(np.max(values)), len(values))
    return results


def main():
    folder = environment("SIGNOFF_DIR")
    vdd = float(environment("SIGNOFF_VDD"))

    # a ring that did not start is the bench's own verdict, so the mode rows
    # get no value and fail, and the run itself stands
    try:
        results = measure(folder, vdd)
    except NotStarted as error:
        print(f"no mode: {error}")
        return
    for ring, (mean, low, high, periods) in results.items():
        print(f"ring {ring or 'alone'}: mode figure {mean:.3f} over {periods} periods ({low:.3f} to {high:.3f})")
        if ring:
            figure(f"mode_{ring}", mean)
        figure("mode", mean)


if __name__ == "__main__":
    run(main)
