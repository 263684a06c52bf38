import importlib.util
import os

import numpy as np
import pytest

from catro import supply
from catro.tuning import read_knots
from catro.waves import WaveError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "supply")
LEVELS = np.round(np.arange(-0.4, 0.41, 0.1), 1)


def knots(slope_p, slope_n):
    """Rings at 200 MHz plus 250 MHz/V of input, moving with the supply by their own slopes in MHz/V."""
    result = {}
    for name, sign in supply.SUPPLIES.items():
        delta = sign * supply.STEP
        result[name] = [(level, 200 + 250 * level + slope_p * delta, 200 - 250 * level + slope_n * delta)
                        for level in LEVELS]
    return result


def test_known_slope():
    # 16 MHz/V of fP - fN is 0.16 MHz per 10 mV, 30 x 0.16 / 160 = 0.03 LSB
    shifts = supply.code_shift(knots(40, 24))
    for label in supply.INPUTS:
        assert shifts[label] == pytest.approx(0.03, rel=1e-9)


def test_common_supply_slope_cancels():
    shifts = supply.code_shift(knots(80, 80))
    assert all(abs(value) < 1e-12 for value in shifts.values())


def test_sign_follows_the_rings():
    assert supply.code_shift(knots(24, 40))["zero"] == pytest.approx(-0.03, rel=1e-9)


def test_slope_over_the_full_step():
    """A slope taken over one step, or over four, would read twice or half the shift."""
    result = knots(0, 0)
    result["high"] = [(level, p + 1.6, n) for level, p, n in result["high"]]
    assert supply.code_shift(result)["zero"] == pytest.approx(30 * 16e6 * 0.01 / 160e6, rel=1e-9)


def test_full_scale_inputs_on_their_own():
    result = knots(0, 0)
    result["high"] = [(level, p + (3.2 if level == 0.4 else 0), n) for level, p, n in result["high"]]
    shifts = supply.code_shift(result)
    assert shifts["positive"] == pytest.approx(0.06, rel=1e-9)
    assert shifts["zero"] == 0
    assert shifts["negative"] == 0


def test_missing_supply():
    result = knots(40, 24)
    del result["low"]
    with pytest.raises(WaveError, match="no knots at the low supply"):
        supply.code_shift(result)


def test_missing_knot():
    result = knots(40, 24)
    result["high"] = [row for row in result["high"] if row[0] != 0.4]
    with pytest.raises(WaveError, match=r"no knot at \+0.4 V"):
        supply.code_shift(result)


def test_not_numbers():
    result = knots(40, 24)
    result["nominal"] = [(level, float("nan"), n) for level, p, n in result["nominal"]]
    with pytest.raises(WaveError, match="not rows of three numbers"):
        supply.code_shift(result)


def test_garbled_knots_file():
    with pytest.raises(WaveError, match="not numeric"):
        read_knots(os.path.join(CASES, "garbled_knots.txt"))


def test_supply_in_the_deck():
    deck = "* knots\n.include header.spice\n.include cells.spice\nvinp a 0 1\nwrdata staircase.txt t_p0 t_n0\n"
    text = supply.supply_deck(deck, "cells.spice", 1.75)
    assert ".include cells.spice\n.param vdd=1.7500\n" in text
    assert "wrdata staircase_1750mV.txt" in text
    with pytest.raises(WaveError, match="does not include the netlist"):
        supply.supply_deck(deck, "other.spice", 1.75)


def test_run_at_the_wrong_supply():
    table = {"time": np.arange(6.0), "tap_p0": np.array([0, 1.865, 1.8, 1.8, 0, 1.8])}
    supply.check_supply(table, 1.8)
    with pytest.raises(WaveError, match="sits at 1.800 V in the run at 1.750 V"):
        supply.check_supply(table, 1.75)
    with pytest.raises(WaveError, match="never rises"):
        supply.check_supply({"time": np.arange(2.0), "tap_p0": np.zeros(2)}, 1.8)


def supply_table():
    spec = importlib.util.spec_from_file_location("supply_table", os.path.join(ROOT, "tools", "supply_table.py"))
    table = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(table)
    return table


def test_table_lists_failed_runs(tmp_path):
    table = supply_table()
    good = tmp_path / "tt_1v80_27c" / "spec" / "supply" / "tt_1v80_27c"
    bad = tmp_path / "ss_1v62_m40c" / "spec" / "supply" / "ss_1v62_m40c"
    good.mkdir(parents=True)
    bad.mkdir(parents=True)
    supply.write_shifts(good / "supply.txt", 1.8, {"negative": 0.1, "zero": -0.02, "positive": 0.3})
    assert table.rows(tmp_path) == [["tt_1v80_27c", "0.10000", "-0.02000", "0.30000"],
                                    ["ss_1v62_m40c", "failed", "failed", "failed"],
                                    ["ff_1v98_85c", "not run", "not run", "not run"],
                                    ["mismatch", "not run", "not run", "not run"]]


def test_table_names_the_commit_of_each_run(tmp_path):
    table = supply_table()
    for group, run in (("tt_1v80_27c", "tt_1v80_27c"), ("ff_1v98_85c", "ff_1v98_85c"),
                       ("mismatch", "tt_1v80_27c_sample_1"), ("mismatch", "tt_1v80_27c_sample_2")):
        (tmp_path / group / "spec" / "supply" / run).mkdir(parents=True)
    (tmp_path / "commit.txt").write_text("abc1234\n")
    (tmp_path / "ff_1v98_85c" / "commit.txt").write_text("def5678\n")
    (tmp_path / "mismatch" / "spec" / "supply" / "tt_1v80_27c_sample_1" / "commit.txt").write_text("def5678\n")
    assert table.commits(tmp_path) == {"tt_1v80_27c": "abc1234", "ff_1v98_85c": "def5678",
                                       "mismatch tt_1v80_27c_sample_1": "def5678",
                                       "mismatch tt_1v80_27c_sample_2": "abc1234"}
    assert table.commit_text(tmp_path) == ("commit abc1234 (and ff_1v98_85c, mismatch tt_1v80_27c_sample_1 "
                                           "on commit def5678)")
    (tmp_path / "commit.txt").unlink()
    assert table.commits(tmp_path)["tt_1v80_27c"] == "unknown"
