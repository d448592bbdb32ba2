import bisect
import math
import operator

FULL_SCALE_V = 0.6
MAX_UNITS = 8159
LOW_ALLOWANCE_MV = 0.8
SEGMENTS = 8
STEPS = 16


def units_to_mv(units):
    return units * FULL_SCALE_V * 1000.0 / MAX_UNITS


def mv_to_units(mv):
    return mv * MAX_UNITS / (FULL_SCALE_V * 1000.0)


def step_units(segment):
    return 2 ** (segment + 1)


def level(segment, step):
    """Decision level of magnitude code (segment, step), in units."""
    if not (0 <= segment < SEGMENTS and 0 <= step < STEPS) or (segment, step) == (0, 0):
        raise ValueError(f"no decision level for segment {segment}, step {step}")
    return 2 ** (segment + 5) + step * 2 ** (segment + 1) - 33


def codes():
    """Magnitude codes (segment, step) that have a decision level, ascending."""
    return [(segment, step) for segment in range(SEGMENTS) for step in range(STEPS) if (segment, step) != (0, 0)]


def decision_levels():
    return [level(segment, step) for segment, step in codes()]


_LEVELS = decision_levels()


def allowance(magnitude):
    """Allowance at the edge of magnitude code 1..127 (its decision level) or 0 (the sign boundary), in units."""
    segment = magnitude // STEPS
    if magnitude == 0 or segment < 4:
        return mv_to_units(LOW_ALLOWANCE_MV)
    return step_units(segment) / 2


# CHARACTER LAYOUT
# The sign bit is 1 for a positive input and the seven magnitude bits are
# sent inverted, so the largest positive magnitude is 0x80.

def character(positive, magnitude):
    if not 0 <= magnitude < SEGMENTS * STEPS:
        raise ValueError(f"magnitude code {magnitude} out of range")
    return (0x80 if positive else 0) | (~magnitude & 0x7F)


def split(character):
    try:
        value = operator.index(character)
    except TypeError:
        value = -1
    if isinstance(character, bool) or not 0 <= value <= 0xFF:
        raise ValueError(f"{character!r} is not an 8-bit character")
    return bool(value & 0x80), ~value & 0x7F


# CODER

def encode(units):
    if not math.isfinite(units):
        raise ValueError(f"cannot encode {units!r}")
    positive = units >= 0
    return character(positive, bisect.bisect_right(_LEVELS, abs(units)))


def decode(character):
    positive, magnitude = split(character)
    if magnitude == 0:
        return 0.0
    segment = magnitude // STEPS
    value = _LEVELS[magnitude - 1] + step_units(segment) / 2
    return float(value if positive else -value)


def interval(character):
    """(lower, upper) edges in units, each with its allowance, of the inputs that code as this character."""
    positive, magnitude = split(character)
    low = (_LEVELS[magnitude - 1] if magnitude else 0.0, allowance(magnitude))
    if magnitude + 1 < SEGMENTS * STEPS:
        high = (_LEVELS[magnitude], allowance(magnitude + 1))
    else:
        high = (math.inf, math.inf)
    if positive:
        return low, high
    return (-high[0], high[1]), (-low[0], low[1])


def miss(units, character):
    """How far an input lies outside the interval of a character, in allowances of the edge it crossed."""
    (lower, lower_allowance), (upper, upper_allowance) = interval(character)
    if units < lower:
        return (lower - units) / lower_allowance
    if units > upper:
        return (units - upper) / upper_allowance
    return 0.0
