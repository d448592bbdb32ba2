import os
import sys

from frames import frames, load, value_at, g711

SAMPLE_DELAY_S = 0.6e-6
FRAMES = 16
SEARCH_MV = 0.8

trace = load(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "cal.dat"))
vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))

negative = []
positive = []
for frame, when, units, character in frames(trace, vdd, SAMPLE_DELAY_S, FRAMES):
    millivolts = g711.units_to_mv(units)
    (positive if character & 0x80 else negative).append(millivolts)
    print(f"frame {frame:2d}: input {millivolts:+.4f} mV, code 0x{character:02X}")

end = trace["time"][-1]
trim = sum((value_at(trace, f"v(t{bit})", end) > vdd / 2) << bit for bit in range(6))
print(f"trim_code = {trim}")

# the sign bit toggles between the highest input coded negative and the lowest coded positive
if not positive:
    offset = SEARCH_MV
elif not negative:
    offset = -SEARCH_MV
else:
    offset = (max(negative) + min(positive)) / 2
    if max(negative) > min(positive):
        print(f"sign not monotonic: {max(negative):+.4f} mV coded negative, "
              f"{min(positive):+.4f} mV coded positive", file=sys.stderr)
print(f"offset_mv = {offset:.4f}")
