import numpy as np
import pytest

from catro import span
from catro.waves import WaveError

import synthetic


def tap_table(frequency_p, frequency_n, stop=45e-9):
    time = synthetic.grid(stop)
    table = {"time": time}
    for ring, frequency in (("p", frequency_p), ("n", frequency_n)):
        _, taps = synthetic.ring_taps(time, frequency, start=0.41e-9)
        for k, tap in enumerate(taps):
            table[f"t{ring}{k}"] = tap
    return table


def test_frequencies_known_answer_down_to_30_mhz():
    result = span.frequencies(tap_table(30e6, 410e6), synthetic.VDD)
    assert result["p"] == pytest.approx(30, rel=0.005)
    assert result["n"] == pytest.approx(410, rel=0.005)


def test_a_stopped_ring_fails():
    table = tap_table(30e6, 200e6)
    for k in range(15):
        table[f"tn{k}"] = np.full_like(table["time"], synthetic.VDD)
    with pytest.raises(WaveError, match="0 tap crossings"):
        span.frequencies(table, synthetic.VDD)


def test_a_missing_tap_fails():
    table = tap_table(100e6, 200e6)
    del table["tp14"]
    with pytest.raises(WaveError, match="no tp14"):
        span.frequencies(table, synthetic.VDD)


def test_span_figures_known_answer():
    runs = {"plus": {"p": 400.0, "n": 70.0}, "minus": {"p": 65.0, "n": 410.0}, "zero": {"p": 230.0, "n": 231.0}}
    figures = span.span_figures(runs)
    assert figures["span_p_mhz"] == pytest.approx(335)
    assert figures["span_n_mhz"] == pytest.approx(340)
    assert figures["fmin_p_mhz"] == 65.0 and figures["fmin_n_mhz"] == 70.0
    assert figures["fmax_p_mhz"] == 400.0 and figures["fmax_n_mhz"] == 410.0
    assert figures["f0_p_mhz"] == 230.0 and figures["f0_n_mhz"] == 231.0


def test_swapped_rings_fail():
    runs = {"plus": {"p": 65.0, "n": 410.0}, "minus": {"p": 400.0, "n": 70.0}, "zero": {"p": 230.0, "n": 231.0}}
    with pytest.raises(WaveError, match="swapped"):
        span.span_figures(runs)


def test_main_fails_on_a_missing_table(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    synthetic.write(tap_table(100e6, 300e6), str(tmp_path / "span_plus.txt"))
    with pytest.raises(WaveError, match="input minus: .*cannot read"):
        span.main()
