"""Tuning knots and the whole converter at five DC levels, one corner (signoff command bench)."""

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

from .icarus import build, simulate_model
from .converter import code_error, core_names, garbled_count, mean_current_ma, odd_phase_share, ring_samples
from .report import environment, figure, run
from .tuning import differential, harmonics, write_knots
from .waves import WaveError, read_table, ring_frequency

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_CELL = re.compile(r"\b(sky130_fd_sc_hd__\w+)")
INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.I)
LEVELS = (-0.35, -0.15, 0.05, 0.25, 0.35)
KNOTS = tuple(round(-0.4 + 0.1 * step, 1) for step in range(9))
SETTLE = 20e-9
STEP = "10p"
KNOT_DWELL = 50e-9
KNOT_SETTLE = 15e-9
PARALLEL = 2

# the model-agreement row takes the mean code over 32 samples
SAMPLES = 32

# clocks before the model's first code, past its reset and latency
MODEL_SETTLE = 16


def inline(path):
    """The text of a bench file with its own includes and $ROOT resolved, as signoff reads decks."""
    with open(path) as handle:
        text = handle.read()
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        lines.append(inline(os.path.join(ROOT, match.group(1))) if match else line.replace("$ROOT", ROOT))
    return "\n".join(lines)


def kit_cells(netlist, texts, folder):
    """Kit cells that the decks use around the listed blocks, from the kit's own cell netlists.

    signoff gives a command the kit cells of its listed blocks only, so the
    clock root, the bench drivers and the logic's output buffers come from here.
    """
    with open(netlist) as handle:
        known = set(re.findall(r"^\.subckt\s+(\S+)", handle.read(), re.M | re.I))
    wanted = sorted({name for text in texts for name in KIT_CELL.findall(text)} - known)
    path = os.path.join(folder, "kit_cells.spice")
    library = os.path.join(environment("PDK_ROOT"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                           "sky130_fd_sc_hd.spice")
    try:
        with open(library) as handle:
            kit = handle.read()
    except OSError:
        raise WaveError(f"cannot read the kit's cell netlists at {library}")
    blocks = []
    for name in wanted:
        match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", kit, re.M | re.S | re.I)
        if not match:
            raise WaveError(f"the kit has no cell {name}")
        blocks.append(match.group(0))
    with open(path, "w") as handle:
        handle.write("\n".join(blocks) + "\n")
    return path


def with_kit_cells(jobs, netlist, folder):
    """The decks with the kit cells that they use included after the netlist."""
    extra = kit_cells(netlist, jobs.values(), folder)
    return {name: text.replace(f".include {netlist}\n", f".include {netlist}\n.include {extra}\n", 1)
            for name, text in jobs.items()}


def simulate_all(folder, jobs, parallel):
    """Every deck, a few at once; the first failure cancels those not started."""
    with ThreadPoolExecutor(parallel) as pool:
        futures = [pool.submit(simulate, folder, name, text) for name, text in jobs.items()]
        try:
            for future in futures:
                future.result()
        except WaveError:
            for future in futures:
                future.cancel()
            raise


def level_name(vdiff):
    return f"level_{vdiff * 1e3:+.0f}mV"


def level_deck(header, netlist, vdiff):
    return "\n".join([
        f"* catro whole converter at {vdiff * 1e3:+.0f} mV",
        f".include {header}",
        f".include {netlist}",
        ".param stop=256n",
        f"vinp inp_source 0 {0.9 + vdiff / 2:.4f}",
        f"vinn inn_source 0 {0.9 - vdiff / 2:.4f}",
        inline(os.path.join(ROOT, "benches", "converter.inc")).replace("converter.txt", f"{level_name(vdiff)}.txt"),
        ".end", ""])


def staircase(sign):
    """PWL points of one input side: 0.9 V plus or minus half of each knot, 0.2 ns steps."""
    points = []
    for index, level in enumerate(KNOTS):
        value = 0.9 + sign * level / 2
        points += [f"{index * KNOT_DWELL + (0.2e-9 if index else 0):.4e} {value:.4f}",
                   f"{(index + 1) * KNOT_DWELL:.4e} {value:.4f}"]
    return " ".join(points)


def knot_deck(header, netlist):
    """gm and rings with MiM loads for the sampler pins and counter clocks, one knot each dwell."""
    benches = os.path.join(ROOT, "benches")
    return "\n".join([
        "* catro tuning knots",
        f".include {header}",
        f".include {netlist}",
        f"vinp inp_source 0 pwl({staircase(1)})",
        f"vinn inn_source 0 pwl({staircase(-1)})",
        inline(os.path.join(benches, "frontend.inc")),
        inline(os.path.join(benches, "tap_loads.inc")),
        inline(os.path.join(benches, "clock_loads.inc")),
        f".tran {STEP} {len(KNOTS) * KNOT_DWELL:.4e}",
        ".save " + " ".join(f"v(t_{ring}{k})" for ring in "pn" for k in range(15)),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "rusage everything",
        "linearize",
        "wrdata staircase.txt " + " ".join(f"t_{ring}{k}" for ring in "pn" for k in range(15)),
        ".endc",
        ".end", ""])


def simulate(folder, name, text):
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, f"{name}.log")) as log:
        text = log.read()
    if result.returncode != 0 or re.search(r"^\s*Error|simulation interrupted|Simulation aborted", text, re.M | re.I):
        raise WaveError(f"ngspice failed on {name} (see {name}.log)")


def knot_frequencies(table, vdd):
    """Mean frequency of each ring after the settling part of each dwell, from all 30 tap crossings a period."""
    rows = []
    for index, level in enumerate(KNOTS):
        low, high = index * KNOT_DWELL + KNOT_SETTLE, (index + 1) * KNOT_DWELL
        row = [level]
        for ring in ("p", "n"):
            names = [f"tap_{ring}{k}" for k in range(15)]
            missing = [name for name in names if name not in table]
            if missing:
                raise WaveError(f"the staircase table has no {', '.join(missing)}")
            try:
                frequency = ring_frequency(table["time"], [table[name] for name in names], vdd / 2, low, high)
            except WaveError as error:
                raise WaveError(f"ring {ring} at {level:+.1f} V: {error}")
            row.append(frequency / 1e6)
        rows.append(row)
    return rows


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = environment("SIGNOFF_DIR")
    vdd = float(environment("SIGNOFF_VDD"))

    jobs = {"knots": knot_deck(header, netlist)}
    for vdiff in LEVELS:
        jobs[level_name(vdiff)] = level_deck(header, netlist, vdiff)
    jobs = with_kit_cells(jobs, netlist, folder)
    before = os.times()
    simulate_all(folder, jobs, PARALLEL)
    after = os.times()
    figure("cpu_s", after.children_user + after.children_system - before.children_user - before.children_system)

    knots = knot_frequencies(core_names(read_table(os.path.join(folder, "staircase.txt"))), vdd)
    for level, frequency_p, frequency_n in knots:
        print(f"knot {level:+.1f} V: ring P {frequency_p:.1f} MHz, ring N {frequency_n:.1f} MHz")
    write_knots(os.path.join(folder, "knots.txt"), knots)
    hd3, hd5 = harmonics(*differential(knots))
    figure("hd3_dbc", hd3)
    figure("hd5_dbc", hd5)

    # the model on this corner's own knots, over as many samples as the transistors
    image = build(folder)

    every = []
    for vdiff in LEVELS:
        name = level_name(vdiff)
        table = core_names(read_table(os.path.join(folder, f"{name}.txt")))
        garbled = 0
        means = {}
        for ring in ("p", "n"):
            samples = ring_samples(table, ring, vdd, SETTLE)
            if len(samples) < SAMPLES:
                raise WaveError(f"{name} ring {ring}: {len(samples)} samples, the mean code needs {SAMPLES}")
            samples = samples[:SAMPLES]
            every += samples
            figure("code_error_lsb", code_error(samples))
            means[ring] = sum(s["advance"] for s in samples) / len(samples)
            print(f"{name} ring {ring}: {len(samples)} samples, mean code {means[ring]:.2f} LSB")
            garbled = max(garbled, garbled_count(samples))
        figure("garbled_samples", garbled)
        figure("idd_ma", mean_current_ma(table, SETTLE))

        # no aperture offset here: the codes of a run sum to its phase advance, so
        # the offset moves the mean over 32 samples by at most 1/16 LSB against a
        # 1 LSB limit, and measuring it would add two runs to this bench
        codes = simulate_model(image, os.path.join(folder, "knots.txt"), os.path.join(folder, f"model_{name}.txt"),
                               samples=SAMPLES, settle=MODEL_SETTLE, offset=f"{vdiff:.4f}", amplitude=0)
        model_mean = float(codes.mean())
        print(f"{name}: mean code {means['p'] - means['n']:.3f} LSB on transistors, {model_mean:.3f} LSB on the model")
        figure("model_error_lsb", abs(model_mean - (means["p"] - means["n"])))
    figure("odd_phase_share", odd_phase_share(every))


if __name__ == "__main__":
    run(main)
