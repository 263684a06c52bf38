import importlib.util
import math
import os

import pytest

from catro.waves import WaveError

path = os.path.join(os.path.dirname(os.path.dirname(__file__)), "tools", "compose.py")
spec = importlib.util.spec_from_file_location("compose", path)
compose = importlib.util.module_from_spec(spec)
spec.loader.exec_module(compose)

CASES = os.path.join(os.path.dirname(__file__), "cases", "compose")


def case(name):
    return os.path.join(CASES, name)


def expected_hd3(slope, cubic, amplitude=0.2):
    fundamental = slope * amplitude + 0.75 * cubic * amplitude ** 3
    return 20 * math.log10(abs(cubic) * amplitude ** 3 / 4 / fundamental)


def figures(curve, currents):
    return compose.compose(compose.read_curve(case(curve)), compose.read_currents(case(currents)))[1]


# ring f = 250 + 3 x + d x^3 MHz with x = I - 70 uA, currents 70 +- 100 uA/V, so
# fP - fN = 600 v + 2e6 d v^3 in MHz and V
def test_known_cubic_ring_gives_its_hd3():
    result = figures("curve_cubic.log", "gm_linear.log")
    assert result["hd3_dbc"] == pytest.approx(expected_hd3(600, -400), abs=0.5)
    assert result["span_mhz"] == pytest.approx(2 * (3 * 40 - 2e-4 * 40 ** 3), rel=1e-6)
    assert result["least_current_ua"] == pytest.approx(30)


def test_twice_the_cubic_term_is_6_db_more():
    single = figures("curve_cubic.log", "gm_linear.log")["hd3_dbc"]
    double = figures("curve_cubic_double.log", "gm_linear.log")["hd3_dbc"]
    assert double - single == pytest.approx(6.0, abs=0.5)
    assert double == pytest.approx(expected_hd3(600, -800), abs=0.5)


def test_swapped_ring_currents_fail():
    with pytest.raises(WaveError, match="swapped"):
        figures("curve_cubic.log", "gm_swapped.log")


@pytest.mark.parametrize("curve, currents, message", [
    ("missing_curve.log", "gm_linear.log", "cannot read the ring curve"),
    ("curve_cubic.log", "missing_gm.log", "cannot read the transconductor currents"),
    ("curve_garbled.log", "gm_linear.log", "not a number"),
    ("curve_cubic.log", "gm_missing_knot.log", "ictl_n_p200_ua printed 0 times"),
])
def test_bad_inputs_fail_clearly(curve, currents, message):
    with pytest.raises(WaveError, match=message):
        figures(curve, currents)


def test_current_beyond_the_curve_fails():
    currents = compose.read_currents(case("gm_linear.log"))
    currents[0, 2] = 150
    with pytest.raises(WaveError, match="beyond the knots"):
        compose.compose(compose.read_curve(case("curve_cubic.log")), currents)
