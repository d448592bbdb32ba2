import os
import sys

import numpy as np

from frames import load

BAND = 0.01
FINAL_WINDOW_S = 20e-6

trace = load(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "startup.dat"))
time = trace["time"]
late = time >= time[-1] - FINAL_WINDOW_S

worst = 0.0
for name in ("v(agnd)", "v(ntail)", "v(itrim)", "v(iamp)", "i(vdd)"):
    values = trace[name]
    final = float(np.mean(values[late]))
    if final == 0:
        sys.exit(f"{name} is zero at the end of the run")
    outside = np.abs(values - final) > BAND * abs(final)
    settle = float(time[np.nonzero(outside)[0][-1]]) if outside.any() else 0.0
    if settle > time[-1] - FINAL_WINDOW_S:
        print(f"{name} still moving at the end of the run", file=sys.stderr)
        settle = time[-1]
    print(f"{name}: final {final:.5g}, within 1% after {settle * 1e6:.1f} us")
    worst = max(worst, settle)

print(f"settle_us = {worst * 1e6:.2f}")
