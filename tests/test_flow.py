import json
import shutil
from pathlib import Path

import pytest

from flow import figures
from flow.figures import FlowError

CASES = Path(__file__).parent / "cases" / "flow"
LOGS = CASES / "logs"


def case(name):
    return CASES / name


def test_route_violations_known_value():
    assert figures.route_violations(LOGS / "5_2_route.json") == 3


def test_route_violations_zero_is_read_not_assumed(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    assert figures.route_violations(path) == 0


@pytest.mark.parametrize("name", ["truncated.json", "no_drc.json", "text_drc.json", "absent.json"])
def test_route_report_missing_or_garbled_fails(name):
    with pytest.raises(FlowError):
        figures.route_violations(case(name))


def test_negative_setup_slack_keeps_its_sign():
    assert figures.slacks(case("ss_n40C.log")) == (-14.2637, 0.3914)


def test_worst_of_two_corners_in_both_orders():
    # the fast logs hold the worst setup in one file and the worst hold in the other
    first, second = case("ff_n40C.log"), case("ff_100C.log")
    assert figures.corner_slacks([first, second]) == (0.6719, 0.1331)
    assert figures.corner_slacks([second, first]) == (0.6719, 0.1331)
    slow = [case("ss_n40C.log"), case("ss_100C.log")]
    assert figures.corner_slacks(slow) == (-14.2637, 0.3914)
    assert figures.corner_slacks(slow[::-1]) == (-14.2637, 0.3914)


@pytest.mark.parametrize("name", [
    "no_hold.log", "garbled.log", "unconstrained.log", "huge.log", "twice.log",
    "warning.log", "spef_warning.log", "absent.log",
])
def test_timing_log_missing_or_garbled_fails(name):
    with pytest.raises(FlowError):
        figures.slacks(case(name))


def test_corner_without_logs_fails():
    with pytest.raises(FlowError):
        figures.corner_slacks([])


def test_block_figures_exclude_fill_and_taps():
    block = figures.block(LOGS / "6_report.json")
    assert block["area_um2"] == pytest.approx(32866.5)
    assert block["cell_count"] == 2391 - 442
    assert block["utilisation_pct"] == pytest.approx(60.9753)


def test_block_report_without_core_area_fails(tmp_path):
    metrics = json.loads((LOGS / "6_report.json").read_text())
    del metrics["finish__design__core__area"]
    path = tmp_path / "6_report.json"
    path.write_text(json.dumps(metrics))
    with pytest.raises(FlowError):
        figures.block(path)


def arguments(logs):
    return [str(logs),
            "--slow", str(case("ss_n40C.log")), str(case("ss_100C.log")),
            "--fast", str(case("ff_n40C.log")), str(case("ff_100C.log"))]


def test_main_prints_every_figure(capsys):
    assert figures.main(arguments(LOGS)) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == [
        "route_violations = 3",
        "setup_slack_slow_ns = -14.2637",
        "hold_slack_slow_ns = 0.3914",
        "setup_slack_fast_ns = 0.6719",
        "hold_slack_fast_ns = 0.1331",
        "area_um2 = 32866.5000",
        "cell_count = 1949",
        "utilisation_pct = 60.9753",
    ]


def test_main_fails_without_a_report(tmp_path, capsys):
    shutil.copy(LOGS / "5_2_route.json", tmp_path)
    assert figures.main(arguments(tmp_path)) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "6_report.json" in captured.err
