"""Offset drift: the trim found by the start-up calibration at 25 C, loaded
through trim_ld and held at the corner's temperature, then a search for the
input where the sign decision toggles over one frame's tracking strobes,
checked against the frame's sign bit."""
import os
import sys

from decks import deck, header, pins, simulate, strobe_search
from frames import CLOCK_S, READY_EDGE, SIGN_SEARCH_CLOCKS, sign_toggle_mv, value_at

LOADED_READY_EDGE = 24     # trim_ld skips the search
FIRST_MOVE_V = 2.048e-3    # range +-4.1 mV, 0.016 mV bracket
CAL_TEMP = 25
TRIM_PINS = ["t8", "t7", "t6", "t5", "t4", "t3", "t2", "t1", "t0"]

vdd = float(os.environ["SIGNOFF_VDD"])

# CALIBRATION AT 25 C
stop = (READY_EDGE + 2) * CLOCK_S
body = pins() + "\nbsig vin_s 0 v=v(agnd)\n"
trace = simulate("calibrate", deck("dromu drift: calibration at 25 C", header(CAL_TEMP), "dromu_cal",
                                    body, stop, "calibrate.dat", ["ready"] + TRIM_PINS, bypass=True))
if value_at(trace, "v(ready)", stop) < vdd / 2:
    sys.exit("calibration at 25 C did not finish")
trim = sum((value_at(trace, f"v({pin})", stop) > vdd / 2) << (8 - i) for i, pin in enumerate(TRIM_PINS))
print(f"trim_code = {trim}")

# TRIM HELD AT THE CORNER'S TEMPERATURE
body = pins(trim) + "\nvlevel level 0 dc 0\nbsig vin_s 0 v=v(agnd)+v(level)\n"
stop = (LOADED_READY_EDGE + SIGN_SEARCH_CLOCKS) * CLOCK_S
stops, moves = strobe_search(LOADED_READY_EDGE, FIRST_MOVE_V, vdd)
trace = simulate("held", deck(f"dromu drift: trim held at {os.environ['SIGNOFF_TEMP']} C", header(),
                              "dromu_cal", body, stop, "held.dat",
                              ["xdut.cmp", "xdut.top", "vin_s", "agnd", "valid", "ready", "code7"], stops, moves,
                              bypass=True))
offset, _, _ = sign_toggle_mv(trace, vdd, LOADED_READY_EDGE)
if offset is None:
    sys.exit("the sign bit did not toggle within the search range")
print(f"offset_mv = {offset:.4f}")
