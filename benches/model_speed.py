#!/usr/bin/env python3
# ==============================================================================
# model_speed.py  Run time of the 4 us step, transistors against model
# ==============================================================================

import argparse
import os
import shutil
import statistics
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import MeasureError                         # noqa: E402
from measure import model_fit, step                      # noqa: E402
from measure.data import read_table                      # noqa: E402
from measure.waves import check_scale                    # noqa: E402
from bench_run import run_main                           # noqa: E402

RUNS    = 3
TIMEOUT = 600
SOURCES = ("model/sample_buffer.sv", "model/tb_sample_buffer.sv")
PARAMS  = "model/params/tt.txt"
FIGURES = ("settle_rise_ns", "settle_fall_ns")


def run(command, cwd, log_path, env=None):
    if shutil.which(command[0]) is None and not os.path.isfile(command[0]):
        raise MeasureError(f"{command[0]} is not on PATH")
    started = time.perf_counter()
    try:
        done = subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{os.path.basename(command[0])} timed out; see {log_path}") from None
    seconds = time.perf_counter() - started
    with open(log_path, "w") as log:
        log.write(" ".join(command) + "\n" + done.stdout + done.stderr)
    failed = [line for line in done.stdout.splitlines() if line.lower().startswith(("error", "fatal"))]
    if done.returncode != 0 or failed:
        reason = failed[0] if failed else f"exit status {done.returncode}"
        raise MeasureError(f"{os.path.basename(command[0])} failed: {reason}; see {log_path}")
    return seconds, done.stdout


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="folder given to signoff sim ... step --corner tt --out")
    parser.add_argument("work", help="folder for the model builds and the logs")
    args = parser.parse_args()

    # Step deck as signoff sim left it, run again in its own folder with the
    # .spiceinit of that run, which loads the kit's device models.
    deck_folder = os.path.join(args.run, "spec", "step", "tt")
    deck = os.path.join(deck_folder, "run.sp")
    init = os.path.join(args.run, "spice", ".spiceinit")
    for path in (deck, init):
        if not os.path.isfile(path):
            raise MeasureError(f"{path} is missing; run signoff sim with --corner tt --out {args.run} first")
    with open(deck) as stream:
        if not stream.readline().startswith("* run at tt,"):
            raise MeasureError(f"{deck} is not a run at tt")
    spice_env = dict(os.environ, HOME=os.path.abspath(os.path.dirname(init)), OMP_NUM_THREADS="1")

    work = os.path.abspath(args.work)
    os.makedirs(work, exist_ok=True)
    sources = [os.path.join(ROOT, name) for name in SOURCES]
    params = f"+params={os.path.join(ROOT, PARAMS)}"
    image = os.path.join(work, "tb_sample_buffer.vvp")
    binary = os.path.join(work, "verilator", "tb_sample_buffer")
    load_before = os.getloadavg()

    # builds, timed apart
    icarus_build, _ = run(["iverilog", "-g2012", "-o", image, *sources], work,
                          os.path.join(work, "icarus_build.log"))
    verilator_build, _ = run(["verilator", "--binary", "--timing", "--top-module", "tb_sample_buffer",
                              "-Mdir", os.path.join(work, "verilator"), "-o", "tb_sample_buffer", *sources],
                             work, os.path.join(work, "verilator_build.log"))

    # The three simulators take turns, so that a change of load falls on all.
    times = {"ngspice": [], "icarus": [], "verilator": []}
    found = {}
    for k in range(RUNS):
        seconds, _ = run(["ngspice", "-b", "run.sp"], os.path.abspath(deck_folder),
                         os.path.join(work, f"ngspice_{k}.log"), spice_env)
        times["ngspice"].append(seconds)
        seconds, output = run(["vvp", "-n", image, params], work, os.path.join(work, f"icarus_{k}.log"))
        times["icarus"].append(seconds)
        found["icarus"] = model_fit.figures(output, FIGURES)
        seconds, output = run([binary, params], work, os.path.join(work, f"verilator_{k}.log"))
        times["verilator"].append(seconds)
        found["verilator"] = model_fit.figures(output, FIGURES)
    load_after = os.getloadavg()

    table = read_table(os.path.join(deck_folder, "step.dat"), 100)
    transistor = step.measure(check_scale(table), table.column("vsrc"), table.column("vout")).figures
    median = {name: statistics.median(values) for name, values in times.items()}

    print(f"ngspice_s = {median['ngspice']:.4g}")
    print(f"icarus_s = {median['icarus']:.4g}")
    print(f"verilator_s = {median['verilator']:.4g}")
    print(f"icarus_speedup = {median['ngspice'] / median['icarus']:.4g}")
    print(f"verilator_speedup = {median['ngspice'] / median['verilator']:.4g}")
    print(f"icarus_build_s = {icarus_build:.4g}")
    print(f"verilator_build_s = {verilator_build:.4g}")
    for name, values in times.items():
        print(f"* {name} runs: " + ", ".join(f"{value:.4g} s" for value in values))
    print(f"* load average over 1, 5, 15 min: {' '.join(f'{value:.2f}' for value in load_before)} before, "
          f"{' '.join(f'{value:.2f}' for value in load_after)} after, on {os.cpu_count()} cores")
    print(f"* transistor settling: rise {transistor['settle_rise_ns']:.4g} ns, "
          f"fall {transistor['settle_fall_ns']:.4g} ns")
    for name, figures in found.items():
        print(f"* model settling in {name}: rise {figures['settle_rise_ns']:.4g} ns, "
              f"fall {figures['settle_fall_ns']:.4g} ns")


if __name__ == "__main__":
    run_main("model_speed", main)
