#!/usr/bin/env python3
# ==============================================================================
# plots.py  Datasheet curves from the run folders of one run
# ==============================================================================
"""Writes the typical curves of doc/datasheet.md into doc/img (make plots).

The argument is the build/signoff folder of one run; --run names that run in
every title. The pictures are generated, and only this script writes them.
"""

import argparse
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import matplotlib                                                 # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt                                   # noqa: E402
import numpy as np                                                # noqa: E402

from measure import MeasureError                                  # noqa: E402
from measure.data import numbered_files, read_table               # noqa: E402
from measure.gm import split                                      # noqa: E402
from measure.injection import bode                                # noqa: E402
from measure.loop import measure_curve, point_count, read_phasors  # noqa: E402
from measure.offset import offset_mv                              # noqa: E402
from measure.readout import sampled_errors                        # noqa: E402
from measure.waves import check_scale                             # noqa: E402

CORNERS     = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
SUPPLY      = {"tt": 3.3, "ss_cold": 3.0, "ss_hot": 3.0, "ff_cold": 3.6, "ff_hot": 3.6}
SAMPLES     = 40
AUX_SHARE   = 0.15
LIMIT_BYTES = 100_000
DPI         = 100
SIZE        = (6.4, 4.2)
MODEL_FILES = (("transistor_step.dat", "transistors, model bench", "0.4"),
               ("model_step_icarus.dat", "model, Icarus", "tab:red"),
               ("model_step_verilator.dat", "model, Verilator", "tab:green"))
EDGES       = (("rising step", 2.0e-6), ("falling step", 3.001e-6))
EDGE_SPAN   = (-20e-9, 180e-9)


class PlotError(Exception):
    pass


def folder(run, bench, corner):
    path = os.path.join(run, "sample_buffer", "spec", bench, corner)
    if not os.path.isdir(path):
        raise PlotError(f"run folder {path} is missing")
    return path


def netlist_source(path):
    # cells.spice marks each block that the run took from its extracted layout
    cells = os.path.join(path, "cells.spice")
    try:
        with open(cells) as stream:
            drawn = re.findall(r"^\*\s*(\w+), extracted", stream.read(), re.MULTILINE)
    except OSError as error:
        raise PlotError(f"cannot read {cells}: {error.strerror}") from None
    if not drawn:
        return "schematic"
    return f"{', '.join(drawn)} extracted, other blocks schematic"


def save(figure, name, out):
    path = os.path.join(out, name)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = os.path.getsize(path)
    if size > LIMIT_BYTES:
        raise PlotError(f"{path} is {size} bytes, above {LIMIT_BYTES}")
    print(f"plots: {path} written, {size // 1024} kB")


def title(axes, text, run, source):
    axes.set_title(f"{text}\n{run}; {source}", fontsize=8.5)


# ------------------------------------------------------------------------------
# Loop gain over common mode
# ------------------------------------------------------------------------------


def loop_points(path, vdd):
    points = []
    for name in numbered_files(path, "loop", point_count(vdd), "points"):
        table = read_table(name)
        frequency = check_scale(table, "frequency", strict=True)
        try:
            ugb, pm, _ = measure_curve(frequency, *bode(read_phasors(table)))
        except MeasureError as error:
            raise MeasureError(f"{table.label}: {error}") from None
        points.append((float(np.mean(table.column("vcm"))), ugb / 1e6, pm))
    return np.array(points)


def plot_loop(run, label, out):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.4), sharex=True)
    for corner in CORNERS:
        path = folder(run, "loop", corner)
        points = loop_points(path, SUPPLY[corner])
        top.plot(points[:, 0], points[:, 1], label=corner)
        bottom.plot(points[:, 0], points[:, 2], label=corner)
    top.axhline(30, color="k", linestyle=":", linewidth=1)
    bottom.axhline(55, color="k", linestyle=":", linewidth=1)
    top.set_ylabel("unity-gain bandwidth (MHz)")
    bottom.set_ylabel("phase margin (deg)")
    bottom.set_xlabel("common mode (V)")
    top.legend(fontsize=7.5, ncol=5, loc="lower center")
    title(top, "Loop gain of the follower, 2 pF load", label, netlist_source(path))
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, "loop_vcm.png", out)


# ------------------------------------------------------------------------------
# Input-stage gm at tt
# ------------------------------------------------------------------------------


def plot_gm(run, label, out):
    path = folder(run, "gm", "tt")
    table = read_table(os.path.join(path, "gm.dat"), 5)
    vcm = check_scale(table, "vcm", strict=True)
    gm_n, gm_p = table.column("gm_n"), table.column("gm_p")
    _, pairs = split(vcm, gm_n, gm_p, table.column("i_n"), table.column("i_p"), SUPPLY["tt"], AUX_SHARE)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.4), sharex=True)
    top.plot(vcm, gm_n * 1e3, label="N port: main N + auxiliary N")
    top.plot(vcm, gm_p * 1e3, label="P port: main P + auxiliary P")
    top.plot(vcm, (gm_n + gm_p) * 1e3, color="k", label="sum")
    top.set_ylabel("gm (mS)")
    top.legend(fontsize=7.5, loc="lower center")
    for current, name in zip(pairs, ("main N", "auxiliary N", "main P", "auxiliary P")):
        bottom.plot(vcm, current * 1e6, label=name)
    bottom.set_ylabel("pair current (uA)")
    bottom.set_xlabel("common mode (V)")
    bottom.legend(fontsize=7.5, ncol=2, loc="center")
    title(top, "Input-stage gm at tt, read on the summing ports", label, netlist_source(path))
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, "gm_vcm.png", out)


# ------------------------------------------------------------------------------
# Steps with the model
# ------------------------------------------------------------------------------


def model_traces(run):
    path = os.path.join(run, "sample_buffer", "spec", "model", "tt")
    traces = []
    for name, text, colour in MODEL_FILES:
        file = os.path.join(path, name)
        if os.path.isfile(file):
            table = read_table(file, 10)
            traces.append((check_scale(table), table.column("output"), text, colour))
    return traces


def plot_step(run, label, out):
    path = folder(run, "step", "tt")
    table = read_table(os.path.join(path, "step.dat"), 10)
    t = check_scale(table)
    vsrc, vout = table.column("vsrc"), table.column("vout")
    traces = model_traces(run)

    figure, axes = plt.subplots(2, 2, figsize=(6.4, 5.0), sharex="col")
    for column, (name, edge) in enumerate(EDGES):
        start, stop = edge + EDGE_SPAN[0], edge + EDGE_SPAN[1]
        inside = (t >= start) & (t <= stop)
        final = vout[(t > stop - 20e-9) & (t <= stop)].mean()
        wave, error = axes[0][column], axes[1][column]
        wave.plot((t[inside] - edge) * 1e9, vsrc[inside], color="0.6", label="input")
        wave.plot((t[inside] - edge) * 1e9, vout[inside], color="tab:blue", label="transistors")
        error.plot((t[inside] - edge) * 1e9, (vout[inside] - final) * 1e3, color="tab:blue")
        for times, output, text, colour in traces:
            span = (times >= start) & (times <= stop)
            wave.plot((times[span] - edge) * 1e9, output[span], color=colour, linestyle="--", label=text)
        for band in (-1, 1):
            error.axhline(band, color="k", linestyle=":", linewidth=1)
        error.set_ylim(-5, 5)
        error.set_xlabel("time after the edge (ns)")
        wave.set_title(name, fontsize=9)
        for item in (wave, error):
            item.grid(alpha=0.3)
    axes[0][0].set_ylabel("voltage (V)")
    axes[1][0].set_ylabel("error to final (mV)")
    axes[0][0].legend(fontsize=7, loc="lower right")
    if not traces:
        axes[0][1].text(0.95, 0.55, "model not yet run:\nno model trace", transform=axes[0][1].transAxes,
                        ha="right", fontsize=8, color="tab:red")
    figure.suptitle(f"Follower step 1 V to 2 V and back at tt\n{label}\n{netlist_source(path)}",
                    fontsize=8.5)
    figure.tight_layout()
    save(figure, "step.png", out)
    return bool(traces)


# ------------------------------------------------------------------------------
# Readout walk at tt
# ------------------------------------------------------------------------------


def plot_readout(run, label, out):
    path = folder(run, "readout", "tt")
    table = read_table(os.path.join(path, "readout.dat"), 100)
    t = check_scale(table)
    vsrc, vout = table.column("vsrc"), table.column("vout")
    found, errors = sampled_errors(t, vsrc, vout, 12, 200e-9)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    shown = t >= 1.8e-6
    top.plot(t[shown] * 1e6, vsrc[shown], color="0.6", label="pixel level")
    top.plot(t[shown] * 1e6, vout[shown], color="tab:blue", label="output")
    instants = np.array([edge["midpoint"] + 200e-9 for edge in found])
    top.plot(instants * 1e6, np.interp(instants, t, vout), "kx", label="sampled 200 ns after each edge")
    bottom.stem(instants * 1e6, errors * 1e3, basefmt=" ")
    bottom.axhline(2, color="k", linestyle=":", linewidth=1)
    bottom.axhline(-2, color="k", linestyle=":", linewidth=1)
    top.set_ylabel("voltage (V)")
    bottom.set_ylabel("sampled error (mV)")
    bottom.set_xlabel("time (us)")
    top.legend(fontsize=7, loc="upper right")
    title(top, "Column readout walk at tt", label, netlist_source(path))
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, "readout.png", out)


# ------------------------------------------------------------------------------
# Offset of the 40 samples
# ------------------------------------------------------------------------------


def plot_offset(run, label, out):
    values = []
    for sample in range(1, SAMPLES + 1):
        path = folder(run, "offset", f"tt_sample_{sample}")
        table = read_table(os.path.join(path, "offset.dat"), 100)
        values.append(offset_mv(check_scale(table), table.column("vin"), table.column("vout")))
    values = np.array(values)

    figure, axes = plt.subplots(figsize=SIZE)
    axes.hist(values, bins=np.arange(np.floor(values.min()) - 0.5, np.ceil(values.max()) + 0.75, 0.5),
              color="tab:blue", edgecolor="white")
    axes.set_xlabel("input offset at mid-rail (mV)")
    axes.set_ylabel("samples")
    axes.text(0.02, 0.95, f"{SAMPLES} samples, mean {values.mean():.3g} mV, "
              f"sigma {values.std(ddof=1):.3g} mV", transform=axes.transAxes, fontsize=8, va="top",
              bbox={"facecolor": "white", "edgecolor": "0.7"})
    axes.set_ylim(0, axes.get_ylim()[1] * 1.15)
    title(axes, "Input offset at tt, fixed-seed mismatch", label, netlist_source(path))
    axes.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, "offset.png", out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/plots.py")
    parser.add_argument("run", help="build/signoff folder of one run")
    parser.add_argument("--run-name", default=None, help="name of the run in every title")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "img"))
    args = parser.parse_args(argv)
    if not os.path.isdir(os.path.join(args.run, "sample_buffer", "spec")):
        print(f"plots: {args.run} holds no sample_buffer/spec folder", file=sys.stderr)
        return 1
    label = args.run_name or f"run in {args.run}"
    os.makedirs(args.out, exist_ok=True)
    try:
        plot_loop(args.run, label, args.out)
        plot_gm(args.run, label, args.out)
        with_model = plot_step(args.run, label, args.out)
        plot_readout(args.run, label, args.out)
        plot_offset(args.run, label, args.out)
    except (PlotError, MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    if not with_model:
        print("plots: no model run folder with step files, step.png has no model trace")
    return 0


if __name__ == "__main__":
    sys.exit(main())
