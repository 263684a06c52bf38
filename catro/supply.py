"""Output code against the supply, from the tuning knots at VDD and 50 mV either side (signoff command bench)."""

import os

import numpy as np

from .converter import core_names
from .dc import knot_deck, knot_frequencies, simulate_all, with_kit_cells
from .report import environment, figure, run
from .tuning import read_knots, write_knots
from .waves import WaveError, read_table

STEP = 0.05
PER = 0.01
SAMPLE_RATE = 160e6
PHASES = 30
INPUTS = {"negative": -0.4, "zero": 0.0, "positive": 0.4}
SUPPLIES = {"low": -1, "nominal": 0, "high": 1}
PARALLEL = 2
SUPPLY_TOLERANCE = 0.02


def supply_deck(deck, netlist, vdd):
    """The knots deck at another supply, its table named after the supply.

    signoff's header sets vdd, and the last .param wins.
    """
    anchor = f".include {netlist}\n"
    if anchor not in deck:
        raise WaveError("the knots deck does not include the netlist")
    deck = deck.replace(anchor, f"{anchor}.param vdd={vdd:.4f}\n", 1)
    return deck.replace("wrdata staircase.txt", f"wrdata staircase_{vdd * 1e3:.0f}mV.txt")


def check_supply(table, supply):
    """A deck that kept the header's vdd would pass unnoticed, so the high level of T0 must match the supply.

    The median of the high samples is taken, because the taps overshoot by up to 65 mV at ss_1v62_m40c.
    """
    if "tap_p0" not in table:
        raise WaveError("the staircase has no T0 of ring P")
    tap = table["tap_p0"]
    high = tap[tap > supply / 2]
    if len(high) == 0:
        raise WaveError(f"T0 of ring P never rises above {supply / 2:.3f} V")
    level = float(np.median(high))
    if abs(level - supply) > SUPPLY_TOLERANCE:
        raise WaveError(f"T0 of ring P sits at {level:.3f} V in the run at {supply:.3f} V")


def code_shift(knots, step=STEP):
    """Code shift in LSB per 10 mV of supply at each input, from the knots at three supplies.

    knots maps each entry of SUPPLIES to rows of level (V), ring P and ring N (MHz).
    The slope is the central difference of fP - fN over the two outer supplies.
    """
    missing = [name for name in SUPPLIES if name not in knots]
    if missing:
        raise WaveError(f"no knots at the {', '.join(missing)} supply")
    differential = {}
    for name in SUPPLIES:
        rows = np.asarray(knots[name], dtype=float)
        if rows.ndim != 2 or rows.shape[1] != 3 or not np.all(np.isfinite(rows)):
            raise WaveError(f"the knots at the {name} supply are not rows of three numbers")
        differential[name] = {round(level, 3): (p - n) * 1e6 for level, p, n in rows}
    shifts = {}
    for label, level in INPUTS.items():
        for name in SUPPLIES:
            if round(level, 3) not in differential[name]:
                raise WaveError(f"no knot at {level:+.1f} V at the {name} supply")
        slope = (differential["high"][round(level, 3)] - differential["low"][round(level, 3)]) / (2 * step)
        shifts[label] = PHASES * slope * PER / SAMPLE_RATE
    return shifts


def write_shifts(path, vdd, shifts):
    with open(path, "w") as handle:
        handle.write(f"# code shift in LSB per 10 mV of supply about {vdd:.2f} V\n")
        for label, level in INPUTS.items():
            handle.write(f"{level:+.1f} {shifts[label]:.5f}\n")


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = environment("SIGNOFF_DIR")
    vdd = float(environment("SIGNOFF_VDD"))

    deck = with_kit_cells({"knots": knot_deck(header, netlist)}, netlist, folder)["knots"]
    supplies = {name: round(vdd + sign * STEP, 4) for name, sign in SUPPLIES.items()}

    before = os.times()
    simulate_all(folder, {f"knots_{name}": supply_deck(deck, netlist, supply) for name, supply in supplies.items()},
                 PARALLEL)
    after = os.times()
    figure("cpu_s", after.children_user + after.children_system - before.children_user - before.children_system)

    knots = {}
    for name, supply in supplies.items():
        table = core_names(read_table(os.path.join(folder, f"staircase_{supply * 1e3:.0f}mV.txt")))
        check_supply(table, supply)
        rows = knot_frequencies(table, supply)
        path = os.path.join(folder, f"knots_{name}.txt")
        write_knots(path, rows)
        knots[name] = read_knots(path)
        for level, frequency_p, frequency_n in rows:
            print(f"{supply:.2f} V, knot {level:+.1f} V: ring P {frequency_p:.2f} MHz, ring N {frequency_n:.2f} MHz")

    shifts = code_shift(knots)
    write_shifts(os.path.join(folder, "supply.txt"), vdd, shifts)
    for label, level in INPUTS.items():
        print(f"at {level * 1e3:+.0f} mV the code moves {shifts[label]:+.4f} LSB per 10 mV of supply")
        figure(f"shift_{label}_lsb", shifts[label])


if __name__ == "__main__":
    run(main)
