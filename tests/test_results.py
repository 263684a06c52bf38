import importlib.util
import os

import pytest

path = os.path.join(os.path.dirname(os.path.dirname(__file__)), "tools", "results.py")
spec = importlib.util.spec_from_file_location("results", path)
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Span | at least 200 | 225.4 | MHz | ss_1v62_m40c | 225.4 | 325.9 | met on the schematic |
| Current | at most 1.5 | 0.9 | mA | tt_1v80_27c | 0.8 | 0.9 | met on the schematic |
| Third harmonic | at most -52 | -55.5 | dBc | ff_1v98_85c | -60 | -55.5 | met on the schematic |
| SNDR | at least 46 |  | dB |  |  |  | not measured |
"""


def test_margins_known_answer():
    rows = results.read_rows(TABLE)
    assert results.margin(rows[0]["Limit"], rows[0]["Worst"]) == pytest.approx((25.4, 0.127))
    assert results.margin(rows[1]["Limit"], rows[1]["Worst"]) == pytest.approx((0.6, 0.4))
    assert results.margin(rows[2]["Limit"], rows[2]["Worst"])[0] == pytest.approx(3.5)
    assert results.margin(rows[3]["Limit"], rows[3]["Worst"]) is None


def test_missed_row_has_a_negative_margin():
    assert results.margin("at least 60", "59")[0] == pytest.approx(-1)
    assert results.margin("at most 100", "101")[0] == pytest.approx(-1)


def test_two_sided_limit_takes_the_nearer_bound_in_both_orders():
    assert results.margin("at least 0, at most 6", "0.75")[0] == pytest.approx(0.75)
    assert results.margin("at least 0, at most 6", "5.5")[0] == pytest.approx(0.5)
    assert results.margin("at most 6, at least 0", "5.5")[0] == pytest.approx(0.5)


def test_table_has_a_margin_column():
    text = results.table(results.read_rows(TABLE))
    assert "| Span | at least 200 | 225.4 | MHz | ss_1v62_m40c | +25.4 MHz (+13%) |" in text


def test_garbled_tables_fail():
    with pytest.raises(results.TableError, match="no table rows"):
        results.read_rows("nothing here")
    with pytest.raises(results.TableError, match="no column Worst"):
        results.read_rows("| Row | Limit | Unit | Status |\n|---|---|---|---|\n| a | at least 1 | MHz | met |\n")
    with pytest.raises(results.TableError, match="unparsed limit"):
        results.margin("above 5", "6")


ROWS = {
    "span": {"name": "span", "figure": "span.span_p_mhz", "min": 200, "unit": "MHz", "about": "Span"},
    "sndr": {"name": "sndr", "figure": "model.sndr_db", "min": 46, "unit": "dB", "about": "SNDR"},
    "current": {"name": "current", "figure": "dc.idd_ma", "max": 1.5, "unit": "mA", "about": "Current"},
}


def cells(text, about):
    lines = text.splitlines()
    start = lines.index(f"   * - {about}")
    return [line.split("- ", 1)[1] for line in lines[start + 1:start + 6]]


def test_corner_table_takes_the_worst_in_both_orders():
    text = ("row,where,value,unit,netlist\n"
            "span,tt_1v80_27c,312.2,MHz,schematic\n"
            "span,ss_1v62_m40c,211.3,MHz,schematic\n"
            "sndr,tt_1v80_27c seed 1,52.0,dB,schematic\n"
            "sndr,tt_1v80_27c seed 2,50.5,dB,schematic\n"
            "current,tt_1v80_27c seed 1,1.1,mA,schematic\n"
            "current,tt_1v80_27c seed 2,1.3,mA,schematic\n"
            "current,ff_1v98_85c,1.3,mA,schematic\n"
            "current,ff_1v98_85c,1.2,mA,schematic\n")
    table = results.corner_table(ROWS, text)
    assert cells(table, "Span") == ["at least 200 MHz", "extracted ring", "211.3", "312.2", ""]
    assert cells(table, "SNDR") == ["at least 46 dB", "model", "", "50.5", ""]
    assert cells(table, "Current") == ["at most 1.5 mA", "extracted ring", "", "1.3", "1.3"]


def test_corner_table_fails_on_garbled_values():
    with pytest.raises(results.TableError, match="no column value"):
        results.corner_table(ROWS, "row,where\nspan,tt_1v80_27c\n")
    with pytest.raises(results.TableError, match="not a number"):
        results.corner_table(ROWS, "row,where,value\nspan,tt_1v80_27c,fast\n")
    with pytest.raises(results.TableError, match="not in the configuration"):
        results.corner_table(ROWS, "row,where,value\nnoise,tt_1v80_27c,1\n")
    with pytest.raises(results.TableError, match="unknown place"):
        results.corner_table(ROWS, "row,where,value\nspan,nokit_corner,1\n")


def test_rows_of_the_configuration_follow_its_include():
    root = os.path.dirname(os.path.dirname(__file__))
    rows = results.read_rows_of(os.path.join(root, "signoff", "catro.toml"))
    assert rows["sndr"]["figure"] == "model.sndr_db"
    assert "count_window" in rows


def test_corner_table_names_the_given_source():
    table = results.corner_table(ROWS, "row,where,value\nspan,ss_1v62_m40c,211.3\n", "ring alone")
    assert cells(table, "Span")[:3] == ["at least 200 MHz", "ring alone", "211.3"]


def test_one_run_rows_stand_in_their_own_column():
    rows = dict(ROWS, setup={"name": "setup", "figure": "flow.setup_slow_ns", "min": 0, "unit": "ns",
                             "about": "Setup"})
    table = results.corner_table(rows, "row,where,value\nsetup,tt_1v80_27c,0.04\nspan,tt_1v80_27c,300\n")
    lines = table.splitlines()
    start = lines.index("   * - Setup")
    assert [line.split("- ", 1)[1] for line in lines[start + 1:start + 7]] == [
        "at least 0 ns", "stock flow", "", "", "", "0.04"]
    assert cells(table, "Span")[3] == "300"


def test_table_with_sources():
    rows = results.read_rows(TABLE)
    text = results.table(rows, ROWS | {"third": {"figure": "dc.hd3_dbc", "about": "Third harmonic"}})
    lines = text.splitlines()
    assert lines[0].startswith("| Row | Limit | Worst | Unit | Where | Source |")
    assert "| SNDR | at least 46 |  | dB |  | model |" in text
    assert "| Span | at least 200 | 225.4 | MHz | ss_1v62_m40c | extracted ring | +25.4 MHz (+13%) |" in text
    with pytest.raises(results.TableError, match="not in the configuration"):
        results.table(rows, ROWS)


def test_two_sided_row_takes_the_value_nearest_either_bound():
    rows = {"stale": {"figure": "counter.stale_lsb", "min": 0, "max": 6, "unit": "LSB", "about": "Stale"}}
    for values in (("1.0", "5.5"), ("5.5", "1.0")):
        text = "row,where,value\n" + "".join(f"stale,tt_1v80_27c,{value}\n" for value in values)
        assert cells(results.corner_table(rows, text), "Stale")[3] == "5.5"
    text = "row,where,value\nstale,tt_1v80_27c,0.4\nstale,tt_1v80_27c,5.5\n"
    assert cells(results.corner_table(rows, text), "Stale")[3] == "0.4"


def test_transistor_figure_of_the_model_bench():
    assert results.source_of({"figure": "model.aperture_offset_lsb"}) == "extracted ring"
    assert results.source_of({"figure": "model.sndr_db"}) == "model"
    assert results.source_of({"figure": "dc.hd3_dbc"}) == "extracted ring"


STARTUP = {
    "ring_startup": {"name": "ring_startup", "figure": "startup.start_ns", "max": 100, "unit": "ns",
                     "about": "Start-up"},
    "ring_startup_alone": {"name": "ring_startup_alone", "figure": "startup.start_ns", "max": 100,
                           "unit": "ns", "about": "Start-up alone"},
}


def test_start_up_row_names_its_input_in_both_tables():
    values = "row,where,value\nring_startup,ss_1v62_m40c,56.6\nring_startup_alone,ss_1v62_m40c,78.4\n"
    table = results.corner_table(STARTUP, values)
    assert cells(table, "Start-up (at zero input)")[:3] == ["at most 100 ns", "extracted ring", "56.6"]
    assert cells(table, "Start-up alone")[:3] == ["at most 100 ns", "extracted ring", "78.4"]
    assert "Start-up alone (" not in table
    text = results.table(results.read_rows(
        "| Row | Limit | Worst | Unit | Where | Status |\n|---|---|---|---|---|---|\n"
        "| Start-up | at most 100 | 56.6 | ns | ss_1v62_m40c | met |\n"
        "| Start-up alone | at most 100 | 78.4 | ns | ss_1v62_m40c | met |\n"), STARTUP)
    assert "| Start-up (at zero input) | at most 100 | 56.6 | ns | ss_1v62_m40c |" in text
    assert "| Start-up alone | at most 100 | 78.4 | ns | ss_1v62_m40c |" in text


def test_start_up_input_is_that_of_the_converter_configuration():
    root = os.path.dirname(os.path.dirname(__file__))
    rows = results.read_rows_of(os.path.join(root, "signoff", "catro.toml"))
    assert rows["ring_startup"]["figure"] == "startup.start_ns"
    assert set(results.CONDITIONS) <= set(rows)
