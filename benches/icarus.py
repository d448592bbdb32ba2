"""The real-number model's testbenches in Icarus, for the command benches."""
import os
import re
import subprocess
import sys

from frames import ROOT

MODEL_SOURCES = ["model/dromu_model.sv", "model/dromu_params.sv", "rtl/dromu_ctrl.sv"]
RUN_LIMIT_S = 600


def run(run_dir, name, command):
    """Runs a tool from the project's root, keeps its output in NAME.log and stops
    the bench on a non-zero exit or an error in that output."""
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired:
        sys.exit(f"{name} took over {RUN_LIMIT_S} s")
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
