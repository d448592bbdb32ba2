"""Parameters of the real-number model from block runs at the corner, written
to model.params in the run folder (or the path given)."""
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from decks import OPENING_FROM_S, OPENING_TO_S, header, opening_steps, read
from frames import CLOCK_S, ROOT

NAMES = (["vref"] + [f"c{bit}" for bit in range(8)] + ["c_bias", "c_top"] + [f"tap{tap}" for tap in range(1, 16)]
         + ["offset", "trim_step", "half_lsb", "noise", "pedestal", "pedestal_pos", "pedestal_neg", "ktc",
            "open_delay", "flip_shift_negative", "flip_shift_positive"])
BOTTOMS = ["b0", "b1", "b2", "b3", "b4", "b5", "b6", "b7", "bb"]
TAPS = range(1, 16)

# Toggle searches: the offset over a wide window, then trim 240 and 272 and the
# half-LSB cell in a narrow one about it. The step is the mean over those 32
# codes, since a carry into the unit bits is only 0.6 of it.
OFFSET_WINDOW_V = 16e-3
WINDOW_V = 1e-3
RESOLUTION_V = 0.25e-6

BOLTZMANN_J_PER_K = 1.380649e-23

# The benches that import this file use read_params and extract, which runs it
# in a process of its own, so only that process reads the corner.
if __name__ == "__main__":
    run_dir = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    temperature_c = float(os.environ["SIGNOFF_TEMP"])


def trim_lines(code, half):
    lines = [f"vt{bit} trim{bit} 0 dc {vdd if code >> bit & 1 else 0}" for bit in range(8, -1, -1)]
    return lines + [f"vhalf half_lsb 0 dc {vdd if half else 0}"]


CORE = """* BIAS, ANALOG GROUND, CLOCK
vdd vdd 0 {vdd}
xclk clk ck vdd 0 clock_buffer
xbias vref ntail itrim iamp vdd 0 bias
xagnd agnd iamp vdd 0 agnd_buffer

* SAMPLING SWITCH AND COMPARATOR
* cmp and decided go to the controller's bridge inputs only.
xsample vin agnd top trk_vin trk_agnd arm ck vdd 0 sample_switch
xcmp top agnd ck cmp decided trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 half_lsb ntail itrim vdd 0 comparator
ccmp cmp 0 5f
cdecided decided 0 5f"""


def deck(title, body, control, options=""):
    return "\n".join([
        f"dromu model parameters: {title}",
        header(),
        read(os.environ["SIGNOFF_NETLIST"]),
        options,
        body,
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        control,
        "rusage all",
        ".endc",
        ".end",
    ]) + "\n"


def simulate(name, text, wanted):
    path = os.path.join(run_dir, f"params_{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    # No limit in seconds here: a run's time follows the machine's load (one
    # block run took over 300 s in a sweep of nine levels runs on 8 cores), and
    # the bench's own time-out in signoff stops a run that hangs.
    result = subprocess.run(["ngspice", "-b", path], cwd=run_dir, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(run_dir, f"params_{name}.log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0 or re.search(r"^\s*error", output, re.M | re.I):
        sys.exit(f"model parameters, {name}: ngspice failed, see params_{name}.log")
    values = {}
    for match in re.finditer(r"^(\w+) = (\S+)\s*$", result.stdout, re.M):
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            pass
    missing = [key for key in wanted if key not in values or not math.isfinite(values[key])]
    if missing:
        sys.exit(f"model parameters, {name}: no value for {', '.join(missing)}, see params_{name}.log")
    return values


# ARRAY
# Each bottom net is driven alone with the top plate held at AC ground; the top
# plate driven alone gives everything on it, and what the bottoms do not
# account for is the array's own top parasitic.
def array():
    nets = " ".join(f"d{name}" for name in BOTTOMS)
    body = [f"xarray ttop {nets} 0 cap_array", "vttop ttop 0 dc 0 ac 0"]
    body += [f"vd{name} d{name} 0 dc 0 ac 0" for name in BOTTOMS]
    control = []
    for name in BOTTOMS + ["total"]:
        source = "vttop" if name == "total" else f"vd{name}"
        control += [
            f"alter {source} acmag = 1",
            "ac lin 1 1meg 1meg",
            f"let c_{name} = abs(imag(i(vttop)))/(2*pi*1e6)",
            f"print c_{name}",
            "destroy all",
            f"alter {source} acmag = 0",
        ]
    return simulate("array", deck("extracted array", "\n".join(body), "\n".join(control)),
                    [f"c_{name}" for name in BOTTOMS + ["total"]])


# LOADS ON TOP
# The hold: both legs of the sampling switch off, ck low, trim at 256. top is
# driven through 1 kOhm and nothing else; the array is left out, so the current
# charges only the switch and the comparator.
#
# The noise is the preamp's output noise over all frequencies, which the latch
# samples, over its gain: an estimate, since ngspice has no noise analysis of a
# clocked circuit. Only the comparator's own generators count. What reaches
# AGND from the buffer and its bias is kept apart and left out of the model,
# although it differs between the sample and the trials and reaches every
# decision.
NOISE_GROUPS = ("xcmp",)


def noise_shares(text):
    """Integrated output noise (V rms) of each block from ngspice's noise
    summary, with every generator counted once."""
    shares = {}
    for kind, name, value in re.findall(r"^onoise_total[._]([mr])\.(\S+) = (\S+)\s*$", text, re.M):
        last = name.split(".")[-1]
        if kind == "m" and not last.startswith("msky130"):
            continue
        if kind == "r" and re.search(r"_(1overf|thermal)$", last):
            continue
        block = name.split(".")[0]
        shares[block] = shares.get(block, 0.0) + float(value) ** 2
    return {block: math.sqrt(power) for block, power in shares.items()}


def loads():
    body = "\n".join([
        read(ROOT, "benches", "harness.spice"),
        CORE,
        "bsig vin_s 0 v=v(agnd)",
        "vtest drive 0 dc {vdd/2} ac 1",
        "rtest drive probe 1k noisy=0",
        "vprobe probe top 0",
        "vtrk trk_vin 0 0",
        "vtrka trk_agnd 0 0",
        "varm arm 0 0",
        *trim_lines(256, 0),
    ])
    control = "\n".join([
        "op",
        "let top_v = v(top)",
        "let agnd_v = v(agnd)",
        "let gate_v = v(xsample.xseries.gate)",
        "print top_v agnd_v gate_v",
        "destroy all",
        "ac lin 1 1meg 1meg",
        "let c_loads = imag(i(vprobe)/v(top))/(2*pi*1e6)",
        "print c_loads",
        "destroy all",
        "ac lin 1 1k 1k",
        "let preamp_gain = abs(v(xcmp.pre_p) - v(xcmp.pre_n))/abs(v(top) - v(agnd))",
        "print preamp_gain",
        "destroy all",
        "noise v(xcmp.pre_p, xcmp.pre_n) vtest dec 10 100 10g 1000",
        "setplot noise2",
        "print all",
    ])
    values = simulate("loads", deck("switch and comparator loads on top", body, control),
                      ["top_v", "agnd_v", "gate_v", "c_loads", "preamp_gain", "onoise_total"])
    if abs(values["agnd_v"] - vdd / 2) > 0.05 or abs(values["top_v"] - vdd / 2) > 0.01:
        sys.exit(f"model parameters, loads: operating point off, agnd {values['agnd_v']:.4f} V, top {values['top_v']:.4f} V")
    if values["gate_v"] > values["top_v"]:
        sys.exit(f"model parameters, loads: the series switch is not off (gate {values['gate_v']:.3f} V)")

    with open(os.path.join(run_dir, "params_loads.log")) as handle:
        shares = noise_shares(handle.read())
    counted = math.sqrt(sum(share ** 2 for share in shares.values()))
    if abs(counted / values["onoise_total"] - 1) > 0.01:
        sys.exit(f"model parameters, loads: the noise shares add up to {counted:.4g} V against {values['onoise_total']:.4g} V")
    missing = [block for block in NOISE_GROUPS if block not in shares]
    if missing:
        sys.exit(f"model parameters, loads: no noise from {', '.join(missing)}")
    values["noise"] = math.sqrt(sum(shares[block] ** 2 for block in NOISE_GROUPS)) / values["preamp_gain"]
    values["noise_agnd"] = math.hypot(shares.get("xagnd", 0.0), shares.get("xbias", 0.0)) / values["preamp_gain"]
    return values


# STRING
# Every bottom-plate switch hangs on vref and the tap bus, with its ground leg
# on. The mid tap is selected, as when the plates park, so that the bus is not
# left floating. The bias block takes no DC current from vref.
def string():
    switches = [f"xsw{index} {name} vref tap 0 0 0 vdd 0 dac_switch" for index, name in enumerate(BOTTOMS)]
    selects = [f"vts{tap} ts{tap} 0 {0 if tap == 8 else '{vdd}'}" for tap in TAPS]
    body = "\n".join([
        "vdd vdd 0 {vdd}",
        "vrefsrc vref_s 0 {vref}",
        "rref vref_s vref 100",
        "xstring vref tap " + " ".join(f"ts{tap}" for tap in TAPS) + " vdd 0 rstring",
        *switches,
        *selects,
    ])
    control = ["op", "let vref_v = v(vref)", "print vref_v"]
    control += [f"let tap{tap} = v(xstring.t{tap})/v(vref)\nprint tap{tap}" for tap in TAPS]
    return simulate("string", deck("string taps", body, "\n".join(control)),
                    ["vref_v"] + [f"tap{tap}" for tap in TAPS])


# COMPARATOR
# Each probe is one decision from rest: the operating point with the switch
# off, the vin leg tracking from 50 ns, and the clock's first rising edge at
# 8 us. The preamp's filter pole (0.4 to 0.5 MHz) needs that long to settle to
# the microvolt from the jump in top. The input is vin minus AGND.
# Sources and loads are those of the bench harness, with an earlier edge.
def harness(rise_s):
    return "\n".join([
        "vrefsrc vref_s 0 {vref}",
        "rref vref_s vref 100",
        f"vclk clk_s 0 pulse(0 {{vdd}} {rise_s:g} 5n 5n 3.9u 7.8125u)",
        "rclk clk_s clk 50",
        "cagnd agnd 0 50p",
        "ragnd agnd 0 100k",
        "rin vin_s vin 1k",
    ])


PROBE_RISE_S = 8e-6
PROBE_READ_S = 8.4e-6


def search(name, code, half, centre, width):
    array_nets = " ".join("0" for _ in BOTTOMS)
    body = "\n".join([
        harness(PROBE_RISE_S),
        CORE,
        f"xarray top {array_nets} 0 cap_array",
        "vlevel level 0 dc 0",
        "bsig vin_s 0 v=v(agnd)+v(level)",
        "vtrk trk_vin 0 pwl(0 0 50n 0 55n {vdd})",
        "vtrka trk_agnd 0 0",
        "varm arm 0 0",
        *trim_lines(code, half),
    ])
    # Every vector starts in the constant plot, which outlives each analysis.
    control = "\n".join([
        f"let half = {vdd / 2}",
        "let undecided = 0",
        "let last = 0",
        "let decision = 0",
        f"let lo = {centre!r} - {width!r}",
        f"let hi = {centre!r} + {width!r}",
        "let mid = 0",
        f"while hi - lo > {RESOLUTION_V * 1.5}",
        "  let mid = (lo + hi)/2",
        "  alter vlevel dc = $&mid",
        f"  tran 10n {PROBE_READ_S:g}",
        "  let last = length(time) - 1",
        "  let decision = v(cmp)[last]",
        "  if v(decided)[last] < half",
        "    let undecided = undecided + 1",
        "  end",
        "  destroy all",
        "  if decision > half",
        "    let hi = mid",
        "  else",
        "    let lo = mid",
        "  end",
        "end",
        "let toggle = (lo + hi)/2",
        "print toggle undecided",
    ])
    # The default tolerances move the toggle by up to 1 mV on this comparator.
    values = simulate(name, deck(f"comparator toggle, trim {code}, half-LSB cell {'in' if half else 'out'}",
                                 body, control, ".option reltol=3e-5"), ["toggle", "undecided"])
    if values["undecided"]:
        sys.exit(f"model parameters, {name}: {values['undecided']:.0f} probes left the latch undecided")
    if abs(values["toggle"] - centre) > 0.95 * width:
        sys.exit(f"model parameters, {name}: the toggle at {values['toggle'] * 1e3:.3f} mV reached the edge of its window")
    return values["toggle"]


# PEDESTAL
# The switch tracks AGND from 0.2 us, is armed 1 us after the second falling
# edge and opens after the third strobe, as at R7 or at a calibration vote. The
# pedestal is top 0.1 us before the next falling edge less top 20 ns before the
# open command, both taken against AGND because meas keeps only seven digits.
# At slow_cold the gate is down before the command is, so the command and the
# opening are both timed from the strobe.
#
# Each opening rests the plates as rtl/dromu_ctrl.sv does: after a positive
# decision the binary plates on vref and the bias capacitor on t15, after a
# negative one on vss and t1. The calibration tracks on the AGND leg with all
# nine parked on the mid tap.
#
# In this run at tt, top starts 0.18 V below AGND at the operating point, and
# parked plates, behind some 38 kOhm of string, follow with a time constant near
# 1 us while top tracks, so the opening waits for the third strobe. The AGND leg
# kicks AGND by some 30 uV at the opening, which took 2 us to recover at tt, so
# the read waits for the end of the clock's high half.
OPENINGS = {
    "pedestal": ("trk_agnd", "tap", 8),       # calibration vote
    "pedestal_pos": ("trk_vin", "vref", 15),  # R7 after a positive decision
    "pedestal_neg": ("trk_vin", "vss", 1),    # R7 after a negative one
}
LEGS = {"vref": ("{vdd}", "{vdd}", "0"), "vss": ("0", "0", "0"), "tap": ("0", "{vdd}", "{vdd}")}  # s_vref s_vss_n s_tap
OPEN_STROBE = 3


def plate_switches():
    """The nine bottom-plate switches as spice/dromu.spice places them, sizes
    included, keyed by plate."""
    hierarchy = read(ROOT, "spice", "dromu.spice")
    pattern = r"^(x\w+ (b\d|bb) vref tap (sr\d sg\d st\d) vdd) vss (dac_switch\b.*)$"
    switches = {}
    for head, name, selects, tail in re.findall(pattern, hierarchy, re.M):
        index = BOTTOMS.index(name)
        if selects != f"sr{index} sg{index} st{index}" or name in switches:
            sys.exit(f"model parameters: unexpected switch of {name} in spice/dromu.spice")
        switches[name] = f"{head} 0 {tail.strip()}"
    if sorted(switches) != sorted(BOTTOMS):
        sys.exit("model parameters: spice/dromu.spice does not hold one switch for each plate")
    return switches


def rest_lines(plates, tap):
    lines = ["xstring vref tap " + " ".join(f"ts{index}" for index in TAPS) + " vdd 0 rstring"]
    lines += [f"vts{index} ts{index} 0 {0 if index == tap else '{vdd}'}" for index in TAPS]
    switches = plate_switches()
    for index, name in enumerate(BOTTOMS):
        selects = LEGS["tap" if name == "bb" else plates]
        lines.append(switches[name])
        lines += [f"v{kind}{index} {kind}{index} 0 {level}" for kind, level in zip(("sr", "sg", "st"), selects)]
    return lines


def pedestal(name):
    leg, plates, tap = OPENINGS[name]
    track = {"trk_vin": "0", "trk_agnd": "0", leg: "pwl(0 0 0.2u 0 0.205u {vdd})"}
    armed_s = (OPEN_STROBE - 1) * CLOCK_S + 1e-6
    body = "\n".join([
        read(ROOT, "benches", "harness.spice"),
        CORE,
        f"xarray top {' '.join(BOTTOMS)} 0 cap_array",
        *rest_lines(plates, tap),
        "bsig vin_s 0 v=v(agnd)",
        f"vtrk trk_vin 0 {track['trk_vin']}",
        f"vtrka trk_agnd 0 {track['trk_agnd']}",
        f"varm arm 0 pwl(0 0 {armed_s:.6g} 0 {armed_s + 5e-9:.6g} {{vdd}})",
        *trim_lines(256, 0),
    ])
    control = "\n".join([
        f"let half = {vdd / 2}",
        f"tran 10n {OPEN_STROBE * CLOCK_S - 40e-9:.6g}",
        f"meas tran strobe when v(ck)=$&half rise={OPEN_STROBE}",
        "meas tran command when v(xsample.series_off)=$&half rise=1 td=$&strobe",
        "let gate_drive = v(xsample.xseries.gate) - v(top)",
        "meas tran opened when gate_drive=$&half fall=1 td=$&strobe",
        "let before = command - 20n",
        f"let after = strobe + {CLOCK_S / 2 - 100e-9:.6g}",
        "let top_rel = v(top) - v(agnd)",
        "meas tran top_before find top_rel at=$&before",
        "meas tran top_after find top_rel at=$&after",
        "let pedestal = top_after - top_before",
        "let open_us = (opened - strobe)*1e6",
        "print pedestal open_us",
    ])
    # Tens of uV on 1 V: the tolerances of the switch bench.
    values = simulate(name, deck(f"{name} of the sampling switch, {leg} with the plates on {plates}", body, control,
                                 ".option reltol=1e-5 vntol=1e-10 abstol=1e-15"),
                      ["pedestal", "open_us"])
    if not 0.1 < values["open_us"] < 1.6:
        sys.exit(f"model parameters, {name}: the switch opened {values['open_us']:.2f} us after the strobe")
    return values["pedestal"]


# FLIP AT R7
# Four frames on the array, the nine plate switches and the string, with the
# selects driven as the controller drives them and the input a few units below
# AGND in all four. A flip frame rests on one side from F1 and moves to the
# other just after R7, as the plates do when the comparator's output changes
# there. A steady frame rests on the side that the flip moved to from F1. Each
# shift is its flip frame's held top less its steady frame's, each against the
# input and averaged over a window after the opening. The opening delay runs
# from the clock pin to series_off, over all four frames.
#
# Gear, because the trapezoidal rule rings on the floating top plate after the
# opening, and every opening is stepped as in the whole-coder decks. The input
# leg turns on at 0.2 us, so that its boost capacitor charges and the open
# latch clears from the operating point.
FLIP_INPUT_UNITS = -4.0
UNIT_V = 0.6 / 8159
FLIP_AFTER_R7_S = 30e-9
EDGE_S = 1e-9                 # as the controller's bridges
TRACK_ON_S = 0.2e-6
HELD_START_S = 1e-6           # after the opening
HELD_LENGTH_S = 2e-6
# A frame here runs from F0 to F8 only: the selects come from sources, so the
# trials after F8 add nothing. At tt, 9 clocks a frame gave the same shifts as
# 16 (-9.71 and +54.19 uV) in 0.66 of the Newton iterations.
FRAME_CLOCKS = 9
KICK_BEFORE_OPENING_S = 20e-9  # the series gate's own step at the opening is not a kick
SIDES = {1: ("vref", 15), -1: ("vss", 1)}  # binary plates' leg, bias capacitor's tap
FLIP_FRAMES = {                            # rest from F1, rest after R7
    "flip_negative": (1, -1),
    "steady_negative": (-1, -1),
    "flip_positive": (-1, 1),
    "steady_positive": (1, 1),
}
FLIP_OPTIONS = ".options method=gear reltol=1e-4 vntol=1e-9"


def wave(changes):
    """PWL text of a logic line from (time, high) pairs, the first at 0."""
    points = [f"0 {'{vdd}' if changes[0][1] else 0}"]
    level = changes[0][1]
    for when, high in changes[1:]:
        if high == level:
            continue
        points += [f"{when:.9g} {'{vdd}' if level else 0}", f"{when + EDGE_S:.9g} {'{vdd}' if high else 0}"]
        level = high
    return "pwl(" + " ".join(points) + ")"


def flip():
    def fall(frame, clock):
        return (FRAME_CLOCKS * frame + clock) * CLOCK_S

    def strobe(frame):
        return fall(frame, 7.5)

    # PLATE RESTS
    # Parked on the mid tap through F0 of every frame, as the controller does.
    rests = []
    for frame, (before, after) in enumerate(FLIP_FRAMES.values()):
        rests += [(fall(frame, 0), "tap", 8), (fall(frame, 1), *SIDES[before])]
        if after != before:
            rests.append((strobe(frame) + FLIP_AFTER_R7_S, *SIDES[after]))
    lines = ["xstring vref tap " + " ".join(f"ts{index}" for index in TAPS) + " vdd 0 rstring"]
    lines += [f"vts{index} ts{index} 0 {wave([(when, tap != index) for when, _, tap in rests])}" for index in TAPS]
    switches = plate_switches()
    for index, name in enumerate(BOTTOMS):
        lines.append(switches[name])
        for position, kind in enumerate(("sr", "sg", "st")):
            levels = [(when, LEGS["tap" if name == "bb" else plates][position] != "0") for when, plates, _ in rests]
            lines.append(f"v{kind}{index} {kind}{index} 0 {wave(levels)}")

    # TRACKING AND ARMING
    frames = range(len(FLIP_FRAMES))
    tracking = [(0.0, False), (TRACK_ON_S, True)]
    armed = [(0.0, False)]
    for frame in frames:
        if frame:
            tracking.append((fall(frame, 0), True))
        tracking.append((fall(frame, 8), False))
        armed += [(fall(frame, 7), True), (fall(frame, 8), False)]
    strobes = [strobe(frame) for frame in frames]
    body = "\n".join([
        read(ROOT, "benches", "harness.spice"),
        CORE,
        f"xarray top {' '.join(BOTTOMS)} 0 cap_array",
        *lines,
        f"bsig vin_s 0 v=v(agnd)+{FLIP_INPUT_UNITS * UNIT_V!r}",
        f"vtrk trk_vin 0 {wave(tracking)}",
        "vtrka trk_agnd 0 0",
        f"varm arm 0 {wave(armed)}",
        *trim_lines(256, 0),
        opening_steps(strobes),
    ])

    # MEASUREMENTS
    # The kick is top's largest excursion from the input, toward the final
    # rest, between R7 and 20 ns before the opening, where the series gate's
    # fall steps top by tens of mV for a few ns before its compensation
    # returns the charge (52 mV at fast_hot in a steady frame).
    control = [f"let half = {vdd / 2}", f"tran 10n {fall(len(FLIP_FRAMES) - 1, 8):.9g}", "let held = v(top) - v(vin)"]
    for frame, (name, (_, after)) in enumerate(FLIP_FRAMES.items()):
        control += [
            f"meas tran strobe_{name} when v(clk)=$&half rise={FRAME_CLOCKS * frame + 8}",
            f"meas tran opened_{name} when v(xsample.series_off)=$&half rise=1 td=$&strobe_{name}",
            f"let before_{name} = opened_{name} - {KICK_BEFORE_OPENING_S!r}",
            f"meas tran kick_{name} {'min' if after < 0 else 'max'} held from=$&strobe_{name} to=$&before_{name}",
            f"let start_{name} = opened_{name} + {HELD_START_S!r}",
            f"let end_{name} = start_{name} + {HELD_LENGTH_S!r}",
            f"meas tran held_{name} avg held from=$&start_{name} to=$&end_{name}",
            f"let delay_{name} = opened_{name} - strobe_{name}",
            f"let stepped_{name} = opened_{name} - {strobes[frame]!r}",
            f"let margin_{name} = {strobes[frame] + CLOCK_S / 2!r} - end_{name}",
            f"print delay_{name} stepped_{name} kick_{name} held_{name} margin_{name}",
        ]
    wanted = [f"{kind}_{name}" for name in FLIP_FRAMES for kind in ("delay", "stepped", "kick", "held", "margin")]
    values = simulate("flip", deck("held shifts after a flip at R7", body, "\n".join(control), FLIP_OPTIONS), wanted)

    # CHECKS
    # Every opening must fall inside its stepped window, and the rest move must
    # show on top before the opening in the flip frames only.
    delays = [values[f"delay_{name}"] for name in FLIP_FRAMES]
    for name, (before, after) in FLIP_FRAMES.items():
        since = values[f"stepped_{name}"]
        if not OPENING_FROM_S < since < OPENING_TO_S:
            sys.exit(f"model parameters, flip: the switch opened {since * 1e6:.3f} us after R7 in the {name} frame, "
                     "outside its stepped window")
        if values[f"margin_{name}"] < 0:
            sys.exit(f"model parameters, flip: the {name} frame's window runs past F7")
        kick = after * values[f"kick_{name}"]
        if (before != after and kick < 0.1) or (before == after and kick > 0.05):
            sys.exit(f"model parameters, flip: top went {values[f'kick_{name}']:+.3f} V from the input between R7 "
                     f"and 20 ns before the opening in the {name} frame")
    if max(delays) - min(delays) > 10e-9:
        sys.exit("model parameters, flip: the frames opened " + ", ".join(f"{delay * 1e9:.1f}" for delay in delays)
                 + " ns after R7")
    return {"open_delay": sum(delays) / len(delays),
            "flip_shift_negative": values["held_flip_negative"] - values["held_steady_negative"],
            "flip_shift_positive": values["held_flip_positive"] - values["held_steady_positive"],
            "held_steady_negative": values["held_steady_negative"],
            "held_steady_positive": values["held_steady_positive"]}


def read_params(path):
    """{name: value} from a parameter file; every name exactly once."""
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            match = re.fullmatch(r"(\w+)\s*=\s*(\S+)", text)
            if not match or match.group(1) not in NAMES or match.group(1) in values:
                raise ValueError(f"{path}:{number}: unknown, repeated or unreadable line {line.strip()!r}")
            value = float(match.group(2))
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: {match.group(1)} is not a number")
            values[match.group(1)] = value
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return values


def extract(target):
    """Run the block runs in a process of their own and read what they wrote."""
    result = subprocess.run([sys.executable, os.path.abspath(__file__), target])
    if result.returncode != 0:
        sys.exit("model parameters: the block runs failed")
    try:
        return read_params(target)
    except (OSError, ValueError) as error:
        sys.exit(f"model parameters: {error}")


def main():
    target = sys.argv[1] if len(sys.argv) > 1 else os.path.join(run_dir, "model.params")
    # The block runs are independent but for the three narrow searches, which are
    # centred on the offset; each group runs side by side, one ngspice a run.
    with ThreadPoolExecutor(5) as pool:
        flipped = pool.submit(flip)
        first = [pool.submit(run) for run in (array, loads, string,
                                              lambda: search("offset", 256, 0, 0.0, OFFSET_WINDOW_V))]
        held = {name: pool.submit(pedestal, name) for name in OPENINGS}
        capacitors, on_top, taps, offset = [future.result() for future in first]
        second = [pool.submit(search, name, code, half, offset, WINDOW_V)
                  for name, code, half in (("trim_below", 240, 0), ("trim_above", 272, 0), ("half_lsb", 256, 1))]
        below, above, half_in = [future.result() for future in second]
        pedestals = [(name, future.result()) for name, future in held.items()]
        opening = flipped.result()

    bottoms = sum(capacitors[f"c_{name}"] for name in BOTTOMS)
    array_top = capacitors["c_total"] - bottoms
    if array_top < 0:
        sys.exit(f"model parameters: the array's top parasitic comes out negative, {array_top:.4g} F")
    c_top = array_top + on_top["c_loads"]

    # kT/C of the held sample, with T the corner's temperature (SIGNOFF_TEMP) and C all of top
    ktc = math.sqrt(BOLTZMANN_J_PER_K * (temperature_c + 273.15) / (bottoms + c_top))
    parameters = [("vref", taps["vref_v"])]
    parameters += [(f"c{bit}", capacitors[f"c_b{bit}"]) for bit in range(8)]
    parameters += [
        ("c_bias", capacitors["c_bb"]),
        ("c_top", c_top),
    ]
    parameters += [(f"tap{tap}", taps[f"tap{tap}"]) for tap in TAPS]
    parameters += [
        ("offset", offset),
        ("trim_step", (above - below) / 32),
        ("half_lsb", half_in - offset),
        ("noise", on_top["noise"]),
        *pedestals,
        ("ktc", ktc),
        ("open_delay", opening["open_delay"]),
        ("flip_shift_negative", opening["flip_shift_negative"]),
        ("flip_shift_positive", opening["flip_shift_positive"]),
    ]
    lines = [f"# model parameters at {corner}, {vdd:g} V, {temperature_c:g} C, "
             "from the block runs of benches/model_params.py",
             f"# array top parasitic {array_top * 1e15:.2f} fF, switch and comparator {on_top['c_loads'] * 1e15:.2f} fF",
             f"# noise is an estimate from .noise of the preamp; AGND from its buffer and bias adds {on_top['noise_agnd'] * 1e6:.1f} uV rms, not counted",
             "# pedestal at a calibration vote with the plates parked, pedestal_pos and pedestal_neg at R7 "
             "at each sign's rest",
             f"# ktc is sqrt(kT/C) on all of top at {temperature_c:g} C, computed, not simulated",
             "# open_delay from the clock pin to series_off, flip_shift_negative and flip_shift_positive from a move "
             "of the rest to that side at R7 (Gear, openings stepped), where the frames without a move held top "
             f"{opening['held_steady_negative'] * 1e6:+.2f} uV (negative rest) and "
             f"{opening['held_steady_positive'] * 1e6:+.2f} uV (positive rest) from the input"]
    lines += [f"{name} = {value:.9g}" for name, value in parameters]
    with open(target, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
