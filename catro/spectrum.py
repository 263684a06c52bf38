"""SNDR and harmonics of a coherent output record over the signal band."""

import argparse

import numpy as np

from .report import figure, run
from .waves import WaveError

SAMPLE_RATE = 160e6
BAND = 5e6
MINIMUM_SAMPLES = 8192

# a Hann window spreads a coherent tone over its bin and two on each side,
# and leaks the mean into the first two bins
LOBE = 2


def read_codes(path, minimum=MINIMUM_SAMPLES):
    """Output codes, one integer a line."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"{path}: cannot read the output record ({error.strerror})")
    codes = []
    for number, line in enumerate(lines, start=1):
        try:
            codes.append(int(line))
        except ValueError:
            raise WaveError(f"{path}:{number}: not an output code: '{line}'")
    if len(codes) < minimum:
        raise WaveError(f"{path}: {len(codes)} codes, the spectrum needs at least {minimum}")
    return np.array(codes, dtype=float)


def coherent_frequency(target, samples, rate=SAMPLE_RATE):
    """The odd number of cycles in the record closest to the target, and its frequency."""
    cycles = int(round(target * samples / rate))
    if cycles % 2 == 0:
        cycles += 1
    return cycles, cycles * rate / samples


def analyse(codes, signal_hz, rate=SAMPLE_RATE, band=BAND, minimum=MINIMUM_SAMPLES):
    """SNDR over the band and the second and third harmonics, in dB and dBc."""
    codes = np.asarray(codes, dtype=float)
    samples = len(codes)
    if samples < minimum:
        raise WaveError(f"{samples} codes, the spectrum needs at least {minimum}")
    if not np.all(np.isfinite(codes)):
        raise WaveError("the record holds a value that is not finite")
    top = int(np.floor(band * samples / rate))
    signal = int(round(signal_hz * samples / rate))
    if signal <= LOBE or signal + LOBE > top:
        raise WaveError(f"the input tone at {signal_hz / 1e6:.3f} MHz lies outside the band")

    power = np.abs(np.fft.rfft(codes * np.hanning(samples))) ** 2
    near = {signal + offset for offset in range(-LOBE, LOBE + 1)}
    carrier = sum(power[bin] for bin in near)
    rest = [bin for bin in range(LOBE + 1, top + 1) if bin not in near]
    noise = float(np.sum(power[rest]))
    if carrier <= 0 or noise <= 0:
        raise WaveError("the record has no signal or no noise in the band")

    def harmonic(order):
        # folded into the first Nyquist zone
        bin = (order * signal) % samples
        bin = min(bin, samples - bin)
        if bin > top or bin <= LOBE:
            return None
        return 10 * np.log10(sum(power[bin + offset] for offset in range(-LOBE, LOBE + 1)) / carrier)

    return {"sndr_db": 10 * np.log10(carrier / noise), "hd2_dbc": harmonic(2), "hd3_dbc": harmonic(3)}


def main():
    parser = argparse.ArgumentParser(description="SNDR of an output record over the band")
    parser.add_argument("codes")
    parser.add_argument("--frequency", type=float, required=True, help="input tone in Hz")
    arguments = parser.parse_args()
    result = analyse(read_codes(arguments.codes), arguments.frequency)
    for name, value in result.items():
        if value is not None:
            figure(name, float(value))


if __name__ == "__main__":
    run(main)
