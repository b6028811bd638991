#!/usr/bin/env python3
# ==============================================================================
# offset_sensitivity.py  Offset share of every device at three levels
# ==============================================================================

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import numpy as np                                       # noqa: E402

from measure import MeasureError                         # noqa: E402
from measure import sensitivity as sens                  # noqa: E402
from measure.data import read_table                      # noqa: E402
from measure.offset import LEVELS, expected_level        # noqa: E402
from bench_run import environment, run_main, simulate    # noqa: E402

BLOCKS          = ("bias_network", "input_stage", "summing_stage", "output_stage")
RESISTOR_COPIES = 200
LISTED          = 12

BENCH = """\
* sample_buffer offset sensitivity at {level} V
.include {header}
.include {cells}
.include {top}

.option method=gear reltol=1e-4

* supply, bias and enable
vdd     vdd     0       {{vdd}}
vbench  bench   0       {{vdd}}
ibias   bench   ibias   dc 10u
rbias   bench   ibias   10meg
cbias   bench   ibias   0.5p
ven     enable  0       {{vdd}}
ren     enable  en      1k

* follower, input, load and the step selector
xdut    vdd 0 inp out out en ibias sample_buffer
vsig    vsrc    0       {level}
rsig    vsrc    inp     1k
xload   out     0       cap_cmim  w=36.4u  l=36.4u
vsel    {select} 0      0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let error = abs(v(out) - {level})
if error > 0.01
  echo Error: the follower sits at $&v(out) V with the input at {level} V
  quit 1
end

* operating point of every instance: gm and ids, or voltage and resistance
let index = vector({count})
let first = 0 * index
let second = 0 * index
{operating}
setscale index
wrdata operating_{label}.dat first second
destroy all

* Each sweep point steps one instance by 1 mV, and each point starts from
* the solution of the point before.
dc vsel 0 {count} 1
let error = v(out) - v(inp)
wrdata steps_{label}.dat error
.endc

.end
"""

MOS_POINT = """\
let first[{k}] = @{path}[gm]
let second[{k}] = @{path}[ids]"""

RESISTOR_POINT = """\
let first[{k}] = @{path}[v]
let second[{k}] = @{path}[r_dc]"""

RESISTOR_DECK = """\
* rppd mismatch of the sizes in the buffer
{libraries}
.option seed=1
{copies}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let index = vector({copies_count})
{reads}
setscale index
wrdata resistors.dat {names}
.endc
.end
"""


def top_level(folder):
    # The leaf includes of sample_buffer.spice would bring back the plain blocks.
    with open(os.path.join(ROOT, "spice", "sample_buffer.spice")) as stream:
        lines = [line for line in stream if not line.lower().startswith(".include")]
    paths = {}
    for line in sens.logical_lines("".join(lines)):
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] in BLOCKS + ("compensation",):
            paths[words[-1]] = words[0].lower()
    path = os.path.join(folder, "sample_buffer.top.spice")
    with open(path, "w") as stream:
        stream.writelines(lines)
    return path, paths


def resistor_sigmas(folder, header, sizes):
    # The header's resistor library with its mismatch section, one seed, and
    # RESISTOR_COPIES copies of each size, each drawn on its own.
    with open(header) as stream:
        text = stream.read()
    match = re.search(r"^\.lib\s+(\S+cornerRES\.lib)\s+(\w+)\s*$", text, re.MULTILINE)
    if not match:
        raise MeasureError("the header has no .lib line of cornerRES.lib")
    libraries = f".lib {match.group(1)} {match.group(2)}_mismatch"

    copies, reads, names = [], [], []
    for k, (width, length) in enumerate(sizes):
        for n in range(RESISTOR_COPIES):
            copies.append(f"vr{k}_{n} r{k}_{n} 0 1")
            copies.append(f"xr{k}_{n} r{k}_{n} 0 0 rppd w={width}u l={length}u")
        reads.append(f"let size{k} = 0 * index")
        reads.extend(f"let size{k}[{n}] = @n.xr{k}_{n}.nr1[r_dc]" for n in range(RESISTOR_COPIES))
        names.append(f"size{k}")
    simulate(folder, "resistors", RESISTOR_DECK.format(
        libraries=libraries, copies="\n".join(copies), copies_count=RESISTOR_COPIES, reads="\n".join(reads), names=" ".join(names)))

    table = read_table(os.path.join(folder, "resistors.dat"), RESISTOR_COPIES)
    result = {}
    for k, size in enumerate(sizes):
        samples = table.column(f"size{k}")
        result[size] = sens.sample_sigma(samples) / float(np.mean(samples))
    return result


def main():
    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    vdd = float(environment("SIGNOFF_VDD"))
    with open(environment("SIGNOFF_NETLIST")) as stream:
        netlist = stream.read()
    kit_file = os.path.join(environment("PDK_ROOT"), "ihp-sg13g2", "libs.tech", "ngspice",
                            "models", "sg13g2_moshv_mismatch.lib")
    with open(kit_file) as stream:
        kit = sens.kit_mismatch(stream.read())

    top, paths = top_level(folder)
    text, instances = sens.instrument(netlist, BLOCKS)
    cells = os.path.join(folder, "instrumented.cells.spice")
    with open(cells, "w") as stream:
        stream.write(text)

    hand_written = {}
    for block in BLOCKS:
        with open(os.path.join(ROOT, "spice", f"{block}.spice")) as stream:
            hand_written[block] = stream.read()
    sens.name_devices(instances, sens.schematic_names(hand_written), sens.net_use(netlist, BLOCKS))

    sizes = sorted({sens.resistor_size(item) for item in instances if not item.is_mos})
    resistor_sigma = resistor_sigmas(folder, header, sizes)
    for size, sigma in resistor_sigma.items():
        print(f"* rppd w={size[0]}u l={size[1]}u: sigma {100 * sigma:.3f} % "
              f"of {RESISTOR_COPIES} copies")

    count = len(instances)
    lines = []
    for item in instances:
        point = MOS_POINT if item.is_mos else RESISTOR_POINT
        lines.append(point.format(k=item.index - 1, path=sens.device_path(item, paths)))

    for label in LEVELS:
        level = expected_level(label, vdd)
        simulate(folder, f"sensitivity_{label}", BENCH.format(
            level=f"{level:.6g}", label=label, header=header, cells=cells, top=top,
            select=sens.SELECT_NODE, count=count, operating="\n".join(lines)))

        operating = read_table(os.path.join(folder, f"operating_{label}.dat"), count)
        sweep = read_table(os.path.join(folder, f"steps_{label}.dat"), count + 1)
        first, second = operating.column("first"), operating.column("second")
        error = sweep.column("error")
        if len(operating) != count or len(sweep) != count + 1:
            raise MeasureError(f"sensitivity_{label}: {len(sweep)} sweep points for {count} instances")
        steps = {item.index: error[item.index] - error[0] for item in instances}
        point = {item.index: (first[item.index - 1], second[item.index - 1]) for item in instances}
        parts = sens.shares(instances, steps, point, kit, resistor_sigma)

        devices = sens.by_device(instances, parts)
        order = sorted(devices, key=lambda key: -float(np.sum(devices[key] ** 2)))
        with open(os.path.join(folder, f"shares_{label}.csv"), "w") as stream:
            stream.write("block,device,threshold_mv,current_factor_mv,resistance_mv,total_mv\n")
            for key in order:
                share = 1e3 * devices[key]
                stream.write(f"{key[0]},{key[1]},{share[0]:.4g},{share[1]:.4g},{share[2]:.4g},"
                             f"{float(np.sqrt(np.sum(share ** 2))):.4g}\n")

        sigma = sens.total(parts)
        print(f"sigma_{label}_mv = {1e3 * sigma:.6g}")
        for key in order[:LISTED]:
            share = devices[key]
            print(f"* {label}: {key[0]} {key[1]} {1e3 * float(np.sqrt(np.sum(share ** 2))):.3f} mV "
                  f"(threshold {1e3 * share[0]:.3f}, current factor {1e3 * share[1]:.3f}, "
                  f"resistance {1e3 * share[2]:.3f})")


if __name__ == "__main__":
    run_main("offset_sensitivity", main)
