import math

import numpy as np
import pytest

from catro import tuning
from catro.waves import WaveError

LEVELS = np.round(np.arange(-0.4, 0.41, 0.1), 1)


def cubic_rows(slope, cubic, centre=230.0):
    """Mirrored rings whose difference is 2 (slope x + cubic x^3), in MHz and V."""
    rows = []
    for level in LEVELS:
        half = slope * level + cubic * level ** 3
        rows.append([level, centre + half, centre - half])
    return np.array(rows)


def expected_hd3(slope, cubic, amplitude=0.2):
    fundamental = slope * amplitude + 0.75 * cubic * amplitude ** 3
    return 20 * math.log10(abs(cubic) * amplitude ** 3 / 4 / fundamental)


def test_known_cubic_gives_its_hd3():
    hd3, hd5 = tuning.harmonics(*tuning.differential(cubic_rows(300, -400)))
    assert hd3 == pytest.approx(expected_hd3(300, -400), abs=0.5)
    assert hd5 < hd3 - 60


def test_twice_the_cubic_term_is_6_db_more():
    single, _ = tuning.harmonics(*tuning.differential(cubic_rows(300, -400)))
    double, _ = tuning.harmonics(*tuning.differential(cubic_rows(300, -800)))
    assert double - single > 5.5
    assert double == pytest.approx(expected_hd3(300, -800), abs=0.5)


def test_amplitude_counts():
    rows = cubic_rows(300, -400)
    small, _ = tuning.harmonics(*tuning.differential(rows), amplitude=0.1)
    assert small == pytest.approx(expected_hd3(300, -400, 0.1), abs=0.5)


def test_fifth_order_term_shows_in_hd5():
    # knots every 10 mV, where a cubic between knots follows x^5 closely
    levels = np.linspace(-0.4, 0.4, 81)
    half = 300 * levels + 2000 * levels ** 5
    rows = np.column_stack([levels, 230 + half, 230 - half])
    _, hd5 = tuning.harmonics(*tuning.differential(rows))
    # 4000 x^5 gives 4000 A^5 / 16 at the fifth, 600 A + 2500 A^5 at the fundamental
    assert hd5 == pytest.approx(20 * math.log10(4000 * 0.2 ** 5 / 16 / (600 * 0.2 + 2500 * 0.2 ** 5)), abs=0.5)


def test_swapped_rings_fail():
    rows = cubic_rows(300, -400)[:, [0, 2, 1]]
    with pytest.raises(WaveError, match="swapped"):
        tuning.differential(rows)


def test_one_ring_unequal_to_the_other_is_not_mirrored():
    rows = cubic_rows(300, -400)
    rows[:, 2] = 230 - 300 * rows[:, 0]
    hd3, _ = tuning.harmonics(*tuning.differential(rows))
    assert hd3 == pytest.approx(20 * math.log10(400 * 0.2 ** 3 / 4 / (600 * 0.2 - 0.75 * 400 * 0.2 ** 3)), abs=0.5)


def test_knots_file_round_trip(tmp_path):
    path = tmp_path / "knots.txt"
    tuning.write_knots(path, cubic_rows(300, -400))
    assert tuning.read_knots(path) == pytest.approx(cubic_rows(300, -400), abs=1e-3)


def test_missing_knot_fails(tmp_path):
    path = tmp_path / "knots.txt"
    path.write_text("-0.4 100 300\n-0.3 120\n")
    with pytest.raises(WaveError, match="needs level, ring P and ring N"):
        tuning.read_knots(path)


def test_non_numeric_knot_fails(tmp_path):
    path = tmp_path / "knots.txt"
    path.write_text("-0.4 100 300\n-0.3 nan 280\n-0.2 140 260\n0.0 200 200\n")
    with pytest.raises(WaveError, match="not finite"):
        tuning.read_knots(path)
    path.write_text("-0.4 100 300\n-0.3 1x0 280\n-0.2 140 260\n0.0 200 200\n")
    with pytest.raises(WaveError, match="not numeric"):
        tuning.read_knots(path)


def test_missing_file_and_too_few_knots_fail(tmp_path):
    with pytest.raises(WaveError, match="cannot read"):
        tuning.read_knots(tmp_path / "none.txt")
    path = tmp_path / "knots.txt"
    path.write_text("-0.4 100 300\n0.4 300 100\n")
    with pytest.raises(WaveError, match="at least 4"):
        tuning.read_knots(path)


def test_input_beyond_the_knots_fails():
    rows = cubic_rows(300, -400)
    with pytest.raises(WaveError, match="beyond"):
        tuning.harmonics(*tuning.differential(rows), amplitude=0.5)


def test_knot_range_known_answer():
    from catro.model import knot_range
    knots = [[-0.4, 65.0, 410.0], [0.0, 230.0, 231.0], [0.4, 400.0, 70.0]]
    figures = knot_range(knots)
    assert figures["knots_span_p_mhz"] == pytest.approx(335)
    assert figures["knots_span_n_mhz"] == pytest.approx(340)
    assert figures["knots_fmin_mhz"] == 65.0 and figures["knots_fmax_mhz"] == 410.0
    # the lowest and highest are found on either ring, in either order
    swapped = [[-0.4, 70.0, 400.0], [0.0, 230.0, 231.0], [0.4, 410.0, 65.0]]
    assert knot_range(swapped)["knots_fmin_mhz"] == 65.0 and knot_range(swapped)["knots_fmax_mhz"] == 410.0


def test_knot_range_needs_rising_levels():
    from catro.model import knot_range
    with pytest.raises(WaveError, match="must rise"):
        knot_range([[0.4, 400.0, 70.0], [-0.4, 65.0, 410.0]])
