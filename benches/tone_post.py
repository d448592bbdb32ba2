import os
import sys

from frames import frames, load, g711

SAMPLE_DELAY_S = 0.6e-6
FRAMES = 8

trace = load(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "tone.dat"))
vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))

worst = 0.0
for frame, when, units, character in frames(trace, vdd, SAMPLE_DELAY_S, FRAMES):
    miss = g711.miss(units, character)
    worst = max(worst, miss)
    print(f"frame {frame:2d} at {when * 1e3:.4f} ms: input {units:9.2f} units, "
          f"code 0x{character:02X}, ideal 0x{g711.encode(units):02X}, miss {miss:.3f}")

print(f"samples = {FRAMES}")
print(f"worst_miss = {worst:.4f}")
