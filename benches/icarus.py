"""The real-number model's testbenches in Icarus, for the command benches."""
import os
import re
import subprocess
import sys

from frames import ROOT

MODEL_SOURCES = ["model/dromu_model.sv", "model/dromu_params.sv", "rtl/dromu_ctrl.sv"]


def run(run_dir, name, command):
    """Runs a tool from the project's root, keeps its output in NAME.log and stops
    the bench on a non-zero exit or an error in that output."""
    # No limit in seconds here, as in model_params.py: the bench's own time-out
    # in signoff stops a run that hangs.
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(run_dir, f"{name}.log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0 or re.search(r"\b(error|fatal)\b", output, re.I):
        sys.exit(f"{name} failed, see {name}.log")


def build(run_dir, name, testbench):
    """Compiles model/TESTBENCH.sv with the model and the controller; returns the vvp file."""
    bench = os.path.join(run_dir, f"{testbench}.vvp")
    run(run_dir, name, ["iverilog", "-g2012", "-o", bench, f"model/{testbench}.sv", *MODEL_SOURCES])
    return bench
