"""Start-up calibration after the two events that can leave the sampling
switch's open latch set: a supply ramp with the latch tilted set (power_up),
and a reset 0.8 us after the opening of a running frame whose input sits
0.3 V above AGND (reset). Each is followed by a sign-toggle search over one frame's tracking strobes."""
import os
import re
import sys

from decks import deck, header, pins, simulate, strobe_search
from frames import CLOCK_S, READY_EDGE, SIGN_SEARCH_CLOCKS, ready_edge, sign_toggle_mv, value_at

FIRST_MOVE_V = 0.256e-3
RAMP_S = 20e-6
POWER_UP_RELEASE_S = 30.005e-6
LOADED_READY_EDGE = 24
OPENING_S = 0.6e-6
CUT_AFTER_OPENING_S = 0.8e-6
PRELOAD_V = 0.3
TRIM_PINS = ["t8", "t7", "t6", "t5", "t4", "t3", "t2", "t1", "t0"]
CODE_PINS = [f"code{bit}" for bit in range(7, -1, -1)]

case = sys.argv[1] if len(sys.argv) == 2 else ""
vdd = float(os.environ["SIGNOFF_VDD"])

# EVENT
if case == "power_up":
    release = POWER_UP_RELEASE_S
    power = "\n".join([
        "* SUPPLY RAMP, RESET HELD UNTIL THE SUPPLY IS UP",
        f"vdd vdd 0 pwl(0 0 {RAMP_S:g} {{vdd}})",
        f"vrst rst_s 0 pwl(0 0 {release - 5e-9:.9g} 0 {release:.9g} {{vdd}})",
        "rrst rst_s rst_n 1k",
        "* The slower node of the open latch makes it power up set.",
        "ctilt xdut.xsample.opened_n 0 50f",
    ])
    body = pins() + "\nvlevel level 0 dc 0\nbsig vin_s 0 v=v(agnd)+v(level)\n"
elif case == "reset":
    strobe = (ready_edge(LOADED_READY_EDGE) + 7 + 16 + 0.5) * CLOCK_S
    cut = strobe + OPENING_S + CUT_AFTER_OPENING_S
    release = cut + 1.005e-6
    power = "\n".join([
        "* SUPPLY, POWER-ON RESET AND A RESET IN THE SECOND FRAME'S HOLD",
        "vdd vdd 0 {vdd}",
        f"vrst rst_s 0 pwl(0 {{vdd}} 0.1u {{vdd}} 0.105u 0 1u 0 1.005u {{vdd}} {cut:.9g} {{vdd}}"
        f" {cut + 5e-9:.9g} 0 {cut + 1e-6:.9g} 0 {release:.9g} {{vdd}})",
        "rrst rst_s rst_n 1k",
    ])
    # trim loaded for the frames before the reset, calibration after it
    static = re.sub(r"^vtld .*$", f"vtld trim_ld 0 pwl(0 {{vdd}} {cut:.9g} {{vdd}} {cut + 5e-9:.9g} 0)",
                    pins(256), flags=re.M)
    body = "\n".join([static, "vlevel level 0 dc 0",
                      f"vpreload preload 0 pwl(0 {PRELOAD_V} {cut:.9g} {PRELOAD_V} {cut + 1e-6:.9g} 0)",
                      "bsig vin_s 0 v=v(agnd)+v(level)+v(preload)"])
else:
    sys.exit("usage: cal_events.py power_up|reset")

# CALIBRATION AND SEARCH
ready = ready_edge(READY_EDGE, release)
stop = (ready + SIGN_SEARCH_CLOCKS) * CLOCK_S
stops, moves = strobe_search(ready, FIRST_MOVE_V, vdd)
vectors = ["xdut.cmp", "xdut.xsample.series_off", "xdut.xsample.opened", "xdut.top", "vin_s", "agnd", "valid", "ready"] \
    + CODE_PINS + TRIM_PINS
trace = simulate(case, deck(f"dromu calibration after {case.replace('_', ' ')}", header(), "dromu_cal",
                            body, stop, f"{case}.dat", vectors, stops, moves, power=power,
                            uic=case == "power_up"))

calibrated = (ready + 1) * CLOCK_S
if value_at(trace, "v(ready)", calibrated) < vdd / 2:
    sys.exit("ready did not rise 102 clocks after the reset's release")
trim = sum((value_at(trace, f"v({pin})", calibrated) > vdd / 2) << (8 - i) for i, pin in enumerate(TRIM_PINS))
print(f"trim_code = {trim}")
offset, negative, positive = sign_toggle_mv(trace, vdd, ready)
for millivolts in sorted(negative + positive):
    print(f"input {millivolts:+.4f} mV: {'positive' if millivolts in positive else 'negative'}")
if offset is None:
    sys.exit("the sign bit did not toggle within the search range")
print(f"offset_mv = {offset:.4f}")
