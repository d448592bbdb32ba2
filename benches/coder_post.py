import os
import sys

import numpy as np

from frames import RESET_RELEASE_S, frames, load, g711

SAMPLE_DELAY_S = 0.6e-6
FRAMES = 16

trace = load(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "coder.dat"))
vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))

high = np.nonzero(trace["v(ready)"] > vdd / 2)[0]
if len(high) == 0:
    sys.exit("ready never rose")
print(f"ready_ms = {(trace['time'][high[0]] - RESET_RELEASE_S) * 1e3:.4f}")

worst = 0.0
for frame, when, units, character in frames(trace, vdd, SAMPLE_DELAY_S, FRAMES):
    miss = g711.miss(units, character)
    worst = max(worst, miss)
    print(f"frame {frame:2d}: input {units:9.2f} units, code 0x{character:02X}, "
          f"ideal 0x{g711.encode(units):02X}, miss {miss:.3f}")

print(f"worst_miss = {worst:.4f}")
