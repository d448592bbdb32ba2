import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, "tools"))

from frames import CLOCK_S, READY_EDGE, load, ready_edge, sign_toggle_mv, strobe_toggle_mv, value_at  # noqa: E402

RAW_FIRST_EDGE = 24       # trim_ld skips the search, frames start here
RAW_STROBES = 8
SECOND_RELEASE_S = 32.25 * CLOCK_S + 1.005e-6

trace = load(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "cal.dat"))
vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))

raw, negative, positive = strobe_toggle_mv(trace, vdd, RAW_FIRST_EDGE, RAW_STROBES)
for millivolts in sorted(negative + positive):
    print(f"trim 256: input {millivolts:+.4f} mV: {'positive' if millivolts in positive else 'negative'}")
if raw is None:
    sys.exit("at the reset code the decision did not toggle within the search range")
print(f"offset_raw_mv = {raw:.4f}")

end = trace["time"][-1]
trim = sum((value_at(trace, f"v(t{bit})", end) > vdd / 2) << bit for bit in range(9))
print(f"trim_code = {trim}")

offset, negative, positive = sign_toggle_mv(trace, vdd, ready_edge(READY_EDGE, SECOND_RELEASE_S))
for millivolts in sorted(negative + positive):
    print(f"input {millivolts:+.4f} mV: {'positive' if millivolts in positive else 'negative'}")
if offset is None:
    sys.exit("the sign bit did not toggle within the search range")
print(f"offset_mv = {offset:.4f}")
