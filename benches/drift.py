"""Offset drift: the trim found by the start-up calibration at 25 C, loaded
through trim_ld and held at the corner's temperature, then a search for the
input where code7 toggles."""
import os
import re
import subprocess
import sys

from frames import CLOCK_S, READY_EDGE, ROOT, load, toggle_mv, value_at

SAMPLE_DELAY_S = 0.6e-6
LOADED_READY_EDGE = 24     # trim_ld skips the search
SEARCH_FRAMES = 8
FIRST_MOVE_V = 2.048e-3    # range +-4.1 mV
CAL_TEMP = 25
TRIM_PINS = ["t5", "t4", "t3", "t2", "t1", "t0"]
DUT = """xdut vin vref agnd clk rst_n ovr_en oc7 oc6 oc5 oc4 oc3 oc2 oc1 oc0 trim_ld ti5 ti4 ti3 ti2
+ ti1 ti0 code7 code6 code5 code4 code3 code2 code1 code0 valid ready t5 t4 t3 t2 t1 t0
+ vdd 0 dromu_cal"""

run_dir = os.environ["SIGNOFF_DIR"]
vdd = float(os.environ["SIGNOFF_VDD"])


def read(*path):
    with open(os.path.join(*path)) as handle:
        return handle.read().replace("$ROOT", ROOT)


def search(ready_edge, frames, first_move_v):
    """Control lines that stop after each frame's code and move the input
    half as far as before toward the sign boundary."""
    stops = [f"stop when time = {(ready_edge + 16 * (frame + 1) + 0.5) * CLOCK_S:.9g}"
             for frame in range(frames - 1)]
    return stops, [
        "let level = 0",
        f"let move = {first_move_v:g}",
        "let frame = 0",
        f"while frame < {frames - 1}",
        "  let sign = v(code7)[length(v(code7)) - 1]",
        f"  if sign > {vdd / 2:g}",
        "    let level = level - move",
        "  else",
        "    let level = level + move",
        "  end",
        "  alter vlevel dc = $&level",
        "  let move = move / 2",
        "  let frame = frame + 1",
        "  resume",
        "end",
    ]


def deck(title, header, body, stop_s, data, vectors, before=(), after=()):
    return "\n".join([
        title,
        header,
        read(os.environ["SIGNOFF_NETLIST"]),
        read(ROOT, "spice", "dromu.spice"),
        read(ROOT, "benches", "cal_core.spice"),
        read(ROOT, "benches", "harness.spice"),
        DUT,
        body,
        ".control",
        "set num_threads=1",
        "save " + " ".join(vectors),
        *before,
        f"tran 20n {stop_s:.6g} 0 1u",
        *after,
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data} " + " ".join(f"v({name})" for name in vectors),
        ".endc",
        ".end",
    ]) + "\n"


def simulate(name, text):
    path = os.path.join(run_dir, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=run_dir, capture_output=True, text=True)
    with open(os.path.join(run_dir, name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^error", result.stdout + result.stderr, re.M | re.I):
        sys.exit(f"{name}: ngspice failed, see {name}.log")
    return load(os.path.join(run_dir, name + ".dat"))


header = read(os.environ["SIGNOFF_HEADER"])
if not re.search(r"^\.temp ", header, re.M):
    sys.exit("the header sets no temperature")

# CALIBRATION AT 25 C
stop = (READY_EDGE + 2) * CLOCK_S
body = read(ROOT, "benches", "pins_idle.spice") + "bsig vin_s 0 v=v(agnd)\n"
trace = simulate("calibrate", deck("dromu drift: calibration at 25 C",
                                    re.sub(r"^\.temp .*$", f".temp {CAL_TEMP}", header, flags=re.M),
                                    body, stop, "calibrate.dat", ["ready"] + TRIM_PINS))
if value_at(trace, "v(ready)", stop) < vdd / 2:
    sys.exit("calibration at 25 C did not finish")
trim = sum((value_at(trace, f"v({pin})", stop) > vdd / 2) << (5 - i) for i, pin in enumerate(TRIM_PINS))
print(f"trim_code = {trim}")

# TRIM HELD AT THE CORNER'S TEMPERATURE
lines = [line for line in read(ROOT, "benches", "pins_idle.spice").splitlines()
         if not re.match(r"r(tld|ti\d) ", line)]
lines.append("vtld trim_ld 0 {vdd}")
lines += [f"vti{bit} ti{bit} 0 {'{vdd}' if trim >> bit & 1 else '0'}" for bit in range(5, -1, -1)]
lines += ["vlevel level 0 dc 0", "bsig vin_s 0 v=v(agnd)+v(level)"]
stop = (LOADED_READY_EDGE + 16 * SEARCH_FRAMES + 1) * CLOCK_S
vectors = ["vin", "agnd", "valid", "ready"] + [f"code{bit}" for bit in range(7, -1, -1)]
stops, moves = search(LOADED_READY_EDGE, SEARCH_FRAMES, FIRST_MOVE_V)
trace = simulate("held", deck(f"dromu drift: trim held at {os.environ['SIGNOFF_TEMP']} C",
                              header, "\n".join(lines), stop, "held.dat", vectors, stops, moves))
offset, _, _ = toggle_mv(trace, vdd, SAMPLE_DELAY_S, SEARCH_FRAMES, edges=LOADED_READY_EDGE)
if offset is None:
    sys.exit("the sign bit did not toggle within the search range")
print(f"offset_mv = {offset:.4f}")
