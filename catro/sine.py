"""Codes of the whole converter under a sine input (run after benches/sine.sp)."""

import os

from .converter import core_names, code_error, garbled_count, odd_phase_share, ring_samples
from .report import environment, figure, run
from .waves import read_table

SETTLE = 20e-9


def main():
    folder = environment("SIGNOFF_DIR")
    vdd = float(environment("SIGNOFF_VDD"))
    table = core_names(read_table(os.path.join(folder, "converter.txt")))
    garbled = 0
    every = []
    for ring in ("p", "n"):
        samples = ring_samples(table, ring, vdd, SETTLE)
        every += samples
        figure("code_error_lsb", code_error(samples))
        figure(f"samples_{ring}", len(samples))
        garbled = max(garbled, garbled_count(samples))
    figure("garbled_samples", garbled)
    figure("odd_phase_share", odd_phase_share(every))


if __name__ == "__main__":
    run(main)
