import os
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from catro import startup
from catro.waves import WaveError

import synthetic

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "startup")
DELAY = 120e-12
START_NS = 5.0


def row(config, name):
    with open(os.path.join(ROOT, config), "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return next(spec for spec in rows if spec["name"] == name)


def holds(spec, value):
    return spec["min"] <= value <= spec["max"]


def tap(time, period, delay):
    """A tap with 20 ps edges, rising through VDD/2 at delay plus whole periods."""
    wave = np.clip(0.5 + np.sin(2 * np.pi * (time - delay) / period) * period / (2 * np.pi * 20e-12), 0, 1)
    return synthetic.VDD * np.where(time >= startup.RAMP, wave, 0.0)


def write_run(folder, columns, start_ns=START_NS, stop=60e-9):
    time = synthetic.grid(stop)
    names = list(columns)
    data = np.column_stack([time] + [columns[name](time) for name in names])
    header = " time " + " ".join(f"v({name})" for name in names)
    np.savetxt(os.path.join(folder, "startup.txt"), data, fmt="%.10e", header=header, comments="")
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write("Note: Compatibility modes selected: hs a\n")
        if start_ns is not None:
            handle.write(f"start_ns = {start_ns}\n")


def ring(period, second_delay=2 * DELAY, first="t0", second="t2"):
    offset = startup.RAMP + 0.3e-9
    return {first: lambda time: tap(time, period, offset), second: lambda time: tap(time, period, offset + second_delay)}


def test_fundamental_mode_is_one(tmp_path):
    write_run(tmp_path, ring(30 * DELAY))
    mean, low, high, periods = startup.measure(tmp_path, synthetic.VDD)[""]
    assert mean == pytest.approx(1, abs=1e-3)
    assert high - low < 1e-3
    assert periods >= 10
    assert holds(row("signoff/ring.toml", "startup_mode_alone"), mean)


def test_third_mode_is_three_and_fails_both_rows(tmp_path):
    write_run(tmp_path, ring(10 * DELAY))
    mean = startup.measure(tmp_path, synthetic.VDD)[""][0]
    assert mean == pytest.approx(3, abs=3e-3)
    assert not holds(row("signoff/ring.toml", "startup_mode_alone"), mean)
    assert not holds(row("signoff/catro.toml", "startup_mode"), mean)


def test_each_converter_ring_on_its_own(tmp_path):
    columns = ring(30 * DELAY, first="t_p0", second="t_p2") | ring(10 * DELAY, first="t_n0", second="t_n2")
    write_run(tmp_path, columns)
    results = startup.measure(tmp_path, synthetic.VDD)
    assert results["p"][0] == pytest.approx(1, abs=1e-3)
    assert results["n"][0] == pytest.approx(3, abs=3e-3)


def test_swapped_taps_caught(tmp_path):
    write_run(tmp_path, ring(30 * DELAY, first="t2", second="t0"))
    mean = startup.measure(tmp_path, synthetic.VDD)[""][0]
    assert mean == pytest.approx(14, abs=1e-2)
    assert not holds(row("signoff/ring.toml", "startup_mode_alone"), mean)


@pytest.mark.parametrize("factor", [0.5, 2])
def test_period_enters_once(tmp_path, factor):
    write_run(tmp_path, ring(30 * DELAY * factor))
    mean = startup.measure(tmp_path, synthetic.VDD)[""][0]
    assert mean == pytest.approx(1 / factor, rel=1e-3)
    assert not holds(row("signoff/ring.toml", "startup_mode_alone"), mean)


def test_steady_part_only(tmp_path):
    """A third-mode burst before the start does not count, one after it does."""
    early = startup.RAMP + START_NS * 1e-9 - 2e-9
    columns = {
        "t0": lambda time: np.where(time < early, tap(time, 10 * DELAY, 10.3e-9), tap(time, 30 * DELAY, 10.3e-9)),
        "t2": lambda time: np.where(time < early, tap(time, 10 * DELAY, 10.3e-9 + 2 * DELAY),
                                    tap(time, 30 * DELAY, 10.3e-9 + 2 * DELAY)),
    }
    write_run(tmp_path, columns)
    assert startup.measure(tmp_path, synthetic.VDD)[""][0] == pytest.approx(1, abs=2e-3)
    write_run(tmp_path, columns, start_ns=0.0)
    assert startup.measure(tmp_path, synthetic.VDD)[""][2] > 2.5


def known_answer(corner):
    crossings = {"t0": [], "t2": []}
    with open(os.path.join(CASES, f"three_waves_{corner}.txt")) as handle:
        for line in handle:
            if not line.startswith("#"):
                name, value = line.split()
                crossings[name].append(float(value) * 1e-9)
    return crossings["t0"], crossings["t2"]


@pytest.mark.parametrize("corner, periods", [("ss", 4), ("ff", 6)])
def test_three_wave_start_of_the_drawn_ring(corner, periods):
    """Started with three waves, the drawn ring stays in the third mode for some periods, then falls to the fundamental."""
    spec = row("signoff/ring.toml", "startup_mode_alone")
    values = startup.mode(*known_answer(corner), 0)
    assert np.all(np.abs(values[:periods] - 3) < 0.5)
    assert not any(holds(spec, value) for value in values[:periods])
    settled = startup.mode(*known_answer(corner), 45e-9)
    assert np.all(np.abs(settled - 1) < 0.05)
    assert all(holds(spec, value) for value in settled)


def test_three_wave_start_at_typical():
    """At tt the drawn ring leaves the third mode within its first period."""
    spec = row("signoff/ring.toml", "startup_mode_alone")
    values = startup.mode(*known_answer("tt"), 0)
    assert values[0] > 3
    assert not holds(spec, values[0])
    settled = startup.mode(*known_answer("tt"), 20e-9)
    assert np.all(np.abs(settled - 0.986) < 0.01)


def test_no_start_in_the_log(tmp_path):
    write_run(tmp_path, ring(30 * DELAY), start_ns=None)
    with open(os.path.join(CASES, "no_start.log")) as source, open(tmp_path / "run.log", "w") as log:
        log.write(source.read())
    with pytest.raises(startup.NotStarted, match="did not start"):
        startup.measure(tmp_path, synthetic.VDD)


def test_script_leaves_no_mode_when_a_ring_did_not_start(tmp_path):
    write_run(tmp_path, ring(30 * DELAY), start_ns=None)
    with open(os.path.join(CASES, "no_start.log")) as source, open(tmp_path / "run.log", "w") as log:
        log.write(source.read())
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, "-m", "catro.startup"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "did not start" in result.stdout
    assert not [line for line in result.stdout.splitlines() if line.startswith("mode")]


def test_missing_record(tmp_path):
    write_run(tmp_path, ring(30 * DELAY))
    os.remove(tmp_path / "startup.txt")
    with pytest.raises(WaveError, match="cannot read"):
        startup.measure(tmp_path, synthetic.VDD)


def test_missing_column(tmp_path):
    write_run(tmp_path, {"t0": ring(30 * DELAY)["t0"]})
    with pytest.raises(WaveError, match="missing columns t2"):
        startup.measure(tmp_path, synthetic.VDD)


def test_short_record(tmp_path):
    write_run(tmp_path, ring(30 * DELAY), start_ns=45.0, stop=57e-9)
    with pytest.raises(WaveError, match="steady periods"):
        startup.measure(tmp_path, synthetic.VDD)
    write_run(tmp_path, ring(30 * DELAY), start_ns=80.0)
    with pytest.raises(WaveError, match="before the start"):
        startup.measure(tmp_path, synthetic.VDD)


def test_garbled_record(tmp_path):
    write_run(tmp_path, ring(30 * DELAY))
    with open(os.path.join(CASES, "garbled.txt")) as source, open(tmp_path / "startup.txt", "w") as record:
        record.write(source.read())
    with pytest.raises(WaveError, match="unparsed line"):
        startup.measure(tmp_path, synthetic.VDD)


def test_script_fails_with_a_message(tmp_path):
    write_run(tmp_path, ring(30 * DELAY), start_ns=None)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, "-m", "catro.startup"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "no start_ns" in result.stderr
    assert "mode =" not in result.stdout
