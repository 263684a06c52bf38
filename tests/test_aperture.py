import os

import numpy as np
import pytest

from catro import aperture
from catro.waves import WaveError

import synthetic

CASES = os.path.join(os.path.dirname(__file__), "cases", "aperture")
PERIOD = 2.6e-9
GRID = PERIOD / 30


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def crossing_case(name):
    times, taps, rising = [], [], []
    for line in case(name).splitlines():
        if line.startswith("#"):
            continue
        time, tap, edge = line.split()
        times.append(float(time) * 1e-9)
        taps.append(int(tap))
        rising.append(edge == "rise")
    return np.array(times), np.array(taps), np.array(rising)


def test_known_offset_recovered():
    buffer_s, period = aperture.tap_offset(*crossing_case("crossings_0p3.txt"))
    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert buffer_s / GRID == pytest.approx(0.3, abs=1e-3)


def test_setups_add_with_their_sign():
    buffer_s, period = aperture.tap_offset(*crossing_case("crossings_0p3.txt"))
    setup_rise, setup_fall = aperture.read_setups(case("flop_tt.log"))
    assert setup_rise == pytest.approx(30.2856e-12)
    assert setup_fall == pytest.approx(63.7329e-12)
    expected = 0.3 + (63.7329e-12 - 30.2856e-12) / GRID
    assert aperture.offset_lsb(buffer_s, setup_rise, setup_fall, period) == pytest.approx(expected, abs=1e-3)


def test_swapped_directions_give_the_opposite_sign():
    times, taps, rising = crossing_case("crossings_0p3.txt")
    buffer_s, period = aperture.tap_offset(times, taps, ~rising)
    assert buffer_s / GRID == pytest.approx(-0.3, abs=1e-3)


def test_mislabelled_crossing_is_caught():
    times, taps, rising = crossing_case("crossings_0p3.txt")
    rising = rising.copy()
    rising[33] = not rising[33]
    with pytest.raises(WaveError, match="crossing 3 after T0"):
        aperture.tap_offset(times, taps, rising)


def test_offset_scales_with_the_grid_not_twice_it():
    times, taps, rising = crossing_case("crossings_0p3.txt")
    stretched = 12.1e-9 + 2 * (times - 12.1e-9)
    buffer_s, period = aperture.tap_offset(stretched, taps, rising)
    assert period == pytest.approx(2 * PERIOD, rel=1e-6)
    assert buffer_s / (period / 30) == pytest.approx(0.3, abs=1e-3)


def test_falling_early_is_negative():
    times, taps, rising = crossing_case("crossings_0p3.txt")
    times = np.where(rising, times, times - 0.5 * GRID)
    buffer_s, period = aperture.tap_offset(times, taps, rising)
    assert buffer_s / GRID == pytest.approx(-0.2, abs=1e-3)


def test_missing_tap_crossing_is_named():
    times, taps, rising = crossing_case("crossings_0p3.txt")
    keep = np.ones(len(times), dtype=bool)
    keep[37] = False
    with pytest.raises(WaveError, match="29 tap crossings"):
        aperture.tap_offset(times[keep], taps[keep], rising[keep])


def test_one_period_is_not_enough():
    times, taps, rising = crossing_case("crossings_0p3.txt")
    with pytest.raises(WaveError, match="fewer than two rising crossings of T0"):
        aperture.tap_offset(times[:20], taps[:20], rising[:20])


def test_unsorted_crossings_fail():
    times, taps, rising = crossing_case("crossings_0p3.txt")
    with pytest.raises(WaveError, match="not sorted"):
        aperture.tap_offset(times[::-1], taps[::-1], rising[::-1])


def test_flop_search_must_bracket():
    with pytest.raises(WaveError, match="falling D did not bracket"):
        aperture.read_setups(case("flop_unbracketed.log"))


def test_flop_search_output_must_be_complete():
    with pytest.raises(WaveError, match="printed no setup_fall_ps"):
        aperture.read_setups(case("flop_truncated.log"))


def test_crossings_and_slews_from_a_table():
    time = np.arange(0.0, 12e-9, 2e-12)
    taps = {}
    for k in range(15):
        phase = np.mod(30 * (time - 1e-9) / PERIOD - k, 30)
        rise = np.clip(phase / 0.8, 0, 1)
        fall = np.clip((phase - 15) / 0.8, 0, 1)
        value = 1.8 * (rise - fall)
        taps[f"t{k}"] = 1.8 - value if k % 2 else value
    table = {"time": time, **taps}
    buffer_s, period = aperture.tap_offset(*aperture.tap_crossings(table, 1.8, start=2e-9))
    assert period == pytest.approx(PERIOD, rel=1e-4)
    assert buffer_s == pytest.approx(0.0, abs=0.01 * GRID)
    rise_s, fall_s = aperture.tap_slews(table, 1.8, start=2e-9)
    assert rise_s == pytest.approx(0.6 * 0.8 * GRID, rel=1e-2)
    assert fall_s == pytest.approx(0.6 * 0.8 * GRID, rel=1e-2)


def test_missing_tap_column_is_named():
    with pytest.raises(WaveError, match="no t14"):
        aperture.tap_crossings({"time": np.arange(3.0), **{f"t{k}": np.zeros(3) for k in range(14)}}, 1.8)


def ring_table(time, late_lsb, start=1e-9, ramp_lsb=0.2):
    """15 taps whose falling crossings come late_lsb after their place, T0 rising at start."""
    columns = {}
    cycles = int((time[-1] - start) / PERIOD) + 2
    for k in range(15):
        knots_t, knots_v = [time[0]], [1.8 if k % 2 else 0.0]
        level = knots_v[0]
        for cycle in range(cycles):
            for n in sorted((k, k + 15)):
                edge = start + (cycle * 30 + n) * GRID + (late_lsb * GRID if n % 2 else 0.0)
                target = 1.8 if n % 2 == 0 else 0.0
                knots_t += [edge - ramp_lsb * GRID / 2, edge + ramp_lsb * GRID / 2]
                knots_v += [level, target]
                level = target
        columns[k] = np.interp(time, knots_t, knots_v)
    return columns


def fake_simulator(tap_late, node_late, flop_log):
    """Writes what the two aperture decks would write, with known offsets."""
    def simulate(folder, name, deck):
        if name.startswith("aperture_taps_"):
            out = deck.split("wrdata ")[1].split()[0]
            time = np.arange(0.0, 20e-9 if "fast" in name else 80e-9, 2e-12)
            taps, nodes = ring_table(time, tap_late), ring_table(time, node_late)
            table = {"time": time, **{f"t{k}": taps[k] for k in range(15)},
                     **{f"xring.n{k}": nodes[k] for k in range(15)}}
            synthetic.write(table, os.path.join(folder, out))
        elif name.startswith("aperture_flop_"):
            if flop_log is not None:
                with open(os.path.join(folder, f"{name}.log"), "w") as handle:
                    handle.write(case(flop_log))
        else:
            raise AssertionError(f"unexpected deck {name}")
    return simulate


def test_measure_splits_ring_buffers_and_setup(tmp_path):
    result = aperture.measure(str(tmp_path), fake_simulator(0.3, 0.1, "flop_tt.log"), "header", "netlist", 1.8,
                              "slow")
    setup = (63.7329e-12 - 30.2856e-12) / GRID
    assert result["frequency_mhz"] == pytest.approx(1e-6 / PERIOD, rel=1e-4)
    assert result["ring_lsb"] == pytest.approx(0.1, abs=0.01)
    assert result["buffer_lsb"] == pytest.approx(0.2, abs=0.01)
    assert result["setup_lsb"] == pytest.approx(setup, abs=0.01)
    assert result["offset_lsb"] == pytest.approx(0.3 + setup, abs=0.01)


def test_measure_parts_keep_their_sign(tmp_path):
    result = aperture.measure(str(tmp_path), fake_simulator(0.1, 0.3, "flop_tt.log"), "header", "netlist", 1.8,
                              "fast")
    assert result["ring_lsb"] == pytest.approx(0.3, abs=0.01)
    assert result["buffer_lsb"] == pytest.approx(-0.2, abs=0.01)


def test_measure_fails_without_the_flop_log(tmp_path):
    with pytest.raises(WaveError, match="aperture_flop_fast.log"):
        aperture.measure(str(tmp_path), fake_simulator(0.3, 0.1, None), "header", "netlist", 1.8, "fast")


def test_measure_knows_only_two_ends(tmp_path):
    with pytest.raises(WaveError, match="no ring end 'middle'"):
        aperture.measure(str(tmp_path), fake_simulator(0.3, 0.1, "flop_tt.log"), "header", "netlist", 1.8,
                         "middle")


def test_ring_nodes_must_all_be_there():
    with pytest.raises(WaveError, match="no xring.n3"):
        aperture.ring_nodes({"time": np.arange(3.0), **{f"xring.n{k}": np.zeros(3) for k in range(15) if k != 3}})


def test_slow_window_holds_two_periods_at_30_mhz():
    level, window = aperture.ENDS["slow"]
    assert level < 0 < aperture.ENDS["fast"][0]
    assert window >= 2 / 30e6
