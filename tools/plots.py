"""Datasheet plots from a signoff run folder.

Usage: python3 tools/plots.py RUN_FOLDER OUT_FOLDER, where RUN_FOLDER is a
signoff run's folder (build/signoff/catro) holding spec/dc, spec/model,
spec/sine and spec/testmode. The SNDR sweep runs the model again on the
typical corner's knots, noise estimates and aperture offset from that run, and the layout is
rendered from build/gds/catro_ring.gds, the ring that the run extracted.
"""

import os
import re
import subprocess
import sys
import tempfile

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from catro.converter import core_names, ring_samples  # noqa: E402
from catro.icarus import build, simulate_model  # noqa: E402
from catro.spectrum import SAMPLE_RATE, analyse, coherent_frequency, read_codes  # noqa: E402
from catro.waves import read_table  # noqa: E402

CORNERS = ("ss_1v62_m40c", "tt_1v80_27c", "ff_1v98_85c")
KNOT = re.compile(r"^knot ([+-][0-9.]+) V: ring P ([0-9.]+) MHz, ring N ([0-9.]+) MHz", re.M)
FULL_SCALE = 0.4
SAMPLES = 8192


def log(run, bench, corner, name="command.log"):
    path = os.path.join(run, "spec", bench, corner, name)
    if not os.path.exists(path):
        raise SystemExit(f"{path}: no {bench} run at {corner}")
    with open(path) as handle:
        return handle.read()


def printed(text, name):
    match = re.search(rf"^{name} = (\S+)$", text, re.M)
    if not match:
        raise SystemExit(f"no {name} in the log")
    return float(match.group(1))


def tuning(run, out):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner, colour in zip(CORNERS, ("C0", "C1", "C2")):
        knots = [tuple(map(float, match)) for match in KNOT.findall(log(run, "dc", corner))]
        if not knots:
            raise SystemExit(f"no tuning knots in the dc run at {corner}")
        levels = [1e3 * knot[0] for knot in knots]
        axes.plot(levels, [knot[1] for knot in knots], "o-", color=colour, label=f"ring P, {corner}")
        axes.plot(levels, [knot[2] for knot in knots], "s--", color=colour, label=f"ring N, {corner}")
    axes.set_xlabel("differential input (mV)")
    axes.set_ylabel("ring frequency (MHz)")
    axes.set_title("tuning knots, extracted rings", fontsize=8)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=6, loc="upper center", ncol=3)
    axes.set_ylim(0, 560)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "tuning.png"))


def spectra(run, out):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        codes = read_codes(os.path.join(run, "spec", "model", corner, "codes.txt"))
        window = np.hanning(len(codes))
        power = np.abs(np.fft.rfft(codes * window)) ** 2
        # a full-scale sine of 30 * 2 * span / Fs LSB peak is not known here,
        # so the plot is referred to the carrier
        power /= power.max()
        frequency = np.arange(len(power)) * SAMPLE_RATE / len(codes) / 1e6
        sndr = printed(log(run, "model", corner), "sndr_db")
        axes.semilogx(frequency[1:], 10 * np.log10(power[1:] + 1e-30), linewidth=0.6,
                      label=f"{corner}, SNDR {sndr:.1f} dB")
    axes.axvline(5, color="k", linewidth=0.6, linestyle=":")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBc)")
    axes.set_ylim(-140, 5)
    axes.set_title("output spectrum, 1 MHz at -6 dBFS, 8192 samples, Hann (model)", fontsize=8)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "spectrum.png"))


def sndr_sweep(run, out, levels_dbfs=(-60, -50, -40, -30, -20, -12, -6, -3, -1)):
    corner = "tt_1v80_27c"
    text = log(run, "model", corner)
    knots = os.path.join(run, "spec", "model", corner, "knots.txt")
    _, frequency = coherent_frequency(1e6, SAMPLES)
    results = []
    with tempfile.TemporaryDirectory() as folder:
        image = build(folder)
        for level in levels_dbfs:
            codes = simulate_model(image, knots, os.path.join(folder, "codes.txt"), samples=SAMPLES, settle=64,
                                   amplitude=f"{FULL_SCALE * 10 ** (level / 20):.6f}", frequency=f"{frequency:.6f}",
                                   input_noise_uv=printed(text, "input_noise_uv"),
                                   period_jitter_fs=printed(text, "period_jitter_fs"),
                                   aperture_offset_lsb=printed(text, "aperture_offset_lsb"),
                                   aperture_fast_mhz=printed(text, "aperture_fast_mhz"),
                                   aperture_slow_lsb=printed(text, "aperture_offset_slow_lsb"),
                                   aperture_slow_mhz=printed(text, "aperture_slow_mhz"), seed=1)
            results.append(analyse(codes, frequency)["sndr_db"])
            print(f"{level} dBFS: SNDR {results[-1]:.2f} dB")
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(levels_dbfs, results, "o-")
    axes.set_xlabel("input level (dBFS, 400 mV differential peak)")
    axes.set_ylabel("SNDR over 5 MHz (dB)")
    axes.set_title("1 MHz input, tt_1v80_27c knots, noise estimates and aperture (model)", fontsize=8)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "sndr_level.png"))


def test_words(run, out):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner, marker in zip(CORNERS, "o^s"):
        text = log(run, "testmode", corner, "post.log")
        for ring in ("p", "n"):
            edges, word = printed(text, f"edges_{ring}"), printed(text, f"word_{ring}")
            axes.plot(edges, word - edges, marker, label=f"ring {ring.upper()}, {corner}")
    axes.axhline(1, color="k", linewidth=0.6, linestyle=":")
    axes.axhline(-1, color="k", linewidth=0.6, linestyle=":")
    axes.set_ylim(-2, 2)
    axes.set_xlabel("edges counted in the window (transistors)")
    axes.set_ylabel("test-mode word - edges")
    axes.set_title("128-clock window", fontsize=8)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "test_words.png"))


def codes(run, out):
    path = os.path.join(run, "spec", "sine", "tt_1v80_27c", "converter.txt")
    table = core_names(read_table(path))
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for ring, marker in (("p", "o"), ("n", "s")):
        samples = ring_samples(table, ring, 1.8, 40e-9)
        times = [1e9 * sample["instant"] for sample in samples]
        axes.plot(times, [sample["advance"] for sample in samples], marker, label=f"ring {ring.upper()} code")
        axes.plot(times, [sample["advance_ref"] for sample in samples], "k+", markersize=4)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("code (LSB)")
    axes.set_title("5 MHz sine at -1 dBFS, tt_1v80_27c (+ tap-crossing reference)", fontsize=8)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "sine_codes.png"))


def layout(out):
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    gds = os.path.join(root, "build", "gds", "catro_ring.gds")
    if not os.path.exists(gds):
        raise SystemExit(f"{gds}: no ring layout, run make layout")
    # klayout's module lives in the kit's python, not in this one
    python = os.environ.get("PYTHON_EXE", "python3")
    subprocess.run([python, os.path.join(root, "layout", "render.py"), gds, os.path.join(out, "ring_layout.png")],
                   check=True)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    os.makedirs(sys.argv[2], exist_ok=True)
    tuning(sys.argv[1], sys.argv[2])
    spectra(sys.argv[1], sys.argv[2])
    test_words(sys.argv[1], sys.argv[2])
    codes(sys.argv[1], sys.argv[2])
    layout(sys.argv[2])
    sndr_sweep(sys.argv[1], sys.argv[2])
