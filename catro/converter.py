"""Codes of a whole-converter run against each ring's own tap crossings."""

import re

import numpy as np

from .phase import circular_error, reference_advance, tap_events
from .waves import WaveError, bus, crossings, sample

TAPS = 15

# clock edges from the sample until the logic shows it
PHASE_LATENCY = 2
ADVANCE_LATENCY = 4


CORE_NAMES = (
    (re.compile(r"(?:xcore\.)?t_([pn])(\d+)$"), "tap_{}{}"),
    (re.compile(r"(?:.*\.)?xsamp_([pn])\.clkl$"), "clkl_{}"),
    (re.compile(r"(?:.*\.)?tc_([pn])$"), "tc_{}"),
)


def core_names(table):
    """Short names for the probed nets of the core: taps, sampler clocks, counter clocks."""
    named = dict(table)
    for column, values in table.items():
        for pattern, template in CORE_NAMES:
            match = pattern.match(column)
            if match:
                named[template.format(*[group for group in match.groups() if group is not None])] = values
    return named


def observation_times(table, instants, latency, level):
    """Half a period after the logic clock edge that shows each sample."""
    edges = crossings(table["time"], table["clk"], level, "rise")
    if len(edges) < 2:
        raise WaveError("the logic clock has fewer than two rising edges")
    period = float(np.median(np.diff(edges)))
    index = np.searchsorted(edges, instants, side="right") - 1
    times = []
    for position in index:
        if position < 0 or position + latency >= len(edges):
            times.append(None)
        else:
            times.append(edges[position + latency] + period / 2)
    return times


def ring_samples(table, ring, vdd, start, advance=True):
    """Per sample: encoded phase, reference phase, code and reference advance."""
    level = vdd / 2
    needed = [f"tap_{ring}{k}" for k in range(TAPS)] + [f"clkl_{ring}", "clk", "garbled"]
    missing = [name for name in needed if name not in table]
    if missing:
        raise WaveError(f"ring {ring}: the table has no {', '.join(missing)}")
    time = table["time"]
    taps = [table[name] for name in needed[:TAPS]]
    t0_rise, every = tap_events(time, taps, level)
    instants = crossings(time, table[f"clkl_{ring}"], level, "rise")
    instants = instants[instants >= start]
    if len(instants) < 2:
        raise WaveError(f"ring {ring}: fewer than two sample instants after {start * 1e9:.1f} ns")

    phases, advances = reference_advance(t0_rise, every, instants)
    seen_phase = observation_times(table, instants, PHASE_LATENCY, level)
    seen_advance = observation_times(table, instants, ADVANCE_LATENCY, level)

    samples = []
    for index in range(1, len(instants)):
        if seen_advance[index] is None or seen_phase[index] is None:
            continue
        if advances[index] is None:
            raise WaveError(f"ring {ring}: no rising T0 crossing before the sample at {instants[index] * 1e9:.2f} ns")
        at_phase = np.array([seen_phase[index]])
        record = {
            "instant": float(instants[index]),
            "phase": int(bus(table, f"phase_{ring}", 5, at_phase, level)[0]),
            "phase_ref": phases[index],
            "garbled": bool(sample(time, table["garbled"], at_phase)[0] > level),
        }
        if advance:
            at_advance = np.array([seen_advance[index]])
            record["advance"] = int(bus(table, f"adv_{ring}", 8, at_advance, level)[0])
            record["advance_ref"] = advances[index]
        samples.append(record)
    if not samples:
        raise WaveError(f"ring {ring}: no sample has its code inside the run")
    return samples


def code_error(samples):
    return max(abs(sample["advance"] - sample["advance_ref"]) for sample in samples)


def phase_error(samples):
    return max(circular_error(sample["phase"], sample["phase_ref"]) for sample in samples)


def odd_phase_share(samples):
    """Share of samples whose encoded phase is odd, about half when all 30 phases are reached."""
    if not samples:
        raise WaveError("no samples for the share of odd phases")
    return sum(sample["phase"] % 2 for sample in samples) / len(samples)


def garbled_count(samples):
    return sum(sample["garbled"] for sample in samples)


def mean_current_ma(table, start):
    if "idd" not in table:
        raise WaveError("missing column idd")
    time, current = table["time"], table["idd"]
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise WaveError("no supply current after the settling time")
    span = time[keep][-1] - time[keep][0]
    return float(np.trapezoid(current[keep], time[keep]) / span * 1e3)
