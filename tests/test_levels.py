import math
import subprocess
import sys
from pathlib import Path

import pytest

TOOLS = Path(__file__).resolve().parents[1] / "tools"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(TOOLS))
import g711  # noqa: E402
import levels  # noqa: E402


def ideal():
    return levels.read_record(CASES / "ideal_staircase.txt")


def plant(record, polarity, segment, step, units):
    """Move a level outward (positive units) or inward along its own polarity."""
    record[(polarity, segment, step)] += levels.POLARITIES[polarity] * g711.units_to_mv(units)


def write(tmp_path, record, reverse=False):
    lines = [f"{polarity} {segment} {step} {mv:.9f}" for (polarity, segment, step), mv in record.items()]
    path = tmp_path / "record.txt"
    path.write_text("\n".join(reversed(lines) if reverse else lines) + "\n")
    return path


def run(*arguments):
    return subprocess.run([sys.executable, str(TOOLS / "levels.py"), *map(str, arguments)], capture_output=True, text=True)


def figures(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines())}


# IDEAL AND KNOWN RECORDS

def test_ideal_staircase():
    done = run(CASES / "ideal_staircase.txt")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert set(found) == {"high_error_step", "low_error_mv", "fs_gain_db", "first_level_units", "gain"}
    assert found["high_error_step"] == pytest.approx(0, abs=1e-4)
    assert found["low_error_mv"] == pytest.approx(0, abs=1e-4)
    assert found["fs_gain_db"] == pytest.approx(0, abs=1e-4)
    assert found["first_level_units"] == pytest.approx(1, abs=1e-3)
    assert found["gain"] == pytest.approx(1, abs=1e-6)


def test_known_gain():
    record = {key: 1.01 * mv for key, mv in ideal().items()}
    found = levels.extract(record)
    assert found["gain"] == pytest.approx(1.01, abs=1e-6)
    assert found["fs_gain_db"] == pytest.approx(0.0864, abs=1e-4)
    assert found["high_error_step"] == pytest.approx(0, abs=1e-4)
    assert found["first_level_units"] == pytest.approx(1.01, abs=1e-3)


def test_planted_step_error_reads_exactly():
    # Out on one polarity and in on the other, so that the common gain stays 1.
    record = ideal()
    plant(record, "+", 5, 3, 0.3 * 64)
    plant(record, "-", 5, 3, -0.3 * 64)
    found = levels.extract(record)
    assert found["gain"] == pytest.approx(1, abs=1e-9)
    assert found["high_error_step"] == pytest.approx(0.3, abs=1e-4)
    assert found["low_error_mv"] == pytest.approx(0, abs=1e-4)


def test_single_planted_error_survives_the_gain_fit():
    record = ideal()
    plant(record, "-", 5, 9, 0.3 * 64)
    assert levels.extract(record)["high_error_step"] == pytest.approx(0.3, abs=0.002)


# WORST OF TWO, IN BOTH ORDERS

@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("first, second", [(0.2, 0.35), (0.35, 0.2)])
def test_worst_high_error(tmp_path, first, second, reverse):
    record = ideal()
    plant(record, "+", 4, 3, first * 32)
    plant(record, "-", 6, 8, -second * 128)
    found = figures(run(write(tmp_path, record, reverse)).stdout)
    assert found["high_error_step"] == pytest.approx(0.35, abs=0.01)


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("first, second", [(0.3, 0.6), (0.6, 0.3)])
def test_worst_low_error(tmp_path, first, second, reverse):
    record = ideal()
    plant(record, "+", 3, 5, -g711.mv_to_units(first))
    plant(record, "-", 3, 10, g711.mv_to_units(second))
    found = figures(run(write(tmp_path, record, reverse)).stdout)
    assert found["low_error_mv"] == pytest.approx(0.6, abs=0.005)


@pytest.mark.parametrize("positive, negative, expected", [
    (1.03, 0.99, 20 * math.log10(1.03)),
    (0.99, 1.03, 20 * math.log10(1.03)),
    (1.01, 0.97, 20 * math.log10(0.97)),
    (0.97, 1.01, 20 * math.log10(0.97)),
])
def test_worst_full_scale_gain_keeps_its_sign(positive, negative, expected):
    record = ideal()
    record[("+", 7, 15)] *= positive
    record[("-", 7, 15)] *= negative
    assert levels.extract(record)["fs_gain_db"] == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("positive, negative, expected", [(2.5, 0.2, 2.5), (0.2, 2.5, 2.5), (1.2, -1.5, -1.5)])
def test_worst_first_level(positive, negative, expected):
    record = ideal()
    record[("+", 0, 1)] = g711.units_to_mv(positive)
    record[("-", 0, 1)] = -g711.units_to_mv(negative)
    assert levels.extract(record)["first_level_units"] == pytest.approx(expected, abs=1e-3)


# BAD RECORDS

@pytest.mark.parametrize("name", ["swapped_segments.txt", "truncated.txt", "garbled.txt", "absent.txt"])
def test_bad_record_fails(name):
    done = run(CASES / name)
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.startswith("levels: ")


@pytest.mark.parametrize("line", ["+ 3 4", "+ 3 4 1.0 2.0", "* 3 4 1.0", "+ 3 4 nan", "+ 8 0 1.0", "+ 0 0 0.0", "+ 3 4.5 1.0"])
def test_garbled_line_fails(line):
    with pytest.raises(levels.RecordError):
        levels.parse_record([line])


def test_repeated_level_fails():
    with pytest.raises(levels.RecordError, match="repeated"):
        levels.parse_record(["+ 3 4 20.0", "- 3 4 -20.0", "+ 3 4 20.0"])


# SUBSET OF SEGMENTS

def test_named_segments_only(tmp_path):
    record = {key: mv for key, mv in ideal().items() if key[1] >= 4}
    path = write(tmp_path, record)
    assert run(path).returncode != 0
    done = run(path, "--segments", "4,5,6,7")
    assert done.returncode == 0, done.stderr
    assert set(figures(done.stdout)) == {"high_error_step", "fs_gain_db", "gain"}
    del record[("-", 5, 7)]
    assert run(write(tmp_path, record), "--segments", "4,5,6,7").returncode != 0


# MODEL AGAINST TRANSISTORS

def test_identical_records_agree():
    found = levels.compare(ideal(), ideal())
    assert found == {"high_diff_step": 0, "low_diff_mv": 0}


def test_known_differences():
    model = ideal()
    plant(model, "-", 6, 2, 0.3 * 128)
    plant(model, "+", 1, 9, -g711.mv_to_units(0.12))
    found = levels.compare(model, ideal())
    assert found["high_diff_step"] == pytest.approx(0.3, abs=1e-9)
    assert found["low_diff_mv"] == pytest.approx(0.12, abs=1e-9)


def test_difference_is_in_the_segment_s_own_step():
    # 64 units is one step of segment 5 but half a step of segment 6.
    model = ideal()
    plant(model, "+", 6, 4, 64)
    assert levels.compare(model, ideal())["high_diff_step"] == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.2, 0.45), (0.45, 0.2)])
def test_worst_difference_in_both_orders(first, second):
    model = ideal()
    plant(model, "+", 4, 3, first * 32)
    plant(model, "-", 7, 12, -second * 256)
    plant(model, "+", 0, 5, g711.mv_to_units(first))
    plant(model, "-", 3, 1, g711.mv_to_units(second))
    for one, other in ((model, ideal()), (ideal(), model)):
        found = levels.compare(one, other)
        assert found["high_diff_step"] == pytest.approx(0.45, abs=1e-9)
        assert found["low_diff_mv"] == pytest.approx(0.45, abs=1e-9)


@pytest.mark.parametrize("side", [0, 1])
@pytest.mark.parametrize("key", [("+", 0, 1), ("-", 5, 7), ("+", 7, 15)])
def test_level_missing_from_either_record_fails(side, key):
    records = [ideal(), ideal()]
    del records[side][key]
    with pytest.raises(levels.RecordError, match="missing"):
        levels.compare(*records)


def test_compare_from_the_command_line(tmp_path):
    model = ideal()
    plant(model, "-", 5, 3, 0.25 * 64)
    path = write(tmp_path, model)
    done = run(path, "--against", CASES / "ideal_staircase.txt")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == pytest.approx({"high_diff_step": 0.25, "low_diff_mv": 0}, abs=1e-6)
    assert run(path, "--against", CASES / "truncated.txt").returncode != 0
