"""The real-number model on an 810 Hz tone from +3 to -40 dBm0, with its
parameters from block runs at the corner (or from a given file): gain tracking
and SNDR."""
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, "tools"))

from frames import ROOT  # noqa: E402
from icarus import build, run  # noqa: E402

import gain  # noqa: E402

LEVELS_DBM0 = [3, 0, -5, -10, -15, -20, -25, -30, -35, -40]
FREQUENCY_HZ = 810
FRAMES = 2000
SEED = 1

parser = argparse.ArgumentParser(description=__doc__)
parser.add_argument("--params", help="parameter file to use in place of the block runs, for example model/nominal.params")
arguments = parser.parse_args()
run_dir = os.path.join(ROOT, "build", "gain") if arguments.params else os.environ["SIGNOFF_DIR"]
os.makedirs(run_dir, exist_ok=True)


# PARAMETERS
if arguments.params:
    params_path = os.path.abspath(arguments.params)
else:
    import model_params

    params_path = os.path.join(run_dir, "model.params")
    params = model_params.extract(params_path)
    print(f"c_top_ff = {params['c_top'] * 1e15:.3f}")
    print(f"offset_mv = {params['offset'] * 1e3:.4f}")
    print(f"trim_step_mv = {params['trim_step'] * 1e3:.4f}")
    print(f"half_lsb_mv = {params['half_lsb'] * 1e3:.4f}")
    print(f"noise_uv = {params['noise'] * 1e6:.2f}")
    print(f"pedestal_uv = {params['pedestal'] * 1e6:.2f}")

# TONE SWEEP
bench = build(run_dir, "tone_compile", "tone_tb")
records = [os.path.join(run_dir, f"tone_{index}.txt") for index in range(len(LEVELS_DBM0))]


def tone(index):
    run(run_dir, f"tone_{index}", ["vvp", bench, f"+params={params_path}", f"+level_dbm0={LEVELS_DBM0[index]}",
                                   f"+freq_hz={FREQUENCY_HZ}", f"+frames={FRAMES}", f"+seed={SEED + index}",
                                   f"+out={records[index]}"])


# The levels are independent runs, four at a time.
with ThreadPoolExecutor(4) as pool:
    for future in [pool.submit(tone, index) for index in range(len(LEVELS_DBM0))]:
        future.result()
results = {}
for level, record in zip(LEVELS_DBM0, records):
    try:
        units, characters = gain.read_record(record, FRAMES)
        results[float(level)] = gain.measure(units, characters, FREQUENCY_HZ)
    except gain.RecordError as error:
        sys.exit(f"model: at {level} dBm0, {error}")

with open(os.path.join(run_dir, "model_sweep.txt"), "w") as handle:
    handle.write("# level_dbm0 gain_db sndr_db ideal_sndr_db, model on an 810 Hz tone\n")
    for level, result in results.items():
        handle.write(f"{level:g} {result['gain_db']:.5f} {result['sndr_db']:.3f} {result['ideal_sndr_db']:.3f}\n")
        if arguments.params:
            print(f"{level:+4g} dBm0: gain {result['gain_db']:+.3f} dB, SNDR {result['sndr_db']:.2f} dB, "
                  f"ideal coder {result['ideal_sndr_db']:.2f} dB")

try:
    tracking = gain.gain_tracking_db({level: result["gain_db"] for level, result in results.items()})
    shortfall = gain.sndr_shortfall_db({level: result["sndr_db"] for level, result in results.items()},
                                       {level: result["ideal_sndr_db"] for level, result in results.items()})
except gain.RecordError as error:
    sys.exit(f"model: {error}")
print(f"gain_tracking_db = {tracking:.4f}")
print(f"sndr_shortfall_db = {shortfall:.3f}")
