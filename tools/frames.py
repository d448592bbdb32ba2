"""Reads a whole-coder run written by wrdata and pairs each frame's input with its code."""
import os
import sys

import numpy as np

import g711

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CLOCK_S = 7.8125e-6
READY_EDGE = 102          # falling edges from reset release to ready
RESET_RELEASE_S = 1.005e-6


def load(path):
    if not os.path.exists(path):
        sys.exit(f"{path}: missing; the simulation wrote no data")
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names):
        sys.exit(f"{path}: garbled data")
    return {name: data[:, i] for i, name in enumerate(names)}


def value_at(trace, name, when):
    return float(np.interp(when, trace["time"], trace[name]))


def character_at(trace, when, vdd):
    bits = 0
    for bit in range(7, -1, -1):
        level = value_at(trace, f"v(code{bit})", when)
        if vdd * 0.2 < level < vdd * 0.8:
            sys.exit(f"code{bit} at {when:.6e} s is {level:.3f} V, neither low nor high")
        bits = (bits << 1) | (level > vdd / 2)
    return bits


def first_falling_edge_after(time_s):
    return int(np.floor(time_s / CLOCK_S)) + 1


def ready_edge(edges=READY_EDGE, release=RESET_RELEASE_S):
    return first_falling_edge_after(release) + edges - 1


OPEN_NODE = "v(xdut.xsample.series_off)"


def opening(trace, strobe, vdd):
    """When the sampling switch opens after the strobe at R7, from its own gate drive."""
    if OPEN_NODE not in trace:
        sys.exit(f"the run saved no {OPEN_NODE}, so its sampling instants are unknown")
    after = np.nonzero((trace["time"] > strobe) & (trace[OPEN_NODE] > vdd / 2))[0]
    if len(after) == 0 or trace["time"][after[0]] > strobe + 3e-6:
        sys.exit(f"the sampling switch did not open within 3 us of the strobe at {strobe:.6e} s")
    index = after[0]
    time, level = trace["time"], trace[OPEN_NODE]
    return float(np.interp(vdd / 2, [level[index - 1], level[index]], [time[index - 1], time[index]]))


TOP_NODE = "v(xdut.top)"
TRACK_TOLERANCE_V = 1e-3
TRACK_LEAD_S = 50e-9


def tracked(trace, frame, sample):
    """Fails unless top followed the input up to the sampling instant, so that a
    frame coded from a stale top is never read as the coder's answer."""
    if TOP_NODE not in trace:
        sys.exit(f"the run saved no {TOP_NODE}, so its frames cannot be checked")
    when = sample - TRACK_LEAD_S
    error = value_at(trace, TOP_NODE, when) - value_at(trace, "v(vin_s)", when)
    if abs(error) > TRACK_TOLERANCE_V:
        sys.exit(f"frame {frame}: top is {error * 1e3:+.3f} mV from the input just before the sample")


def frames(trace, vdd, count, first=0, edges=READY_EDGE, release=RESET_RELEASE_S):
    """Yields (frame, sample time, input in units, character) for frames after ready."""
    start = ready_edge(edges, release)
    for frame in range(first, first + count):
        strobe = (start + 7 + 16 * frame + 0.5) * CLOCK_S
        sample = opening(trace, strobe, vdd)
        tracked(trace, frame, sample)
        units = (value_at(trace, "v(vin_s)", sample) - value_at(trace, "v(agnd)", sample)) \
            / g711.FULL_SCALE_V * g711.MAX_UNITS
        out = (start + 16 * (frame + 1) + 0.5) * CLOCK_S
        if out > trace["time"][-1]:
            sys.exit(f"frame {frame} ends after the simulation")
        if value_at(trace, "v(valid)", out) < vdd / 2:
            sys.exit(f"frame {frame}: valid is low when its code should be out")
        yield frame, sample, units, character_at(trace, out, vdd)


def midpoint(negative, positive):
    """Toggle midway between the highest input decided negative and the lowest
    decided positive; None when the decisions never changed sign."""
    if not negative or not positive:
        return None, negative, positive
    if max(negative) > min(positive):
        print(f"sign not monotonic: {max(negative):+.4f} mV decided negative, "
              f"{min(positive):+.4f} mV decided positive", file=sys.stderr)
    return (max(negative) + min(positive)) / 2, negative, positive


def toggle_mv(trace, vdd, count, first=0, edges=READY_EDGE, release=RESET_RELEASE_S):
    """Input where the sign bit of the frames' codes toggles."""
    negative, positive = [], []
    for _, _, units, character in frames(trace, vdd, count, first, edges, release):
        (positive if character & 0x80 else negative).append(g711.units_to_mv(units))
    return midpoint(negative, positive)


DECISION_NODE = "v(xdut.cmp)"
DECISION_DELAY_S = 2e-6


def strobe_toggle_mv(trace, vdd, first_edge, count, strobes=None):
    """Input where the comparator's tracking decisions toggle, over count strobes
    from the rising edge after falling edge first_edge (or over the strobes listed,
    counted from there); each decision is read from the comparator's held output
    2 us after its strobe."""
    if DECISION_NODE not in trace:
        sys.exit(f"the run saved no {DECISION_NODE}")
    negative, positive = [], []
    for strobe_index in (range(count) if strobes is None else strobes):
        strobe = (first_edge + strobe_index + 0.5) * CLOCK_S
        if strobe + DECISION_DELAY_S > trace["time"][-1]:
            sys.exit(f"strobe {strobe_index} is decided after the simulation ends")
        tracked(trace, strobe_index, strobe)
        millivolts = (value_at(trace, "v(vin_s)", strobe) - value_at(trace, "v(agnd)", strobe)) * 1e3
        decision = value_at(trace, DECISION_NODE, strobe + DECISION_DELAY_S)
        if vdd * 0.2 < decision < vdd * 0.8:
            sys.exit(f"strobe {strobe_index}: the decision is {decision:.3f} V, neither low nor high")
        (positive if decision > vdd / 2 else negative).append(millivolts)
    return midpoint(negative, positive)


# The sign search decides at R1, R3, R5 and R7 of two frames, each after a strobe
# at the same input, as R7 follows R6 when a frame's input is steady; the input
# moves after each of these strobes but the last.
SIGN_SEARCH_STROBES = [1, 3, 5, 7, 17, 19, 21, 23]
SIGN_SEARCH_CLOCKS = 33      # from the first frame's start to just after the second's code
SAME_INPUT_V = 1e-6


def frame_sign(trace, vdd, frame_edge):
    """code7 of the frame that starts at falling edge frame_edge, read at F15,
    checked against the comparator's decision at R7, which is the sign bit."""
    out = (frame_edge + 16 + 0.5) * CLOCK_S
    if out > trace["time"][-1]:
        sys.exit("the frame's code comes out after the simulation ends")
    if "v(valid)" not in trace or "v(code7)" not in trace:
        sys.exit("the run saved no v(valid) or v(code7), so the sign bit cannot be checked")
    if value_at(trace, "v(valid)", out) < vdd / 2:
        sys.exit("valid is low when the frame's code should be out")
    sign = value_at(trace, "v(code7)", out)
    if vdd * 0.2 < sign < vdd * 0.8:
        sys.exit(f"code7 is {sign:.3f} V, neither low nor high")
    decision = value_at(trace, DECISION_NODE, (frame_edge + 7 + 0.5) * CLOCK_S + DECISION_DELAY_S)
    if (sign > vdd / 2) != (decision > vdd / 2):
        sys.exit(f"code7 is {sign:.3f} V but the decision at R7 was {decision:.3f} V")
    return sign > vdd / 2


def sign_toggle_mv(trace, vdd, start_edge):
    """Input where the sign decisions toggle, over the strobes of SIGN_SEARCH_STROBES
    in the two frames from falling edge start_edge; each deciding strobe must follow
    one at the same input, and both frames' code7 must agree with R7."""
    def level(when):
        return value_at(trace, "v(vin_s)", when) - value_at(trace, "v(agnd)", when)

    for index in SIGN_SEARCH_STROBES:
        before, deciding = ((start_edge + index + offset + 0.5) * CLOCK_S for offset in (-1, 0))
        moved = level(deciding) - level(before)
        if abs(moved) > SAME_INPUT_V:
            sys.exit(f"strobe {index}: the input moved {moved * 1e3:+.4f} mV since the strobe before it")
    found = strobe_toggle_mv(trace, vdd, start_edge, 0, SIGN_SEARCH_STROBES)
    for frame_edge in (start_edge, start_edge + 16):
        frame_sign(trace, vdd, frame_edge)
    return found


def worst_miss(trace, vdd, count):
    """Prints each frame's input and code against the ideal coder, and returns
    the worst distance outside the code's interval, in allowances."""
    worst = 0.0
    for frame, when, units, character in frames(trace, vdd, count):
        miss = g711.miss(units, character)
        worst = max(worst, miss)
        print(f"frame {frame:2d} at {when * 1e3:.4f} ms: input {units:9.2f} units, "
              f"code 0x{character:02X}, ideal 0x{g711.encode(units):02X}, miss {miss:.3f}")
    return worst
