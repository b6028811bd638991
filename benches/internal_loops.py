#!/usr/bin/env python3
# ==============================================================================
# internal_loops.py  Double-injection bench of the internal loops
# ==============================================================================

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import MeasureError                         # noqa: E402
from measure.injection import cut                        # noqa: E402
from measure.internal_loops import LOOPS, levels, run    # noqa: E402
from bench_run import environment, run_main, simulate    # noqa: E402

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

* Operating-point hints, filled in by one op at mid-rail, so that the op of
* each ac starts near its answer and skips gmin stepping.
.param h1=0 h2=0 h3=0 h4=0 h5=0 h6=0 h7=0 h8=0 h9=0 h10=0 h11=0 h12=0 h13=0
+ h14=0 h15=0 h16=0 h17=0 h18=0 h19=0 h20=0 h21=0 h22=0 h23=0 h24=0 h25=0 h26=0
+ h27=0 h28=0 h29=0 h30=0 h31=0 h32=0 h33=0 h34=0 h35=0 h36=0 h37=0 h38=0 h39=0
+ h40=0 h41=0 h42=0 h43=0 h44=0 h45=0 h46=0 h47=0 h48=0 h49=0 h50=0 h51=0 h52=0
+ h53=0 h54=0 h55=0 h56=0 h57=0 h58=0 h59=0 h60=0 h61=0 h62=0 h63=0 h64=0 h65=0
+ h66=0 h67=0 h68=0
+ h69=0 h70=0 h71=0 h72=0
.nodeset v(inp)={{h1}} v(out)={{h2}} v(xdut.enb)={{h3}} v(xdut.nbias)={{h4}}
+ v(xdut.pbias)={{h5}} v(xdut.ncasc)={{h6}} v(xdut.pcasc)={{h7}} v(xdut.psum)={{h8}}
+ v(xdut.nab)={{h9}} v(xdut.pab)={{h10}} v(xdut.nshift)={{h11}} v(xdut.pshift)={{h12}}
+ v(xdut.plift)={{h13}} v(xdut.ndrop)={{h14}} v(xdut.ptop)={{h15}} v(xdut.pbot)={{h16}}
+ v(xdut.ntop)={{h17}} v(xdut.nbot)={{h18}} v(xdut.sum_pa)={{h19}}
+ v(xdut.sum_pb)={{h20}} v(xdut.sum_na)={{h21}} v(xdut.sum_nb)={{h22}}
+ v(xdut.gate_p)={{h23}} v(xdut.gate_n)={{h24}} v(xdut.x1.bb_nab_p)={{h25}}
+ v(xdut.x1.bb_nab_s)={{h26}} v(xdut.x1.bb_ncasc_p)={{h27}}
+ v(xdut.x1.bb_ncasc_s)={{h28}} v(xdut.x1.bb_pab_c)={{h29}}
+ v(xdut.x1.bb_pab_n)={{h30}} v(xdut.x1.bb_pab_s)={{h31}}
+ v(xdut.x1.bb_pcasc_c)={{h32}} v(xdut.x1.bb_pcasc_n)={{h33}}
+ v(xdut.x1.bb_pcasc_s)={{h34}} v(xdut.x1.bb_psum_c)={{h35}}
+ v(xdut.x1.bb_psum_n)={{h36}} v(xdut.x1.bb_psum_s)={{h37}} v(xdut.x1.nc_d)={{h38}}
+ v(xdut.x1.nc_q)={{h39}} v(xdut.x1.nd_c)={{h40}} v(xdut.x1.nd_g)={{h41}}
+ v(xdut.x1.nd_m)={{h42}} v(xdut.x1.nd_q)={{h43}} v(xdut.x1.nd_s)={{h44}}
+ v(xdut.x1.pa_c)={{h45}} v(xdut.x1.pa_g)={{h46}} v(xdut.x1.pa_m)={{h47}}
+ v(xdut.x1.pa_q)={{h48}} v(xdut.x1.pa_s)={{h49}} v(xdut.x1.pb_d)={{h50}}
+ v(xdut.x1.pb_q)={{h51}} v(xdut.x2.follow_na)={{h52}} v(xdut.x2.follow_nb)={{h53}}
+ v(xdut.x2.follow_pa)={{h54}} v(xdut.x2.follow_pb)={{h55}}
+ v(xdut.x2.gate_na)={{h56}} v(xdut.x2.gate_nb)={{h57}} v(xdut.x2.gate_pa)={{h58}}
+ v(xdut.x2.gate_pb)={{h59}} v(xdut.x2.tail_an)={{h60}} v(xdut.x2.tail_ap)={{h61}}
+ v(xdut.x2.tail_mn)={{h62}} v(xdut.x2.tail_mp)={{h63}} v(xdut.x3.float_hi)={{h64}}
+ v(xdut.x3.float_lo)={{h65}} v(xdut.x3.mirror)={{h66}} v(xdut.x5.cn_mid)={{h67}}
+ v(xdut.x5.cp_mid)={{h68}}
+ v(xdut.x6.rise_a)={{h69}} v(xdut.x6.rise_b)={{h70}} v(xdut.x6.fall_c)={{h71}} v(xdut.x6.fall_d)={{h72}}

.control
set wr_singlescale
set wr_vecnames
set num_threads=1

* hints from mid-rail, in the order of the nodeset lines
set hints = ( inp out xdut.enb xdut.nbias xdut.pbias xdut.ncasc xdut.pcasc )
set hints = ( $hints xdut.psum xdut.nab xdut.pab xdut.nshift xdut.pshift )
set hints = ( $hints xdut.plift xdut.ndrop xdut.ptop xdut.pbot xdut.ntop )
set hints = ( $hints xdut.nbot xdut.sum_pa xdut.sum_pb xdut.sum_na )
set hints = ( $hints xdut.sum_nb xdut.gate_p xdut.gate_n xdut.x1.bb_nab_p )
set hints = ( $hints xdut.x1.bb_nab_s xdut.x1.bb_ncasc_p xdut.x1.bb_ncasc_s )
set hints = ( $hints xdut.x1.bb_pab_c xdut.x1.bb_pab_n xdut.x1.bb_pab_s )
set hints = ( $hints xdut.x1.bb_pcasc_c xdut.x1.bb_pcasc_n )
set hints = ( $hints xdut.x1.bb_pcasc_s xdut.x1.bb_psum_c xdut.x1.bb_psum_n )
set hints = ( $hints xdut.x1.bb_psum_s xdut.x1.nc_d xdut.x1.nc_q )
set hints = ( $hints xdut.x1.nd_c xdut.x1.nd_g xdut.x1.nd_m xdut.x1.nd_q )
set hints = ( $hints xdut.x1.nd_s xdut.x1.pa_c xdut.x1.pa_g xdut.x1.pa_m )
set hints = ( $hints xdut.x1.pa_q xdut.x1.pa_s xdut.x1.pb_d xdut.x1.pb_q )
set hints = ( $hints xdut.x2.follow_na xdut.x2.follow_nb xdut.x2.follow_pa )
set hints = ( $hints xdut.x2.follow_pb xdut.x2.gate_na xdut.x2.gate_nb )
set hints = ( $hints xdut.x2.gate_pa xdut.x2.gate_pb xdut.x2.tail_an )
set hints = ( $hints xdut.x2.tail_ap xdut.x2.tail_mn xdut.x2.tail_mp )
set hints = ( $hints xdut.x3.float_hi xdut.x3.float_lo xdut.x3.mirror )
set hints = ( $hints xdut.x5.cn_mid xdut.x5.cp_mid )
set hints = ( $hints xdut.x6.rise_a xdut.x6.rise_b xdut.x6.fall_c xdut.x6.fall_d )
op
let k = 1
foreach net $hints
  let value = v($net)
  alterparam h$&k = $&value
  let k = k + 1
end
reset
destroy all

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


def top_level(folder):
    # The leaf includes of sample_buffer.spice would bring back the uncut blocks.
    with open(os.path.join(ROOT, "spice", "sample_buffer.spice")) as stream:
        lines = [line for line in stream if not line.lower().startswith(".include")]
    path = os.path.join(folder, "sample_buffer.top.spice")
    with open(path, "w") as stream:
        stream.writelines(lines)
    return path


def deck(label, cell, header, cells, top, vdd):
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
                        top=top, points=points, **names)


def main():
    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    vdd = float(environment("SIGNOFF_VDD"))
    with open(environment("SIGNOFF_NETLIST")) as stream:
        netlist = stream.read()
    top = top_level(folder)

    # one cut copy of the netlist and one deck a loop
    for label, cell, device, terminals, net in LOOPS:
        cells = os.path.join(folder, f"{label}.cells.spice")
        with open(cells, "w") as stream:
            stream.write(cut(netlist, cell, device, terminals, net, label))
        simulate(folder, label, deck(label, cell, header, cells, top, vdd))

    report = run(folder, vdd)
    for name, value in report.figures.items():
        print(f"{name} = {value:.6g}")
    for comment in report.comments:
        print(f"* {comment}")


if __name__ == "__main__":
    run_main("internal_loops", main)
