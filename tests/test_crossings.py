import importlib.util
import os

import pytest

path = os.path.join(os.path.dirname(os.path.dirname(__file__)), "tools", "crossings.py")
spec = importlib.util.spec_from_file_location("crossings", path)
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

OUTPUT = """span ff_1v62_85c: span_p_mhz=225.4, span_n_mhz=225.83, fmin_p_mhz=59.1, fmin_n_mhz=61.2
Not a sign-off. Schematic of catro_gm; runs in build/crossings/span.ff_1v62_85c/spec
"""


def test_result_line_known_answer():
    figures = crossings.parse_result(OUTPUT, "span", "ff_1v62_85c")
    assert figures == {"span_p_mhz": 225.4, "span_n_mhz": 225.83, "fmin_p_mhz": 59.1, "fmin_n_mhz": 61.2}


def test_repeated_figure_comes_as_its_range():
    figures = crossings.parse_result("startup ff_1v62_85c: tr=9.02e-09..1.44e-07, start_ns=50.2\n",
                                     "startup", "ff_1v62_85c")
    assert figures == {"tr": (9.02e-09, 1.44e-07), "start_ns": 50.2}
    figures = crossings.parse_result("counter ss_1v98_m40c: count_window_lsb=1.0294..1.7256\n",
                                     "counter", "ss_1v98_m40c")
    assert figures == {"count_window_lsb": (1.0294, 1.7256)}


def test_result_line_of_another_corner_is_not_taken():
    with pytest.raises(crossings.CrossingError, match="no result line"):
        crossings.parse_result(OUTPUT, "span", "ss_1v98_m40c")


def test_garbled_figure_fails():
    with pytest.raises(crossings.CrossingError, match="unparsed"):
        crossings.parse_result("span ff_1v62_85c: span_p_mhz=2x5\n", "span", "ff_1v62_85c")
    with pytest.raises(crossings.CrossingError, match="unparsed"):
        crossings.parse_result("span ff_1v62_85c: the measure nb found nothing\n", "span", "ff_1v62_85c")


def test_report_lists_failed_runs():
    text = crossings.report([("span", "ff_1v62_85c", {"fmin_p_mhz": 59.1}, None),
                             ("counter", "ss_1v98_m40c", {}, "no result line")], "abc1234")
    assert "abc1234" in text
    assert "59.1" in text
    assert "counter at ss_1v98_m40c: no result line" in text


def test_report_again_from_saved_output(tmp_path):
    folder = tmp_path / "span.ff_1v62_85c"
    folder.mkdir()
    (folder / "sim.out").write_text(OUTPUT)
    bench, corner, figures, error = crossings.reread(str(tmp_path), "span", "ff_1v62_85c")
    assert error is None and figures["fmin_p_mhz"] == 59.1
    assert "no saved output" in crossings.reread(str(tmp_path), "span", "ss_1v98_m40c")[3]
