import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, "tools"))

from frames import load  # noqa: E402
from settling import slowest  # noqa: E402

BAND = 0.01
FINAL_WINDOW_S = 20e-6

trace = load(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "startup.dat"))
worst = slowest(trace, ("v(agnd)", "v(ntail)", "v(itrim)", "v(iamp)", "i(vdd)"), BAND, FINAL_WINDOW_S)
print(f"settle_us = {worst * 1e6:.2f}")
