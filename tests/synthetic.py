"""Waveform tables with a known answer, written as ngspice's wrdata writes them."""

import numpy as np

from catro.converter import ADVANCE_LATENCY, PHASE_LATENCY

VDD = 1.8
STEP = 2e-12


def grid(stop):
    return np.arange(0.0, stop, STEP)


def ring_taps(time, frequency, start):
    """Tap k of a 15-stage ring: T0 rises at phase 0, T1 falls at phase 1, and so on."""
    theta = 30 * frequency * (time - start)
    taps = []
    for k in range(15):
        high = (np.mod(theta - k, 30) < 15) ^ (k % 2 == 1)
        high = np.where(theta < 0, k % 2 == 1, high)
        taps.append(VDD * high.astype(float))
    return theta, taps


def square(time, period, delay):
    return VDD * (np.mod(time - delay, period) < period / 2).astype(float) * (time >= delay)


def bus_columns(time, prefix, width, edges, values):
    """A bus that takes values[i] from edges[i] on."""
    columns = {}
    level = np.zeros(len(time), dtype=int)
    for edge, value in zip(edges, values):
        level = np.where(time >= edge, value, level)
    for bit in range(width):
        columns[f"{prefix}{bit}"] = VDD * ((level >> bit) & 1).astype(float)
    return columns


def converter_table(frequencies, stop=120e-9, period=6.25e-9, clock_delay=1e-9,
                    buffer_delay=0.2e-9, phase_errors=None, advance_errors=None, garbled=()):
    """Taps, sample clocks and logic outputs of an ideal converter.

    The logic shows the phase of sample k PHASE_LATENCY clock edges later and
    its advance ADVANCE_LATENCY edges later. Errors add to the shown values.
    """
    time = grid(stop)
    table = {"time": time, "clk": square(time, period, clock_delay)}
    edges = clock_delay + period * np.arange(int((stop - clock_delay) / period) + 1)
    instants = edges + buffer_delay
    flags = np.zeros(len(edges), dtype=int)
    for index in garbled:
        flags[index] = 1
    for ring, frequency in frequencies.items():
        theta, taps = ring_taps(time, frequency, start=0.3e-9)
        for k, tap in enumerate(taps):
            table[f"tap_{ring}{k}"] = tap
        table[f"clkl_{ring}"] = square(time, period, clock_delay + buffer_delay)
        total = np.floor(30 * frequency * (instants - 0.3e-9)).astype(int)
        phase = np.mod(total, 30)
        advance = np.diff(total, prepend=total[0])
        if phase_errors and ring in phase_errors:
            for index, error in phase_errors[ring].items():
                phase[index] = (phase[index] + error) % 30
        if advance_errors and ring in advance_errors:
            for index, error in advance_errors[ring].items():
                advance[index] += error
        table.update(bus_columns(time, f"phase_{ring}", 5, edges[PHASE_LATENCY:], phase[:-PHASE_LATENCY]))
        table.update(bus_columns(time, f"adv_{ring}", 8, edges[ADVANCE_LATENCY:], advance[:-ADVANCE_LATENCY]))
    table["garbled"] = bus_columns(time, "garbled", 1, edges[PHASE_LATENCY:], flags[:-PHASE_LATENCY])["garbled0"]
    return table, instants


def write(table, path, stride=1):
    names = list(table)
    columns = np.column_stack([table[name][::stride] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in columns:
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")
