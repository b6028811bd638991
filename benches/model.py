#!/usr/bin/env python3
# ==============================================================================
# model.py  Real-number model fitted and checked against the transistors
# ==============================================================================

import concurrent.futures
import math
import os
import shutil
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import MeasureError                         # noqa: E402
from measure import model_fit                            # noqa: E402
from measure import swing                                # noqa: E402
from measure.data import read_table                      # noqa: E402
from measure.loop import read_phasors                    # noqa: E402
from measure.waves import check_scale                    # noqa: E402
from bench_run import TIMEOUT, environment, run_main, simulate   # noqa: E402

SOURCE_OHM   = 1e3
LOW_AT       = 1e3
CHAIN_AT     = 10e6                                       # Hz, decades above LOW_AT, as SHARE_AT
SHARE_AT     = 100e6                                      # Hz, well above every chain pole
INPUT_AT     = 1e6
INPUT_SPAN   = 1.0                                        # V differential, each way
INPUT_STEP   = 0.05
GM_STEP      = 0.025
FOLLOW_GAP   = 0.01
BIG_GAP      = 0.5
CHAIN_ENDS   = (-0.15, 0.15, 0.45, 0.75)                  # V from mid-rail, away from the far rail
CHAIN_HOLD   = 200                                        # ns a level
LOOP_LEVELS  = (0.2, 0.6, 1.0, 1.5, 2.0, -0.6, -0.2)     # negative: below VDD
BOOST_STEP   = 0.02
BOOST_JUMPS  = (0.3, 0.4, 0.5, 0.75)                     # of the large step, each way
BOOST_HOLD   = 60                                         # ns a boost step
SOURCES      = ("model/sample_buffer.sv", "model/tb_sample_buffer.sv")
UGB_SOURCES  = ("model/sample_buffer.sv", "model/tb_ugb.sv")
UGB_EVERY    = 1                                          # gm rows from one step level to the next
UGB_TIMEOUT  = 600                                        # s
UGB_TOLERANCE = 2e-6                                      # V, model step error, a thousandth of the step

# The large step and the input-capacitance sweep run with the boost's sense
# gates on out. The large step then measures the tails and the fold alone, as
# a burst of the boost ramps faster than its static table can account for.
# The open-loop sweep holds inn, not out, near inp, so the boost would sense
# the railed output there and load inp with a sense device turned on.
BOOST_ON     = "xsb     vdd 0 inp out gate_p gate_n en enb"
BOOST_OFF    = "xsb     vdd 0 out out gate_p gate_n en enb"
NO_BOOST     = [(-1.0, 0.0), (1.0, 0.0)]
SIMULATORS   = ("icarus", "verilator")
SWING_GAP    = 0.2                                        # V, swing levels from either rail
SWING_SOURCES = ("model/sample_buffer.sv", "model/tb_swing.sv")

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# The five blocks are wired as in spice/sample_buffer.spice, with ammeters
# between the input and summing stages so that the gm sweep reads port currents.
CIRCUIT = """\
* sample_buffer model fit, {label}
.include {header}
.include {cells}
{nodesets}
* supply, bias and enable
vdd     vdd     0       {{vdd}}
vbench  bench   0       {{vdd}}
ibias   bench   ibias   dc 10u
rbias   bench   ibias   10meg
cbias   bench   ibias   0.5p
ven     enable  0       {{vdd}}
ren     enable  en      1k

* blocks
xb      vdd 0 en ibias enb nbias pbias ncasc pcasc psum nab pab nshift pshift plift ndrop
+       ptop pbot ntop nbot ndeg bias_network
xi      vdd 0 inp inn nbias pbias nshift pshift plift ndrop ptop pbot ntop nbot ndeg
+       in_pa in_pb in_na in_nb input_stage
xs      vdd 0 sum_pa sum_pb sum_na sum_nb psum pcasc ncasc nab pab gate_p gate_n
+       summing_stage
xo      vdd 0 gate_p gate_n nab pab en enb out
+       output_stage
xc      out gate_p gate_n 0
+       compensation
xsb     vdd 0 inp out gate_p gate_n en enb
+       slew_boost

vpa     sum_pa  in_pa   0
vpb     sum_pb  in_pb   0
vna     in_na   sum_na  0
vnb     in_nb   sum_nb  0

* source and load
rsig    vsrc    inp     {source}
xload   out     0       cap_cmim  w=36.4u  l=36.4u
{feedback}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{control}
.endc

.end
"""

FOLLOWER = "vfb     out     inn     0"

CHECK = """\
let error = abs(v(out) - {level})
if error > {gap}
  echo Error: the follower sits at $&v(out) V with the input at {level} V
  quit 1
end"""

OP = """\
op
{check}
set filetype=ascii
write op.raw"""

# One sweep of a point a decade from LOW_AT gives the three frequencies of
# each level, because every ac analysis solves its own operating point first.
GM = """\
echo "vcm gm_n gm_p gate_p gate_n slope_p slope_n chain_p_re chain_p_im chain_n_re chain_n_im share_p share_n" > gm.dat
let k = 0
while k < {points}
  let level = {first} + {step}*k
  alter vsig dc = $&level
  op
  let error = abs(v(out) - level)
  if error > {gap}
    echo Error: the follower sits at $&v(out) V with the input at $&level V
    quit 1
  end
  let gate_p = v(xi.gate_pb)
  let gate_n = v(xi.gate_nb)
  set values = "$&gate_p $&gate_n"

  ac dec 1 {low_at} {share_at}
  let chain_at = frequency[{chain_index}]
  let share_at = frequency[{share_index}]
  if abs(chain_at - {chain_at}) > 1 or abs(share_at - {share_at}) > 1
    echo Error: the ac sweep does not hold {chain_at} Hz and {share_at} Hz
    quit 1
  end
  let drive = real(v(inp)[0] - v(inn)[0])
  let gm_n = real(i(vpb)[0] - i(vpa)[0])/drive
  let gm_p = real(i(vna)[0] - i(vnb)[0])/drive
  let slope_p = real(v(xi.gate_pb)[0]/v(inp)[0])
  let slope_n = real(v(xi.gate_nb)[0]/v(inp)[0])
  set values = "$&gm_n $&gm_p $values $&slope_p $&slope_n"

  let chain_p = v(xi.gate_pb)[{chain_index}]/v(inp)[{chain_index}]
  let chain_n = v(xi.gate_nb)[{chain_index}]/v(inp)[{chain_index}]
  let chain_p_re = real(chain_p)
  let chain_p_im = imag(chain_p)
  let chain_n_re = real(chain_n)
  let chain_n_im = imag(chain_n)
  set values = "$values $&chain_p_re $&chain_p_im $&chain_n_re $&chain_n_im"

  let share_p = real(v(xi.gate_pb)[{share_index}]/v(inp)[{share_index}])
  let share_n = real(v(xi.gate_nb)[{share_index}]/v(inp)[{share_index}])
  echo "$&level $values $&share_p $&share_n" >> gm.dat
  destroy all
  let k = k + 1
end"""

# The loop is open and the drive takes out to a rail, where the mid-rail
# nodesets do not help, so each point hands its own solution to the next as
# nodesets (parameters h1, h2, ...), and reset applies them.
INPUT = """\
echo "vd cin" > input.dat
{hints}
let k = 0
while k < {points}
  let drive = -{span} + {step}*k
  let level = {half} + drive/2
  let other = {half} - drive/2
  alter vsig dc = $&level
  alter vinn dc = $&other
  op
  let vd = v(inp) - v(inn)
  set values = "$&vd"
  let hint = 1
  foreach net $hints
    let value = v($net)
    alterparam h$&hint = $&value
    let hint = hint + 1
  end
  ac lin 1 {at} {at}
  let admittance = -i(vsig)/v(inp)
  let cin = imag(admittance)/(2*pi*{at})
  echo "$values $&cin" >> input.dat
  destroy all
  reset
  let k = k + 1
end"""

LOOP_FEEDBACK = """\
vinj    brk     out     dc 0  ac 1
iinj    0       brk     dc 0  ac 0
vload   brk     inn     dc 0"""

LOOP_POINT = """\
alter vsig dc = {level}
op
{check}
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 20 10 1g
strcmp idle $curplot const
if $idle = 0
  echo Error: the voltage injection at {level} V did not run
  quit 1
end
let vx = v(out)
let vy = v(brk)
set vplot = $curplot
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 10 1g
let ix = -i(vinj)
let iy = i(vload)
let vx_re = real({{$vplot}}.vx)
let vx_im = imag({{$vplot}}.vx)
let vy_re = real({{$vplot}}.vy)
let vy_im = imag({{$vplot}}.vy)
let ix_re = real(ix)
let ix_im = imag(ix)
let iy_re = real(iy)
let iy_im = imag(iy)
wrdata loop_{index}.dat vx_re vx_im vy_re vy_im ix_re ix_im iy_re iy_im
destroy all"""

# The chain steps also record the a-side gates, so that the fit can take the
# difference of both chains of a side. The end of the chain steps can fall a
# little short of a stop time in ns, so 0.1 ns is allowed there.
TRAN_RUN = """\
tran 0.1n {stop} 0 0.5n
strcmp idle $curplot const
if $idle = 0
  echo Error: the transient did not run
  quit 1
end
if time[length(time) - 1] < {stop} - 0.1n
  echo Error: the transient stopped before {stop}
  quit 1
end
let vin = v(inp)
let vout = v(out)
let gate_p = v(xi.gate_pb)
let gate_n = v(xi.gate_nb)"""

TRANSIENT = ("save v(vsrc) v(inp) v(out) v(xi.gate_pb) v(xi.gate_nb)\n" + TRAN_RUN
             + "\nwrdata {name}.dat vsrc vin vout gate_p gate_n")

CHAIN = ("save v(vsrc) v(inp) v(out) v(xi.gate_pb) v(xi.gate_nb) v(xi.gate_pa) v(xi.gate_na)\n" + TRAN_RUN
         + "\nlet gate_pa = v(xi.gate_pa)\nlet gate_na = v(xi.gate_na)"
         + "\nwrdata chain.dat vsrc vin vout gate_p gate_n gate_pa gate_na")

DRIVE = """\
dc vsig {half} {vdd} {step}
let vin = v(inp)
let vout = v(out)
let gate_p = v(xi.gate_pb)
let gate_n = v(xi.gate_nb)
let tails_n = i(vpa) + i(vpb)
let tails_p = i(vna) + i(vnb)
wrdata drive_up.dat vin vout gate_p gate_n tails_n tails_p
dc vsig {half} 0 -{step}
let vin = v(inp)
let vout = v(out)
let gate_p = v(xi.gate_pb)
let gate_n = v(xi.gate_nb)
let tails_n = i(vpa) + i(vpb)
let tails_p = i(vna) + i(vnb)
wrdata drive_down.dat vin vout gate_p gate_n tails_n tails_p"""


# The slew boost alone, with inp and out about mid-rail and apart by the
# swept drive, out to the levels of the large step. The nets that it shares
# with the buffer are held at their mid-rail operating point, and its pull on
# the gates is the current that the sources of gate_p and gate_n return.
# Steps of the drive from balance, each way at several heights, give its
# turn-on charge.
BOOST = """\
* sample_buffer model fit, slew boost
.include {header}
.include {cells}

* supply and held nets
vdd     vdd     0       {{vdd}}
ven     en      0       {en}
venb    enb     0       {enb}
vgp     gate_p  0       {gate_p}
vgn     gate_n  0       {gate_n}

* inp and out apart by the drive
vhalf   half    0       {half}
vdrive  drive   0       dc 0 pwl({steps})
einp    inp     half    drive   0       0.5
eout    out     half    drive   0       -0.5

xsb     vdd 0 inp out gate_p gate_n en enb slew_boost

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vdrive -{span} {span} {step}
let drive = v(inp) - v(out)
let boost = -(i(vgp) + i(vgn))
wrdata boost.dat drive boost
tran 0.02n {stop}n
let drive = v(inp) - v(out)
let boost = -(i(vgp) + i(vgn))
wrdata boost_step.dat drive boost
.endc

.end
"""


# The full swing of benches/swing.sp, with its static output at both levels
# swept first, as there.
SWING = """\
save v(vsrc) v(out)
dc vsig {low} {high} {span}
strcmp idle $curplot const
if $idle = 0
  echo Error: the dc sweep did not run
  quit 1
end
if length(v(out)) <> 2
  echo Error: the dc sweep did not give the two levels
  quit 1
end
let level = v(vsrc)
let vout = v(out)
wrdata swing_dc.dat level vout
set sweep = $curplot

tran 0.1n 3.501u 0 0.5n
strcmp idle $curplot $sweep
if $idle = 0
  echo Error: the transient did not run
  quit 1
end
if time[length(time) - 1] < 3.5u
  echo Error: the transient stopped before 3.501 us
  quit 1
end
let vout = v(out)
wrdata swing.dat vsrc vout"""


def swing_source(vdd):
    low, high = level_text(SWING_GAP), level_text(vdd - SWING_GAP)
    return (f"vsig    vsrc    0       pwl(0 {low}  1.5u {low}  1.501u {high}  2.0u {high}  2.001u {low}\n"
            f"+                           2.5u {low}  2.501u {high}  3.0u {high}  3.001u {low}  3.501u {low})")


def boost_source(vdd):
    """Drive steps of the boost deck, from balance to each height and back,
    each way, 10 ns apart; returns the points and the stop time in ns."""
    points, start = ["0 0"], 10
    for fraction in BOOST_JUMPS:
        for sign in (1, -1):
            level = level_text(sign * fraction * (vdd - 2 * BIG_GAP))
            points += [f"{start}n 0", f"{start + 0.1:g}n {level}", f"{start + BOOST_HOLD}n {level}",
                       f"{start + BOOST_HOLD + 0.1:g}n 0"]
            start += BOOST_HOLD + 10
    rows = ["  ".join(points[k:k + 4]) for k in range(0, len(points), 4)]
    return ("\n+" + " " * 31).join(rows), start


def chain_source(vdd):
    # N-side rises, then P-side falls. The steps start from the levels of the
    # full swing, and the last rising step goes on to the upper level, so that
    # no edge joins the two.
    low, high = SWING_GAP, vdd - SWING_GAP
    levels = [low]
    for offset in CHAIN_ENDS:
        levels += [vdd / 2 + offset, low]
    levels[-1] = high
    for offset in CHAIN_ENDS:
        levels += [vdd / 2 - offset, high]
    points = [f"0 {level_text(low)}"]
    for k in range(1, len(levels)):
        points.append(f"{k * CHAIN_HOLD}n {level_text(levels[k - 1])}  {k * CHAIN_HOLD + 1}n {level_text(levels[k])}")
    stop = f"{len(levels) * CHAIN_HOLD}n"
    return f"vsig    vsrc    0       pwl({'  '.join(points)}  {stop} {level_text(levels[-1])})", stop


def boost_held_off(text):
    if text.count(BOOST_ON) != 1:
        raise MeasureError("the deck holds no single slew_boost instance to hold off")
    return text.replace(BOOST_ON, BOOST_OFF)


def deck(label, setting, source, feedback, control, nodesets=""):
    return CIRCUIT.format(label=label, source=f"{SOURCE_OHM:g}", feedback=feedback + "\n" + source,
                          control=control, nodesets=nodesets, **setting)


def decade(frequency):
    # index of a frequency in an ac sweep of one point a decade from LOW_AT
    index = round(math.log10(frequency / LOW_AT))
    if abs(frequency - LOW_AT * 10 ** index) > 1e-6 * frequency:
        raise MeasureError(f"{frequency:g} Hz is not a decade above {LOW_AT:g} Hz")
    return index


def level_text(value):
    return f"{value:.6g}"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def operating_point(folder):
    # name and value of every vector of op.raw
    with open(os.path.join(folder, "op.raw")) as stream:
        lines = stream.read().splitlines()
    count = next(int(line.split(":")[1]) for line in lines if line.startswith("No. Variables"))
    start = lines.index("Variables:") + 1
    names = [lines[start + k].split()[1] for k in range(count)]
    values = lines[lines.index("Values:") + 1:]
    numbers = [float(values[0].split()[1])] + [float(line) for line in values[1:count]]
    if len(numbers) != count:
        raise MeasureError(f"op.raw holds {len(numbers)} values for {count} vectors")
    return dict(zip(names, numbers))


def nodesets(point):
    # Every net of the top level and of the blocks, from the mid-rail operating point
    chosen = [f".nodeset {name}={value:.9g}" for name, value in point.items()
              if name.startswith("v(") and "#" not in name and name.count(".") <= 1]
    if not any(line.startswith(".nodeset v(out)=") for line in chosen):
        raise MeasureError("op.raw holds no v(out)")
    return "\n".join(chosen)


def hinted_nodesets(known):
    """The nodesets of nodesets() as parameters, and the control lines that
    list their nets."""
    nets, values = [], []
    for line in known.splitlines():
        name, _, value = line[len(".nodeset v("):].partition(")=")
        nets.append(name)
        values.append(value)
    params = [f".param h{k}={value}" for k, value in enumerate(values, 1)]
    lines = [f".nodeset v({net})={{h{k}}}" for k, net in enumerate(nets, 1)]
    groups = [" ".join(nets[k:k + 6]) for k in range(0, len(nets), 6)]
    hints = ["set hints = ( )"] + [f"set hints = ( $hints {group} )" for group in groups]
    return "\n".join(params + lines), "\n".join(hints)


def in_parallel(jobs):
    # three ngspice runs at a time
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        for future in [pool.submit(job) for job in jobs]:
            future.result()


def run_testbench(folder, simulator, name, top, sources, plusargs, timeout=TIMEOUT):
    """Builds and runs a model testbench; returns its output and the seconds of the run alone."""
    log_path = os.path.join(folder, f"{name}_{simulator}.log")
    sources = [os.path.join(ROOT, source) for source in sources]
    if simulator == "icarus":
        image = os.path.join(folder, f"{name}_icarus.vvp")
        steps = [["iverilog", "-g2012", "-o", image, *sources], ["vvp", "-n", image, *plusargs]]
    else:
        build = os.path.join(folder, f"{name}_verilator")
        steps = [["verilator", "--binary", "--timing", "--top-module", top,
                  "-Mdir", build, "-o", top, *sources],
                 [os.path.join(build, top), *plusargs]]
    output = []
    with open(log_path, "w") as log:
        for command in steps:
            if shutil.which(command[0]) is None and not os.path.isfile(command[0]):
                raise MeasureError(f"{command[0]} is not on PATH")
            started = time.monotonic()
            try:
                done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
            except subprocess.TimeoutExpired:
                raise MeasureError(f"{simulator} timed out; see {os.path.basename(log_path)}") from None
            log.write(" ".join(command) + "\n" + done.stdout + done.stderr)
            if done.returncode != 0:
                raise MeasureError(f"{simulator} failed ({os.path.basename(command[0])} exit status "
                                   f"{done.returncode}); see {os.path.basename(log_path)}")
            output.append(done.stdout)
    return output[-1], time.monotonic() - started


def run_model(folder, simulator, params):
    wave = os.path.join(folder, f"model_step_{simulator}.dat")
    output, _ = run_testbench(folder, simulator, "model", "tb_sample_buffer", SOURCES,
                              [f"+params={params}", f"+wave={wave}"])
    found = model_fit.figures(output, ("settle_rise_ns", "settle_fall_ns"))
    return found["settle_rise_ns"], found["settle_fall_ns"]


def run_ugb(folder, simulator, params, levels_path, levels, source_tau):
    """Lowest unity-gain frequency of the model follower over the levels, its
    level, and the seconds of the simulation."""
    wave = os.path.join(folder, f"ugb_{simulator}.dat")
    _, seconds = run_testbench(folder, simulator, "ugb", "tb_ugb", UGB_SOURCES,
                               [f"+params={params}", f"+levels={levels_path}", f"+wave={wave}",
                                f"+tolerance={UGB_TOLERANCE:g}"], UGB_TIMEOUT)
    try:
        ugb, level = model_fit.follower_ugb(*model_fit.follower_record(wave), levels, source_tau)
    except MeasureError as error:
        raise MeasureError(f"{os.path.basename(wave)}: {error}") from None
    return ugb, level, seconds


def run_swing(folder, simulator, params):
    """Rising and falling settling in ns of the model's full swing, and
    whether both settled."""
    wave = os.path.join(folder, f"model_swing_{simulator}.dat")
    static = os.path.join(folder, f"model_swing_dc_{simulator}.dat")
    run_testbench(folder, simulator, "swing", "tb_swing", SWING_SOURCES,
                  [f"+params={params}", f"+wave={wave}", f"+reference={static}"])
    return swing.record_settling(wave, static)


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def sweep_points(vdd):
    first, last = 0.2, vdd - 0.2
    return first, int(round((last - first) / GM_STEP)) + 1


def loop_levels(vdd):
    return [level if level > 0 else vdd + level for level in LOOP_LEVELS]


def fit(folder, vdd):
    scalars = {"supply": vdd, "source_ohm": SOURCE_OHM}
    tables = {}

    # gm and shift chains over common mode
    sweep = read_table(os.path.join(folder, "gm.dat"), 5)
    vcm = check_scale(sweep, "vcm", strict=True)
    gm = sweep.column("gm_n") + sweep.column("gm_p")
    if gm.min() <= 0:
        raise MeasureError(f"total gm not positive at vcm {vcm[np.argmin(gm)]:.4g} V")
    tables["gm"] = list(zip(vcm, gm))
    tables["aux"] = list(zip(vcm, *[model_fit.auxiliary_gm(vcm, sweep.column(f"gm_{side}"),
                                                           sweep.column(f"slope_{side}"), vdd, side == "p")
                                    for side in ("p", "n")]))
    for side in ("p", "n"):
        response = sweep.column(f"chain_{side}_re") + 1j * sweep.column(f"chain_{side}_im")
        tables[f"chain_{side}"] = model_fit.chain_table(vcm, sweep.column(f"gate_{side}"),
                                                        sweep.column(f"slope_{side}"), response, CHAIN_AT,
                                                        sweep.column(f"share_{side}"))

    # slow rail-to-rail drive: chain transfer, tail currents, ranges, offset
    down = read_table(os.path.join(folder, "drive_down.dat"), 10)
    up = read_table(os.path.join(folder, "drive_up.dat"), 10)
    columns = {name: np.concatenate([down.column(name)[::-1], up.column(name)[1:]])
               for name in ("vin", "vout", "gate_p", "gate_n", "tails_n", "tails_p")}
    vin = columns["vin"]
    if np.any(np.diff(vin) <= 0):
        raise MeasureError("rail-to-rail drive: input does not increase")
    tables["static"] = list(zip(vin, columns["gate_p"], columns["gate_n"]))
    tables["tail"] = list(zip(vin, np.maximum(columns["tails_n"], 0.0), np.maximum(columns["tails_p"], 0.0)))

    # chain steps: time constants of each side as its two gates relax
    chain = read_table(os.path.join(folder, "chain.dat"), 100)
    t = check_scale(chain)
    for side in ("p", "n"):
        rows = tables[f"chain_{side}"]
        try:
            points = model_fit.relaxation(t, chain.column("vin"), chain.column("vout"), chain.column(f"gate_{side}"),
                                          chain.column(f"gate_{side}a"), vin, columns[f"gate_{side}"],
                                          [row[0] for row in rows], [row[2] for row in rows])
        except MeasureError as error:
            raise MeasureError(f"{side}-side chain steps: {error}") from None
        tables[f"chain_{side}"] = model_fit.relaxed_chain(rows, points)
    scalars["in_gap_low"], scalars["in_gap_high"] = model_fit.range_gaps(
        vin, columns["tails_n"] + columns["tails_p"], vdd)
    scalars["out_gap_low"], scalars["out_gap_high"] = model_fit.swing_gaps(columns["vout"], vdd)
    middle = int(np.argmin(np.abs(vin - vdd / 2)))
    scalars["offset"] = columns["vout"][middle] - vin[middle]

    # open loop at a few common modes: dominant pole, pole pair, Miller capacitance
    gains, millers = [], []
    tables["pair"] = []
    for k, level in enumerate(loop_levels(vdd)):
        table = read_table(os.path.join(folder, f"loop_{k}.dat"), 10)
        frequency = check_scale(table, "frequency", strict=True)
        try:
            response = read_phasors(table)
            gain, first = model_fit.dominant(frequency, response)
            tables["pair"].append((level, *model_fit.pole_pair(frequency, response, gain, first)))
        except MeasureError as error:
            raise MeasureError(f"{table.label}: {error}") from None
        gains.append(gain)
        millers.append(model_fit.miller(np.interp(level, vcm, gm), gain, first))
    scalars["dc_gain"] = float(np.median(gains))
    scalars["c_miller"] = float(np.median(millers))

    # input capacitance over differential input, open loop at mid-rail
    sweep = read_table(os.path.join(folder, "input.dat"), 5)
    tables["input"] = model_fit.input_table(sweep.column("vd"), sweep.column("cin"))

    # slew boost alone over inp - out
    sweep = read_table(os.path.join(folder, "boost.dat"), 10)
    tables["boost"] = model_fit.boost_table(sweep.column("drive"), sweep.column("boost"))
    steps = read_table(os.path.join(folder, "boost_step.dat"), 100)
    tables["charge"] = model_fit.boost_charge(check_scale(steps), steps.column("drive"), steps.column("boost"))

    # Large step, boost held off: tail capacitance on the rise, fold limit on
    # the fall. The boost table adds to both in the model.
    big = read_table(os.path.join(folder, "big.dat"), 100)
    t = check_scale(big)
    low, high = BIG_GAP, vdd - BIG_GAP
    scalars["c_tail"] = model_fit.tail_capacitance(t, big.column("vin"), big.column("vout"),
                                                   *[np.array(column) for column in zip(*tables["tail"])],
                                                   NO_BOOST, scalars["c_miller"], 0.2e-6, 0.7e-6, low, high)

    # The summing stage passes less than the tail currents on the falling ramp,
    # so its limit is the Miller current there.
    scalars["fold_limit"] = model_fit.fold_limit(t, big.column("vin"), big.column("vout"), NO_BOOST,
                                                 scalars["c_miller"], 0.7e-6, 1.2e-6, high, low)
    return scalars, tables


def main():
    started = time.monotonic()
    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    cells = environment("SIGNOFF_NETLIST")
    corner = environment("SIGNOFF_CORNER")
    vdd = float(environment("SIGNOFF_VDD"))
    setting = {"header": header, "cells": cells}
    half = level_text(vdd / 2)

    # mid-rail operating point from scratch, then nodesets for every other deck
    simulate(folder, "op", deck("operating point", setting, f"vsig    vsrc    0       {half}", FOLLOWER,
                                OP.format(check=CHECK.format(level=half, gap=FOLLOW_GAP))))
    point = operating_point(folder)
    known = nodesets(point)
    hinted, hints = hinted_nodesets(known)
    held = {}
    for net in ("en", "enb", "gate_p", "gate_n"):
        if f"v({net})" not in point:
            raise MeasureError(f"op.raw holds no v({net})")
        held[net] = level_text(point[f"v({net})"])

    first, points = sweep_points(vdd)
    loop = "\n".join(LOOP_POINT.format(level=level_text(level), index=k,
                                       check=CHECK.format(level=level_text(level), gap=FOLLOW_GAP))
                     for k, level in enumerate(loop_levels(vdd)))
    low, high = level_text(BIG_GAP), level_text(vdd - BIG_GAP)
    chain, chain_stop = chain_source(vdd)
    boost_steps, boost_stop = boost_source(vdd)
    decks = {
        "chain": deck("chain steps", setting, chain, FOLLOWER, CHAIN.format(stop=chain_stop), known),
        "step":  deck("transistor step", setting,
                      "vsig    vsrc    0       pwl(0 1.0  2u 1.0  2.001u 2.0  3.001u 2.0  3.002u 1.0  4.002u 1.0)",
                      FOLLOWER, TRANSIENT.format(stop="4.002u", name="step"), known),
        "gm":    deck("gm and shift chains", setting, f"vsig    vsrc    0       dc {half} ac 1",
                      "lbreak  out     inn     1g\ncground inn     0       1",
                      GM.format(points=points, first=first, step=GM_STEP, gap=FOLLOW_GAP, low_at=f"{LOW_AT:g}",
                                chain_at=f"{CHAIN_AT:g}", share_at=f"{SHARE_AT:g}",
                                chain_index=decade(CHAIN_AT), share_index=decade(SHARE_AT)),
                      known),
        "big":   boost_held_off(deck("large step", setting,
                      f"vsig    vsrc    0       pwl(0 {low}  0.2u {low}  0.201u {high}  0.701u {high}  "
                      f"0.702u {low}  1.2u {low})",
                      FOLLOWER, TRANSIENT.format(stop="1.2u", name="big"), known)),
        "loop":  deck("open loop", setting, f"vsig    vsrc    0       {half}", LOOP_FEEDBACK, loop, known),
        "input": boost_held_off(deck("input capacitance", setting, f"vsig    vsrc    0       dc {half} ac 1",
                      f"vinn    inn     0       dc {half}",
                      INPUT.format(points=int(round(2 * INPUT_SPAN / INPUT_STEP)) + 1, span=INPUT_SPAN,
                                   step=INPUT_STEP, half=half, at=f"{INPUT_AT:g}", hints=hints), hinted)),
        "drive": deck("rail-to-rail drive", setting, f"vsig    vsrc    0       {half}", FOLLOWER,
                      DRIVE.format(half=half, vdd=level_text(vdd), step=0.01), known),
        "swing": deck("full swing", setting, swing_source(vdd), FOLLOWER,
                      SWING.format(low=level_text(SWING_GAP), high=level_text(vdd - SWING_GAP),
                                   span=level_text(vdd - 2 * SWING_GAP)), known),
        "boost": BOOST.format(half=half, span=level_text(vdd - 2 * BIG_GAP), step=BOOST_STEP,
                              steps=boost_steps, stop=boost_stop, **held, **setting),
    }
    in_parallel([lambda label=label, text=text: simulate(folder, label, text) for label, text in decks.items()])
    spice_seconds = time.monotonic() - started

    scalars, tables = fit(folder, vdd)
    params = os.path.join(folder, "model_params.txt")
    model_fit.write_params(params, scalars, tables, f"benches/model.py at corner {corner}")
    written, rows = model_fit.read_params(params)

    # transistor step and its settling
    step = read_table(os.path.join(folder, "step.dat"), 100)
    t = check_scale(step)
    transistor = model_fit.settle_times(t, step.column("vsrc"), step.column("vout"))
    with open(os.path.join(folder, "transistor_step.dat"), "w") as stream:
        stream.write("time input output\n")
        for row in zip(t, step.column("vsrc"), step.column("vout")):
            stream.write("%.6e %.9f %.9f\n" % row)

    model = {simulator: run_model(folder, simulator, params) for simulator in SIMULATORS}
    error, (simulator, edge) = model_fit.settle_error(model, transistor)

    # small steps at the gm levels, both simulators side by side
    levels = [float(f"{row[0]:.6f}") for row in rows["gm"]][::UGB_EVERY]
    levels_path = os.path.join(folder, "ugb_levels.txt")
    with open(levels_path, "w") as stream:
        stream.writelines(f"{level:.6f}\n" for level in levels)
    source_tau = model_fit.source_time_constant(written, rows)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(run_ugb, folder, name, params, levels_path, levels, source_tau)
                for name in SIMULATORS}
        bandwidth = {name: job.result() for name, job in jobs.items()}
    ugb_simulator = min(bandwidth, key=lambda name: bandwidth[name][0])
    ugb, ugb_vcm, _ = bandwidth[ugb_simulator]

    print(f"settle_error_pct = {error:.6g}")
    print(f"settle_rise_ns = {max(times[0] for times in model.values()):.6g}")
    print(f"settle_fall_ns = {max(times[1] for times in model.values()):.6g}")
    print(f"ugb_min_mhz = {ugb / 1e6:.6g}")
    print(f"* worst agreement: {edge} edge in {simulator}")
    print(f"* transistor settling: rise {transistor[0]:.4g} ns, fall {transistor[1]:.4g} ns")
    for name, (rise, fall) in model.items():
        print(f"* model settling in {name}: rise {rise:.4g} ns, fall {fall:.4g} ns")
    print(f"* model UGB lowest at vcm {ugb_vcm:.4g} V in {ugb_simulator}, over {len(levels)} levels: "
          + ", ".join(f"{name} {found[0] / 1e6:.6g} MHz at {found[1]:.4g} V in {found[2]:.0f} s"
                      for name, found in bandwidth.items()))
    pair = min(tables["pair"], key=lambda row: abs(row[0] - vdd / 2))
    print(f"* pole pair {pair[1] / 1e6:.4g} MHz, Q {pair[2]:.3g} at {pair[0]:.3g} V, "
          f"Miller {scalars['c_miller'] * 1e12:.4g} pF, tail {scalars['c_tail'] * 1e12:.4g} pF, "
          f"fold limit {scalars['fold_limit'] * 1e6:.4g} uA")
    print(f"* slew boost: {tables['boost'][-1][1] * 1e6:.4g} uA at {tables['boost'][-1][0]:.3g} V, "
          f"{tables['boost'][0][1] * 1e6:.4g} uA at {tables['boost'][0][0]:.3g} V")

    # full swing of the transistors and of the model, each against its own static output
    transistor = swing.record_settling(os.path.join(folder, "swing.dat"), os.path.join(folder, "swing_dc.dat"))
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        full = dict(zip(SIMULATORS, pool.map(lambda simulator: run_swing(folder, simulator, params), SIMULATORS)))
    error, (simulator, edge) = model_fit.swing_error(transistor, full)
    print(f"swing_error_pct = {error:.6g}")
    print(f"* worst full-swing agreement: {edge} edge in {simulator}")
    print(f"* transistor full swing: rise {transistor[0]:.4g} ns, fall {transistor[1]:.4g} ns")
    for name, (model_rise, model_fall, model_settled) in full.items():
        print(f"* model full swing in {name}: rise {model_rise:.4g} ns, fall {model_fall:.4g} ns"
              + ("" if model_settled else ", not settled within 1 mV"))
    print(f"* run time: {spice_seconds:.0f} s in ngspice, {time.monotonic() - started:.0f} s in all")


if __name__ == "__main__":
    run_main("model", main)
