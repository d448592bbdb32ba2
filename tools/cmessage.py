#!/usr/bin/env python3
import argparse
import math
import sys

import numpy as np

import gain
from g711 import MAX_UNITS, decode, encode
from gain import SAMPLE_RATE_HZ, RecordError

# C-message weighting table of "IEEE Standard Equipment Requirements and
# Measurement Techniques for Analog Transmission Parameters for
# Telecommunications", relative to 1000 Hz
WEIGHTING_DB = (
    (60.0, -55.7),
    (100.0, -42.5),
    (200.0, -25.1),
    (300.0, -16.3),
    (400.0, -11.2),
    (500.0, -7.7),
    (600.0, -5.0),
    (700.0, -2.8),
    (800.0, -1.3),
    (900.0, -0.3),
    (1000.0, 0.0),
    (1200.0, -0.4),
    (1300.0, -0.7),
    (1500.0, -1.2),
    (1800.0, -1.3),
    (2000.0, -1.1),
    (2500.0, -1.1),
    (2800.0, -2.0),
    (3000.0, -3.0),
    (3300.0, -5.1),
    (3500.0, -7.1),
    (4000.0, -14.6),
    (4500.0, -22.3),
    (5000.0, -28.7),
)

ZERO_DBM0_PEAK = MAX_UNITS * 10 ** (-3.17 / 20)
ZERO_DBM0_POWER = ZERO_DBM0_PEAK ** 2 / 2
DBRN_AT_ZERO_DBM0 = 90.0
MIN_SAMPLES = 16

# A coder's gain is within a few tenths of a dB, so a record a whole dB off
# is not the output of the input it was filed with.
GAIN_LIMIT_DB = 1.0

_LOG_FREQUENCIES = np.log10([frequency for frequency, _ in WEIGHTING_DB])
_WEIGHTS_DB = np.array([weight for _, weight in WEIGHTING_DB])
_LOW_SLOPE = (_WEIGHTS_DB[1] - _WEIGHTS_DB[0]) / (_LOG_FREQUENCIES[1] - _LOG_FREQUENCIES[0])
_HIGH_SLOPE = (_WEIGHTS_DB[-1] - _WEIGHTS_DB[-2]) / (_LOG_FREQUENCIES[-1] - _LOG_FREQUENCIES[-2])


# WEIGHTING

def weight_db(frequency_hz):
    """C-message weight in dB, linear in log frequency between table points; -inf at DC."""
    frequency = np.asarray(frequency_hz, dtype=float)
    if not np.all(np.isfinite(frequency)) or np.any(frequency < 0):
        raise ValueError(f"no weight for frequency {frequency_hz!r}")
    with np.errstate(divide="ignore"):
        logarithm = np.log10(frequency)
    result = np.interp(logarithm, _LOG_FREQUENCIES, _WEIGHTS_DB)
    result = np.where(logarithm < _LOG_FREQUENCIES[0],
                      _WEIGHTS_DB[0] + _LOW_SLOPE * (logarithm - _LOG_FREQUENCIES[0]), result)
    result = np.where(logarithm > _LOG_FREQUENCIES[-1],
                      _WEIGHTS_DB[-1] + _HIGH_SLOPE * (logarithm - _LOG_FREQUENCIES[-1]), result)
    result = np.where(frequency == 0, -np.inf, result)
    return float(result) if result.ndim == 0 else result


def weight(frequency_hz):
    """C-message weight as an amplitude ratio, 1 at 1000 Hz and 0 at DC."""
    result = 10 ** (np.asarray(weight_db(frequency_hz)) / 20)
    return float(result) if result.ndim == 0 else result


# WEIGHTED POWER

def _samples(values):
    samples = np.asarray(values, dtype=float).ravel()
    if len(samples) < MIN_SAMPLES:
        raise RecordError(f"{len(samples)} samples are too few, {MIN_SAMPLES} at least")
    if not np.all(np.isfinite(samples)):
        raise RecordError(f"sample {int(np.argmin(np.isfinite(samples)))} is not a number")
    return samples


def weighted_power(values, rate_hz=SAMPLE_RATE_HZ):
    """C-message-weighted mean square of a record, from its one-sided periodogram."""
    samples = _samples(values)
    count = len(samples)

    # The transform leaves roundoff in the other bins of a constant record,
    # so such a record is given its exact weighted power, zero.
    if np.all(samples == samples[0]):
        return 0.0

    spectrum = np.abs(np.fft.rfft(samples)) ** 2 / count ** 2

    # One-sided bins
    spectrum[1:] *= 2
    if count % 2 == 0:
        spectrum[-1] /= 2

    frequencies = np.fft.rfftfreq(count, 1 / rate_hz)
    return float(np.sum(spectrum * weight(frequencies) ** 2))


# IDLE CHANNEL NOISE

def idle_noise_dbrnc0(values, rate_hz=SAMPLE_RATE_HZ):
    """Idle channel noise in dBrnC0 of decoded output in G.711 units."""
    power = weighted_power(values, rate_hz)
    if power == 0:
        return -math.inf
    return DBRN_AT_ZERO_DBM0 + 10 * math.log10(power / ZERO_DBM0_POWER)


def _decoded(characters):
    try:
        return np.array([decode(character) for character in characters])
    except ValueError as error:
        raise RecordError(str(error)) from None


def idle_record_dbrnc0(characters, rate_hz=SAMPLE_RATE_HZ):
    return idle_noise_dbrnc0(_decoded(characters), rate_hz)


# SIGNAL TO DISTORTION

def _sd_db(samples, frequency_hz, rate_hz):
    amplitude, residue = gain.fit(samples, frequency_hz, rate_hz)
    signal = abs(amplitude) ** 2 / 2 * weight(frequency_hz) ** 2
    distortion = weighted_power(residue, rate_hz)
    if distortion == 0:
        return math.inf
    return 10 * math.log10(signal / distortion)


def tone_sd(units, characters, frequency_hz, rate_hz=SAMPLE_RATE_HZ, gain_limit_db=GAIN_LIMIT_DB):
    """C-message-weighted signal to distortion (dB) of a tone record and of the ideal coder on its input."""
    units = _samples(units)
    if not 0 < frequency_hz < rate_hz / 2:
        raise RecordError(f"tone frequency {frequency_hz:g} Hz is outside 0 to {rate_hz / 2:g} Hz")

    # Input and phase checks
    found = gain.measure(units, characters, frequency_hz, rate_hz)
    if gain_limit_db is not None and abs(found["gain_db"]) > gain_limit_db:
        raise RecordError(f"the output is {found['gain_db']:+.2f} dB from the input, "
                          f"beyond {gain_limit_db:g} dB")

    output = _decoded(characters)
    ideal = np.array([decode(encode(value)) for value in units])
    return {
        "sd_db": _sd_db(output, frequency_hz, rate_hz),
        "ideal_sd_db": _sd_db(ideal, frequency_hz, rate_hz),
    }


# COMMAND LINE

class _Parser(argparse.ArgumentParser):
    def error(self, message):
        self.print_usage(sys.stderr)
        self.exit(1, f"{self.prog}: error: {message}\n")


def main(argv=None):
    parser = _Parser(description="C-message-weighted idle noise and signal to distortion of a coder's record.")
    commands = parser.add_subparsers(dest="command", required=True)
    idle = commands.add_parser("idle", help="idle channel noise in dBrnC0")
    idle.add_argument("record", help="lines of 'units character'")
    idle.add_argument("--frames", type=int, help="frames the record must hold")
    tone = commands.add_parser("tone", help="weighted signal to distortion of a tone")
    tone.add_argument("record", help="lines of 'units character'")
    tone.add_argument("--frequency", type=float, required=True, help="tone frequency in Hz")
    tone.add_argument("--frames", type=int, help="frames the record must hold")
    arguments = parser.parse_args(argv)

    try:
        units, characters = gain.read_record(arguments.record, arguments.frames)
        if arguments.command == "idle":
            figures = {"idle_noise_dbrnc0": idle_record_dbrnc0(characters)}
        else:
            figures = tone_sd(units, characters, arguments.frequency)
    except RecordError as error:
        print(f"cmessage: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
