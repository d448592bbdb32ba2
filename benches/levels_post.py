import os
import subprocess
import sys

from frames import CLOCK_S, ROOT, load, ready_edge, toggle_mv, value_at
from levels_deck import FORCED_FRAMES, SEARCH_FRAMES, SLOTS, frame_codes

SAMPLE_DELAY_S = 0.6e-6
SETTLE_MARGIN_S = 50e-9

run_dir = os.environ.get("SIGNOFF_DIR", ".")
trace = load(os.path.join(run_dir, "levels.dat"))
vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))

# CALIBRATED OFFSET: where the sign bit toggles
offset_mv, _, _ = toggle_mv(trace, vdd, SAMPLE_DELAY_S, SEARCH_FRAMES, first=FORCED_FRAMES)
if offset_mv is None:
    sys.exit("the sign bit did not toggle within the search range")
print(f"offset_mv = {offset_mv:.4f}")

# DAC OUTPUT AT EACH FORCED CODE
records = []
for frame, (is_positive, segment) in enumerate(frame_codes()):
    start = ready_edge() + 16 * frame
    for step in range(SLOTS):
        if segment == 0 and step == 0:
            continue
        when = (start + 9 + 7 * (step + 1) / SLOTS) * CLOCK_S - SETTLE_MARGIN_S
        shift_mv = (value_at(trace, "v(agnd)", when) - value_at(trace, "v(xdut.top)", when)) * 1e3
        records.append(f"{'+' if is_positive else '-'} {segment} {step} {shift_mv + offset_mv:.5f}")

record_path = os.path.join(run_dir, "levels.txt")
with open(record_path, "w") as handle:
    handle.write("\n".join(records) + "\n")

result = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "levels.py"), record_path],
                        capture_output=True, text=True)
sys.stdout.write(result.stdout)
sys.stderr.write(result.stderr)
sys.exit(result.returncode)
