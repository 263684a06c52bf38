import subprocess
import sys

import numpy as np
import pytest

from catro import codes
from catro.converter import ADVANCE_LATENCY, core_names
from catro.waves import WaveError

import synthetic


def converter_columns(frequency_p, frequency_n):
    """A table under the converter deck's own column names, with DOUT = advance P - advance N."""
    table, _ = synthetic.converter_table({"p": frequency_p, "n": frequency_n})
    period, delay = 6.25e-9, 1e-9
    edges = delay + period * np.arange(int((table["time"][-1] - delay) / period) + 1)
    instants = edges + 0.2e-9
    total = {ring: np.floor(30 * f * (instants - 0.3e-9)).astype(int)
             for ring, f in (("p", frequency_p), ("n", frequency_n))}
    dout = np.diff(total["p"], prepend=total["p"][0]) - np.diff(total["n"], prepend=total["n"][0])
    table.update(synthetic.bus_columns(table["time"], "dout", 8, edges[ADVANCE_LATENCY:], dout[:-ADVANCE_LATENCY] & 0xFF))
    renamed = {}
    for name, values in table.items():
        if name.startswith("tap_"):
            name = f"xcore.t_{name[4]}{name[5:]}"
        elif name.startswith("clkl_"):
            name = f"xcore.xsamp_{name[5]}.clkl"
        renamed[name] = values
    return renamed


def test_codes_on_the_converter_column_names(tmp_path):
    path = tmp_path / "converter.txt"
    synthetic.write(converter_columns(330e6, 140e6), path, stride=5)
    result = subprocess.run([sys.executable, "-m", "catro.codes", str(path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].split() == ["time_ns", "dout", "adv_p", "adv_n"]
    rows = [[float(field) for field in line.split()] for line in lines[2:]]
    assert len(rows) > 10
    for _, dout, advance_p, advance_n in rows:
        assert dout == advance_p - advance_n
    # 330 and 140 MHz at 160 MS/s are 61.9 and 26.25 LSB a sample
    assert np.mean([row[2] for row in rows]) == pytest.approx(61.9, abs=0.5)
    assert np.mean([row[3] for row in rows]) == pytest.approx(26.25, abs=0.5)
    assert np.mean([row[1] for row in rows]) == pytest.approx(35.6, abs=0.7)


def test_negative_codes_keep_their_sign():
    rows = codes.codes(core_names(converter_columns(100e6, 300e6)))
    assert np.mean([row[1] for row in rows[1:]]) == pytest.approx(-37.5, abs=0.7)


def test_missing_column_fails_clearly():
    table = core_names(converter_columns(330e6, 140e6))
    del table["dout7"]
    with pytest.raises(WaveError, match="no dout7"):
        codes.codes(table)


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "catro.codes", str(tmp_path / "none.txt")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
