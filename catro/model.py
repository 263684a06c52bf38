"""Tuning knots, noise estimates and aperture offset at one corner, then SNDR of the real-number model (signoff command bench)."""

import os
from concurrent.futures import ThreadPoolExecutor

from . import aperture, noise
from .dc import KNOTS, ROOT, knot_deck, knot_frequencies, simulate, with_kit_cells
from .converter import core_names
from .icarus import build, simulate_model
from .report import environment, figure, run
from .spectrum import analyse, coherent_frequency, read_codes
from .tuning import differential, harmonics, write_knots
from .waves import WaveError, read_table

SAMPLES = 8192
SETTLE = 64
AMPLITUDE = 0.2
TARGET_HZ = 1e6
SEED = 1


def knot_range(knots):
    """Span of each ring between the end knots, and the lowest and highest frequency of either."""
    levels = [row[0] for row in knots]
    if levels != sorted(levels) or len(set(levels)) != len(levels):
        raise WaveError("knot levels must rise")
    first, last = knots[0], knots[-1]
    frequencies = [value for row in knots for value in row[1:]]
    return {
        "knots_span_p_mhz": last[1] - first[1],
        "knots_span_n_mhz": first[2] - last[2],
        "knots_fmin_mhz": min(frequencies),
        "knots_fmax_mhz": max(frequencies),
    }


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = environment("SIGNOFF_DIR")
    vdd = float(environment("SIGNOFF_VDD"))

    deck = with_kit_cells({"knots": knot_deck(header, netlist)}, netlist, folder)["knots"]

    before = os.times()
    with ThreadPoolExecutor(2) as pool:
        staircase = pool.submit(simulate, folder, "knots", deck)
        slowest = pool.submit(aperture.measure, folder, simulate, header, netlist, vdd, "slow")
        transconductor = noise.transconductor(header, netlist, folder, vdd)
        stage = noise.ring_stage(header, netlist, folder, vdd, transconductor["ictl_ua"])
        sampling = {"fast": aperture.measure(folder, simulate, header, netlist, vdd, "fast")}
        staircase.result()
        sampling["slow"] = slowest.result()

    knots = knot_frequencies(core_names(read_table(os.path.join(folder, "staircase.txt"))), vdd)
    knots_path = os.path.join(folder, "knots.txt")
    write_knots(knots_path, knots)
    for level, frequency_p, frequency_n in knots:
        print(f"knot {level:+.1f} V: ring P {frequency_p:.1f} MHz, ring N {frequency_n:.1f} MHz")
    hd3, hd5 = harmonics(*differential(knots))
    print(f"tuning harmonics at 200 mV peak from the knots: third {hd3:.1f} dBc, fifth {hd5:.1f} dBc")
    figure("knots_hd3_dbc", hd3)
    figure("knots_hd5_dbc", hd5)
    for name, value in knot_range(knots).items():
        figure(name, value)

    # both noise terms are estimates from .noise, because ngspice has no
    # periodic noise analysis
    print(f"estimate: transconductor input-referred noise {transconductor['input_noise_uv']:.1f} uV rms "
          f"over 10 kHz to 5 MHz, of which the degeneration resistor {transconductor['degeneration_noise_uv']:.1f} uV")
    print(f"estimate: ring jitter {stage['jitter_fs']:.1f} fs a transition and {stage['period_jitter_fs']:.1f} fs "
          f"a period, from one stage at {transconductor['ictl_ua']:.2f} uA ({stage['node_cap_ff']:.1f} fF, "
          f"{stage['slew_v_per_ns']:.2f} V/ns, {stage['wiring']})")
    figure("input_noise_uv", transconductor["input_noise_uv"])
    figure("degeneration_noise_uv", transconductor["degeneration_noise_uv"])
    figure("period_jitter_fs", stage["period_jitter_fs"])

    # the offset and its parts at both ends of ring P's range; the row takes the fastest ring
    for end, input_level in (("fast", aperture.FASTEST_INPUT), ("slow", -aperture.FASTEST_INPUT)):
        result = sampling[end]
        print(f"aperture at the {end} end, {result['frequency_mhz']:.1f} MHz (ring P, {input_level:+.1f} V): "
              f"ring {result['ring_lsb']:+.3f} LSB, tap buffers {result['buffer_lsb']:+.3f} LSB, "
              f"flop setup {result['setup_lsb']:+.3f} LSB ({result['setup_rise_ps']:.1f} ps for a rising D "
              f"of {result['rise_ps']:.0f} ps, {result['setup_fall_ps']:.1f} ps for a falling D of "
              f"{result['fall_ps']:.0f} ps), total {result['offset_lsb']:+.3f} LSB")
        suffix = "" if end == "fast" else "_slow"
        figure(f"aperture_offset{suffix}_lsb", result["offset_lsb"])
        for part in ("ring", "buffer", "setup"):
            figure(f"aperture_{part}{suffix}_lsb", result[f"{part}_lsb"])
        figure(f"aperture_{end}_mhz", result["frequency_mhz"])

    cycles, frequency = coherent_frequency(TARGET_HZ, SAMPLES)
    image = build(folder)
    codes = simulate_model(image, knots_path, os.path.join(folder, "codes.txt"), samples=SAMPLES, settle=SETTLE,
                           amplitude=AMPLITUDE, frequency=f"{frequency:.6f}",
                           input_noise_uv=f"{transconductor['input_noise_uv']:.4f}",
                           period_jitter_fs=f"{stage['period_jitter_fs']:.4f}",
                           aperture_offset_lsb=f"{sampling['fast']['offset_lsb']:.4f}",
                           aperture_fast_mhz=f"{sampling['fast']['frequency_mhz']:.3f}",
                           aperture_slow_lsb=f"{sampling['slow']['offset_lsb']:.4f}",
                           aperture_slow_mhz=f"{sampling['slow']['frequency_mhz']:.3f}", seed=SEED)
    after = os.times()
    figure("cpu_s", after.children_user + after.children_system - before.children_user - before.children_system)

    result = analyse(codes, frequency)
    print(f"model: {SAMPLES} samples, {cycles} cycles of {frequency / 1e6:.6f} MHz at 200 mV peak (-6 dBFS)")
    for name in ("hd2_dbc", "hd3_dbc"):
        if result[name] is not None:
            figure(name, float(result[name]))
    figure("sndr_db", float(result["sndr_db"]))


if __name__ == "__main__":
    run(main)
