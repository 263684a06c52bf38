import numpy as np
import pytest

from catro.spectrum import SAMPLE_RATE, analyse, coherent_frequency, read_codes
from catro.waves import WaveError

SAMPLES = 65536


def tone(amplitude, cycles, samples=SAMPLES, phase=0.3):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples + phase)


def test_coherent_frequency_is_odd_and_near():
    cycles, frequency = coherent_frequency(1e6, 8192)
    assert cycles == 51
    assert frequency == pytest.approx(0.99609375e6)


def test_known_tone_in_known_noise():
    cycles, frequency = coherent_frequency(1e6, SAMPLES)
    amplitude, sigma = 20.0, 0.5
    noise = np.random.default_rng(7).normal(0, sigma, SAMPLES)
    # white noise spreads over half the sample rate, the band holds 5 of 80 MHz
    expected = 10 * np.log10(amplitude ** 2 / 2 / (sigma ** 2 * 5e6 / (SAMPLE_RATE / 2)))
    result = analyse(tone(amplitude, cycles) + noise, frequency)
    assert result["sndr_db"] == pytest.approx(expected, abs=0.2)


def test_third_harmonic_alone():
    cycles, frequency = coherent_frequency(1e6, SAMPLES)
    record = tone(1.0, cycles) + tone(10 ** (-50 / 20), 3 * cycles, phase=1.1)
    result = analyse(record, frequency)
    assert result["sndr_db"] == pytest.approx(50.0, abs=0.05)
    assert result["hd3_dbc"] == pytest.approx(-50.0, abs=0.05)
    assert result["hd2_dbc"] < -150


def test_factor_of_two_in_amplitude():
    cycles, frequency = coherent_frequency(1e6, SAMPLES)
    noise = np.random.default_rng(3).normal(0, 0.5, SAMPLES)
    low = analyse(tone(10.0, cycles) + noise, frequency)["sndr_db"]
    high = analyse(tone(20.0, cycles) + noise, frequency)["sndr_db"]
    assert high - low == pytest.approx(6.02, abs=0.05)


def test_tone_outside_the_band_is_not_signal():
    cycles, frequency = coherent_frequency(1e6, SAMPLES)
    outside, _ = coherent_frequency(7e6, SAMPLES)
    noise = np.random.default_rng(5).normal(0, 0.5, SAMPLES)
    alone = analyse(tone(1.0, cycles) + noise, frequency)["sndr_db"]
    with_outside = analyse(tone(1.0, cycles) + tone(30.0, outside) + noise, frequency)["sndr_db"]
    assert with_outside == pytest.approx(alone, abs=0.1)
    with pytest.raises(WaveError, match="outside the band"):
        analyse(tone(30.0, outside) + noise, 7e6)


def test_short_record_fails():
    with pytest.raises(WaveError, match="at least 8192"):
        analyse(tone(1.0, 51, samples=4096), 1e6)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(WaveError, match="cannot read"):
        read_codes(str(tmp_path / "none.txt"))
    path = tmp_path / "codes.txt"
    path.write_text("1\n2\nx3\n")
    with pytest.raises(WaveError, match="not an output code"):
        read_codes(str(path), minimum=1)
    path.write_text("1\n" * 100)
    with pytest.raises(WaveError, match="at least 8192"):
        read_codes(str(path))
