import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import cmessage  # noqa: E402
import g711  # noqa: E402
import gain  # noqa: E402
from model_params import read_params  # noqa: E402

MODEL = ["model/dromu_model.sv", "model/dromu_params.sv", "rtl/dromu_ctrl.sv"]


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    built = {}
    for name in ("levels_tb", "tone_tb", "idle_tb"):
        built[name] = folder / f"{name}.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(built[name]), f"model/{name}.sv", *MODEL],
                       cwd=ROOT, check=True, capture_output=True)
    return built


def params(tmp_path, **changes):
    """The ideal parameter file, with no kT/C or flip shift and the opening
    0.6 us after R7, and some values replaced; a value of None drops its line."""
    lines = []
    extra = ["ktc = 0", "open_delay = 6e-7", "flip_shift_negative = 0", "flip_shift_positive = 0"]
    for line in (CASES / "ideal.params").read_text().splitlines() + extra:
        name = line.split("=")[0].strip()
        if name not in changes:
            lines.append(line)
        elif changes[name] is not None:
            lines.append(f"{name} = {changes[name]}")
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


@pytest.mark.parametrize("name", ["pedestal_pos", "pedestal_neg", "ktc", "open_delay",
                                  "flip_shift_negative", "flip_shift_positive"])
def test_reader_needs_name(benches, tmp_path, name):
    result = subprocess.run(["vvp", "-n", str(benches["levels_tb"]), f"+params={params(tmp_path, **{name: None})}",
                             f"+out={tmp_path / 'levels.txt'}"], capture_output=True, text=True)
    assert result.returncode != 0
    assert f"'{name}' is missing" in result.stdout + result.stderr
    with pytest.raises(ValueError, match=f"no {name}$"):
        read_params(params(tmp_path, **{name: None}))


def test_nominal_ktc_is_that_of_its_capacitors():
    values = read_params(ROOT / "model" / "nominal.params")
    total = sum(values[f"c{bit}"] for bit in range(8)) + values["c_bias"] + values["c_top"]
    assert values["ktc"] == pytest.approx(math.sqrt(1.380649e-23 * 298.15 / total), rel=1e-3)


def test_reader_needs_a_file(benches, tmp_path):
    result = subprocess.run(["vvp", "-n", str(benches["levels_tb"]), f"+out={tmp_path / 'levels.txt'}"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no +params=FILE" in result.stdout + result.stderr


def test_ideal_levels(benches, tmp_path):
    values, _ = levels(benches, tmp_path, params(tmp_path))
    assert len(values) == 254
    for key, level_mv in values.items():
        assert level_mv == pytest.approx(ideal_mv(*key), abs=2e-5), key


def test_pedestal_is_calibrated_out(benches, tmp_path):
    # the calibration votes on held samples, so a 1 mV pedestal at every opening
    # moves the trim and leaves every level within one 0.05 mV trim code of its place
    values, output = levels(benches, tmp_path, params(tmp_path, pedestal="1e-3", pedestal_pos="1e-3",
                                                      pedestal_neg="1e-3"))
    assert "trim 256," not in output
    for key in [("+", 0, 1), ("-", 0, 1), ("+", 7, 15), ("-", 7, 15)]:
        assert values[key] == pytest.approx(ideal_mv(*key), abs=0.051)


def test_pedestal_of_the_rest(benches, tmp_path):
    # the calibration opens with the plates parked and keeps trim 256; each
    # polarity's frames open at the rest of their sign, and a held top 0.5 mV
    # higher puts its levels 0.5 mV lower
    values, output = levels(benches, tmp_path, params(tmp_path, pedestal_pos="5e-4", pedestal_neg="-5e-4"))
    assert "trim 256," in output
    for key in [("+", 0, 1), ("+", 3, 8), ("+", 7, 15)]:
        assert values[key] == pytest.approx(ideal_mv(*key) - 0.5, abs=2e-5), key
    for key in [("-", 0, 1), ("-", 3, 8), ("-", 7, 15)]:
        assert values[key] == pytest.approx(ideal_mv(*key) + 0.5, abs=2e-5), key


def test_pedestal_of_the_calibration(benches, tmp_path):
    # a 1 mV pedestal at the calibration's votes alone moves the threshold by
    # 1 mV, within a trim code, and frames that carry none put every level 1 mV higher
    values, _ = levels(benches, tmp_path, params(tmp_path, pedestal="1e-3"))
    for key in [("+", 0, 1), ("-", 0, 1), ("+", 7, 15), ("-", 7, 15)]:
        assert values[key] == pytest.approx(ideal_mv(*key) + 1.0, abs=0.051), key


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
    result = subprocess.run(["vvp", "-n", str(benches["tone_tb"]), f"+params={params(tmp_path)}",
                             "+level_dbm0=0", "+freq_hz=810", "+frames=300", "+seed=3", f"+out={out}"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = out.read_text().splitlines()
    assert len(lines) == 300
    units = [float(line.split()[0]) for line in lines]
    assert max(units) > 5000 and min(units) < -5000
    for line, value in zip(lines, units):
        assert int(line.split()[1], 16) == g711.encode(value), line


def idle(benches, tmp_path, parameter_file, shift=0.0, frames=40, seed=1):
    """(characters, trim after calibration) of a zero-input run."""
    out = tmp_path / "idle.txt"
    result = subprocess.run(["vvp", "-n", str(benches["idle_tb"]), f"+params={parameter_file}",
                             f"+offset_shift={shift!r}", f"+frames={frames}", f"+seed={seed}", f"+out={out}"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = out.read_text().splitlines()
    assert len(lines) == frames
    units, characters = gain.read_record(out, frames)
    assert not any(units)
    trim = re.search(r"^idle_tb: trim (\d+), held residue \S+ mV$", result.stdout, re.M)
    assert trim, result.stdout
    return characters, int(trim.group(1))


def test_idle_ideal_codes_zero(benches, tmp_path):
    characters, trim = idle(benches, tmp_path, params(tmp_path))
    assert trim == 256
    assert all(g711.decode(character) == 0 for character in characters)
    assert cmessage.idle_record_dbrnc0(characters) == -math.inf


def test_idle_offset_shift_is_trimmed(benches, tmp_path):
    # +1 mV against -0.05 mV a code moves the calibrated trim by 20 codes and
    # leaves zero input coding zero
    characters, trim = idle(benches, tmp_path, params(tmp_path), shift=1e-3)
    assert trim == 276
    assert all(g711.decode(character) == 0 for character in characters)


def test_idle_ktc_reaches_the_held_sample(benches, tmp_path):
    # 0.15 mV rms of kT/C alone, two units, puts many frames on the first step;
    # the sign comes from tracking decisions, which see none of it
    characters, _ = idle(benches, tmp_path, params(tmp_path, ktc="1.5e-4"), frames=200)
    assert sum(g711.decode(character) != 0 for character in characters) > 20
    assert len({character & 0x80 for character in characters}) == 1


def test_idle_needs_a_shift(benches, tmp_path):
    result = subprocess.run(["vvp", "-n", str(benches["idle_tb"]), f"+params={params(tmp_path)}", "+frames=4",
                             "+seed=1", f"+out={tmp_path / 'idle.txt'}"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no +offset_shift=V" in result.stdout + result.stderr


# STEP AROUND R7
# One frame after calibration whose input steps from one level to another at a
# given time from R7; the step comes 1 ns late so that it never meets an event.
STEP_TB = """// Step testbench of the dromu model: one frame whose input steps near R7.
`timescale 1ns / 1ps

module step_tb;

  localparam real CLOCK_NS = 7812.5;
  localparam real UNIT_V = 0.6 / 8159.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  real        vin = 0.0;
  real        before_units;
  real        after_units;
  real        step_ns;
  logic [7:0] code;
  logic       valid;
  logic       ready;
  logic [8:0] trim;

  dromu_model dut (.clk(clk), .rst_n(rst_n), .vin(vin), .ovr_en(1'b0), .ovr_code(8'h00), .trim_ld(1'b0),
                   .trim_in(9'd0), .code(code), .valid(valid), .ready(ready), .trim(trim));

  initial begin
    if (!$value$plusargs("before=%f", before_units) || !$value$plusargs("after=%f", after_units)
        || !$value$plusargs("step_ns=%f", step_ns))
      $fatal(1, "step_tb: no +before=U, +after=U or +step_ns=T");
    vin = before_units * UNIT_V;
  end

  initial begin
    #(CLOCK_NS / 2.0);
    forever begin
      clk = 1'b1;
      #(CLOCK_NS / 2.0);
      clk = 1'b0;
      #(CLOCK_NS / 2.0);
    end
  end

  initial begin
    #105 rst_n = 1'b0;
    #900 rst_n = 1'b1;
  end

  always @(posedge clk)
    if (ready && dut.ctrl.run && dut.ctrl.phase == 4'd6)
      vin <= #(CLOCK_NS + step_ns + 1.0) after_units * UNIT_V;

  always @(posedge clk)
    if (ready && valid) begin
      $display("step_tb: code %02x, held input %.4f units, conflicts %0d", code, dut.held_input / UNIT_V,
               dut.conflicts);
      $finish;
    end

endmodule
"""


@pytest.fixture(scope="module")
def step_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("step")
    (folder / "step_tb.sv").write_text(STEP_TB)
    built = folder / "step_tb.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(built), str(folder / "step_tb.sv"), *MODEL],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return built


def step(step_bench, parameter_file, before, after, step_ns):
    """(character, held input in units) of the frame with the step."""
    result = subprocess.run(["vvp", "-n", str(step_bench), f"+params={parameter_file}", f"+before={before!r}",
                             f"+after={after!r}", f"+step_ns={step_ns!r}"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    found = re.search(r"^step_tb: code ([0-9a-f]{2}), held input (\S+) units, conflicts (\d+)$", result.stdout, re.M)
    assert found, result.stdout
    assert found.group(3) == "0"
    return int(found.group(1), 16), float(found.group(2))


@pytest.mark.parametrize("open_delay, held, character", [
    ("3e-6", -20.0, g711.character(True, 0)),
    ("2e-8", 20.0, g711.encode(20.0)),
])
def test_crossing_after_r7(step_bench, tmp_path, open_delay, held, character):
    # the input falls through zero 1 us after R7: a late opening holds the new
    # sign, which the check at R8 codes as zero of the old one
    parameter_file = params(tmp_path, open_delay=open_delay)
    assert step(step_bench, parameter_file, 20.0, -20.0, 1000.0) == (character, pytest.approx(held))


@pytest.mark.parametrize("before, after, coded", [
    (20.0, -20.0, -20.0 + 8.16),
    (-20.0, 20.0, 20.0 - 4.08),
    (-20.0, -20.0, -20.0),
    (20.0, 20.0, 20.0),
])
def test_flip_shift_after_a_move_at_r7(step_bench, tmp_path, before, after, coded):
    # a step between R6 and R7 moves the rest at R7; the shift of that
    # direction (0.6 mV, 8.16 units, to the negative side; -0.3 mV, 4.08 units,
    # to the positive side) then goes on the held top, and a frame that rests
    # on one side throughout carries none
    parameter_file = params(tmp_path, flip_shift_negative="6e-4", flip_shift_positive="-3e-4")
    character, held = step(step_bench, parameter_file, before, after, -1000.0)
    assert held == pytest.approx(after)
    assert character == g711.encode(coded)
