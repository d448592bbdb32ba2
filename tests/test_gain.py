import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

TOOLS = Path(__file__).resolve().parents[1] / "tools"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(TOOLS))
import g711  # noqa: E402
import gain  # noqa: E402

FREQUENCY = 810.0
FRAMES = 2000


def tone(level_dbm0, frames=FRAMES, phase=0.3):
    peak = g711.MAX_UNITS * 10 ** ((level_dbm0 - 3.17) / 20)
    return peak * np.sin(2 * math.pi * FREQUENCY / gain.SAMPLE_RATE_HZ * np.arange(frames) + phase)


def write(tmp_path, units, characters):
    path = tmp_path / "tone.txt"
    path.write_text("".join(f"{value:.4f} {character:02x}\n" for value, character in zip(units, characters)))
    return path


# KNOWN ANSWERS

def test_ideal_coder_reads_unity_and_its_own_sndr():
    units = tone(-10)
    found = gain.measure(units, [g711.encode(value) for value in units], FREQUENCY)
    assert found["gain_db"] == pytest.approx(0, abs=0.02)
    assert found["sndr_db"] == found["ideal_sndr_db"]
    assert 36 < found["sndr_db"] < 40


def test_known_gain():
    units = tone(-10)
    found = gain.measure(units, [g711.encode(value * 10 ** (1 / 20)) for value in units], FREQUENCY)
    assert found["gain_db"] == pytest.approx(1.0, abs=0.02)


def test_known_sndr():
    samples = np.arange(FRAMES)
    signal = 1000 * np.sin(2 * math.pi * FREQUENCY / 8000 * samples)
    third = 10 * np.sin(2 * math.pi * 3 * FREQUENCY / 8000 * samples + 1.0)
    assert gain.sndr_db(signal + third, FREQUENCY) == pytest.approx(40.0, abs=0.01)
    assert gain.sndr_db(signal + third + 10, FREQUENCY) == pytest.approx(10 * math.log10(0.5e6 / 150), abs=0.01)


def test_command_line(tmp_path):
    units = tone(0)
    path = write(tmp_path, units, [g711.encode(value) for value in units])
    done = subprocess.run([sys.executable, str(TOOLS / "gain.py"), str(path), "--frequency", "810", "--frames", "2000"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    found = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}
    assert set(found) == {"gain_db", "sndr_db", "ideal_sndr_db"}
    assert found["gain_db"] == pytest.approx(0, abs=0.02)


# FAULTS THAT MUST SHOW

def test_factor_of_two():
    units = tone(-20)
    found = gain.measure(units, [g711.encode(2 * value) for value in units], FREQUENCY)
    assert found["gain_db"] == pytest.approx(6.02, abs=0.05)


def test_swapped_sign():
    units = tone(-10)
    with pytest.raises(gain.RecordError, match="degrees"):
        gain.measure(units, [g711.encode(-value) for value in units], FREQUENCY)


def test_lost_output_sample():
    units = tone(-10)
    characters = [g711.encode(value) for value in units]
    with pytest.raises(gain.RecordError, match="degrees"):
        gain.measure(units[:-1], characters[1:], FREQUENCY)


def test_lost_frame(tmp_path):
    units = tone(-10)
    characters = [g711.encode(value) for value in units]
    path = write(tmp_path, np.delete(units, 700), characters[:700] + characters[701:])
    with pytest.raises(gain.RecordError, match="missing or out of place"):
        gain.measure(*gain.read_record(path), FREQUENCY)
    with pytest.raises(gain.RecordError, match="1999 frames"):
        gain.read_record(path, FRAMES)


# BROKEN RECORDS

def test_truncated_record_fails():
    with pytest.raises(gain.RecordError, match=":24:"):
        gain.read_record(CASES / "tone_truncated.txt")


def test_garbled_record_fails():
    with pytest.raises(gain.RecordError, match=":12:"):
        gain.read_record(CASES / "tone_garbled.txt")


def test_missing_record_fails(tmp_path):
    done = subprocess.run([sys.executable, str(TOOLS / "gain.py"), str(tmp_path / "none.txt"), "--frequency", "810"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""


# WORST OF A SWEEP

def test_tracking_picks_the_worst_in_both_orders():
    first = {3.0: 0.01, -10.0: 0.0, -40.0: -0.08, -30.0: 0.03}
    second = {-40.0: 0.08, -10.0: 0.0, 3.0: -0.01, -30.0: 0.03}
    assert gain.gain_tracking_db(first) == pytest.approx(0.08)
    assert gain.gain_tracking_db(second) == pytest.approx(0.08)
    assert gain.gain_tracking_db(dict(reversed(list(first.items())))) == pytest.approx(0.08)


def test_tracking_is_against_the_reference():
    assert gain.gain_tracking_db({-10.0: 0.5, 0.0: 0.45, -20.0: 0.58}) == pytest.approx(0.08)


def test_tracking_keeps_to_its_range():
    assert gain.gain_tracking_db({-10.0: 0.0, -20.0: 0.02, -45.0: 1.0, 6.0: 1.0}) == pytest.approx(0.02)


def test_tracking_needs_the_reference():
    with pytest.raises(gain.RecordError, match="reference"):
        gain.gain_tracking_db({0.0: 0.0, -20.0: 0.1})


def test_shortfall_picks_the_worst_in_both_orders():
    ideal = {3.0: 39.0, -10.0: 38.5, -30.0: 36.0, -40.0: 30.0}
    first = {3.0: 38.9, -10.0: 37.5, -30.0: 35.8, -40.0: 20.0}
    second = {3.0: 37.5, -10.0: 38.4, -30.0: 35.8, -40.0: 20.0}
    assert gain.sndr_shortfall_db(first, ideal) == pytest.approx(1.0)
    assert gain.sndr_shortfall_db(second, ideal) == pytest.approx(1.5)
    assert gain.sndr_shortfall_db(dict(reversed(list(second.items()))), ideal) == pytest.approx(1.5)


def test_shortfall_needs_every_ideal():
    with pytest.raises(gain.RecordError, match="ideal"):
        gain.sndr_shortfall_db({-10.0: 38.0, 0.0: 38.0}, {-10.0: 38.5})


def test_late_samples_pass():
    # One frame in sixty sampled 3.3 us late, as after a rest move.
    frames = np.arange(FRAMES)
    late = np.where(frames % 60 == 7, 3.3e-6 * gain.SAMPLE_RATE_HZ, 0.0)
    units = 5000 * np.sin(2 * math.pi * FREQUENCY / gain.SAMPLE_RATE_HZ * (frames + late))
    found = gain.measure(units, [g711.encode(value) for value in units], FREQUENCY)
    assert found["gain_db"] == pytest.approx(0, abs=0.02)


def test_uppercase_characters(tmp_path):
    path = tmp_path / "tone.txt"
    path.write_text("".join(f"{value:.2f} {g711.encode(value):02X}\n" for value in tone(-10)))
    units, characters = gain.read_record(path, FRAMES)
    assert characters[:3] == [g711.encode(value) for value in units[:3]]
