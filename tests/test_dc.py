import re

import numpy as np
import pytest

from catro import converter, dc
from catro.waves import WaveError

import synthetic


def test_level_decks_write_their_own_tables():
    names = set()
    for vdiff in dc.LEVELS:
        deck = dc.level_deck("/header.spice", "/cells.spice", vdiff)
        names.update(re.findall(r"^wrdata (\S+)", deck, re.M))
        assert "$ROOT" not in deck
        assert ".include /work" not in deck or dc.ROOT.startswith("/work")
    assert names == {f"{dc.level_name(vdiff)}.txt" for vdiff in dc.LEVELS}


def test_level_deck_input_polarity():
    deck = dc.level_deck("/header.spice", "/cells.spice", 0.35)
    assert re.search(r"^vinp inp_source 0 1\.0750$", deck, re.M)
    assert re.search(r"^vinn inn_source 0 0\.7250$", deck, re.M)


def test_staircase_steps_through_every_knot():
    values = [float(value) for value in dc.staircase(1).split()[1::2]]
    assert values[0] == pytest.approx(0.7) and values[-1] == pytest.approx(1.1)
    assert sorted(set(round(value, 4) for value in values)) == [round(0.9 + knot / 2, 4) for knot in dc.KNOTS]
    assert [float(value) for value in dc.staircase(-1).split()[1::2]][0] == pytest.approx(1.1)


def test_kit_cells_adds_only_the_missing_ones(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__clkbuf_4 A VGND VNB VPB VPWR X\n.ends\n")
    path = dc.kit_cells(str(netlist), ["x1 a 0 0 v v y sky130_fd_sc_hd__clkbuf_4",
                                       "x2 a 0 0 v v y sky130_fd_sc_hd__buf_2"], str(tmp_path))
    text = open(path).read()
    assert re.findall(r"^\.subckt (\S+)", text, re.M) == ["sky130_fd_sc_hd__buf_2"]
    assert text.count(".ends") == 1


def test_kit_cells_fails_on_an_unknown_cell(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    with pytest.raises(WaveError, match="no cell"):
        dc.kit_cells(str(netlist), ["x1 a y sky130_fd_sc_hd__nocell_1"], str(tmp_path))


def test_kit_cells_fails_without_the_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    with pytest.raises(WaveError, match="cannot read"):
        dc.kit_cells(str(netlist), ["x1 a y sky130_fd_sc_hd__buf_2"], str(tmp_path))


def ring_columns(table, ring, theta):
    """The 15 taps of a ring at phase theta in LSB, T0 rising at 0 and T1 falling at 1."""
    for k in range(15):
        high = (np.mod(theta - k, 30) < 15) ^ (k % 2 == 1)
        table[f"tap_{ring}{k}"] = synthetic.VDD * high.astype(float)


def staircase_table(frequencies_p, frequencies_n):
    time = synthetic.grid(len(dc.KNOTS) * dc.KNOT_DWELL)
    table = {"time": time}
    for ring, frequencies in (("p", frequencies_p), ("n", frequencies_n)):
        # the phase runs on without a jump from one dwell to the next
        index = np.minimum((time // dc.KNOT_DWELL).astype(int), len(frequencies) - 1)
        rate = 30 * np.asarray(frequencies)[index]
        theta = np.concatenate([[0.0], np.cumsum(rate[:-1] * np.diff(time))]) + 7.3
        ring_columns(table, ring, theta)
    return table


def test_knot_frequencies_known_answer():
    # ring P speeds up and ring N slows down by 20 MHz a knot
    up = [230e6 + 20e6 * (index - 4) for index in range(len(dc.KNOTS))]
    rows = dc.knot_frequencies(staircase_table(up, up[::-1]), synthetic.VDD)
    assert [row[0] for row in rows] == list(dc.KNOTS)
    assert rows[0][1] == pytest.approx(150, rel=0.002) and rows[-1][1] == pytest.approx(310, rel=0.002)
    assert rows[0][2] == pytest.approx(310, rel=0.002) and rows[-1][2] == pytest.approx(150, rel=0.002)


def test_knot_frequencies_fail_on_a_stopped_ring():
    table = staircase_table([230e6] * len(dc.KNOTS), [230e6] * len(dc.KNOTS))
    for k in range(15):
        table[f"tap_n{k}"] = np.zeros_like(table["time"])
    with pytest.raises(WaveError, match="ring n at -0.4 V: 0 tap crossings"):
        dc.knot_frequencies(table, synthetic.VDD)


def test_knot_frequencies_fail_without_every_tap():
    table = staircase_table([230e6] * len(dc.KNOTS), [230e6] * len(dc.KNOTS))
    del table["tap_p7"]
    with pytest.raises(WaveError, match="no tap_p7"):
        dc.knot_frequencies(table, synthetic.VDD)


def test_knot_frequencies_reach_a_30_mhz_ring():
    # 35 ns of each dwell hold barely more than one period at 30 MHz
    rows = dc.knot_frequencies(staircase_table([30e6] * len(dc.KNOTS), [61e6] * len(dc.KNOTS)), synthetic.VDD)
    assert all(row[1] == pytest.approx(30, rel=0.005) for row in rows)
    assert all(row[2] == pytest.approx(61, rel=0.005) for row in rows)


def test_odd_phase_share():
    samples = [{"phase": phase} for phase in (0, 1, 2, 4, 29, 6, 8, 10)]
    assert converter.odd_phase_share(samples) == pytest.approx(0.25)
    with pytest.raises(WaveError, match="no samples"):
        converter.odd_phase_share([])
