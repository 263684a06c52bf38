import math
import os
import re

import numpy as np
import pytest

from catro import noise
from catro.waves import WaveError

CASES = os.path.join(os.path.dirname(__file__), "cases", "noise")

# ngspice's own totals of the tt transconductor for a sweep that stops at 4.4668 MHz (dec 20 from 10 kHz):
# inoise_total, and the input-referred totals of the degeneration resistor's body and head
TT_TOP = 4.46683592e6
TT_INPUT_UV = 174.6311
TT_DEGENERATION_UV = math.hypot(29.85022, 6.215536)


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def sweep(start, stop, per_decade=20):
    return start * 10 ** (np.arange(0, per_decade * math.log10(stop / start) + 1e-9) / per_decade)


def one_pole(frequency, resistance, corner):
    return resistance / np.sqrt(1 + (frequency / corner) ** 2)


def gm_log(**values):
    printed = {"ictl_p_ua": 70.0, "ictl_n_ua": 70.0, "inoise_total": 0.0, "onoise_total": 0.0,
               "onoise_total_r.xgm.xrdeg.rbody": 0.0, "onoise_total_r.xgm.xrdeg.rhead": 0.0}
    printed.update(values)
    return "\n".join(f"{name} = {value}" for name, value in printed.items()) + "\n"


def gm_table(input_density, gain, body, head):
    frequency = sweep(1e3, 2e7)
    ones = np.ones_like(frequency)
    return {"frequency": frequency, "inoise_spectrum": input_density * ones, "onoise_spectrum": gain * input_density * ones,
            "onoise_r.xgm.xrdeg.rbody": body * ones, "onoise_r.xgm.xrdeg.rhead": head * ones}


def white_gm(input_density=80e-9, gain=0.5, body=8e-9, head=6e-9):
    table = gm_table(input_density, gain, body, head)
    span = table["frequency"][-1] - table["frequency"][0]
    text = gm_log(inoise_total=input_density * math.sqrt(span), onoise_total=gain * input_density * math.sqrt(span),
                  **{"onoise_total_r.xgm.xrdeg.rbody": body * math.sqrt(span),
                     "onoise_total_r.xgm.xrdeg.rhead": head * math.sqrt(span)})
    return text, table


# integration

def test_white_noise_integrates_over_the_band_only():
    frequency = sweep(1e3, 2e7)
    rms = noise.integrate(frequency, np.full(len(frequency), 10e-9), 10e3, 5e6)
    assert rms * 1e6 == pytest.approx(10e-3 * math.sqrt(5e6 - 10e3), rel=1e-9)
    assert noise.integrate(frequency, np.full(len(frequency), 20e-9), 10e3, 5e6) / rms == pytest.approx(2)


def test_flicker_noise_integrates_to_its_log():
    frequency = sweep(1e3, 2e7)
    rms = noise.integrate(frequency, np.sqrt(1e-12 / frequency), 10e3, 5e6)
    assert rms * 1e6 == pytest.approx(1e6 * math.sqrt(1e-12 * math.log(500)), rel=1e-9)


def test_integration_matches_ngspice_on_the_tt_spectrum():
    table = noise.read_spectrum(os.path.join(CASES, "gm_noise_tt.txt"), ["inoise_spectrum"])
    rms = noise.integrate(table["frequency"], table["inoise_spectrum"], 10e3, TT_TOP)
    assert rms * 1e6 == pytest.approx(TT_INPUT_UV, rel=1e-3)


def test_band_outside_the_sweep_fails():
    frequency = sweep(1e4, 1e6)
    with pytest.raises(WaveError, match="does not cover"):
        noise.integrate(frequency, np.ones(len(frequency)), 1e3, 1e5)
    with pytest.raises(WaveError, match="does not cover"):
        noise.integrate(frequency, np.ones(len(frequency)), 1e5, 5e6)


def test_nan_density_fails():
    frequency = sweep(1e3, 1e7)
    density = np.full(len(frequency), 1e-8)
    density[5] = np.nan
    with pytest.raises(WaveError, match="nan"):
        noise.integrate(frequency, density, 1e4, 1e6)


# ngspice output

def test_printed_values_of_a_real_log():
    values = noise.printed(case("gm_noise_tt.log"), ["ictl_p_ua", "inoise_total", "onoise_total_r.xgm.xrdeg.rbody"])
    assert values == {"ictl_p_ua": 73.163111285, "inoise_total": 2.9040228039e-04,
                      "onoise_total_r.xgm.xrdeg.rbody": 2.9655366421e-05}


def test_missing_noise_line_fails():
    text = case("gm_noise_tt.log").replace("onoise_total_r.xgm.xrdeg.rhead", "no line")
    with pytest.raises(WaveError, match="no onoise_total_r.xgm.xrdeg.rhead"):
        noise.printed(text, ["onoise_total_r.xgm.xrdeg.rhead"])
    warning = "Warning from checkvalid: vector onoise_total is not available or has zero length.\n"
    with pytest.raises(WaveError, match="no onoise_total"):
        noise.printed(warning, ["onoise_total"])


def test_noise_line_printed_twice_fails():
    with pytest.raises(WaveError, match="2 times"):
        noise.printed("onoise_total = 1e-4\nonoise_total = 2e-4\n", ["onoise_total"])


@pytest.mark.parametrize("value", ["nan", "-nan", "inf", "2.9e-04x", "*****"])
def test_garbled_noise_value_fails(value):
    with pytest.raises(WaveError, match="inoise_total"):
        noise.printed(f"inoise_total = {value}\n", ["inoise_total"])


def test_garbled_spectrum_tables_fail(tmp_path):
    good = case("gm_noise_tt.txt").splitlines()
    tables = {
        "empty": "",
        "time": "time v(out)\n0 1\n1e-9 2\n",
        "short": "\n".join(good[:3] + [" ".join(good[3].split()[:-1])] + good[4:]),
        "word": "\n".join(good[:3] + [good[3].replace(good[3].split()[1], "abc")] + good[4:]),
        "nan": "\n".join(good[:3] + [good[3].replace(good[3].split()[1], "nan")] + good[4:]),
        "backwards": "\n".join(good[:2] + [good[3], good[2]] + good[4:]),
    }
    for name, text in tables.items():
        path = tmp_path / f"{name}.txt"
        path.write_text(text)
        with pytest.raises(WaveError):
            noise.read_spectrum(str(path), ["inoise_spectrum"])
    with pytest.raises(WaveError, match="missing columns"):
        noise.read_spectrum(os.path.join(CASES, "gm_noise_tt.txt"), ["onoise_r.xgm.xrdeg.rbody_thermal"])
    with pytest.raises(WaveError, match="cannot read"):
        noise.read_spectrum(str(tmp_path / "none.txt"), [])


# transconductor

def test_transconductor_white_noise_known_answer():
    text, table = white_gm()
    result = noise.gm_result(text, table)
    assert result["input_noise_uv"] == pytest.approx(80e-3 * math.sqrt(5e6 - 10e3), rel=1e-6)
    # 10 nV at the output over a gain of 0.5 is 20 nV at the input
    assert result["degeneration_noise_uv"] == pytest.approx(20e-3 * math.sqrt(5e6 - 10e3), rel=1e-6)
    assert result["degeneration_referred"] == "input"
    assert result["ictl_ua"] == pytest.approx(70.0)
    assert "estimate" in result["estimate"]


def test_higher_gain_refers_less_resistor_noise_to_the_input():
    low = noise.gm_result(*white_gm(gain=0.5))["degeneration_noise_uv"]
    high = noise.gm_result(*white_gm(gain=1.0))["degeneration_noise_uv"]
    assert high == pytest.approx(low / 2)


def test_degeneration_on_the_tt_spectrum_matches_ngspice():
    table = noise.read_spectrum(os.path.join(CASES, "gm_noise_tt.txt"), [])
    table = {name: values[table["frequency"] <= TT_TOP * 1.001] for name, values in table.items()}
    resistor = np.hypot(table["onoise_r.xgm.xrdeg.rbody"], table["onoise_r.xgm.xrdeg.rhead"])
    gain = table["onoise_spectrum"] / table["inoise_spectrum"]
    assert noise.integrate(table["frequency"], resistor / gain, 10e3, TT_TOP) * 1e6 == pytest.approx(
        TT_DEGENERATION_UV, rel=1e-3)


def test_transconductor_tt_case():
    table = noise.read_spectrum(os.path.join(CASES, "gm_noise_tt.txt"), [])
    result = noise.gm_result(case("gm_noise_tt.log"), table)
    assert result["input_noise_uv"] > TT_INPUT_UV
    assert 0 < result["degeneration_noise_uv"] < result["input_noise_uv"]
    assert result["ictl_p_ua"] == pytest.approx(73.163111285)


def test_silent_degeneration_resistor_fails():
    text, table = white_gm(body=0.0, head=0.0)
    with pytest.raises(WaveError, match="makes no noise"):
        noise.gm_result(text, table)


def test_totals_that_disagree_with_the_spectrum_fail():
    text, table = white_gm()
    text = re.sub(r"^inoise_total = (\S+)", lambda match: f"inoise_total = {2 * float(match.group(1))}", text, flags=re.M)
    with pytest.raises(WaveError, match="input noise"):
        noise.gm_result(text, table)


def test_reversed_ring_current_fails():
    text, table = white_gm()
    with pytest.raises(WaveError, match="positive current"):
        noise.gm_result(text.replace("ictl_n_ua = 70.0", "ictl_n_ua = -70.0"), table)


def test_gm_deck_has_no_klu_and_one_thread():
    deck = noise.gm_deck("/header.spice", "/cells.spice", 1.8)
    assert "klu" not in deck.lower()
    assert "set num_threads=1" in deck
    assert re.search(r"^noise v\(ictl_p, ictl_n\) vdiff ", deck, re.M)
    assert re.search(r"^einp inp_source 0 value=\{0.9 \+ v\(diff\) / 2\}$", deck, re.M)
    assert re.search(r"^einn inn_source 0 value=\{0.9 - v\(diff\) / 2\}$", deck, re.M)


def test_klu_header_is_refused(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".options klu\n")
    with pytest.raises(WaveError, match="KLU"):
        noise.no_klu(str(header))
    (tmp_path / "run.log").write_text("Using KLU as Direct Linear Solver\n")
    with pytest.raises(WaveError, match="Sparse"):
        noise.sparse_log(str(tmp_path), "run")


# ring stage

def test_one_pole_gives_its_capacitance():
    frequency = sweep(1e6, 2e12)
    resistance, corner = noise.pole(frequency, one_pole(frequency, 2.8e3, 1.5e9))
    assert resistance == pytest.approx(2.8e3, rel=1e-6)
    assert corner / 1e9 == pytest.approx(1.5, rel=0.01)
    assert 1e15 / (2 * math.pi * corner * resistance) == pytest.approx(1e15 / (2 * math.pi * 1.5e9 * 2.8e3), rel=0.01)


def test_pole_ratio_tells_a_shoulder_from_one_pole():
    frequency = sweep(1e6, 2e12)
    single = one_pole(frequency, 2.8e3, 1.5e9)
    assert noise.pole_ratio(frequency, single, *noise.pole(frequency, single)) == pytest.approx(1, rel=0.01)
    # 40 fF behind 5.6 kohm, as the source nodes sit behind the switches
    omega = 2j * math.pi * frequency
    admittance = 1 / 2.8e3 + omega * 20e-15 + 1 / (2 * 2.8e3 + 1 / (omega * 40e-15))
    shoulder = np.abs(1 / admittance)
    assert noise.pole_ratio(frequency, shoulder, *noise.pole(frequency, shoulder)) > 1.5


def test_sweep_starting_above_the_flat_part_fails():
    frequency = sweep(1e6, 2e12)
    with pytest.raises(WaveError, match="not flat"):
        noise.pole(frequency, one_pole(frequency, 2.8e3, 3e6))


def test_node_that_never_rolls_off_fails():
    frequency = sweep(1e6, 1e9)
    with pytest.raises(WaveError, match="stays above"):
        noise.pole(frequency, one_pole(frequency, 2.8e3, 1.5e10))


def test_jitter_known_answer():
    slew, transition, period = noise.jitter(0.5e-3, 10e-15, 50e-6)
    assert slew / 1e9 == pytest.approx(5)
    assert transition * 1e15 == pytest.approx(100)
    assert period * 1e15 == pytest.approx(math.sqrt(30) * 100)


def test_twice_the_slew_halves_the_jitter():
    _, single, _ = noise.jitter(0.5e-3, 10e-15, 50e-6)
    _, double, _ = noise.jitter(0.5e-3, 10e-15, 100e-6)
    assert double / single == pytest.approx(0.5)
    _, slow, _ = noise.jitter(0.5e-3, 20e-15, 50e-6)
    assert slow / single == pytest.approx(2)


def test_zero_current_fails():
    with pytest.raises(WaveError):
        noise.jitter(0.5e-3, 10e-15, 0.0)


def test_stage_result_known_answer():
    frequency = sweep(1e6, 2e12)
    resistance, corner = 2.8e3, 1.5e9
    density = np.full(len(frequency), 1e-9)
    total = 1e-9 * math.sqrt(frequency[-1] - frequency[0])
    text = f"trip_v = 0.84\nonoise_total = {total}\n" + "".join(f"{name} = 1e-5\n" for name in noise.stage_names())
    result = noise.stage_result(text, {"frequency": frequency, "onoise_spectrum": density},
                                {"frequency": frequency, "z_ohm": one_pole(frequency, resistance, corner)}, 80.0, 6e-15)
    capacitance = 1 / (2 * math.pi * corner * resistance)
    assert result["stage_noise_uv"] == pytest.approx(1e-3 * math.sqrt(1e12 - 1e6), rel=1e-6)
    assert result["node_cap_ff"] == pytest.approx(capacitance * 1e15, rel=0.01)
    assert result["slew_v_per_ns"] == pytest.approx(80e-6 / capacitance / 1e9, rel=0.01)
    assert result["jitter_fs"] == pytest.approx(result["stage_noise_uv"] / result["slew_v_per_ns"], rel=1e-9)
    assert result["period_jitter_fs"] == pytest.approx(math.sqrt(30) * result["jitter_fs"])
    assert result["pole_ratio"] == pytest.approx(1, rel=0.01)
    assert result["bias_noise_uv"] == pytest.approx(10 * math.sqrt(3))
    assert result["wire_cap_ff"] == pytest.approx(6.0)
    assert "extracted wire" in result["wiring"]


def test_stage_takes_its_devices_from_the_ring_schematic():
    lines = noise.stage_lines()
    names = [line.split()[0] for line in lines]
    assert names == list(noise.STAGE_DEVICES)
    assert not any("N14" in line.split()[1:5] for line in lines)
    switches = {line.split()[0]: line.split() for line in lines}
    assert switches["XP0"][1:3] == ["N0", "N0"] and switches["XN0"][1:3] == ["N0", "N0"]
    assert switches["XP1"][2] == "N0" and switches["XBN0A"][2] == "N0"
    assert not any("$" in line for line in lines)


def test_stage_without_a_device_fails(tmp_path):
    cell = tmp_path / "ring.spice"
    with open(noise.RING_CELL) as handle:
        cell.write_text(re.sub(r"^XNS0 .*\n", "", handle.read(), flags=re.M))
    with pytest.raises(WaveError, match="XNS0"):
        noise.stage_lines(str(cell))


def test_wire_capacitance_of_n0():
    wire = noise.wire_capacitance(os.path.join(CASES, "ring_extracted.spice"))
    assert wire * 1e15 == pytest.approx(5.77446, rel=1e-6)


def test_schematic_ring_has_no_wire(tmp_path):
    assert noise.wire_capacitance(noise.RING_CELL) == 0.0
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt catro_gm VDD VSS INP INN IREF ICTL_P ICTL_N\n.ends catro_gm\n")
    with pytest.raises(WaveError, match="no catro_ring"):
        noise.wire_capacitance(str(netlist))


def test_garbled_wire_capacitor_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(case("ring_extracted.spice").replace("2.68481e-15", "2.68481e-15x!"))
    with pytest.raises(WaveError, match="unparsed capacitor"):
        noise.wire_capacitance(str(netlist))


def test_stage_deck_ties_the_stage_and_probes_n0():
    deck = noise.stage_deck("/header.spice", "/cells.spice", 1.8, 73.2, 6.5e-15)
    assert "klu" not in deck.lower()
    assert "set num_threads=1" in deck
    assert re.search(r"^ibias vdd ictl 73.2u$", deck, re.M)
    assert re.search(r"^iprobe 0 n0 dc 0 ac 1$", deck, re.M)
    assert re.search(r"^cwire n0 0 6.5e-15$", deck, re.M)
    assert re.search(r"^noise v\(n0\) iprobe ", deck, re.M)
