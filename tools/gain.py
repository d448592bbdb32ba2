#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import numpy as np

from g711 import decode, encode

SAMPLE_RATE_HZ = 8000.0
REFERENCE_DBM0 = -10.0
TRACKING_RANGE = (-40.0, 3.0)
SNDR_RANGE = (-30.0, 3.0)

# The input must be close to a sine sampled at the frame rate. A frame whose
# sample was taken late (after a rest move) leaves a small residue, while a
# dropped or repeated line leaves one near a third of the amplitude.
INPUT_RESIDUE = 0.01
# The coder's output is the code of the sample taken in the same frame, so
# its fundamental lies in phase with the input's.
PHASE_LIMIT_DEG = 5.0


class RecordError(ValueError):
    pass


def read_record(path, frames=None):
    """(units, characters) from a record of 'units character' lines."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RecordError(f"{path}: cannot read the record ({error.strerror})") from None
    return parse_record(text.splitlines(), str(path), frames)


def parse_record(lines, source="record", frames=None):
    units = []
    characters = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{source}:{number}"
        if len(words) != 2 or len(words[1]) != 2:
            raise RecordError(f"{where}: expected 'units character', got {line.strip()!r}")
        try:
            value = float(words[0])
            character = int(words[1], 16)
        except ValueError:
            raise RecordError(f"{where}: cannot read {line.strip()!r}") from None
        if not math.isfinite(value):
            raise RecordError(f"{where}: input {words[0]} is not a number")
        units.append(value)
        characters.append(character)
    if frames is not None and len(units) != frames:
        raise RecordError(f"{source}: {len(units)} frames, expected {frames}")
    if len(units) < 16:
        raise RecordError(f"{source}: {len(units)} frames are too few for a fit")
    return np.array(units), characters


def fit(samples, frequency_hz, rate_hz=SAMPLE_RATE_HZ):
    """Least-squares sine of the given frequency with an offset: the complex
    amplitude (cosine plus j sine) and the residue left after the sine alone."""
    samples = np.asarray(samples, dtype=float)
    phase = 2 * math.pi * frequency_hz / rate_hz * np.arange(len(samples))
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(phase)])
    (cosine, sine, _), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    residue = samples - basis[:, :2] @ np.array([cosine, sine])
    return complex(cosine, sine), residue


def sndr_db(samples, frequency_hz, rate_hz=SAMPLE_RATE_HZ):
    """Power of the fitted sine against everything else, offset included."""
    amplitude, residue = fit(samples, frequency_hz, rate_hz)
    signal = abs(amplitude) ** 2 / 2
    rest = float(np.mean(residue ** 2))
    if rest == 0:
        return math.inf
    return 10 * math.log10(signal / rest)


def measure(units, characters, frequency_hz, rate_hz=SAMPLE_RATE_HZ):
    """Gain (dB), SNDR (dB) and the ideal coder's SNDR (dB) of one record."""
    units = np.asarray(units, dtype=float)
    if len(units) != len(characters):
        raise RecordError(f"{len(units)} inputs against {len(characters)} characters")
    try:
        output = np.array([decode(character) for character in characters])
        ideal = np.array([decode(encode(value)) for value in units])
    except ValueError as error:
        raise RecordError(str(error)) from None

    stimulus, residue = fit(units, frequency_hz, rate_hz)
    if abs(stimulus) == 0:
        raise RecordError("the input holds no sine at the given frequency")
    departure = float(np.std(residue)) / abs(stimulus)
    if departure > INPUT_RESIDUE:
        raise RecordError(f"the input departs from a sine by {departure:.3g} of its amplitude rms, "
                          "so a frame is missing or out of place")

    response, _ = fit(output, frequency_hz, rate_hz)
    ratio = response / stimulus
    if ratio == 0:
        raise RecordError("the output holds nothing at the input's frequency")
    phase = math.degrees(math.atan2(ratio.imag, ratio.real))
    if abs(phase) > PHASE_LIMIT_DEG:
        raise RecordError(f"the output lies {phase:.1f} degrees from the input")
    return {
        "gain_db": 20 * math.log10(abs(ratio)),
        "sndr_db": sndr_db(output, frequency_hz, rate_hz),
        "ideal_sndr_db": sndr_db(ideal, frequency_hz, rate_hz),
    }


def _within(results, span):
    low, high = span
    return {level: result for level, result in results.items() if low - 1e-9 <= level <= high + 1e-9}


def gain_tracking_db(gains):
    """Worst |gain - gain at -10 dBm0| over +3 to -40 dBm0, from {level_dbm0: gain_db}."""
    if REFERENCE_DBM0 not in gains:
        raise RecordError(f"no gain at the reference level, {REFERENCE_DBM0:g} dBm0")
    others = {level: gain for level, gain in _within(gains, TRACKING_RANGE).items() if level != REFERENCE_DBM0}
    if not others:
        raise RecordError("no level besides the reference within +3 to -40 dBm0")
    reference = gains[REFERENCE_DBM0]
    return max(abs(gain - reference) for gain in others.values())


def sndr_shortfall_db(sndrs, ideal_sndrs):
    """Worst ideal SNDR less SNDR over +3 to -30 dBm0."""
    levels = _within(sndrs, SNDR_RANGE)
    if not levels:
        raise RecordError("no level within +3 to -30 dBm0")
    missing = [level for level in levels if level not in ideal_sndrs]
    if missing:
        raise RecordError(f"no ideal SNDR at {', '.join(f'{level:g}' for level in missing)} dBm0")
    return max(ideal_sndrs[level] - sndr for level, sndr in levels.items())


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gain and SNDR of a coder's tone record.")
    parser.add_argument("record", help="lines of 'units character'")
    parser.add_argument("--frequency", type=float, required=True, help="tone frequency in Hz")
    parser.add_argument("--frames", type=int, help="frames the record must hold")
    arguments = parser.parse_args(argv)
    try:
        units, characters = read_record(arguments.record, arguments.frames)
        figures = measure(units, characters, arguments.frequency)
    except RecordError as error:
        print(f"gain: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
