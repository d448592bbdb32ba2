import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, "tools"))

from frames import RESET_RELEASE_S, load, worst_miss  # noqa: E402

FRAMES = 16

trace = load(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "coder.dat"))
vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))

high = np.nonzero(trace["v(ready)"] > vdd / 2)[0]
if len(high) == 0:
    sys.exit("ready never rose")
print(f"ready_ms = {(trace['time'][high[0]] - RESET_RELEASE_S) * 1e3:.4f}")
print(f"worst_miss = {worst_miss(trace, vdd, FRAMES):.4f}")
