#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import numpy as np

from g711 import SEGMENTS, STEPS, codes, level, mv_to_units, step_units, units_to_mv

POLARITIES = {"+": 1, "-": -1}
CODES = set(codes())
TOP = (SEGMENTS - 1, STEPS - 1)
FIRST = (0, 1)


class RecordError(ValueError):
    pass


def read_record(path):
    """{(polarity, segment, step): level in mV} from a record file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RecordError(f"{path}: cannot read the record ({error.strerror})") from None
    return parse_record(text.splitlines(), str(path))


def parse_record(lines, source="record"):
    record = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{source}:{number}"
        if len(words) != 4 or words[0] not in POLARITIES:
            raise RecordError(f"{where}: expected 'polarity segment step level_mv', got {line.strip()!r}")
        try:
            segment, step, level_mv = int(words[1]), int(words[2]), float(words[3])
        except ValueError:
            raise RecordError(f"{where}: cannot read {line.strip()!r}") from None
        if not math.isfinite(level_mv):
            raise RecordError(f"{where}: level {words[3]} is not a number")
        if (segment, step) not in CODES:
            raise RecordError(f"{where}: segment {segment}, step {step} has no decision level")
        key = (words[0], segment, step)
        if key in record:
            raise RecordError(f"{where}: level {words[0]} {segment} {step} is repeated")
        record[key] = level_mv
    return record


def check(record, segments):
    wanted = [(polarity, segment, step) for polarity in POLARITIES for segment, step in codes() if segment in segments]
    missing = [key for key in wanted if key not in record]
    if missing:
        shown = ", ".join(" ".join(map(str, key)) for key in missing[:4])
        raise RecordError(f"{len(missing)} levels missing from the record, first {shown}")
    for polarity, sign in POLARITIES.items():
        previous = None
        for segment, step in codes():
            if segment not in segments:
                continue
            magnitude = sign * record[(polarity, segment, step)]
            if previous is not None and magnitude <= previous[1]:
                raise RecordError(f"levels not monotonic: {polarity} {segment} {step} at {record[(polarity, segment, step)]} mV "
                                  f"does not pass {polarity} {previous[0][0]} {previous[0][1]}")
            previous = ((segment, step), magnitude)
    return wanted


def errors(record, segments=range(SEGMENTS)):
    """(keys, error of each level in mV after removing the common gain, that gain)."""
    keys = check(record, segments)
    measured = np.array([record[key] for key in keys])
    ideal = np.array([POLARITIES[polarity] * units_to_mv(level(segment, step)) for polarity, segment, step in keys])

    # common gain
    gain = float(measured @ ideal / (ideal @ ideal))
    if gain <= 0:
        raise RecordError(f"the levels give a gain of {gain:.4g}, so they are not a coder's")
    return keys, measured / gain - ideal, gain


def extract(record, segments=range(SEGMENTS)):
    """The figures of a record, over the named segments. Raises RecordError on an incomplete or disordered record."""
    segments = sorted(set(segments))
    if not segments or not set(segments) <= set(range(SEGMENTS)):
        raise RecordError(f"segments must be some of 0 to {SEGMENTS - 1}, got {segments}")
    keys, error_mv, gain = errors(record, segments)
    figures = {}

    high = [index for index, key in enumerate(keys) if key[1] >= 4]
    if high:
        figures["high_error_step"] = max(abs(mv_to_units(error_mv[index])) / step_units(keys[index][1]) for index in high)
    low = [index for index, key in enumerate(keys) if key[1] < 4]
    if low:
        figures["low_error_mv"] = max(abs(error_mv[index]) for index in low)

    if TOP[0] in segments:
        top = [sign * record[(polarity, *TOP)] / units_to_mv(level(*TOP)) for polarity, sign in POLARITIES.items()]
        if min(top) <= 0:
            raise RecordError("a top level lies on the wrong side of AGND")
        figures["fs_gain_db"] = max((20 * math.log10(ratio) for ratio in top), key=abs)
    if FIRST[0] in segments:
        # The magnitude is taken along its own polarity, so a first level on the wrong side of AGND reads negative.
        first = [mv_to_units(sign * record[(polarity, *FIRST)]) for polarity, sign in POLARITIES.items()]
        figures["first_level_units"] = max(first, key=lambda units: abs(units - level(*FIRST)))
    figures["gain"] = gain
    return figures


def compare(first, second):
    """Worst |first - second| over every decision level: in steps of the
    level's segment over segments 4 to 7, and in mV over segments 0 to 3."""
    wanted = [(polarity, segment, step) for polarity in POLARITIES for segment, step in codes()]
    for name, record in (("first", first), ("second", second)):
        missing = [key for key in wanted if key not in record]
        if missing:
            shown = ", ".join(" ".join(map(str, key)) for key in missing[:4])
            raise RecordError(f"{len(missing)} levels missing from the {name} record, first {shown}")
    high = max(abs(mv_to_units(first[key] - second[key])) / step_units(key[1]) for key in wanted if key[1] >= 4)
    low = max(abs(first[key] - second[key]) for key in wanted if key[1] < 4)
    return {"high_diff_step": high, "low_diff_mv": low}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Decision-level figures of a mu-law coder record.")
    parser.add_argument("record", help="lines of 'polarity segment step level_mv'")
    parser.add_argument("--segments", type=lambda text: [int(word) for word in text.split(",")],
                        default=list(range(SEGMENTS)), help="comma-separated segments to take (default: all)")
    parser.add_argument("--against", help="a second record: print the worst differences from it instead")
    arguments = parser.parse_args(argv)
    try:
        if arguments.against:
            figures = compare(read_record(arguments.record), read_record(arguments.against))
            for name, value in figures.items():
                print(f"{name} = {value:.6g}")
            return 0
        figures = extract(read_record(arguments.record), arguments.segments)
    except RecordError as error:
        print(f"levels: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    left_out = {"high_error_step", "low_error_mv", "fs_gain_db", "first_level_units"} - set(figures)
    if left_out:
        print(f"levels: the named segments give no {', '.join(sorted(left_out))}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
