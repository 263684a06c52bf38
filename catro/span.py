"""Each ring's frequency at both full-scale inputs and at zero, from the span deck's tap tables."""

import os

from .report import environment, figure, run
from .waves import WaveError, read_table, ring_frequency

SETTLE = 10e-9
RUNS = ("plus", "minus", "zero")


def frequencies(table, vdd, settle=SETTLE):
    """Ring P and ring N frequency in MHz from all their tap crossings after settling."""
    result = {}
    for ring in ("p", "n"):
        names = [f"t{ring}{k}" for k in range(15)]
        missing = [name for name in names if name not in table]
        if missing:
            raise WaveError(f"the tap table has no {', '.join(missing)}")
        frequency = ring_frequency(table["time"], [table[name] for name in names], vdd / 2, settle,
                                   table["time"][-1])
        result[ring] = frequency / 1e6
    return result


def span_figures(runs):
    """Span, lowest, highest and zero-input frequency of each ring, from the three runs' frequencies."""
    plus, minus, zero = runs["plus"], runs["minus"], runs["zero"]
    if not plus["p"] > minus["p"] or not minus["n"] > plus["n"]:
        raise WaveError("ring P must speed up and ring N slow down as the input rises (swapped rings?)")
    return {
        "span_p_mhz": plus["p"] - minus["p"],
        "span_n_mhz": minus["n"] - plus["n"],
        "fmin_p_mhz": minus["p"],
        "fmin_n_mhz": plus["n"],
        "fmax_p_mhz": plus["p"],
        "fmax_n_mhz": minus["n"],
        "f0_p_mhz": zero["p"],
        "f0_n_mhz": zero["n"],
    }


def main():
    folder = environment("SIGNOFF_DIR")
    vdd = float(environment("SIGNOFF_VDD"))
    runs = {}
    for name in RUNS:
        try:
            runs[name] = frequencies(read_table(os.path.join(folder, f"span_{name}.txt")), vdd)
        except WaveError as error:
            raise WaveError(f"input {name}: {error}")
    for name, value in span_figures(runs).items():
        figure(name, value)


if __name__ == "__main__":
    run(main)
