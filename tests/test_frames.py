import sys
from pathlib import Path

import numpy as np
import pytest

TOOLS = Path(__file__).resolve().parents[1] / "tools"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(TOOLS))
import frames  # noqa: E402
import g711  # noqa: E402

VDD = 1.8
AGND = 0.9
OPENING_S = 0.6e-6
STEP_S = 0.1e-6


def run(inputs, codes=None, opening=OPENING_S, edges=frames.READY_EDGE, release=frames.RESET_RELEASE_S):
    """A trace of whole frames after ready: each input (units) is held from the
    frame's sampling instant on, and each code comes out with valid at F15."""
    codes = [g711.encode(units) for units in inputs] if codes is None else codes
    start = frames.ready_edge(edges, release)
    end = (start + 16 * len(inputs) + 2) * frames.CLOCK_S
    time = np.arange(0.0, end, STEP_S)
    trace = {"time": time, "v(agnd)": np.full_like(time, AGND)}
    vin = np.full_like(time, AGND)
    opened = np.zeros_like(time)
    valid = np.zeros_like(time)
    bits = np.zeros((8, len(time)))
    for frame, (units, code) in enumerate(zip(inputs, codes)):
        strobe = (start + 7 + 16 * frame + 0.5) * frames.CLOCK_S
        vin[time >= strobe - 8 * frames.CLOCK_S] = AGND + g711.units_to_mv(units) / 1e3
        opened[(time >= strobe + opening) & (time < strobe + 8 * frames.CLOCK_S)] = VDD
        out = (start + 16 * (frame + 1)) * frames.CLOCK_S
        held = (time >= out) & (time < out + frames.CLOCK_S)
        valid[held] = VDD
        for bit in range(8):
            bits[bit][time >= out] = VDD if code >> bit & 1 else 0.0
    trace["v(vin_s)"] = vin
    trace[frames.TOP_NODE] = vin.copy()
    trace[frames.OPEN_NODE] = opened
    trace["v(valid)"] = valid
    for bit in range(8):
        trace[f"v(code{bit})"] = bits[bit]
    return trace


# KNOWN ANSWERS

def test_pairs_each_frame_with_its_input_and_code():
    inputs = [5.0, -300.0, 2000.0]
    found = list(frames.frames(run(inputs), VDD, len(inputs)))
    assert [frame for frame, _, _, _ in found] == [0, 1, 2]
    assert [units for _, _, units, _ in found] == pytest.approx(inputs, abs=1e-6)
    assert [character for _, _, _, character in found] == [g711.encode(units) for units in inputs]


def test_sampling_instant_from_the_gate_drive():
    trace = run([10.0], opening=0.73e-6)
    strobe = (frames.ready_edge() + 7.5) * frames.CLOCK_S
    assert frames.opening(trace, strobe, VDD) - strobe == pytest.approx(0.73e-6, abs=STEP_S)


def test_ideal_codes_miss_nothing():
    assert frames.worst_miss(run([4.0, -40.0, 1500.0, -7000.0]), VDD, 4) == pytest.approx(0.0, abs=1e-9)


def test_a_late_reset_shifts_the_frames():
    release = 30.005e-6
    inputs = [-8.0, 8.0]
    found = list(frames.frames(run(inputs, release=release), VDD, 2, release=release))
    assert [units for _, _, units, _ in found] == pytest.approx(inputs, abs=1e-6)


def test_toggle_midway_between_the_signs():
    inputs = [-0.4, 0.6, 0.2, -0.2]
    offset, negative, positive = frames.toggle_mv(run(inputs), VDD, len(inputs))
    low = g711.units_to_mv(-0.2)
    high = g711.units_to_mv(0.2)
    assert offset == pytest.approx((low + high) / 2, abs=1e-9)
    assert len(negative) == 2 and len(positive) == 2


def test_toggle_none_when_the_sign_never_changes():
    offset, _, _ = frames.toggle_mv(run([1.0, 2.0]), VDD, 2)
    assert offset is None


# WORST, GIVEN IN BOTH ORDERS

@pytest.mark.parametrize("order", [1, -1])
def test_worst_miss_is_the_larger(order):
    # code (5,3) for inputs 0.3 and 2 allowances past its upper edge
    inputs = [1247 + 0.3 * 32, 1247 + 2 * 32][::order]
    codes = [0xAC, 0xAC]
    assert frames.worst_miss(run(inputs, codes), VDD, 2) == pytest.approx(2.0, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_swapped_sign_is_caught(order):
    # +100 units coded with the negative sign: 100 units past the sign boundary
    inputs = [100.0, 50.0][::order]
    codes = [g711.encode(-100.0), g711.encode(50.0)][::order]
    expected = 100.0 / g711.mv_to_units(g711.LOW_ALLOWANCE_MV)
    assert frames.worst_miss(run(inputs, codes), VDD, 2) > expected - 0.1


def test_twice_the_input_is_caught():
    inputs = [600.0]
    assert frames.worst_miss(run(inputs, [g711.encode(1200.0)]), VDD, 1) > 1.0


# BROKEN RECORDS

def test_missing_record_fails(tmp_path):
    with pytest.raises(SystemExit):
        frames.load(tmp_path / "absent.dat")


def test_garbled_record_fails():
    with pytest.raises((SystemExit, ValueError)):
        frames.load(CASES / "garbled_trace.dat")


def test_short_row_fails(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text("time v(a) v(b)\n0 1 2\n1e-6 1\n")
    with pytest.raises((SystemExit, ValueError)):
        frames.load(path)


def test_record_that_ends_early_fails():
    trace = run([1.0, 2.0])
    cut = len(trace["time"]) * 2 // 3
    short = {name: values[:cut] for name, values in trace.items()}
    with pytest.raises(SystemExit):
        list(frames.frames(short, VDD, 2))


def test_missing_gate_drive_fails():
    trace = run([1.0])
    del trace[frames.OPEN_NODE]
    with pytest.raises(SystemExit):
        list(frames.frames(trace, VDD, 1))


def test_stale_top_fails():
    # the sampling path stayed open, so top sat at vss while the input moved
    trace = run([5.0, -5.0])
    trace[frames.TOP_NODE][:] = 0.0
    with pytest.raises(SystemExit):
        list(frames.frames(trace, VDD, 2))


def test_missing_top_fails():
    trace = run([1.0])
    del trace[frames.TOP_NODE]
    with pytest.raises(SystemExit):
        list(frames.frames(trace, VDD, 1))


def test_switch_that_never_opens_fails():
    trace = run([1.0])
    trace[frames.OPEN_NODE][:] = 0.0
    with pytest.raises(SystemExit):
        list(frames.frames(trace, VDD, 1))


def test_code_bit_between_levels_fails():
    trace = run([1.0])
    trace["v(code3)"][:] = VDD / 2
    with pytest.raises(SystemExit):
        list(frames.frames(trace, VDD, 1))


def test_valid_low_fails():
    trace = run([1.0])
    trace["v(valid)"][:] = 0.0
    with pytest.raises(SystemExit):
        list(frames.frames(trace, VDD, 1))


# TRACKING DECISIONS STROBE BY STROBE

FIRST_EDGE = 24


def strobes(inputs_mv, offset_mv):
    """A trace of tracking strobes: each input held from the falling edge before
    its strobe, each decision held from 1 us after its strobe."""
    end = (FIRST_EDGE + len(inputs_mv) + 1) * frames.CLOCK_S
    time = np.arange(0.0, end, STEP_S)
    vin = np.full_like(time, AGND)
    decision = np.zeros_like(time)
    for index, millivolts in enumerate(inputs_mv):
        strobe = (FIRST_EDGE + index + 0.5) * frames.CLOCK_S
        vin[time >= strobe - 0.5 * frames.CLOCK_S] = AGND + millivolts / 1e3
        decision[time >= strobe + 1e-6] = VDD if millivolts > offset_mv else 0.0
    return {"time": time, "v(agnd)": np.full_like(time, AGND), "v(vin_s)": vin,
            frames.TOP_NODE: vin.copy(), frames.DECISION_NODE: decision}


def halving(offset_mv, first_move_mv=4.096, count=8):
    levels, level, move = [], 0.0, first_move_mv
    for _ in range(count):
        levels.append(level)
        level += -move if level > offset_mv else move
        move /= 2
    return levels


@pytest.mark.parametrize("offset_mv", [-5.3, -0.01, 0.3, 6.2])
def test_strobe_toggle_finds_a_known_offset(offset_mv):
    found, _, _ = frames.strobe_toggle_mv(strobes(halving(offset_mv), offset_mv), VDD, FIRST_EDGE, 8)
    assert found == pytest.approx(offset_mv, abs=0.064)


@pytest.mark.parametrize("order", [1, -1])
def test_strobe_toggle_picks_the_inner_inputs(order):
    inputs = [-3.0, -0.5, 0.25, 2.0][::order]
    found, negative, positive = frames.strobe_toggle_mv(strobes(inputs, 0.0), VDD, FIRST_EDGE, 4)
    assert found == pytest.approx(-0.125, abs=1e-6)
    assert sorted(negative) == pytest.approx([-3.0, -0.5]) and sorted(positive) == pytest.approx([0.25, 2.0])


def test_strobe_toggle_swapped_decision_is_caught():
    trace = strobes(halving(1.0), 1.0)
    trace[frames.DECISION_NODE] = VDD - trace[frames.DECISION_NODE]
    found, _, _ = frames.strobe_toggle_mv(trace, VDD, FIRST_EDGE, 8)
    assert found is None or abs(found - 1.0) > 1.0


def test_strobe_toggle_outside_the_range_is_none():
    found, _, _ = frames.strobe_toggle_mv(strobes(halving(9.0), 9.0), VDD, FIRST_EDGE, 8)
    assert found is None


def test_strobe_toggle_missing_decision_fails():
    trace = strobes(halving(0.0), 0.0)
    del trace[frames.DECISION_NODE]
    with pytest.raises(SystemExit):
        frames.strobe_toggle_mv(trace, VDD, FIRST_EDGE, 8)


def test_strobe_toggle_decision_between_levels_fails():
    trace = strobes(halving(0.0), 0.0)
    trace[frames.DECISION_NODE][:] = VDD / 2
    with pytest.raises(SystemExit):
        frames.strobe_toggle_mv(trace, VDD, FIRST_EDGE, 8)


def test_strobe_toggle_stale_top_fails():
    trace = strobes(halving(0.0), 0.0)
    trace[frames.TOP_NODE][:] = 0.0
    with pytest.raises(SystemExit):
        frames.strobe_toggle_mv(trace, VDD, FIRST_EDGE, 8)


def test_strobe_toggle_truncated_record_fails():
    trace = strobes(halving(0.0), 0.0)
    cut = len(trace["time"]) // 2
    with pytest.raises(SystemExit):
        frames.strobe_toggle_mv({name: values[:cut] for name, values in trace.items()}, VDD, FIRST_EDGE, 8)


# SIGN DECISIONS OVER TWO FRAMES, CHECKED AGAINST THEIR SIGN BITS

def two_frames(offset_mv, first_move_mv=0.256, pairs=True, flip_sign_of=None):
    """Two frames of the sign search: the input set before R0, R2, R4 and R6 of
    each (before every strobe when pairs is False), each decision held from 1 us
    after its strobe until the next, and each frame's code7 at F15 equal to the
    decision at its R7 unless flip_sign_of names the frame."""
    end = (FIRST_EDGE + 34) * frames.CLOCK_S
    time = np.arange(0.0, end, STEP_S)
    vin = np.full_like(time, AGND)
    decision = np.zeros_like(time)
    code7 = np.zeros_like(time)
    valid = np.zeros_like(time)
    level, move = 0.0, first_move_mv
    for index in range(24):
        strobe = (FIRST_EDGE + index + 0.5) * frames.CLOCK_S
        vin[time >= strobe - 0.4 * frames.CLOCK_S] = AGND + level / 1e3
        positive = level > offset_mv
        decision[time >= strobe + 1e-6] = VDD if positive else 0.0
        if index in frames.SIGN_SEARCH_STROBES or not pairs:
            level += -move if positive else move
            move /= 2
        if index % 16 == 7:
            out = time >= (FIRST_EDGE + index - 7 + 16) * frames.CLOCK_S
            sign = positive != (flip_sign_of == index // 16)
            code7[out] = VDD if sign else 0.0
            valid[out] = VDD
    return {"time": time, "v(agnd)": np.full_like(time, AGND), "v(vin_s)": vin,
            frames.TOP_NODE: vin.copy(), frames.DECISION_NODE: decision,
            "v(code7)": code7, "v(valid)": valid}


@pytest.mark.parametrize("offset_mv", [-0.41, -0.003, 0.12, 0.37])
def test_sign_toggle_finds_a_known_offset(offset_mv):
    found, negative, positive = frames.sign_toggle_mv(two_frames(offset_mv), VDD, FIRST_EDGE)
    assert found == pytest.approx(offset_mv, abs=0.0025)
    assert len(negative) + len(positive) == len(frames.SIGN_SEARCH_STROBES)


@pytest.mark.parametrize("frame", [0, 1])
def test_sign_bit_that_disagrees_with_r7_fails(frame):
    with pytest.raises(SystemExit):
        frames.sign_toggle_mv(two_frames(0.12, flip_sign_of=frame), VDD, FIRST_EDGE)


def test_deciding_strobe_after_a_move_fails():
    with pytest.raises(SystemExit):
        frames.sign_toggle_mv(two_frames(0.12, pairs=False), VDD, FIRST_EDGE)


def test_sign_toggle_without_the_frame_code_fails():
    trace = two_frames(0.12)
    del trace["v(code7)"]
    with pytest.raises(SystemExit):
        frames.sign_toggle_mv(trace, VDD, FIRST_EDGE)


def test_sign_toggle_with_valid_low_fails():
    trace = two_frames(0.12)
    trace["v(valid)"][:] = 0.0
    with pytest.raises(SystemExit):
        frames.sign_toggle_mv(trace, VDD, FIRST_EDGE)


def test_sign_toggle_ending_before_the_second_code_fails():
    trace = two_frames(0.12)
    keep = trace["time"] < (FIRST_EDGE + 28) * frames.CLOCK_S
    with pytest.raises(SystemExit):
        frames.sign_toggle_mv({name: values[keep] for name, values in trace.items()}, VDD, FIRST_EDGE)


def test_sign_toggle_outside_the_range_is_none():
    found, _, _ = frames.sign_toggle_mv(two_frames(0.6), VDD, FIRST_EDGE)
    assert found is None


def test_sign_toggle_swapped_decision_is_caught():
    trace = two_frames(0.2)
    trace[frames.DECISION_NODE] = VDD - trace[frames.DECISION_NODE]
    with pytest.raises(SystemExit):
        frames.sign_toggle_mv(trace, VDD, FIRST_EDGE)
