import os

from frames import load, worst_miss

SAMPLE_DELAY_S = 0.6e-6
FRAMES = 8

trace = load(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "tone.dat"))
vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))

worst = worst_miss(trace, vdd, SAMPLE_DELAY_S, FRAMES)
print(f"samples = {FRAMES}")
print(f"worst_miss = {worst:.4f}")
