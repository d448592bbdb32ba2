"""Offset drift: the trim found by the start-up calibration at 25 C, loaded
through trim_ld and held at the corner's temperature, then a sign-toggle search."""
import os
import re
import subprocess
import sys

from frames import CLOCK_S, READY_EDGE, ROOT, load, toggle_mv, value_at

SAMPLE_DELAY_S = 0.6e-6
LOADED_READY_EDGE = 24     # trim_ld skips the search
SEARCH_FRAMES = 16
SEARCH_START_MV = -2.25
SEARCH_STEP_MV = 0.3
CAL_TEMP = 25

run_dir = os.environ["SIGNOFF_DIR"]
vdd = float(os.environ["SIGNOFF_VDD"])


def read(path):
    with open(path) as handle:
        return handle.read()


def deck(title, header, body, stop_s, data, vectors):
    return "\n".join([
        title,
        header,
        read(os.environ["SIGNOFF_NETLIST"]),
        read(os.path.join(ROOT, "spice", "dromu.spice")).replace("$ROOT", ROOT),
        read(os.path.join(ROOT, "benches", "harness.spice")),
        body,
        ".control",
        "set num_threads=1",
        "save " + " ".join(vectors),
        f"tran 20n {stop_s:.6g} 0 200n",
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
    if result.returncode != 0 or "error" in result.stderr.lower():
        sys.exit(f"{name}: ngspice failed, see {name}.log")
    return load(os.path.join(run_dir, name + ".dat"))


header = read(os.environ["SIGNOFF_HEADER"])
if not re.search(r"^\.temp ", header, re.M):
    sys.exit("the header sets no temperature")
pins = ["t5", "t4", "t3", "t2", "t1", "t0"]

# CALIBRATION AT 25 C
idle = read(os.path.join(ROOT, "benches", "pins_idle.spice"))
body = idle + "bsig vin_s 0 v=v(agnd)\n"
stop = (READY_EDGE + 2) * CLOCK_S
trace = simulate("calibrate", deck("dromu drift: calibration at 25 C",
                                    re.sub(r"^\.temp .*$", f".temp {CAL_TEMP}", header, flags=re.M),
                                    body, stop, "calibrate.dat", ["ready"] + pins))
if value_at(trace, "v(ready)", stop) < vdd / 2:
    sys.exit("calibration at 25 C did not finish")
trim = sum((value_at(trace, f"v({pin})", stop) > vdd / 2) << (5 - i) for i, pin in enumerate(pins))
print(f"trim_code = {trim}")

# TRIM HELD AT THE CORNER'S TEMPERATURE
lines = [idle.split("rtld")[0], "vtld trim_ld 0 {vdd}"]
for bit in range(5, -1, -1):
    level = "{vdd}" if trim >> bit & 1 else "0"
    lines.append(f"vti{bit} ti{bit} 0 {level}")
points = ["0 0"]
for frame in range(SEARCH_FRAMES):
    value = (SEARCH_START_MV + SEARCH_STEP_MV * frame) * 1e-3
    when = (LOADED_READY_EDGE + 8.5 + 16 * (frame - 1)) * CLOCK_S if frame else 1.1e-6
    points += [f"{when:.6g} {points[-1].split()[-1]}", f"{when + 1e-6:.6g} {value:.6g}"]
lines += ["vlevel level 0 pwl(" + " ".join(points) + ")", "bsig vin_s 0 v=v(agnd)+v(level)"]
stop = (LOADED_READY_EDGE + 16 * (SEARCH_FRAMES + 1)) * CLOCK_S
vectors = ["vin", "agnd", "valid", "ready"] + [f"code{bit}" for bit in range(7, -1, -1)]
trace = simulate("held", deck(f"dromu drift: trim held at {os.environ['SIGNOFF_TEMP']} C",
                              header, "\n".join(lines), stop, "held.dat", vectors))
offset, _, _ = toggle_mv(trace, vdd, SAMPLE_DELAY_S, SEARCH_FRAMES, edges=LOADED_READY_EDGE)
if offset is None:
    sys.exit("the sign bit did not toggle within the search range")
print(f"offset_mv = {offset:.4f}")
