import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, "tools"))

import g711  # noqa: E402
from frames import frames, load, value_at  # noqa: E402

FRAMES = 6
HELD_AFTER_S = 1e-6

trace = load(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "idle.dat"))
vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))

# The held top against the input, beside the count, shows the mismatch acting.
nonzero = 0
held = []
for frame, when, units, character in frames(trace, vdd, FRAMES):
    decoded = g711.decode(character)
    nonzero += decoded != 0
    after = when + HELD_AFTER_S
    held.append((value_at(trace, "v(xdut.top)", after) - value_at(trace, "v(vin_s)", after)) * 1e6)
    print(f"frame {frame} at {when * 1e3:.4f} ms: input {units:+.2f} units, code 0x{character:02X}, "
          f"decoded {decoded:+.0f} units, held top {held[-1]:+.1f} uV")
print(f"idle_nonzero = {nonzero}")
print(f"held_top_uv = {max(held, key=abs):.2f}")
