"""The real-number model on an 810 Hz tone from +3 to -40 dBm0 and at zero
input, with its parameters from block runs at the corner (or from a given
file): gain tracking, SNDR, C-message signal to distortion and idle channel
noise."""
import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, "tools"))

from frames import ROOT  # noqa: E402
from icarus import build, run  # noqa: E402
import model_params  # noqa: E402

import cmessage  # noqa: E402
import g711  # noqa: E402
import gain  # noqa: E402

LEVELS_DBM0 = [3, 0, -5, -10, -15, -20, -25, -30, -35, -40]
FREQUENCY_HZ = 810
FRAMES = 2000
SEED = 1

# Idle sweep: the raw offset at each tenth of a trim step, near the reset code
# and about 250 codes to either side of it, on three noise seeds.
IDLE_PLACES_CODES = (0, 250, -250)
IDLE_TENTHS = 10
IDLE_SEEDS = (1, 2, 3)
IDLE_FRAMES = 1000

parser = argparse.ArgumentParser(description=__doc__)
parser.add_argument("--params", help="parameter file to use in place of the block runs, for example model/nominal.params")
arguments = parser.parse_args()
run_dir = os.path.join(ROOT, "build", "gain") if arguments.params else os.environ["SIGNOFF_DIR"]
os.makedirs(run_dir, exist_ok=True)


# PARAMETERS
if arguments.params:
    params_path = os.path.abspath(arguments.params)
    try:
        params = model_params.read_params(params_path)
    except (OSError, ValueError) as error:
        sys.exit(f"model: {error}")
else:
    params_path = os.path.join(run_dir, "model.params")
    params = model_params.extract(params_path)
    print(f"c_top_ff = {params['c_top'] * 1e15:.3f}")
    print(f"offset_mv = {params['offset'] * 1e3:.4f}")
    print(f"trim_step_mv = {params['trim_step'] * 1e3:.4f}")
    print(f"half_lsb_mv = {params['half_lsb'] * 1e3:.4f}")
    print(f"noise_uv = {params['noise'] * 1e6:.2f}")
    print(f"pedestal_uv = {params['pedestal'] * 1e6:.2f}")
    print(f"pedestal_pos_uv = {params['pedestal_pos'] * 1e6:.2f}")
    print(f"pedestal_neg_uv = {params['pedestal_neg'] * 1e6:.2f}")
    print(f"ktc_uv = {params['ktc'] * 1e6:.2f}")
    print(f"open_delay_us = {params['open_delay'] * 1e6:.4f}")
    print(f"flip_shift_negative_uv = {params['flip_shift_negative'] * 1e6:.2f}")
    print(f"flip_shift_positive_uv = {params['flip_shift_positive'] * 1e6:.2f}")

# RUNS
tone_bench = build(run_dir, "tone_compile", "tone_tb")
idle_bench = build(run_dir, "idle_compile", "idle_tb")
records = [os.path.join(run_dir, f"tone_{index}.txt") for index in range(len(LEVELS_DBM0))]
idle_runs = [(place, tenth, seed) for place in IDLE_PLACES_CODES for tenth in range(IDLE_TENTHS) for seed in IDLE_SEEDS]
idle_records = [os.path.join(run_dir, f"idle_{index}.txt") for index in range(len(idle_runs))]


def tone(index):
    run(run_dir, f"tone_{index}", ["vvp", tone_bench, f"+params={params_path}", f"+level_dbm0={LEVELS_DBM0[index]}",
                                   f"+freq_hz={FREQUENCY_HZ}", f"+frames={FRAMES}", f"+seed={SEED + index}",
                                   f"+out={records[index]}"])


def offset_shift(place, tenth):
    return (place + tenth / IDLE_TENTHS) * params["trim_step"]


def idle(index):
    place, tenth, seed = idle_runs[index]
    run(run_dir, f"idle_{index}", ["vvp", idle_bench, f"+params={params_path}",
                                   f"+offset_shift={offset_shift(place, tenth)!r}", f"+frames={IDLE_FRAMES}",
                                   f"+seed={seed}", f"+out={idle_records[index]}"])


# Every run is independent, four at a time, the longer tone runs first. The
# first failure cancels the runs not yet started.
with ThreadPoolExecutor(4) as pool:
    futures = [pool.submit(tone, index) for index in range(len(LEVELS_DBM0))]
    futures += [pool.submit(idle, index) for index in range(len(idle_runs))]
    try:
        for future in futures:
            future.result()
    except BaseException:
        pool.shutdown(cancel_futures=True)
        raise

# TONE
results = {}
for level, record in zip(LEVELS_DBM0, records):
    try:
        units, characters = gain.read_record(record, FRAMES)
        figures = gain.measure(units, characters, FREQUENCY_HZ)
        # The gain has its own row, so a coder whose gain is off still gets its S/D
        figures.update(cmessage.tone_sd(units, characters, FREQUENCY_HZ, gain_limit_db=None))
        results[float(level)] = figures
    except gain.RecordError as error:
        sys.exit(f"model: at {level} dBm0, {error}")

with open(os.path.join(run_dir, "model_sweep.txt"), "w") as handle:
    handle.write("# level_dbm0 gain_db sndr_db ideal_sndr_db sd_db ideal_sd_db, model on an 810 Hz tone, "
                 "S/D C-message weighted\n")
    for level, result in results.items():
        handle.write(f"{level:g} {result['gain_db']:.5f} {result['sndr_db']:.3f} {result['ideal_sndr_db']:.3f} "
                     f"{result['sd_db']:.3f} {result['ideal_sd_db']:.3f}\n")
        if arguments.params:
            print(f"{level:+4g} dBm0: gain {result['gain_db']:+.3f} dB, SNDR {result['sndr_db']:.2f} dB, "
                  f"ideal coder {result['ideal_sndr_db']:.2f} dB")
for level, result in results.items():
    print(f"{level:+4g} dBm0: C-message S/D {result['sd_db']:.2f} dB, ideal coder {result['ideal_sd_db']:.2f} dB")

try:
    tracking = gain.gain_tracking_db({level: result["gain_db"] for level, result in results.items()})
    shortfall = gain.sndr_shortfall_db({level: result["sndr_db"] for level, result in results.items()},
                                       {level: result["ideal_sndr_db"] for level, result in results.items()})
    sd_shortfall = gain.sndr_shortfall_db({level: result["sd_db"] for level, result in results.items()},
                                          {level: result["ideal_sd_db"] for level, result in results.items()})
except gain.RecordError as error:
    sys.exit(f"model: {error}")
print(f"gain_tracking_db = {tracking:.4f}")
print(f"sndr_shortfall_db = {shortfall:.3f}")
print(f"sd_shortfall_db = {sd_shortfall:.3f}")

# IDLE CHANNEL
idle_results = []
for index, (place, tenth, seed) in enumerate(idle_runs):
    with open(os.path.join(run_dir, f"idle_{index}.log")) as handle:
        found = re.search(r"^idle_tb: trim (\d+), held residue (\S+) mV$", handle.read(), re.M)
    if not found:
        sys.exit(f"model: idle_{index}.log has no trim after calibration")
    try:
        units, characters = gain.read_record(idle_records[index], IDLE_FRAMES)
        if any(units):
            raise gain.RecordError(f"{idle_records[index]}: the input is not zero")
        figure = cmessage.idle_record_dbrnc0(characters)
    except gain.RecordError as error:
        sys.exit(f"model: idle run {index}, {error}")
    toggles = sum(g711.decode(character) != 0 for character in characters)
    idle_results.append((figure, index, int(found.group(1)), float(found.group(2)), toggles))

# A run whose code never moves has no noise, -inf dBrnC0. If none moved, the
# figure is that of one frame at the first step, so that it stays a number.
worst = max(idle_results)
if worst[0] == -math.inf:
    single = [g711.character(True, 0)] * IDLE_FRAMES
    single[0] = g711.character(True, 1)
    print(f"idle: the code stayed put in all {len(idle_runs)} runs; the figure is that of one frame "
          f"at the first step in {IDLE_FRAMES}")
    print(f"idle_noise_dbrnc0 = {cmessage.idle_record_dbrnc0(single):.2f}")
else:
    figure, index, trim, residue_mv, toggles = worst
    place, tenth, seed = idle_runs[index]
    moved = sum(result[0] > -math.inf for result in idle_results)
    print(f"idle: worst in run {index}, raw offset moved {place + tenth / IDLE_TENTHS:+.1f} trim steps "
          f"({offset_shift(place, tenth) * 1e3:+.4f} mV), seed {seed}, trim {trim}, held residue "
          f"{residue_mv:+.4f} mV, {toggles} of {IDLE_FRAMES} frames off zero; {moved} of {len(idle_runs)} runs "
          "had noise")
    print(f"idle_noise_dbrnc0 = {figure:.2f}")
