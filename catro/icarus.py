"""The real-number model and the logic, compiled and run in Icarus."""

import glob
import os
import subprocess

from .spectrum import read_codes
from .waves import WaveError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def build(folder):
    """The model and the logic compiled for Icarus, in the run's own folder."""
    sources = sorted(glob.glob(os.path.join(ROOT, "model", "*.sv")))
    sources += sorted(path for path in glob.glob(os.path.join(ROOT, "rtl", "catro_*.sv"))
                      if not path.endswith("catro_cosim.sv"))
    image = os.path.join(folder, "catro_model.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-s", "catro_model_bench", "-o", image] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise WaveError(f"iverilog failed on the model:\n{result.stderr}")
    return image


def simulate_model(image, knots, out, **settings):
    """One model run, the codes written to out, one a line."""
    arguments = [f"+knots={knots}", f"+out={out}"] + [f"+{name}={value}" for name, value in settings.items()]
    result = subprocess.run(["vvp", "-n", image] + arguments, capture_output=True, text=True)
    if result.returncode != 0 or "model bench:" not in result.stdout:
        raise WaveError(f"the model run failed:\n{result.stdout}{result.stderr}")
    return read_codes(out, minimum=int(settings["samples"]))
