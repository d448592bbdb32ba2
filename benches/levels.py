"""Decision levels: the DAC output on top at every forced code of every segment
and polarity plus the calibrated offset from a sign-toggle search, both on
transistors, then the extractor in tools/levels.py. Last, the real-number
model with parameters from block runs at the corner steps the same codes, and
its levels are compared with the transistors' one by one."""
import os
import re
import subprocess
import sys

import model_params
from decks import check_openings, deck, finish, header, opening_steps, pins, simulate, solver_setting, start, strobe_search
from frames import CLOCK_S, READY_EDGE, ROOT, SIGN_SEARCH_CLOCKS, g711, sign_toggle_mv, value_at
from icarus import build, run as run_tool
from levels_deck import SLOTS, frame_codes, slot_end, sources

import levels

FIRST_MOVE_V = 0.256e-3
LOADED_READY_EDGE = 24
SETTLE_MARGIN_S = 50e-9
FORCED_FRAMES = 16
CAL_FIRST_EDGE = 24        # the first vote's tracking clock
CAL_VOTES = 39

run_dir = os.environ["SIGNOFF_DIR"]
vdd = float(os.environ["SIGNOFF_VDD"])

# DAC OUTPUT AT EACH FORCED CODE
# The longest run starts first, beside the offset search and the model's block
# runs. The trim is loaded at its reset code, since the array's levels do not
# depend on it.
forced_strobes = [(LOADED_READY_EDGE + 16 * frame + 7.5) * CLOCK_S for frame in range(FORCED_FRAMES)]
body = "\n".join([re.sub(r"^rovr.*$|^roc\d.*$", "", pins(256), flags=re.M),
                  sources(LOADED_READY_EDGE), "bsig vin_s 0 v=v(agnd)", opening_steps(forced_strobes)])
stop = (LOADED_READY_EDGE + 16 * FORCED_FRAMES + 0.5) * CLOCK_S
forced_deck = deck("dromu levels: forced codes", header(), "dromu", body, stop, "forced.dat",
                   ["agnd", "xdut.top", "ready", "xdut.xsample.series_off"])

# CALIBRATED OFFSET
# The calibration votes open the switch as R7 does, so they are stepped too.
offset_strobes = ([(CAL_FIRST_EDGE + 2 * vote + 0.5) * CLOCK_S for vote in range(CAL_VOTES)]
                  + [(READY_EDGE + 16 * frame + 7.5) * CLOCK_S for frame in range(2)])
body = pins() + "\nvlevel level 0 dc 0\nbsig vin_s 0 v=v(agnd)+v(level)\n" + opening_steps(offset_strobes) + "\n"
stop = (READY_EDGE + SIGN_SEARCH_CLOCKS) * CLOCK_S
stops, moves = strobe_search(READY_EDGE, FIRST_MOVE_V, vdd)
offset_deck = deck("dromu levels: calibration and sign-toggle search", header(), "dromu_cal", body, stop,
                   "offset.dat", ["xdut.cmp", "xdut.top", "vin_s", "agnd", "valid", "ready", "code7",
                                  "xdut.xsample.series_off"],
                   stops, moves)
# The offset and the forced levels are added, so each opening of both decks
# must be stepped the same way.
if solver_setting(offset_deck) != solver_setting(forced_deck):
    sys.exit(f"the offset deck runs with {solver_setting(offset_deck)} and the forced deck with "
             f"{solver_setting(forced_deck)}, so their levels cannot be combined")
forced = start("forced", forced_deck)
trace = simulate("offset", offset_deck)
check_openings(trace, offset_strobes, vdd)
offset_mv, _, _ = sign_toggle_mv(trace, vdd, READY_EDGE)
if offset_mv is None:
    sys.exit("the sign bit did not toggle within the search range")
print(f"offset_mv = {offset_mv:.4f}")

# MODEL PARAMETERS
params_path = os.path.join(run_dir, "model.params")
model_params.extract(params_path)

# LEVEL RECORD
trace = finish(forced)
check_openings(trace, forced_strobes, vdd)
records = []
first_steps = []
first_levels = {}
for frame, (positive, segment) in enumerate(frame_codes()):
    for step in range(SLOTS):
        if segment == 0 and step == 0:
            continue
        when = slot_end(LOADED_READY_EDGE, frame, step) * CLOCK_S - SETTLE_MARGIN_S
        shift_mv = (value_at(trace, "v(agnd)", when) - value_at(trace, "v(xdut.top)", when)) * 1e3
        level_mv = shift_mv + offset_mv
        records.append(f"{'+' if positive else '-'} {segment} {step} {level_mv:.5f}")
        if segment == 0 and step == 1:
            first_steps.append(shift_mv if positive else -shift_mv)
            first_levels[positive] = level_mv if positive else -level_mv

# The DAC's own first step, from the sign boundary, averaged over the two
# polarities so that a shift common to both (offset, pedestal) drops out.
print(f"first_step_units = {g711.mv_to_units(sum(first_steps) / len(first_steps)):.4f}")

# Each polarity's first level from zero input, offset included, which decides
# whether zero input codes zero.
print(f"first_positive_units = {g711.mv_to_units(first_levels[True]):.4f}")
print(f"first_negative_units = {g711.mv_to_units(first_levels[False]):.4f}")

record_path = os.path.join(run_dir, "levels.txt")
with open(record_path, "w") as handle:
    handle.write("\n".join(records) + "\n")
result = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "levels.py"), record_path],
                        capture_output=True, text=True)
sys.stdout.write(result.stdout)
sys.stderr.write(result.stderr)
if result.returncode != 0:
    sys.exit(result.returncode)

# MODEL LEVELS
bench = build(run_dir, "levels_compile", "levels_tb")
model_record = os.path.join(run_dir, "model_levels.txt")
run_tool(run_dir, "levels_model", ["vvp", bench, f"+params={params_path}", f"+out={model_record}"])
try:
    differences = levels.compare(levels.read_record(model_record), levels.read_record(record_path))
except levels.RecordError as error:
    sys.exit(f"model levels: {error}")
print(f"model_high_diff_step = {differences['high_diff_step']:.4f}")
print(f"model_low_diff_mv = {differences['low_diff_mv']:.4f}")
