"""The held sample on the whole coder with the trim loaded: its top plate
against the input at zero input, after a tracking decision that flips at R7
against a frame with the same rest and no flip, and a tone crossing zero 20 ns
after R7 in each direction. With the argument scatter the same deck is rerun
with another bridge delay, to show how far the solver alone moves the held
figures."""
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from decks import check_openings, deck, finish, header, opening_steps, pins, read, simulate, start
from frames import CLOCK_S, READY_EDGE, ROOT, frames, g711, opening, value_at

LOADED_READY_EDGE = 24
UNIT_V = g711.FULL_SCALE_V / g711.MAX_UNITS
STEP_UNITS = 3.0                  # either side of zero, well clear of the trimmed offset
STEP_BEFORE_R7_S = 2e-6           # the flip frames' input steps between R6 and R7
CHANGE_AFTER_R7_S = 2.5e-6        # a frame's input is set in the hold of the frame before
RAMP_S = 100e-9
WINDOW_START_S = 1e-6             # the held top is averaged from 1 to 3 us after the opening
WINDOW_LENGTH_S = 2e-6
BEFORE_FALL_S = 50e-9
BRIDGE_DELAY = "rise_delay=0.2n fall_delay=0.2n"
PERTURBED_DELAY = "rise_delay=0.3n fall_delay=0.3n"

TONE_DBM0 = -10.0
TONE_HZ = 810.0
CROSSING_AFTER_R7_S = 20e-9

# FRAMES
# (kind, level before the step, level after it) in units; a flip frame steps
# between R6 and R7, every other frame holds its level from the frame before.
SCHEDULE = [
    ("zero", 0.0, 0.0),
    ("zero", 0.0, 0.0),
    ("flip", STEP_UNITS, -STEP_UNITS),
    ("steady", -STEP_UNITS, -STEP_UNITS),
    ("flip", -STEP_UNITS, STEP_UNITS),
    ("steady", STEP_UNITS, STEP_UNITS),
    ("rising", None, None),
    ("falling", None, None),
]

vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))


def strobe_s(frame, strobe):
    return (LOADED_READY_EDGE + 16 * frame + strobe + 0.5) * CLOCK_S


def fall_s(frame, strobe):
    return (LOADED_READY_EDGE + 16 * frame + strobe + 1) * CLOCK_S


def input_source():
    """The level as a PWL source in volts, and the two tone crossings as sine
    terms gated to their frames."""
    points = [(0.0, 0.0)]
    tones = []
    for frame, (kind, before, after) in enumerate(SCHEDULE):
        change = strobe_s(frame - 1, 7) + CHANGE_AFTER_R7_S if frame else 0.0
        end = strobe_s(frame, 7) + CHANGE_AFTER_R7_S
        if kind in ("rising", "falling"):
            points += [(change, points[-1][1]), (change + RAMP_S, 0.0)]
            tones.append((change + RAMP_S, end, strobe_s(frame, 7) + CROSSING_AFTER_R7_S,
                          1.0 if kind == "rising" else -1.0))
            continue
        points += [(change, points[-1][1]), (change + RAMP_S, before * UNIT_V)]
        if kind == "flip":
            step = strobe_s(frame, 7) - STEP_BEFORE_R7_S
            points += [(step, before * UNIT_V), (step + RAMP_S, after * UNIT_V)]
    last = strobe_s(len(SCHEDULE) - 1, 7) + CHANGE_AFTER_R7_S
    points += [(last, points[-1][1]), (last + RAMP_S, 0.0)]
    pwl = " ".join(f"{when:.9g} {level:.6g}" for when, level in points)

    amplitude = g711.FULL_SCALE_V * 10 ** (-3.17 / 20) * 10 ** (TONE_DBM0 / 20)
    terms = [f"(time > {begin:.9g} && time < {end:.9g} ? {sign * amplitude:.6g}"
             f"*sin({2 * math.pi * TONE_HZ:.9g}*(time-{cross:.9g})) : 0)"
             for begin, end, cross, sign in tones]
    return "\n".join([f"vlevel level 0 pwl({pwl})",
                      "bsig vin_s 0 v=v(agnd)+v(level)+" + "+".join(terms)])


def held_deck(name, trim, bridge_delay):
    hierarchy = read(ROOT, "spice", "dromu.spice")
    if hierarchy.count(BRIDGE_DELAY) != 1:
        sys.exit(f"spice/dromu.spice has no single '{BRIDGE_DELAY}' to perturb")
    hierarchy = hierarchy.replace(BRIDGE_DELAY, bridge_delay)
    stop = strobe_s(len(SCHEDULE), 0)
    return deck(f"dromu held sample, bridges {bridge_delay}", header(), "dromu",
                pins(trim) + "\n" + input_source() + "\n" + opening_steps(sevenths()) + "\n", stop,
                name + ".dat",
                ["xdut.xsample.series_off", "xdut.top", "vin_s", "agnd", "xdut.cmp",
                 "code7", "code6", "code5", "code4", "code3", "code2", "code1", "code0", "valid", "ready"],
                before=["set numdgt=12"], options=[SETTING] if SETTING else [], hierarchy=hierarchy)


# With the openings stepped, the trapezoidal rule still rang on the floating
# top plate once the steps grew again after the window (+23 uV at zero input at
# slow_cold, +36 uV at tt), where Gear held it at +2 to +3 uV.
SETTING = ".options method=gear"


def sevenths():
    return [strobe_s(frame, 7) for frame in range(len(SCHEDULE))]


def held_tops(trace):
    """Mean of top - AGND from 1 to 3 us after each frame's opening, cut at F7,
    less the input (vin - AGND) at the opening, in uV; the next frame's input
    is set meanwhile. The comparator weighs top against AGND at the trials, so
    a kick on AGND that has not settled by the opening is part of the error,
    and the input at the opening, which rides on AGND, does not hide it."""
    tops = []
    for frame in range(len(SCHEDULE)):
        opened = opening(trace, strobe_s(frame, 7), vdd)
        begin = opened + WINDOW_START_S
        end = min(begin + WINDOW_LENGTH_S, fall_s(frame, 7) - BEFORE_FALL_S)
        grid = np.linspace(begin, end, 401)
        seen = np.interp(grid, trace["time"], trace["v(xdut.top)"]) - np.interp(grid, trace["time"], trace["v(agnd)"])
        level = value_at(trace, "v(vin_s)", opened) - value_at(trace, "v(agnd)", opened)
        tops.append((opened, float(np.mean(seen) - level) * 1e6))
    return tops


def decision(trace, frame, strobe):
    level = value_at(trace, "v(xdut.cmp)", strobe_s(frame, strobe) + 2e-6)
    if vdd * 0.2 < level < vdd * 0.8:
        sys.exit(f"frame {frame}, R{strobe}: the decision is {level:.3f} V, neither low nor high")
    return level > vdd / 2


def figures(trace, label):
    check_openings(trace, sevenths(), vdd)
    tops = held_tops(trace)
    for frame, ((kind, _, after), (opened, top)) in enumerate(zip(SCHEDULE, tops)):
        print(f"{label} frame {frame:2d} {kind:8s}: opened {(opened - strobe_s(frame, 7)) * 1e9:6.1f} ns "
              f"after R7, held top {top:+8.2f} uV from the input, both against AGND")
        if kind in ("flip", "steady"):
            flipped = decision(trace, frame, 6) != decision(trace, frame, 7)
            if flipped != (kind == "flip") or decision(trace, frame, 7) != (after > 0):
                sys.exit(f"{label} frame {frame}: the decisions at R6 and R7 do not follow its input")

    zero = np.mean([top for (kind, _, _), (_, top) in zip(SCHEDULE, tops) if kind == "zero"])
    shifts = []
    for sign in (-1, 1):
        def mean(kind):
            return np.mean([top for (name, _, after), (_, top) in zip(SCHEDULE, tops)
                            if name == kind and math.copysign(1, after) == sign])
        shifts.append(mean("flip") - mean("steady"))
        print(f"{label} flip to {'positive' if sign > 0 else 'negative'}: held shift {shifts[-1]:+.2f} uV")
    return float(zero), shifts


def codes(trace):
    """Worst miss of the crossing frames, and zero-input frames coded other than zero."""
    worst, nonzero = 0.0, 0
    for frame, when, units, character in frames(trace, vdd, len(SCHEDULE), edges=LOADED_READY_EDGE):
        kind = SCHEDULE[frame][0]
        miss = g711.miss(units, character)
        print(f"frame {frame:2d} {kind:8s}: input {units:+8.3f} units at the opening, code 0x{character:02X}, "
              f"decoded {g711.decode(character):+.0f} units, miss {miss:.3f}")
        if kind in ("rising", "falling"):
            worst = max(worst, miss)
        elif kind == "zero":
            nonzero += g711.decode(character) != 0
    return worst, nonzero


def main(scatter):
    # TRIM AT THE CORNER
    body = pins() + "\nbsig vin_s 0 v=v(agnd)\n"
    stop = (READY_EDGE + 2) * CLOCK_S
    trace = simulate("calibrate", deck("dromu held sample: calibration", header(), "dromu_cal", body, stop,
                                       "calibrate.dat", ["ready", "t8", "t7", "t6", "t5", "t4", "t3", "t2", "t1", "t0"],
                                       bypass=True))
    if value_at(trace, "v(ready)", stop) < vdd / 2:
        sys.exit("the calibration did not finish")
    trim = sum((value_at(trace, f"v(t{bit})", stop) > vdd / 2) << bit for bit in range(9))
    print(f"trim_code = {trim}")

    # HELD DECKS
    # The rerun with slower bridges changes nothing that the circuit sees, so
    # the figures move only by what the solver makes of the steps; it is made
    # by make held-scatter, outside the sign-off's time.
    delays = [("nominal", BRIDGE_DELAY)] + ([("perturbed", PERTURBED_DELAY)] if scatter else [])
    runs = [start(name, held_deck(name, trim, delay)) for name, delay in delays]
    with ThreadPoolExecutor(len(runs)) as pool:
        traces = list(pool.map(finish, runs))

    zero, shifts = figures(traces[0], "nominal")
    print(f"held_top_zero_uv = {abs(zero):.3f}")
    print(f"held_flip_shift_uv = {max(abs(shift) for shift in shifts):.3f}")
    worst, nonzero = codes(traces[0])
    print(f"crossing_miss = {worst:.4f}")
    print(f"idle_nonzero = {nonzero}")
    if scatter:
        zero_perturbed, shifts_perturbed = figures(traces[1], "perturbed")
        scatter_uv = max(abs(zero - zero_perturbed), *(abs(a - b) for a, b in zip(shifts, shifts_perturbed)))
        print(f"held_scatter_uv = {scatter_uv:.3f}")

if __name__ == "__main__":
    main(sys.argv[1:] == ["scatter"])
