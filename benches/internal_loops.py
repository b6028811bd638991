#!/usr/bin/env python3
# ==============================================================================
# internal_loops.py  Double-injection bench of the internal loops
# ==============================================================================

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import MeasureError                         # noqa: E402
from measure.injection import cut                        # noqa: E402
from measure.internal_loops import LOOPS, levels, run    # noqa: E402

# instance path of each block inside the test circuit
PATHS = {"bias_network": "xdut.x1", "output_stage": "xdut.x4"}

BENCH = """\
* sample_buffer internal loop {label}
* A corner that sets ibias has it in the header, which comes later and wins.
.param ibias=10u
.include {header}
.include {cells}
.include {top}

.option method=gear reltol=1e-4

* supply, bias and enable
vdd     vdd     0       {{vdd}}
vbench  bench   0       {{vdd}}
ibias   bench   ibias   dc {{ibias}}
rbias   bench   ibias   10meg
cbias   bench   ibias   0.5p
ven     enable  0       {{vdd}}
ren     enable  en      1k

* follower, input and load
xdut    vdd 0 inp out out en ibias sample_buffer
vsig    vsrc    0       {{vdd/2}}
rsig    vsrc    inp     1k
xload   out     0       cap_cmim  w=36.4u  l=36.4u

.control
set wr_singlescale
set wr_vecnames
set num_threads=1
save v(out) v({node}) i({vinj}) i({vload})
{points}
.endc

.end
"""

POINT = """\
alter vsig dc = {level}
op
let error = abs(v(out) - {level})
if error > 0.01
  echo Error: the follower sits at $&v(out) V with the input at {level} V
  quit 1
end

alter @{vinj}[acmag] = 1
alter @{iinj}[acmag] = 0
ac dec 20 10 10g
strcmp idle $curplot const
if $idle = 0
  echo Error: the voltage injection at {level} V did not run
  quit 1
end
* The driving net is mostly a block port, named in the parent, so it is
* taken as the break node less the 1 V injection.
let vy = v({node})
let vx = vy - 1
set vplot = $curplot

alter @{vinj}[acmag] = 0
alter @{iinj}[acmag] = 1
ac dec 20 10 10g
strcmp idle $curplot $vplot
if $idle = 0
  echo Error: the current injection at {level} V did not run
  quit 1
end
let ix = -i({vinj})
let iy = i({vload})

let vx_re = real({{$vplot}}.vx)
let vx_im = imag({{$vplot}}.vx)
let vy_re = real({{$vplot}}.vy)
let vy_im = imag({{$vplot}}.vy)
let ix_re = real(ix)
let ix_im = imag(ix)
let iy_re = real(iy)
let iy_im = imag(iy)
let vcm = {level} + 0*ix_re
wrdata {label}_{index}.dat vx_re vx_im vy_re vy_im ix_re ix_im iy_re iy_im vcm
destroy all
"""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def deck(label, cell, header, cells, vdd):
    path = PATHS[cell]
    names = {
        "node":   f"{path}.{label}_break",
        "vinj":   f"v.{path}.vinj_{label}",
        "iinj":   f"i.{path}.iinj_{label}",
        "vload":  f"v.{path}.vload_{label}",
    }
    points = "\n".join(POINT.format(level=f"{level:.6g}", label=label, index=k, **names)
                       for k, level in enumerate(levels(vdd)))
    return BENCH.format(label=label, header=header, cells=cells,
                        top=os.path.join(ROOT, "spice", "sample_buffer.spice"), points=points, **names)


def simulate(folder, label, text):
    path = os.path.join(folder, f"{label}.sp")
    with open(path, "w") as stream:
        stream.write(text)
    with open(os.path.join(folder, f"{label}.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, f"{label}.log")) as log:
        text = log.read()
    failed = [line for line in text.splitlines()
              if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    if done.returncode != 0 or failed:
        reason = failed[0] if failed else f"exit status {done.returncode}"
        raise MeasureError(f"ngspice failed on loop {label}: {reason}; see {label}.log")


def main():
    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    vdd = float(environment("SIGNOFF_VDD"))
    with open(environment("SIGNOFF_NETLIST")) as stream:
        netlist = stream.read()

    # one cut copy of the netlist and one deck a loop
    for label, cell, device, terminals, net in LOOPS:
        cells = os.path.join(folder, f"{label}.cells.spice")
        with open(cells, "w") as stream:
            stream.write(cut(netlist, cell, device, terminals, net, label))
        simulate(folder, label, deck(label, cell, header, cells, vdd))

    report = run(folder, vdd)
    for name, value in report.figures.items():
        print(f"{name} = {value:.6g}")
    for comment in report.comments:
        print(f"* {comment}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, ValueError) as error:
        print(f"internal_loops: {error}", file=sys.stderr)
        sys.exit(1)
