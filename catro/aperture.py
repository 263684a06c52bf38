"""Aperture offset of falling against rising taps, at the fastest and the slowest ring of a corner, on transistors."""

import os
import re

import numpy as np

from .dc import simulate
from .report import environment, figure, run
from .waves import WaveError, crossings, read_table

TAPS = 15
PHASES = 30
FASTEST_INPUT = 0.4
SETTLE = 12e-9
STEP = "5p"

# ring P at each end of its range: the input, and a window after settling that
# holds two periods of the fastest ring at 30 LSB a sample, or of a 30 MHz ring,
# because the offset needs two rising crossings of T0 and the slow ring falls
# below 60 MHz at some cold points of the range
ENDS = {
    "fast": (FASTEST_INPUT, 14e-9),
    "slow": (-FASTEST_INPUT, 2 / 30e6 + 1e-9),
}

# the flop's search window around the clock, and its steps (0.12 ps at the end)
SEARCH_EARLY = 300e-12
SEARCH_LATE = 200e-12
SEARCH_STEPS = 12

SETUP = re.compile(r"^\s*(setup_(?:rise|fall)_ps|bracket_(?:rise|fall))\s*=\s*(\S+)", re.M)


def ring_deck(header, netlist, vdd, level, stop, out):
    """gm at one input, ring P on its sampler, ring N's current into a diode like the ring's own."""
    ic = " ".join(f"v(xring.n{k})={0 if k % 2 == 0 else vdd}" for k in range(TAPS))
    taps = " ".join(f"t{k}" for k in range(TAPS))
    nodes = " ".join(f"xring.n{k}" for k in range(TAPS))
    return "\n".join([
        f"* catro tap crossings at {level:+.1f} V",
        f".include {header}",
        f".include {netlist}",
        f"vdd vdd 0 {vdd}",
        f"vinp inp_source 0 {0.9 + level / 2:.4f}",
        f"vinn inn_source 0 {0.9 - level / 2:.4f}",
        "rinp inp_source inp 200",
        "rinn inn_source inn 200",
        "iref vdd iref 10u",
        f"vclk clk_source 0 pulse(0 {vdd} 2n 100p 100p 3.025n 6.25n)",
        "xclkdrv clk_source 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4",
        "xgm vdd 0 inp inn iref ictl ictl_n catro_gm",
        f"xring vdd 0 ictl {taps} tc tf catro_ring",
        "xnload ictl_n ictl_n 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58",
        f"xsamp vdd 0 clk {taps} " + " ".join(f"ph{k}" for k in range(TAPS)) + " catro_sampler",
        "xctc tc 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3",
        "xctf tf 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6",
        f".ic {ic}",
        # step check at tt: offsets within 0.01 LSB of a 2 ps run
        f".tran {STEP} {stop:.4e}",
        ".save " + " ".join(f"v(t{k})" for k in range(TAPS)),
        ".save " + " ".join(f"v(xring.n{k})" for k in range(TAPS)),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "rusage everything",
        f"wrdata {out} {taps} {nodes}",
        ".endc",
        ".end", ""])


def ring_nodes(table):
    """The ring's own stage outputs under the tap names, so the tap functions time them too."""
    missing = [f"xring.n{k}" for k in range(TAPS) if f"xring.n{k}" not in table]
    if missing:
        raise WaveError(f"the tap table has no {', '.join(missing)}")
    return {"time": table["time"], **{f"t{k}": table[f"xring.n{k}"] for k in range(TAPS)}}


def flop_deck(header, netlist, vdd, rise_s, fall_s):
    """Setup of a sampler flop behind its clock buffer, for a rising and a falling D of the taps' slews.

    Flop 0 takes the rising D and flop 1 the falling one. Each bisection keeps
    the earliest D crossing that is missed and the latest that is captured.
    """
    half = vdd / 2
    ramp_rise = rise_s / 0.6
    ramp_fall = fall_s / 0.6
    pins = " ".join(["dr", "df"] + ["0"] * (TAPS - 2))
    return "\n".join([
        "* catro sampler setup for a rising and a falling tap",
        f".include {header}",
        f".include {netlist}",
        ".param trise=2.5n tfall=2.5n",
        f"vdd vdd 0 {vdd}",
        f"vclk clk_source 0 pwl(0 0 0.5n 0 0.6n {vdd} 1.5n {vdd} 1.6n 0 2.5n 0 2.6n {vdd} 4.5n {vdd})",
        "xclkdrv clk_source 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4",
        f"vdr dr 0 pwl(0 0 {{trise-{ramp_rise / 2:.4e}}} 0 {{trise+{ramp_rise / 2:.4e}}} {vdd})",
        f"vdf df 0 pwl(0 {vdd} {{tfall-{ramp_fall / 2:.4e}}} {vdd} {{tfall+{ramp_fall / 2:.4e}}} 0)",
        f"xsamp vdd 0 clk {pins} " + " ".join(f"q{k}" for k in range(TAPS)) + " catro_sampler",
        ".save v(xsamp.clkl) v(q0) v(q1)",
        ".control",
        "set num_threads=1",
        "tran 5p 4.4n",
        f"meas tran tclk when v(xsamp.clkl)={half} rise=2",
        "set clock = \"$&tclk\"",
        "setplot const",
        "let clock = $clock",
        f"let rise_early = clock - {SEARCH_EARLY:.4e}",
        f"let rise_late = clock + {SEARCH_LATE:.4e}",
        "let fall_early = rise_early",
        "let fall_late = rise_late",
        "let bracket_rise = 0",
        "let bracket_fall = 0",
        "let step = 0",
        f"while step lt {SEARCH_STEPS + 2}",
        "  let rise_at = (rise_early + rise_late) / 2",
        "  let fall_at = (fall_early + fall_late) / 2",
        "  if step eq 0",
        "    let rise_at = rise_early",
        "    let fall_at = fall_early",
        "  end",
        "  if step eq 1",
        "    let rise_at = rise_late",
        "    let fall_at = fall_late",
        "  end",
        "  alterparam trise = $&rise_at",
        "  alterparam tfall = $&fall_at",
        "  reset",
        "  tran 5p 4.4n",
        "  meas tran qrise find v(q0) at=4.3n",
        "  meas tran qfall find v(q1) at=4.3n",
        "  set rise_level = \"$&qrise\"",
        "  set fall_level = \"$&qfall\"",
        "  setplot const",
        "  destroy all",
        f"  let rise_caught = $rise_level gt {half}",
        f"  let fall_caught = $fall_level lt {half}",
        "  if step eq 0",
        "    let bracket_rise = bracket_rise + rise_caught",
        "    let bracket_fall = bracket_fall + fall_caught",
        "  end",
        "  if step eq 1",
        "    let bracket_rise = bracket_rise + 1 - rise_caught",
        "    let bracket_fall = bracket_fall + 1 - fall_caught",
        "  end",
        "  if step gt 1",
        "    if rise_caught",
        "      let rise_early = rise_at",
        "    else",
        "      let rise_late = rise_at",
        "    end",
        "    if fall_caught",
        "      let fall_early = fall_at",
        "    else",
        "      let fall_late = fall_at",
        "    end",
        "  end",
        "  let step = step + 1",
        "end",
        "let setup_rise_ps = (clock - (rise_early + rise_late) / 2) * 1e12",
        "let setup_fall_ps = (clock - (fall_early + fall_late) / 2) * 1e12",
        "echo bracket_rise = $&bracket_rise",
        "echo bracket_fall = $&bracket_fall",
        "echo setup_rise_ps = $&setup_rise_ps",
        "echo setup_fall_ps = $&setup_fall_ps",
        "rusage everything",
        ".endc",
        ".end", ""])


def tap_crossings(table, vdd, start=SETTLE):
    """Mid-supply crossings of every buffered tap after start, as (times, tap, rising) sorted by time."""
    missing = [f"t{k}" for k in range(TAPS) if f"t{k}" not in table]
    if missing:
        raise WaveError(f"the tap table has no {', '.join(missing)}")
    times, taps, rising = [], [], []
    for k in range(TAPS):
        for direction in ("rise", "fall"):
            found = crossings(table["time"], table[f"t{k}"], vdd / 2, direction)
            found = found[found >= start]
            times.append(found)
            taps.append(np.full(len(found), k))
            rising.append(np.full(len(found), direction == "rise"))
    times, taps, rising = np.concatenate(times), np.concatenate(taps), np.concatenate(rising)
    order = np.argsort(times, kind="stable")
    return times[order], taps[order], rising[order]


def tap_offset(times, taps, rising):
    """Falling-tap crossings against rising ones, in seconds, and the ring period.

    Every event is set against a uniform grid of T/30 from each rising crossing
    of T0, with T the mean period of T0. Event n after T0 rises must be tap n
    mod 15, rising for even n.
    """
    times = np.asarray(times, dtype=float)
    taps = np.asarray(taps, dtype=int)
    rising = np.asarray(rising, dtype=bool)
    if not len(times) == len(taps) == len(rising):
        raise WaveError("tap crossings, taps and directions differ in length")
    if len(times) and np.any(np.diff(times) < 0):
        raise WaveError("tap crossings are not sorted in time")
    starts = np.nonzero((taps == 0) & rising)[0]
    if len(starts) < 2:
        raise WaveError("fewer than two rising crossings of T0, no ring period")
    period = (times[starts[-1]] - times[starts[0]]) / (len(starts) - 1)
    grid = period / PHASES

    residual_rise, residual_fall = [], []
    for first, last in zip(starts[:-1], starts[1:]):
        if last - first != PHASES:
            raise WaveError(f"{last - first} tap crossings in the ring period from {times[first] * 1e9:.3f} ns, "
                            f"not {PHASES} (bubble or missing tap)")
        for n in range(PHASES):
            event = first + n
            if taps[event] != n % TAPS or rising[event] != (n % 2 == 0):
                raise WaveError(f"crossing {n} after T0 rises at {times[first] * 1e9:.3f} ns is "
                                f"{'a rise' if rising[event] else 'a fall'} of T{taps[event]}, "
                                f"not {'a rise' if n % 2 == 0 else 'a fall'} of T{n % TAPS}")
            residual = times[event] - times[first] - n * grid
            (residual_rise if n % 2 == 0 else residual_fall).append(residual)
    return float(np.mean(residual_fall) - np.mean(residual_rise)), float(period)


def tap_slews(table, vdd, start=SETTLE):
    """Median 20 to 80% rise and 80 to 20% fall time of the buffered taps."""
    rise, fall = [], []
    for k in range(TAPS):
        time, value = table["time"], table[f"t{k}"]
        low = crossings(time, value, 0.2 * vdd, "rise")
        high = crossings(time, value, 0.8 * vdd, "rise")
        rise += [t - low[low < t][-1] for t in high if t >= start and np.any(low < t)]
        high = crossings(time, value, 0.8 * vdd, "fall")
        low = crossings(time, value, 0.2 * vdd, "fall")
        fall += [t - high[high < t][-1] for t in low if t >= start and np.any(high < t)]
    if not rise or not fall:
        raise WaveError("the taps have no full rising and falling edge after settling")
    return float(np.median(rise)), float(np.median(fall))


def read_setups(text):
    """Setup for a rising and a falling D, in seconds, from the flop search's printout."""
    found = dict(SETUP.findall(text))
    missing = [name for name in ("setup_rise_ps", "setup_fall_ps", "bracket_rise", "bracket_fall")
               if name not in found]
    if missing:
        raise WaveError(f"the flop search printed no {', '.join(missing)}")
    try:
        values = {name: float(value) for name, value in found.items()}
    except ValueError:
        raise WaveError(f"the flop search printed a figure that is not a number: {found}")
    for edge, name in (("rise", "rising"), ("fall", "falling")):
        if values[f"bracket_{edge}"] != 2:
            raise WaveError(f"the flop search for a {name} D did not bracket the setup "
                            f"({SEARCH_EARLY * 1e12:.0f} ps before to {SEARCH_LATE * 1e12:.0f} ps after the clock)")
    return values["setup_rise_ps"] * 1e-12, values["setup_fall_ps"] * 1e-12


def offset_lsb(buffer_s, setup_rise_s, setup_fall_s, period_s):
    """Falling-tap sampling instant less the rising one, in LSB of T/30.

    A longer setup for a falling D means it must cross earlier to be caught,
    so a falling tap is seen later by the difference.
    """
    if not period_s > 0:
        raise WaveError(f"ring period {period_s} s is not positive")
    return (buffer_s + setup_fall_s - setup_rise_s) / (period_s / PHASES)


def measure(folder, simulate, header, netlist, vdd, end="fast"):
    """Both decks in turn at one end of ring P's range, as the flop's D edges take the taps' slews.

    The offset splits into the ring's own alternation (its stage outputs at
    mid-supply), what the tap buffers add to it, and the flop's setup for a
    falling D less that for a rising D. Figures in a dict, offsets in LSB.
    """
    if end not in ENDS:
        raise WaveError(f"no ring end '{end}', only {', '.join(ENDS)}")
    level, window = ENDS[end]
    taps_file = f"taps_{end}.txt"
    simulate(folder, f"aperture_taps_{end}", ring_deck(header, netlist, vdd, level, SETTLE + window, taps_file))
    table = read_table(os.path.join(folder, taps_file))
    buffer_s, period_s = tap_offset(*tap_crossings(table, vdd))
    ring_s, _ = tap_offset(*tap_crossings(ring_nodes(table), vdd))
    rise_s, fall_s = tap_slews(table, vdd)

    name = f"aperture_flop_{end}"
    simulate(folder, name, flop_deck(header, netlist, vdd, rise_s, fall_s))
    try:
        with open(os.path.join(folder, f"{name}.log")) as handle:
            setup_rise_s, setup_fall_s = read_setups(handle.read())
    except OSError as error:
        raise WaveError(f"{name}.log: {error.strerror}")
    grid = period_s / PHASES
    return {
        "frequency_mhz": 1e-6 / period_s,
        "ring_lsb": ring_s / grid,
        "buffer_lsb": (buffer_s - ring_s) / grid,
        "setup_lsb": (setup_fall_s - setup_rise_s) / grid,
        "setup_rise_ps": setup_rise_s * 1e12,
        "setup_fall_ps": setup_fall_s * 1e12,
        "rise_ps": rise_s * 1e12,
        "fall_ps": fall_s * 1e12,
        "offset_lsb": offset_lsb(buffer_s, setup_rise_s, setup_fall_s, period_s),
    }


def main():
    folder = environment("SIGNOFF_DIR")
    for end in ENDS:
        result = measure(folder, simulate, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                         float(environment("SIGNOFF_VDD")), end)
        for name, value in result.items():
            figure(f"{end}_{name}", value)


if __name__ == "__main__":
    run(main)
