import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

TOOLS = Path(__file__).resolve().parents[1] / "tools"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(TOOLS))
import cmessage  # noqa: E402
import g711  # noqa: E402
import gain  # noqa: E402

FRAMES = 2000
FREQUENCY = 1020.0
ZERO_DBM0_PEAK = g711.MAX_UNITS * 10 ** (-3.17 / 20)


def sine(amplitude, frequency_hz, frames=FRAMES, phase=0.3):
    return amplitude * np.sin(2 * math.pi * frequency_hz / 8000 * np.arange(frames) + phase)


def tone(level_dbm0, frames=FRAMES):
    return sine(ZERO_DBM0_PEAK * 10 ** (level_dbm0 / 20), FREQUENCY, frames)


def write(tmp_path, units, characters):
    path = tmp_path / "record.txt"
    path.write_text("".join(f"{value:.4f} {character:02x}\n" for value, character in zip(units, characters)))
    return path


def run(*arguments):
    return subprocess.run([sys.executable, str(TOOLS / "cmessage.py"), *map(str, arguments)],
                          capture_output=True, text=True)


# WEIGHTING

@pytest.mark.parametrize("frequency", [500.0, 3000.0])
def test_tabulated_tone_reads_its_weight(frequency):
    table = dict(cmessage.WEIGHTING_DB)
    power = cmessage.weighted_power(sine(1000.0, frequency))
    assert 10 * math.log10(power / 0.5e6) == pytest.approx(table[frequency], abs=1e-9)


def test_full_scale_tone_at_1000_hz():
    assert cmessage.weighted_power(sine(1000.0, 1000.0)) == pytest.approx(0.5e6, rel=1e-12)


def test_interpolation_lies_between_table_points():
    frequencies = np.linspace(3000.0, 3300.0, 31)
    weights = cmessage.weight_db(frequencies)
    assert np.all(np.diff(weights) < 0)
    assert weights[0] == pytest.approx(-3.0) and weights[-1] == pytest.approx(-5.1)
    assert cmessage.weight_db(math.sqrt(3000.0 * 3300.0)) == pytest.approx(-4.05)


def test_extrapolation_keeps_the_end_slopes():
    assert cmessage.weight_db(30.0) < cmessage.weight_db(60.0) - 15
    assert cmessage.weight_db(6000.0) < cmessage.weight_db(5000.0) - 10


def test_dc_carries_no_weight():
    assert cmessage.weight(0) == 0.0
    assert cmessage.weighted_power(np.full(FRAMES, 300.0)) == 0.0
    assert cmessage.idle_noise_dbrnc0(np.full(FRAMES, 300.0)) == -math.inf


# IDLE CHANNEL NOISE

def test_zero_dbm0_at_1000_hz_reads_90():
    assert cmessage.idle_noise_dbrnc0(sine(ZERO_DBM0_PEAK, 1000.0)) == pytest.approx(90.0, abs=0.01)


def test_doubling_reads_6_db_more():
    noise = np.random.default_rng(5).normal(0, 3.0, FRAMES)
    rise = cmessage.idle_noise_dbrnc0(2 * noise) - cmessage.idle_noise_dbrnc0(noise)
    assert rise == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_idle_characters():
    characters = [0xFF, 0x7F] * (FRAMES // 2)
    assert cmessage.idle_record_dbrnc0(characters) == -math.inf
    characters[100] = 0xFE
    assert math.isfinite(cmessage.idle_record_dbrnc0(characters))


def test_short_or_broken_records_fail():
    with pytest.raises(gain.RecordError, match="too few"):
        cmessage.weighted_power(np.ones(15))
    with pytest.raises(gain.RecordError, match="not a number"):
        cmessage.idle_noise_dbrnc0(np.r_[np.zeros(20), np.nan])
    with pytest.raises(gain.RecordError, match="8-bit"):
        cmessage.idle_record_dbrnc0([0xFF] * 20 + [0x100])


# SIGNAL TO DISTORTION

def test_ideal_coder_reads_its_own_figure():
    units = tone(-10)
    found = cmessage.tone_sd(units, [g711.encode(value) for value in units], FREQUENCY)
    assert found["sd_db"] == found["ideal_sd_db"]
    assert 36 < found["sd_db"] < 45


def test_factor_of_two_is_caught():
    units = tone(-20)
    with pytest.raises(gain.RecordError, match="dB from the input"):
        cmessage.tone_sd(units, [g711.encode(2 * value) for value in units], FREQUENCY)


def test_swapped_sign_is_caught():
    units = tone(-10)
    with pytest.raises(gain.RecordError, match="degrees"):
        cmessage.tone_sd(units, [g711.encode(-value) for value in units], FREQUENCY)


def test_truncated_record_fails(tmp_path):
    units = tone(-10)
    path = write(tmp_path, units[:-1], [g711.encode(value) for value in units[:-1]])
    with pytest.raises(gain.RecordError, match="1999 frames"):
        gain.read_record(path, FRAMES)
    done = run("tone", path, "--frequency", FREQUENCY, "--frames", FRAMES)
    assert done.returncode == 1 and done.stdout == ""
    assert "1999 frames" in done.stderr


def test_garbled_record_fails():
    done = run("tone", CASES / "tone_garbled.txt", "--frequency", 810)
    assert done.returncode == 1 and done.stdout == ""
    assert ":12:" in done.stderr


# COMMAND LINE

def test_command_line(tmp_path):
    units = tone(-10)
    path = write(tmp_path, units, [g711.encode(value) for value in units])
    done = run("tone", path, "--frequency", FREQUENCY, "--frames", FRAMES)
    assert done.returncode == 0, done.stderr
    found = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}
    assert set(found) == {"sd_db", "ideal_sd_db"}
    assert found["sd_db"] == found["ideal_sd_db"]

    done = run("idle", path)
    assert done.returncode == 0, done.stderr
    name, value = done.stdout.split(" = ")
    assert name == "idle_noise_dbrnc0" and float(value) == pytest.approx(80.0, abs=0.5)


def test_command_line_fails_cleanly(tmp_path):
    for arguments in [("idle", tmp_path / "none.txt"), ("tone", tmp_path / "none.txt"), ("noise", tmp_path)]:
        done = run(*arguments)
        assert done.returncode == 1 and done.stdout == ""
        assert done.stderr
