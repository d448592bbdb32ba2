import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import g711  # noqa: E402

MODEL = ["model/dromu_model.sv", "model/dromu_params.sv", "rtl/dromu_ctrl.sv"]


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    built = {}
    for name in ("levels_tb", "tone_tb"):
        built[name] = folder / f"{name}.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(built[name]), f"model/{name}.sv", *MODEL],
                       cwd=ROOT, check=True, capture_output=True)
    return built


def params(tmp_path, **changes):
    """The ideal parameter file with some values replaced."""
    lines = []
    for line in (CASES / "ideal.params").read_text().splitlines():
        name = line.split("=")[0].strip()
        lines.append(f"{name} = {changes[name]}" if name in changes else line)
    path = tmp_path / "test.params"
    path.write_text("\n".join(lines) + "\n")
    return path


def levels(benches, tmp_path, parameter_file):
    record = tmp_path / "levels.txt"
    result = subprocess.run(["vvp", "-n", str(benches["levels_tb"]), f"+params={parameter_file}", f"+out={record}"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    values = {}
    for line in record.read_text().splitlines():
        polarity, segment, step, level_mv = line.split()
        values[(polarity, int(segment), int(step))] = float(level_mv)
    return values, result.stdout


def ideal_mv(polarity, segment, step):
    return (1 if polarity == "+" else -1) * g711.units_to_mv(g711.level(segment, step))


@pytest.mark.parametrize("case, message", [
    ("params_missing.params", "'pedestal' is missing"),
    ("params_repeated.params", "'noise' is repeated"),
    ("params_unknown.params", "unknown name 'c_parasitic'"),
    ("params_unparsable.params", "cannot read '-2.9e-5V'"),
    ("params_empty.params", "expected 'name = value'"),
    ("no_such.params", "cannot open"),
])
def test_reader_fails(benches, tmp_path, case, message):
    result = subprocess.run(["vvp", "-n", str(benches["levels_tb"]), f"+params={CASES / case}",
                             f"+out={tmp_path / 'levels.txt'}"], capture_output=True, text=True)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


def test_reader_needs_a_file(benches, tmp_path):
    result = subprocess.run(["vvp", "-n", str(benches["levels_tb"]), f"+out={tmp_path / 'levels.txt'}"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no +params=FILE" in result.stdout + result.stderr


def test_ideal_levels(benches, tmp_path):
    values, _ = levels(benches, tmp_path, CASES / "ideal.params")
    assert len(values) == 254
    for key, level_mv in values.items():
        assert level_mv == pytest.approx(ideal_mv(*key), abs=2e-5), key


def test_pedestal_is_calibrated_out(benches, tmp_path):
    # the calibration votes on held samples, so a 1 mV pedestal moves the trim
    # and leaves every level within one 0.05 mV trim code of its place
    values, output = levels(benches, tmp_path, params(tmp_path, pedestal="1e-3"))
    assert "trim 256," not in output
    for key in [("+", 0, 1), ("-", 0, 1), ("+", 7, 15), ("-", 7, 15)]:
        assert values[key] == pytest.approx(ideal_mv(*key), abs=0.051)


def test_offset_is_trimmed(benches, tmp_path):
    # +1.17 mV against -0.05 mV a code: trim 279 leaves +0.02 mV, which every level carries
    values, output = levels(benches, tmp_path, params(tmp_path, offset="1.17e-3"))
    assert "trim 279," in output
    for key in [("+", 0, 1), ("-", 0, 1), ("-", 7, 15)]:
        assert values[key] == pytest.approx(ideal_mv(*key) + 0.02, abs=2e-5)


def test_capacitor_weights(benches, tmp_path):
    # c4 at twice its weight, with the total held: 16 more units moved by the
    # whole reference from segment 5 up, and by 15/16 of it at step 15 of segment 4
    values, _ = levels(benches, tmp_path, params(tmp_path, c4="3.2e-12", c_top="-1.6e-12"))
    assert values[("+", 4, 0)] == pytest.approx(ideal_mv("+", 4, 0), abs=2e-5)
    assert values[("+", 4, 15)] == pytest.approx(ideal_mv("+", 4, 15) + g711.units_to_mv(480), abs=2e-5)
    assert values[("-", 5, 0)] == pytest.approx(ideal_mv("-", 5, 0) - g711.units_to_mv(512), abs=2e-5)


def test_taps(benches, tmp_path):
    # tap 3 raised by a sixteenth of a step shows in step 13 of a positive sample
    # and step 3 of a negative one, on C_s alone
    values, _ = levels(benches, tmp_path, params(tmp_path, tap3=f"{(3 + 1 / 16) / 16:.12g}"))
    assert values[("+", 6, 13)] == pytest.approx(ideal_mv("+", 6, 13) - g711.units_to_mv(8), abs=2e-5)
    assert values[("-", 6, 3)] == pytest.approx(ideal_mv("-", 6, 3) - g711.units_to_mv(8), abs=2e-5)
    assert values[("+", 6, 3)] == pytest.approx(ideal_mv("+", 6, 3), abs=2e-5)


def test_ideal_tone_codes(benches, tmp_path):
    out = tmp_path / "tone.txt"
    result = subprocess.run(["vvp", "-n", str(benches["tone_tb"]), f"+params={CASES / 'ideal.params'}",
                             "+level_dbm0=0", "+freq_hz=810", "+frames=300", "+seed=3", f"+out={out}"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = out.read_text().splitlines()
    assert len(lines) == 300
    units = [float(line.split()[0]) for line in lines]
    assert max(units) > 5000 and min(units) < -5000
    for line, value in zip(lines, units):
        assert int(line.split()[1], 16) == g711.encode(value), line
