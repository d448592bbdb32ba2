import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, "tools"))

from frames import load, toggle_mv, value_at  # noqa: E402

FRAMES = 6

trace = load(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "cal.dat"))
vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))

end = trace["time"][-1]
trim = sum((value_at(trace, f"v(t{bit})", end) > vdd / 2) << bit for bit in range(6))
print(f"trim_code = {trim}")

offset, negative, positive = toggle_mv(trace, vdd, FRAMES)
for millivolts in sorted(negative + positive):
    print(f"input {millivolts:+.4f} mV: {'positive' if millivolts in positive else 'negative'}")
if offset is None:
    sys.exit("the sign bit did not toggle within the search range")
print(f"offset_mv = {offset:.4f}")
