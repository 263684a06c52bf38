"""Output codes of a whole-converter run, one line a sample."""

import sys

from .converter import ADVANCE_LATENCY, core_names, observation_times
from .report import run
from .waves import WaveError, bus, crossings, read_table

NEEDED = ["clk", "clkl_p"] + [f"dout{bit}" for bit in range(8)] + \
    [f"adv_{ring}{bit}" for ring in "pn" for bit in range(8)]


def codes(table):
    """Time, DOUT and both rings' advances of every sample whose code is inside the run."""
    missing = [name for name in NEEDED if name not in table]
    if missing:
        raise WaveError(f"the table has no {', '.join(missing)}")
    level = max(table["clk"]) / 2
    instants = crossings(table["time"], table["clkl_p"], level, "rise")
    seen = [t for t in observation_times(table, instants, ADVANCE_LATENCY, level) if t is not None]
    if not seen:
        raise WaveError("no sample has its code inside the run")
    rows = []
    for at in seen:
        rows.append((at,
                     int(bus(table, "dout", 8, [at], level, signed=True)[0]),
                     int(bus(table, "adv_p", 8, [at], level)[0]),
                     int(bus(table, "adv_n", 8, [at], level)[0])))
    return rows


def main():
    if len(sys.argv) != 2:
        raise WaveError("usage: python3 -m catro.codes converter.txt")
    print("time_ns  dout  adv_p  adv_n")
    for at, dout, advance_p, advance_n in codes(core_names(read_table(sys.argv[1]))):
        print(f"{at * 1e9:7.2f}  {dout:4d}  {advance_p:5d}  {advance_n:5d}")


if __name__ == "__main__":
    run(main)
