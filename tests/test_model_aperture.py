import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KNOTS = os.path.join(ROOT, "tests", "cases", "knots_curved.txt")
PROBE = os.path.join(ROOT, "tests", "cases", "model", "aperture_probe.sv")
LINE = re.compile(r"^aperture (\S+) MHz (\S+) LSB$", re.M)


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    # a missing simulator fails here, never skips
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus is needed for the model's tests"
    path = str(tmp_path_factory.mktemp("probe") / "probe.vvp")
    subprocess.run(["iverilog", "-g2012", "-s", "aperture_probe", "-o", path, PROBE,
                    os.path.join(ROOT, "model", "catro_model.sv")], check=True)
    return path


def offsets(image, frequencies, knots=KNOTS, **settings):
    arguments = [f"+knots={knots}", "+at=" + ",".join(str(f) for f in frequencies)]
    arguments += [f"+{name}={value}" for name, value in settings.items()]
    result = subprocess.run(["vvp", "-n", image] + arguments, capture_output=True, text=True)
    found = {float(f): float(lsb) for f, lsb in LINE.findall(result.stdout)}
    if result.returncode != 0 or len(found) != len(frequencies):
        raise RuntimeError(f"probe failed:\n{result.stdout}{result.stderr}")
    return [found[float(f)] for f in frequencies]


def test_offset_taken_by_ring_frequency(image):
    # fast end 0.3 LSB at 400 MHz, slow end 0.9 LSB at 100 MHz
    result = offsets(image, [50, 100, 250, 350, 400, 500], aperture_offset_lsb=0.3,
                     aperture_fast_mhz=400, aperture_slow_lsb=0.9, aperture_slow_mhz=100)
    assert result == pytest.approx([0.9, 0.9, 0.6, 0.4, 0.3, 0.3], abs=1e-6)


def test_ends_in_the_other_order(image):
    result = offsets(image, [100, 250, 400], aperture_offset_lsb=-0.5,
                     aperture_fast_mhz=400, aperture_slow_lsb=0.1, aperture_slow_mhz=100)
    assert result == pytest.approx([0.1, -0.2, -0.5], abs=1e-6)


def test_one_offset_without_a_slow_end(image):
    assert offsets(image, [60, 300], aperture_offset_lsb=0.25) == pytest.approx([0.25, 0.25], abs=1e-6)


def test_slow_end_above_the_fast_one_fails(image):
    with pytest.raises(RuntimeError):
        offsets(image, [200], aperture_offset_lsb=0.3, aperture_fast_mhz=100,
                aperture_slow_lsb=0.9, aperture_slow_mhz=400)


def test_missing_knots_fail(image, tmp_path):
    with pytest.raises(RuntimeError):
        offsets(image, [200], knots=str(tmp_path / "none.txt"), aperture_offset_lsb=0.3)


def test_garbled_knots_fail(image, tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("-0.4 70.0\n")
    with pytest.raises(RuntimeError):
        offsets(image, [200], knots=str(garbled), aperture_offset_lsb=0.3)
