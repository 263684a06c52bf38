import importlib.util
import os
import shutil

import pytest

path = os.path.join(os.path.dirname(os.path.dirname(__file__)), "tools", "pvt.py")
spec = importlib.util.spec_from_file_location("pvt", path)
pvt = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pvt)

CASE = os.path.join(os.path.dirname(__file__), "cases", "pvt", "model_tt.log")


def text():
    with open(CASE) as handle:
        return handle.read()


def place(out, name, content):
    log = pvt.run_log(str(out), name)
    os.makedirs(os.path.dirname(log))
    with open(log, "w") as handle:
        handle.write(content)


def test_grid_has_45_points_with_the_locked_corners():
    points = pvt.grid.points()
    names = [point[0] for point in points]
    assert len(points) == 45 and len(set(names)) == 45
    assert set(pvt.grid.LOCKED) <= set(names)
    assert ("ss_1v62_m40c", "ss", 1.62, -40, "high", "base") in points
    assert ("ff_1v98_85c", "ff", 1.98, 85, "low", "base") in points
    assert ("tt_1v80_85c_high_rc", "tt", 1.80, 85, "high", "hot, high resistors") in points
    config = pvt.config_text(points)
    assert 'name = "tt_1v80_27c"' not in config and 'name = "sf_1v62_m40c"' in config


def test_figures_known_answer():
    figures = pvt.parse_figures(text())
    assert figures["sndr_db"] == pytest.approx(52.065)
    assert figures["aperture_offset_slow_lsb"] == pytest.approx(0.23068)
    assert figures["knots_fmin_mhz"] == pytest.approx(71.1)


def test_a_missing_figure_fails():
    with pytest.raises(pvt.PvtError, match="no aperture_setup_slow_lsb"):
        pvt.parse_figures(text().replace("aperture_setup_slow_lsb", "something_else"))


def test_a_garbled_or_repeated_figure_fails():
    with pytest.raises(pvt.PvtError, match="not a number"):
        pvt.parse_figures(text().replace("sndr_db = 52.065", "sndr_db = 5x2"))
    with pytest.raises(pvt.PvtError, match="printed twice"):
        pvt.parse_figures(text() + "sndr_db = 40\n")
    with pytest.raises(pvt.PvtError, match="not finite"):
        pvt.parse_figures(text().replace("sndr_db = 52.065", "sndr_db = nan"))


def test_failed_points_keep_their_reason(tmp_path):
    place(tmp_path, "good", text())
    place(tmp_path, "stopped", "error: ring n at -0.4 V: 0 tap crossings between 15.0 and 50.0 ns\n")
    assert pvt.read_point(str(tmp_path), "good")[1] is None
    figures, reason = pvt.read_point(str(tmp_path), "stopped")
    assert figures is None and "0 tap crossings" in reason
    figures, reason = pvt.read_point(str(tmp_path), "never_ran")
    assert figures is None and "no output" in reason


def test_worst_in_both_orders():
    low = ("a", {"sndr_db": 42.9, "aperture_offset_lsb": -0.44}, None)
    high = ("b", {"sndr_db": 52.1, "aperture_offset_lsb": 0.2}, None)
    for results in ([low, high], [high, low]):
        assert pvt.worst(results, "sndr_db", "min") == (42.9, "a")
        assert pvt.worst(results, "sndr_db", "max") == (52.1, "b")
        assert pvt.worst(results, "aperture_offset_lsb", "abs") == (-0.44, "a")


def test_misses_against_each_kind_of_limit():
    assert pvt.missed("min", 46, 45.9) and not pvt.missed("min", 46, 46.1)
    assert pvt.missed("max", 453, 460) and not pvt.missed("max", 453, 440)
    assert pvt.missed("abs", 0.3, -0.44) and not pvt.missed("abs", 0.3, -0.2)


def test_report_lists_a_failed_point_and_marks_misses(tmp_path):
    points = [point for point in pvt.grid.points() if point[0] in ("tt_1v80_27c", "ff_1v62_m40c")]
    figures = pvt.parse_figures(text().replace("sndr_db = 52.065", "sndr_db = 42.9"))
    results = [(points[0][0], figures, None), (points[1][0], None, "ring n stopped")]
    rst = pvt.report(points, results, {points[0][0]: "abc1234", points[1][0]: "abc1234"})
    assert "commit abc1234," in rst
    assert "42.9 (miss)" in rst
    assert f"- {points[1][0]}: ring n stopped" in rst


def test_a_rerun_names_its_own_commit():
    text = pvt.commits_text({"a": "abc1234", "b": "abc1234", "c": "def5678"})
    assert text == "commit abc1234 (and c on commit def5678)"


def test_two_reruns_name_their_commits_in_one_list():
    text = pvt.commits_text({"a": "abc1234", "b": "abc1234", "c": "def5678", "d": "def5678", "e": "fed9876"})
    assert text == "commit abc1234 (and c, d on commit def5678; e on commit fed9876)"
