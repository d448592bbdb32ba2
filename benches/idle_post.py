import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, "tools"))

import g711  # noqa: E402
from frames import frames, load  # noqa: E402

FRAMES = 6

trace = load(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "idle.dat"))
vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))

nonzero = 0
for frame, when, units, character in frames(trace, vdd, FRAMES):
    decoded = g711.decode(character)
    nonzero += decoded != 0
    print(f"frame {frame} at {when * 1e3:.4f} ms: input {units:+.2f} units, code 0x{character:02X}, "
          f"decoded {decoded:+.0f} units")
print(f"idle_nonzero = {nonzero}")
