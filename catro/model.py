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


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = environment("SIGNOFF_DIR")
    vdd = float(environment("SIGNOFF_VDD"))

    deck = with_kit_cells({"knots": knot_deck(header, netlist)}, netlist, folder)["knots"]

    before = os.times()
    with ThreadPoolExecutor(2) as pool:
        staircase = pool.submit(simulate, folder, "knots", deck)
        transconductor = noise.transconductor(header, netlist, folder, vdd)
        stage = noise.ring_stage(header, netlist, folder, vdd, transconductor["ictl_ua"])
        sampling = aperture.measure(folder, simulate, header, netlist, vdd)
        staircase.result()

    knots = knot_frequencies(core_names(read_table(os.path.join(folder, "staircase.txt"))), vdd)
    knots_path = os.path.join(folder, "knots.txt")
    write_knots(knots_path, knots)
    for level, frequency_p, frequency_n in knots:
        print(f"knot {level:+.1f} V: ring P {frequency_p:.1f} MHz, ring N {frequency_n:.1f} MHz")
    hd3, hd5 = harmonics(*differential(knots))
    print(f"tuning harmonics at 200 mV peak from the knots: third {hd3:.1f} dBc, fifth {hd5:.1f} dBc")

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

    print(f"aperture at {sampling['frequency_mhz']:.1f} MHz (ring P, +{aperture.FASTEST_INPUT:.1f} V): "
          f"buffered taps {sampling['buffer_lsb']:+.3f} LSB, flop setup {sampling['setup_rise_ps']:.1f} ps "
          f"for a rising D ({sampling['rise_ps']:.0f} ps) and {sampling['setup_fall_ps']:.1f} ps "
          f"for a falling D ({sampling['fall_ps']:.0f} ps)")
    figure("aperture_offset_lsb", sampling["offset_lsb"])

    cycles, frequency = coherent_frequency(TARGET_HZ, SAMPLES)
    image = build(folder)
    codes = simulate_model(image, knots_path, os.path.join(folder, "codes.txt"), samples=SAMPLES, settle=SETTLE,
                           amplitude=AMPLITUDE, frequency=f"{frequency:.6f}",
                           input_noise_uv=f"{transconductor['input_noise_uv']:.4f}",
                           period_jitter_fs=f"{stage['period_jitter_fs']:.4f}",
                           aperture_offset_lsb=f"{sampling['offset_lsb']:.4f}", seed=SEED)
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
