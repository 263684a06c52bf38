"""Encoded phase against each ring's own tap crossings (run after benches/bubbles.sp)."""

import os

from .converter import core_names, phase_error, ring_samples
from .report import environment, figure, run
from .waves import WaveError, crossings, read_table

SETTLE = 20e-9


def frequency(table, ring, vdd):
    """Mean T0 frequency after settling, an analog figure that shows the mismatch draw."""
    rises = crossings(table["time"], table[f"tap_{ring}0"], vdd / 2, "rise")
    rises = rises[rises >= SETTLE]
    if len(rises) < 2:
        raise WaveError(f"ring {ring} has fewer than two cycles after settling")
    return (len(rises) - 1) / (rises[-1] - rises[0])


def main():
    folder = environment("SIGNOFF_DIR")
    vdd = float(environment("SIGNOFF_VDD"))
    table = core_names(read_table(os.path.join(folder, "converter.txt")))
    worst = 0
    for ring in ("p", "n"):
        figure(f"f_{ring}_mhz", frequency(table, ring, vdd) / 1e6)
        samples = ring_samples(table, ring, vdd, SETTLE, advance=False)
        figure(f"phase_error_{ring}_lsb", phase_error(samples))
        worst = max(worst, phase_error(samples))
    figure("phase_error_lsb", worst)


if __name__ == "__main__":
    run(main)
