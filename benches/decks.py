"""Decks that a command bench writes and runs itself: the kit and the cells
from signoff, the hierarchy and the bench's harness from the project."""
import atexit
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, "tools"))

from frames import CLOCK_S, OPEN_NODE, ROOT, SIGN_SEARCH_STROBES, load  # noqa: E402

DUT = """xdut vin vref agnd clk rst_n ovr_en oc7 oc6 oc5 oc4 oc3 oc2 oc1 oc0 trim_ld ti8 ti7 ti6 ti5
+ ti4 ti3 ti2 ti1 ti0 code7 code6 code5 code4 code3 code2 code1 code0 valid ready t8 t7 t6 t5 t4 t3 t2 t1 t0
+ vdd 0 {top}"""


def read(*path):
    with open(os.path.join(*path)) as handle:
        return handle.read().replace("$ROOT", ROOT)


def header(temp=None):
    text = read(os.environ["SIGNOFF_HEADER"])
    if not re.search(r"^\.temp ", text, re.M):
        sys.exit("the header sets no temperature")
    if temp is not None:
        text = re.sub(r"^\.temp .*$", f".temp {temp}", text, flags=re.M)
    return text


def pins(trim=None):
    """Static pins: forced code off, and the trim either searched or loaded."""
    lines = read(ROOT, "benches", "pins_idle.spice").splitlines()
    if trim is None:
        return "\n".join(lines)
    lines = [line for line in lines if not re.match(r"r(tld|ti\d) ", line)]
    lines.append("vtld trim_ld 0 {vdd}")
    lines += [f"vti{bit} ti{bit} 0 {'{vdd}' if trim >> bit & 1 else '0'}" for bit in range(8, -1, -1)]
    return "\n".join(lines)


def strobe_search(first_edge, first_move_v, vdd):
    """Control lines that stop after each deciding strobe of the sign search
    (frames.SIGN_SEARCH_STROBES, counted from the rising edge after falling edge
    first_edge) and move the input half as far as before toward the sign
    boundary; the comparator holds each decision until the next strobe."""
    stops = [f"stop when time = {(first_edge + strobe + 1 + 0.1) * CLOCK_S:.9g}"
             for strobe in SIGN_SEARCH_STROBES[:-1]]
    return stops, [
        "let level = 0",
        f"let move = {first_move_v:g}",
        "let step = 1",
        f"while step < {len(SIGN_SEARCH_STROBES)}",
        "  let decision = v(xdut.cmp)[length(v(xdut.cmp)) - 1]",
        f"  if decision > {vdd / 2:g}",
        "    let level = level - move",
        "  else",
        "    let level = level + move",
        "  end",
        "  alter vlevel dc = $&level",
        "  let move = move / 2",
        "  let step = step + 1",
        "  resume",
        "end",
    ]


def deck(title, head, top, body, stop_s, data, vectors, before=(), after=(), power=None, uic=False,
         bypass=False, options=(), hierarchy=None):
    """A whole deck; power replaces the steady supply and power-on reset. Device
    bypass is for the offset searches alone, where it was shown to keep the trim
    codes and the offset (signoff/dromu.toml). options are extra .options lines,
    and hierarchy replaces the text of spice/dromu.spice."""
    includes = [hierarchy if hierarchy is not None else read(ROOT, "spice", "dromu.spice")]
    if top == "dromu_cal":
        includes.append(read(ROOT, "benches", "cal_core.spice"))
    return "\n".join([
        title,
        head,
        read(os.environ["SIGNOFF_NETLIST"]),
        *includes,
        read(ROOT, "benches", "harness.spice"),
        power if power is not None else read(ROOT, "benches", "power_on.spice"),
        DUT.format(top=top),
        body,
        ".options bypass=1" if bypass else "",
        *options,
        ".control",
        "set num_threads=1",
        "save " + " ".join(vectors),
        *before,
        f"tran 20n {stop_s:.6g} 0 1u" + (" uic" if uic else ""),
        *after,
        "rusage all",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data} " + " ".join(f"v({name})" for name in vectors),
        ".endc",
        ".end",
    ]) + "\n"


# OPENINGS
# The top plate floats on 26 pF once the sampling switch opens, and microvolts
# on it lie far inside the solver's charge tolerance, so a long step across an
# opening leaves the held sample wherever the step lands. A source whose
# corners are breakpoints every 10 ns from 0.2 to 1.2 us after the strobe
# resolves it (doc/simulation.rst). Decks whose held microvolts count step
# every opening this way.
OPENING_FROM_S = 0.2e-6
OPENING_TO_S = 1.2e-6
OPENING_STEP_S = 10e-9


def opening_steps(strobes):
    """Breakpoint source for the openings that follow the strobes (s)."""
    count = int(round((OPENING_TO_S - OPENING_FROM_S) / OPENING_STEP_S))
    corners = [strobe + OPENING_FROM_S + index * OPENING_STEP_S for strobe in sorted(strobes)
               for index in range(count + 1)]
    lines = ["* breakpoints across each opening", "vsteps steps 0 pwl("]
    for first in range(0, len(corners), 8):
        lines.append("+ " + " ".join(f"{when:.10g} 0" for when in corners[first:first + 8]))
    lines += ["+ )", "rsteps steps 0 1meg"]
    return "\n".join(lines)


def check_openings(trace, strobes, vdd):
    """Fails unless every opening of the run lies inside a stepped window."""
    if OPEN_NODE not in trace:
        sys.exit(f"the run saved no {OPEN_NODE}, so its openings cannot be checked")
    level = trace[OPEN_NODE] > vdd / 2
    rises = trace["time"][1:][level[1:] & ~level[:-1]]
    windows = [(strobe + OPENING_FROM_S, strobe + OPENING_TO_S) for strobe in strobes]
    for when in rises:
        if not any(begin < when < end for begin, end in windows):
            sys.exit(f"the sampling switch opened at {when:.6e} s, outside every stepped window")
    if len(rises) < len(windows):
        sys.exit(f"{len(rises)} openings against {len(windows)} stepped windows")


def solver_setting(text):
    """The .options lines of a deck and whether its openings are stepped, which
    decide how the solver steps across each opening of the sampling switch."""
    options = sorted(line.strip() for line in text.splitlines() if line.strip().lower().startswith(".options"))
    return options + ["openings stepped" if "vsteps steps 0 pwl(" in text else "openings not stepped"]


def start(name, text):
    """Starts ngspice on a deck in the background; finish() waits for it."""
    run_dir = os.environ["SIGNOFF_DIR"]
    path = os.path.join(run_dir, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    log = open(os.path.join(run_dir, name + ".log"), "w")
    process = subprocess.Popen(["ngspice", "-b", path], cwd=run_dir, stdout=log, stderr=subprocess.STDOUT)
    # a bench that stops on an error must not leave this run behind
    atexit.register(process.kill)
    return name, process, log


def finish(started):
    name, process, log = started
    process.wait()
    log.close()
    run_dir = os.environ["SIGNOFF_DIR"]
    with open(os.path.join(run_dir, name + ".log")) as handle:
        text = handle.read()
    if process.returncode != 0 or re.search(r"^error", text, re.M | re.I):
        sys.exit(f"{name}: ngspice failed, see {name}.log")
    return load(os.path.join(run_dir, name + ".dat"))


def simulate(name, text):
    return finish(start(name, text))
