#!/usr/bin/env python3
# ==============================================================================
# slew_currents.py  Current budget of the full-swing slew
# ==============================================================================

import argparse
import os
import shutil
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import numpy as np                                       # noqa: E402

from measure import MeasureError                         # noqa: E402
from measure.data import read_table                      # noqa: E402
from measure.step import settling                        # noqa: E402
from measure.swing import segments                       # noqa: E402
from measure.waves import check_scale, crossings, mean_over   # noqa: E402
from bench_run import run_main, simulate                 # noqa: E402

#------------------------------------------------------------------------------
# Probes
#------------------------------------------------------------------------------
# name, instance path, kit device
TRANSISTORS = [
    ("mnt", "x2.xmnt", "nmos"), ("mna", "x2.xmna", "nmos"), ("mnb", "x2.xmnb", "nmos"),
    ("mpt", "x2.xmpt", "pmos"), ("mpa", "x2.xmpa", "pmos"), ("mpb", "x2.xmpb", "pmos"),
    ("apt", "x2.xapt", "pmos"), ("apa", "x2.xapa", "pmos"), ("apb", "x2.xapb", "pmos"),
    ("ant", "x2.xant", "nmos"), ("ana", "x2.xana", "nmos"), ("anb", "x2.xanb", "nmos"),
    ("s1", "x3.xm1", "pmos"), ("s2", "x3.xm2", "pmos"), ("s3", "x3.xm3", "pmos"),
    ("s4", "x3.xm4", "pmos"), ("s5", "x3.xm5", "pmos"), ("s6", "x3.xm6", "nmos"),
    ("s7", "x3.xm7", "nmos"), ("s8", "x3.xm8", "nmos"), ("s9", "x3.xm9", "nmos"),
    ("s10", "x3.xm10", "nmos"),
    ("o1", "x4.xm1", "pmos"), ("o2", "x4.xm2", "nmos"), ("o3", "x4.xm3", "pmos"),
    ("o4", "x4.xm4", "nmos"),
]

NODES = [
    ("inp", "inp"), ("gate_p", "xdut.gate_p"), ("gate_n", "xdut.gate_n"),
    ("sum_pa", "xdut.sum_pa"), ("sum_pb", "xdut.sum_pb"),
    ("sum_na", "xdut.sum_na"), ("sum_nb", "xdut.sum_nb"),
    ("float_hi", "xdut.x3.float_hi"), ("float_lo", "xdut.x3.float_lo"),
    ("mirror", "xdut.x3.mirror"),
    ("gate_pa", "xdut.x2.gate_pa"), ("gate_pb", "xdut.x2.gate_pb"),
    ("gate_na", "xdut.x2.gate_na"), ("gate_nb", "xdut.x2.gate_nb"),
    ("tail_mn", "xdut.x2.tail_mn"), ("tail_mp", "xdut.x2.tail_mp"),
    ("tail_an", "xdut.x2.tail_an"), ("tail_ap", "xdut.x2.tail_ap"),
    ("cp_mid", "xdut.x5.cp_mid"), ("cn_mid", "xdut.x5.cn_mid"),
]

# 0 V sources put in series with the Miller capacitors and the load
SENSES = [("i_cp", "v.xdut.x5.vmillp"), ("i_cn", "v.xdut.x5.vmilln"), ("i_load", "vload")]

AVERAGE_LOW  = 0.2
AVERAGE_HIGH = 0.8
RATE_SHARE   = 0.5
DERIVATIVE   = 1e-9
GRID         = 0.1e-9
LEVEL_WINDOW = 10e-9
DEAD_ZONE    = 0.3
ZONE_EDGE    = 0.03


# Each kit MOS is a subcircuit around one PSP instance, n<subcircuit name>,
# whose [ids], [vds] and [vdss] can be saved in a transient.
def device_vector(path, kind, quantity):
    return f"@n.xdut.{path}.nsg13_hv_{kind}[{quantity}]"


#------------------------------------------------------------------------------
# Scratch deck
#------------------------------------------------------------------------------
def edit_cells(text):
    for branch, sense in (("cp_mid", "millp"), ("cn_mid", "milln")):
        device = "XC1" if branch == "cp_mid" else "XC2"
        old = f"{device} out {branch} cap_cmim"
        if text.count(old) != 1:
            raise MeasureError(f"cells.spice: no single '{old}' line in compensation")
        text = text.replace(old, f"v{sense} out {sense} 0\n{device} {sense} {branch} cap_cmim")
    return text


def edit_deck(text, boost):
    load = "xload   out     0"
    if text.count(load) != 1:
        raise MeasureError("run.sp: no single load line")
    lines = ["vload   out     load    0"]

    # Ideal slew boost: a current pulled from gate_n while inp is above out by
    # more than the dead zone, and one pushed into gate_p while it is below.
    if boost:
        rise, fall = boost
        lines.append(f"bboostr xdut.gate_n 0 i={{{rise}u/(1+exp(-(v(inp)-v(out)-{DEAD_ZONE})/{ZONE_EDGE}))}}")
        lines.append(f"bboostf 0 xdut.gate_p i={{{fall}u/(1+exp(-(v(out)-v(inp)-{DEAD_ZONE})/{ZONE_EDGE}))}}")
    text = text.replace(load, "\n".join(lines) + "\nxload   load    0")

    saves = ["save v(vsrc) v(out) v(xdut.nbias) v(xdut.pbias)"]
    saves += [f"save v({node})" for _, node in NODES]
    saves += [f"save i({source})" for _, source in SENSES]
    for _, path, kind in TRANSISTORS:
        saves.append("save " + " ".join(device_vector(path, kind, quantity) for quantity in ("ids", "vds", "vdss")))

    lets = ["let vout = v(out)"]
    lets += [f"let {name} = v({node})" for name, node in NODES]
    lets += [f"let {name} = i({source})" for name, source in SENSES]
    for name, path, kind in TRANSISTORS:
        lets.append(f"let id_{name} = {device_vector(path, kind, 'ids')}")
        lets.append(f"let vds_{name} = {device_vector(path, kind, 'vds')}")
        lets.append(f"let vdss_{name} = {device_vector(path, kind, 'vdss')}")
    columns = [line.split()[1] for line in lets]

    old_save = "save v(vsrc) v(out) v(xdut.nbias) v(xdut.pbias)"
    old_write = "wrdata swing.dat vsrc vout nbias pbias"
    if text.count(old_save) != 1 or text.count(old_write) != 1:
        raise MeasureError("run.sp: the save or wrdata line of the swing bench is missing")
    text = text.replace(old_save, "\n".join(saves))
    text = text.replace(old_write, "\n".join(lets) + "\nwrdata slew.dat vsrc " + " ".join(columns))
    return text


def build(run_folder, scratch, boost):
    # signoff sim keeps the kit's OSDI lines in spice/.spiceinit three levels up
    init = os.path.join(run_folder, os.pardir, os.pardir, os.pardir, "spice", ".spiceinit")
    if not os.path.isfile(init):
        raise MeasureError(f"no spice/.spiceinit above {run_folder}")
    os.makedirs(scratch, exist_ok=True)
    shutil.copy(init, os.path.join(scratch, ".spiceinit"))
    with open(os.path.join(run_folder, "cells.spice")) as stream:
        cells = edit_cells(stream.read())
    with open(os.path.join(scratch, "cells.spice"), "w") as stream:
        stream.write(cells)
    with open(os.path.join(run_folder, "run.sp")) as stream:
        deck = edit_deck(stream.read(), boost)
    simulate(scratch, "run", deck)


#------------------------------------------------------------------------------
# Edge figures
#------------------------------------------------------------------------------
def derivative(t, y):
    grid = np.arange(t[0] + DERIVATIVE, t[-1] - DERIVATIVE, GRID)
    rate = (np.interp(grid + 0.5 * DERIVATIVE, t, y) - np.interp(grid - 0.5 * DERIVATIVE, t, y)) / DERIVATIVE
    return grid, rate


def edge_figures(table, t, segment):
    vout = table.column("vout")
    midpoint, end = segment["midpoint"], segment["end"]
    start_level = mean_over(t, vout, segment["start"] - LEVEL_WINDOW, segment["start"])
    settle, _ = settling(t, vout, midpoint, end)
    final = mean_over(t, vout, end - 0.05 * (end - midpoint), end)
    step = final - start_level
    rising = step > 0

    low = crossings(t, vout, start_level + AVERAGE_LOW * step, rising)
    high = crossings(t, vout, start_level + AVERAGE_HIGH * step, rising)
    t_low = low[low > segment["start"]][0]
    t_high = high[high > t_low][0]
    rate = (AVERAGE_HIGH - AVERAGE_LOW) * abs(step) / (t_high - t_low)

    # The slew ends where |dV/dt| last falls below half the 20-80 % rate.
    grid, slope = derivative(t, vout)
    inside = (grid > segment["start"]) & (grid < midpoint + settle)
    grid, slope = grid[inside], np.abs(slope[inside])
    centre = np.searchsorted(grid, 0.5 * (t_low + t_high))
    fast = slope >= RATE_SHARE * rate
    last = centre
    while last < len(grid) - 1 and fast[last + 1]:
        last += 1

    after = t > grid[last]
    beyond = (vout[after] - final) * np.sign(step)
    figures = {
        "step_v": abs(step),
        "rate_v_us": 1e-6 * rate,
        "peak_v_us": 1e-6 * slope.max(),
        "slew_ns": 1e9 * (grid[last] - midpoint),
        "settle_ns": 1e9 * settle,
        "tail_ns": 1e9 * (midpoint + settle - grid[last]),
        "error_mv": 1e3 * abs(np.interp(grid[last], t, vout) - final),
        "overshoot_mv": 1e3 * max(0.0, float(beyond.max())),
    }

    # means over the 20 to 80 % window, headroom and smallest current over it
    for name in table.names:
        if name in ("time", "vsrc", "vout") or name.startswith(("vds_", "vdss_")):
            continue
        figures[name] = mean_over(t, table.column(name), t_low, t_high)
    figures["drive"] = figures["id_s8"] - figures["id_s4"]

    # capacitance of each branch, from its charge over the window
    swing = {name: np.interp(t_high, t, table.column(name)) - np.interp(t_low, t, table.column(name))
             for name in ("vout", "cp_mid", "cn_mid")}
    duration = t_high - t_low
    figures["c_p"] = figures["i_cp"] * duration / (swing["vout"] - swing["cp_mid"])
    figures["c_n"] = figures["i_cn"] * duration / (swing["vout"] - swing["cn_mid"])
    figures["c_load"] = figures["i_load"] * duration / swing["vout"]

    span = (t >= t_low) & (t <= t_high)
    for name, _, _ in TRANSISTORS:
        margin = table.column(f"vds_{name}") - table.column(f"vdss_{name}")
        figures[f"margin_{name}"] = float(margin[span].min())
        figures[f"least_{name}"] = float(np.abs(table.column(f"id_{name}")[span]).min())
    return figures


#------------------------------------------------------------------------------
# Tables
#------------------------------------------------------------------------------
def current(value):
    value *= 1e6
    return f"{value:.0f}" if abs(value) >= 9.95 else f"{value:.1f}"


def volts(value):
    return f"{value:.2f}"


def steering(figures, pair):
    return (f"{current(figures[f'id_{pair}t'])} ({current(figures[f'id_{pair}a'])} / "
            f"{current(figures[f'id_{pair}b'])})")


TABLES = [
    ("Slew and settling",
     ["step (V)", "20-80 % (V/us)", "peak (V/us)", "slew end (ns)", "left (mV)",
      "overshoot (mV)", "tail (ns)", "settle (ns)"],
     lambda f: [f"{f['step_v']:.1f}", f"{f['rate_v_us']:.1f}", f"{f['peak_v_us']:.0f}",
                f"{f['slew_ns']:.1f}", f"{f['error_mv']:.0f}", f"{f['overshoot_mv']:.0f}",
                f"{f['tail_ns']:.1f}", f"{f['settle_ns']:.1f}"]),
    ("Tails, side a / side b (uA)",
     ["XMNT", "XANT", "XMPT", "XAPT"],
     lambda f: [steering(f, pair) for pair in ("mn", "an", "mp", "ap")]),
    ("Drive of the gate nodes (uA)",
     ["XM8 - XM4", "N pairs b", "P pairs a", "N pairs a", "P pairs b", "XM2", "C_p + C_n"],
     lambda f: [current(f["drive"]), current(f["id_mnb"] + f["id_anb"]),
                current(f["id_mpa"] + f["id_apa"]), current(f["id_mna"] + f["id_ana"]),
                current(f["id_mpb"] + f["id_apb"]), current(f["id_s2"]),
                current(f["i_cp"] + f["i_cn"])]),
    ("Summing stage (uA)",
     [f"XM{k}" for k in range(1, 11)],
     lambda f: [current(f[f"id_s{k}"]) for k in range(1, 11)]),
    ("Output stage and capacitors (uA, pF)",
     ["XM1", "XM2", "XM3", "XM4", "C_p", "C_n", "load", "C_p (pF)", "load (pF)"],
     lambda f: [current(f[key]) for key in ("id_o1", "id_o2", "id_o3", "id_o4", "i_cp", "i_cn", "i_load")]
     + [f"{1e12 * f['c_p']:.2f}", f"{1e12 * f['c_load']:.2f}"]),
    ("Node voltages (V)",
     ["gate_p", "gate_n", "sum_pa", "sum_pb", "sum_na", "sum_nb", "tail_mp"],
     lambda f: [volts(f[key]) for key in ("gate_p", "gate_n", "sum_pa", "sum_pb", "sum_na", "sum_nb",
                                          "tail_mp")]),
    ("Least V_DS - V_DSsat (mV) and least current (uA) of the summing stage",
     [f"XM{k}" for k in (1, 2, 3, 4, 7, 8, 9, 10)] + ["XM4 (uA)", "XM8 (uA)"],
     lambda f: [f"{1e3 * f[f'margin_s{k}']:.0f}" for k in (1, 2, 3, 4, 7, 8, 9, 10)]
     + [current(f["least_s4"]), current(f["least_s8"])]),
]


def print_tables(rows):
    for title, headings, cells in TABLES:
        print(f"\n{title}\n")
        print("| Run | Edge | " + " | ".join(headings) + " |")
        print("|---|---|" + "---|" * len(headings))
        for label, edge, figures in rows:
            print(f"| {label} | {edge} | " + " | ".join(cells(figures)) + " |")


def main():
    parser = argparse.ArgumentParser(description="Current budget of the full-swing slew")
    parser.add_argument("scratch", help="folder for the scratch decks")
    parser.add_argument("runs", nargs="+", help="swing run folders of signoff sim")
    parser.add_argument("--boost", help="ideal boost currents RISE,FALL in uA")
    arguments = parser.parse_args()
    boost = tuple(float(value) for value in arguments.boost.split(",")) if arguments.boost else None

    rows = []
    for run_folder in arguments.runs:
        label = os.path.basename(os.path.normpath(run_folder))
        scratch = os.path.join(arguments.scratch, label)
        build(run_folder, scratch, boost)
        table = read_table(os.path.join(scratch, "slew.dat"), 10)
        t = check_scale(table)
        found = segments(t, table.column("vsrc"), 2)

        # the second edge of each kind, which starts from a settled chain state
        for rising in (True, False):
            segment = [s for s in found if s["rising"] == rising][-1]
            figures = edge_figures(table, t, segment)
            rows.append((label, "rise" if rising else "fall", figures))
    print_tables(rows)


if __name__ == "__main__":
    run_main("slew_currents", main)
