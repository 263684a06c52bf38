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


def test_knot_frequencies_known_answer():
    time = synthetic.grid(len(dc.KNOTS) * dc.KNOT_DWELL)
    table = {"time": time}
    # ring P speeds up and ring N slows down by 20 MHz a knot
    for ring, sign in (("p", 1), ("n", -1)):
        phase = np.zeros_like(time)
        for index in range(len(dc.KNOTS)):
            frequency = 230e6 + sign * 20e6 * (index - 4)
            inside = time >= index * dc.KNOT_DWELL
            phase = np.where(inside, frequency * (time - index * dc.KNOT_DWELL) + index * 1000.0, phase)
        table[f"tap_{ring}0"] = synthetic.VDD * (np.mod(phase, 1.0) < 0.5)
    rows = dc.knot_frequencies(table, synthetic.VDD)
    assert [row[0] for row in rows] == list(dc.KNOTS)
    assert rows[0][1] == pytest.approx(150, rel=0.01) and rows[-1][1] == pytest.approx(310, rel=0.01)
    assert rows[0][2] == pytest.approx(310, rel=0.01) and rows[-1][2] == pytest.approx(150, rel=0.01)


def test_knot_frequencies_fail_on_a_stopped_ring():
    time = synthetic.grid(len(dc.KNOTS) * dc.KNOT_DWELL)
    table = {"time": time, "tap_p0": np.zeros_like(time), "tap_n0": np.zeros_like(time)}
    with pytest.raises(WaveError, match="fewer than two"):
        dc.knot_frequencies(table, synthetic.VDD)


def test_knot_frequencies_reach_a_60_mhz_ring():
    time = synthetic.grid(len(dc.KNOTS) * dc.KNOT_DWELL)
    slow = synthetic.VDD * (np.mod(61e6 * time + 0.37, 1.0) < 0.5)
    rows = dc.knot_frequencies({"time": time, "tap_p0": slow, "tap_n0": slow}, synthetic.VDD)
    assert all(row[1] == pytest.approx(61, rel=0.01) for row in rows)


def test_odd_phase_share():
    samples = [{"phase": phase} for phase in (0, 1, 2, 4, 29, 6, 8, 10)]
    assert converter.odd_phase_share(samples) == pytest.approx(0.25)
    with pytest.raises(WaveError, match="no samples"):
        converter.odd_phase_share([])
