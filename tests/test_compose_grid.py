import importlib.util
import math
import os
import sys

import pytest

from catro.waves import WaveError

TOOLS = os.path.join(os.path.dirname(os.path.dirname(__file__)), "tools")
sys.path.insert(0, TOOLS)
spec = importlib.util.spec_from_file_location("compose_grid", os.path.join(TOOLS, "compose_grid.py"))
compose_grid = importlib.util.module_from_spec(spec)
spec.loader.exec_module(compose_grid)

CASES = os.path.join(os.path.dirname(__file__), "cases", "compose_grid")


def case(name):
    return os.path.join(CASES, name)


def expected_hd3(slope, cubic, amplitude=0.2):
    fundamental = slope * amplitude + 0.75 * cubic * amplitude ** 3
    return 20 * math.log10(abs(cubic) * amplitude ** 3 / 4 / fundamental)


# ring f = 250 + 3 x - 2e-4 x^3 MHz with x = I - 70 uA; wide is 70 +- 100 uA/V, narrow 70 +- 50 uA/V
def test_known_point():
    result = compose_grid.figures(case("curve_cubic.log"), case("gm_wide.log"), case("noise.log"))
    assert result["hd3_dbc"] == pytest.approx(expected_hd3(600, -400), abs=0.3)
    assert result["span_mhz"] == pytest.approx(2 * (3 * 40 - 2e-4 * 40 ** 3), rel=1e-6)
    assert result["lowest_mhz"] == pytest.approx(142.8, rel=1e-6)
    assert result["highest_mhz"] == pytest.approx(357.2, rel=1e-6)
    assert result["least_current_ua"] == pytest.approx(30)
    assert result["centre_ua"] == pytest.approx(70)
    assert result["supply_ua"] == pytest.approx(200)
    assert result["noise_uv"] == pytest.approx(180.5)


def test_half_the_swing():
    result = compose_grid.figures(case("curve_cubic.log"), case("gm_narrow.log"))
    assert result["hd3_dbc"] == pytest.approx(expected_hd3(300, -50), abs=0.3)
    assert result["span_mhz"] == pytest.approx(2 * (3 * 20 - 2e-4 * 20 ** 3), rel=1e-6)
    assert result["least_current_ua"] == pytest.approx(50)
    assert "noise_uv" not in result


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_either_order(order):
    wide = compose_grid.figures(case("curve_cubic.log"), case("gm_wide.log"))
    narrow = compose_grid.figures(case("curve_cubic.log"), case("gm_narrow.log"))
    results = [("wide", wide, None), ("narrow", narrow, None), ("broken", None, "gm_dc run failed")][::order]
    worst = compose_grid.worst(results)
    assert worst["hd3_dbc"] == (wide["hd3_dbc"], "wide")
    assert worst["span_mhz"] == (narrow["span_mhz"], "narrow")
    assert worst["lowest_mhz"] == (wide["lowest_mhz"], "wide")
    assert worst["highest_mhz"] == (wide["highest_mhz"], "wide")
    assert worst["least_current_ua"] == (30, "wide")
    assert worst["supply_ua"] == (250, "narrow")


def test_failed_point_stays_in_the_table():
    wide = compose_grid.figures(case("curve_cubic.log"), case("gm_wide.log"))
    text = compose_grid.table([("wide", wide, None), ("broken", None, "gm_dc run failed")])
    assert "broken" in text and "failed: gm_dc run failed" in text
    assert "1 of 2 points composed, failed: broken" in text


def test_stopped_ring_fails_with_its_reason():
    with pytest.raises(WaveError, match="ring stops at 40 uA"):
        compose_grid.figures(case("curve_stopped.log"), case("gm_wide.log"))


@pytest.mark.parametrize("curve, currents, noise, message", [
    ("missing_curve.log", "gm_wide.log", None, "cannot read the ring curve"),
    ("curve_cubic.log", "missing_gm.log", None, "cannot read the transconductor currents"),
    ("curve_cubic.log", "gm_garbled.log", None, "not a number"),
    ("curve_cubic.log", "gm_wide.log", "missing_noise.log", "cannot read the noise run"),
    ("curve_cubic.log", "gm_wide.log", "curve_cubic.log", "input_noise_uv printed 0 times"),
])
def test_bad_logs_fail(curve, currents, noise, message):
    with pytest.raises(WaveError, match=message):
        compose_grid.figures(case(curve), case(currents), case(noise) if noise else None)


def test_variant_check():
    variant = compose_grid.device_names(case("variant_gm.spice"))
    assert variant == {"XNREF", "XNTP", "XNFOLD", "XRDEG"}
    with pytest.raises(compose_grid.PointError, match="lacks XNFOLD"):
        compose_grid.ensure_variant(case("run.log"), variant)
    compose_grid.ensure_variant(case("run.log"), {"XNREF", "XNTP"})
    with pytest.raises(WaveError, match="no catro_gm"):
        compose_grid.device_names(case("curve_cubic.log"))


def test_configurations_hold_the_points():
    points = [point for point in compose_grid.grid.points() if point[0] in ("tt_1v80_27c", "ss_1v62_m40c_low_rc")]
    curve = compose_grid.curve_config(points)
    assert 'include = "signoff/ring.toml"' in curve
    assert 'name = "ss_1v62_m40c_low_rc"' in curve and 'name = "tt_1v80_27c"' not in curve
    gm = compose_grid.gm_config(points, "build/ways/x/cells", noise=True)
    assert 'schematic = "build/ways/x/cells/{cell}.spice"' in gm
    assert 'name = "gm_noise"' in gm and 'res = "low"' in gm


def test_committed_cells_run_in_the_converter_configuration():
    points = [point for point in compose_grid.grid.points() if point[0] == "ff_1v62_85c"]
    text = compose_grid.gm_config(points, None, noise=False)
    assert text.startswith('include = "signoff/catro.toml"')
    assert "[library]" not in text and 'name = "ff_1v62_85c"' in text


def test_missing_saved_run_or_curve_fails(tmp_path):
    with pytest.raises(compose_grid.PointError, match="no saved gm_dc run"):
        compose_grid.saved_log(str(tmp_path), "gm_dc", "tt_1v80_27c")
    with pytest.raises(compose_grid.PointError, match="no ring curve"):
        compose_grid.curve_log("tt_1v80_27c", str(tmp_path), "unused.toml", str(tmp_path), measure=False)
