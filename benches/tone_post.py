import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, "tools"))

from frames import load, worst_miss  # noqa: E402

FRAMES = 8

trace = load(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "tone.dat"))
vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))

worst = worst_miss(trace, vdd, FRAMES)
print(f"samples = {FRAMES}")
print(f"worst_miss = {worst:.4f}")
