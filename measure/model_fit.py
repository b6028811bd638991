# ==============================================================================
# model_fit.py  Parameters of the real-number model from transistor runs
# ==============================================================================

import math
import re

import numpy as np

from measure import MeasureError
from measure import step
from measure.loop import normalised_phase

# scalar parameters, in the order of model/sample_buffer.sv
SCALARS = ("supply", "source_ohm", "c_in", "c_bypass_p", "c_bypass_n", "offset",
           "c_miller", "dc_gain", "f_second", "slew_rise", "slew_fall",
           "in_gap_low", "in_gap_high", "out_gap_low", "out_gap_high")
TABLES  = {"gm": 2, "static": 3, "chain_p": 3, "chain_n": 3}

SLEW_FROM   = 0.3
SLEW_TO     = 0.7
TAIL_SHARE  = 0.5
GATE_STEP   = 1e-3
MAX_SHARE   = 1.2
MEDIAN_WIDTH = 5
MIN_PHASE   = 3.0
RELAX_FLOOR = 10e-3
RELAX_REACH = 0.5
RELAX_BIN   = 20e-3
RELAX_COUNT = 3
MAX_LEAD    = 5.0
FAR_LAG     = 1.0


# ------------------------------------------------------------------------------
# Open loop
# ------------------------------------------------------------------------------

def _log_crossing(frequency, values, level):
    below = np.flatnonzero((values[:-1] >= level) & (values[1:] < level))
    if len(below) == 0:
        return None
    i = below[0]
    fraction = (values[i] - level) / (values[i] - values[i + 1])
    log_f = np.log10(frequency[i:i + 2])
    return 10 ** (log_f[0] + fraction * (log_f[1] - log_f[0])), i, fraction


def two_pole(frequency, response):
    """DC gain and both poles (Hz) of a loop gain, matched at its crossover.

    The dominant pole is where the gain is 3 dB down, and the second pole
    takes the phase lag at the crossover that the dominant pole leaves.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    magnitude = np.abs(response)
    gain = magnitude[0]
    if gain <= 1:
        raise MeasureError("loop gain is not above 1 at the lowest frequency")

    found = _log_crossing(frequency, magnitude, gain / math.sqrt(2))
    if found is None:
        raise MeasureError("loop gain never falls 3 dB below its low-frequency value")
    first = found[0]

    found = _log_crossing(frequency, magnitude, 1.0)
    if found is None:
        raise MeasureError("loop gain never falls through 1")
    crossover, i, fraction = found

    phase = normalised_phase(np.degrees(np.angle(response)))
    lag = -(phase[i] + fraction * (phase[i + 1] - phase[i]))
    rest = lag - math.degrees(math.atan(crossover / first))

    # A nulling zero near the crossover can cancel the second pole's lag there.
    # The second pole then goes where its own lag at the crossover is 1 deg.
    if -MAX_LEAD < rest <= 0:
        rest = FAR_LAG
    if not 0 < rest < 90:
        raise MeasureError(f"phase lag of {rest:.3g} deg beyond the dominant pole leaves no second pole")
    second = crossover / math.tan(math.radians(rest))
    return gain, first, second


def crossover(gain, first, second):
    # |gain / ((1 + j f/first)(1 + j f/second))| = 1, solved for f squared
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - gain ** 2
    return math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))


def miller(gm, gain, first):
    # dominant pole of an integrator: gain times first pole is gm / (2 pi C)
    return gm / (2 * math.pi * gain * first)


def model_ugb(vcm, gm, c_miller, gain, second):
    """Lowest unity-gain frequency of the model over its gm table, and where."""
    values = [crossover(gain, g / (2 * math.pi * c_miller * gain), second) for g in gm]
    low = int(np.argmin(values))
    return values[low], vcm[low]


# ------------------------------------------------------------------------------
# Shift chains
# ------------------------------------------------------------------------------

def chain(slope, response, frequency):
    """Bypass share and time constant of a shift chain gate from two phasors.

    The gate follows the input as (slope + j w tau share) / (1 + j w tau),
    with slope its transfer at low frequency and response at frequency.
    """
    w = 2 * math.pi * frequency
    # Where the slope nearly equals the share the phasor hardly turns and
    # gives no time constant, so such points are left to their neighbours.
    if abs(math.degrees(math.atan2(response.imag, response.real))) < MIN_PHASE:
        return None
    x = (response.real - slope) / response.imag
    if not x > 0:
        return None
    share = (response.imag + x * response.real) / x
    if not 0 < share <= MAX_SHARE:
        return None
    return share, x / w


def running_median(values, width=MEDIAN_WIDTH):
    # Near a pole-zero doublet the single-pole fit of one point can be far off.
    half = width // 2
    padded = np.concatenate([np.full(half, values[0]), values, np.full(half, values[-1])])
    return np.array([np.median(padded[i:i + width]) for i in range(len(values))])


def chain_table(vin, gate, slope, response, frequency):
    """Rows of gate voltage, time constant and share, the gate rising.

    Points where the single-pole form does not hold take their values from
    their neighbours. A gate that barely moves keeps its first point.
    """
    fits = [chain(s, h, frequency) for s, h in zip(slope, response)]
    valid = np.array([fit is not None for fit in fits])
    if valid.sum() < 2:
        raise MeasureError("shift chain response fits a single pole at fewer than 2 points")
    share = running_median(np.interp(vin, vin[valid], [fit[0] for fit in fits if fit is not None]))
    tau = running_median(np.interp(vin, vin[valid], [fit[1] for fit in fits if fit is not None]))

    rows, last = [], -math.inf
    for g, t, k in sorted(zip(gate, tau, share)):
        if g >= last + GATE_STEP:
            rows.append((g, t, k))
            last = g
    if len(rows) < 2:
        raise MeasureError("shift chain gate does not move over the sweep")
    return rows


def relaxation(t, vin, gate, static_vin, static_gate, share_gate, share):
    """Time constant of a shift chain gate against its voltage, from a transient.

    The chain equation dg/dt = k dv_in/dt + (g_s(v_in) - g) / tau is solved for
    tau at every sample, and the samples are binned by gate voltage.
    """
    t, vin, gate = (np.asarray(values, dtype=float) for values in (t, vin, gate))
    if not len(t) == len(vin) == len(gate) or len(t) < 3:
        raise MeasureError("relaxation: time, input and gate differ in length or hold fewer than 3 samples")
    if not all(np.all(np.isfinite(values)) for values in (t, vin, gate)):
        raise MeasureError("relaxation: the transient holds NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("relaxation: time does not increase")
    if np.any(np.diff(static_vin) <= 0) or np.any(np.diff(share_gate) <= 0):
        raise MeasureError("relaxation: the static or share table does not increase")

    coupled = np.interp(gate, share_gate, share) * np.gradient(vin, t)
    relax = np.gradient(gate, t) - coupled
    distance = np.interp(vin, static_vin, static_gate) - gate

    # Samples close to the static level, or taken while the input still moves
    # the gate through its bypass, divide one small number by another. Samples
    # far from it are dropped too, because there the chain follower is cut off
    # and the gate slews at a rate set by the size of the step, not by the gate.
    usable = ((np.abs(distance) >= RELAX_FLOOR) & (np.abs(distance) <= RELAX_REACH)
              & (np.abs(coupled) < 0.5 * np.abs(relax)) & (distance * relax > 0))
    if usable.sum() < RELAX_COUNT:
        raise MeasureError("relaxation: the gate never relaxes towards its static level")
    level, tau = gate[usable], distance[usable] / relax[usable]

    points = []
    bins = np.floor(level / RELAX_BIN)
    for index in np.unique(bins):
        inside = bins == index
        if inside.sum() >= RELAX_COUNT:
            points.append((float(np.median(level[inside])), float(np.median(tau[inside]))))
    if len(points) < 2:
        raise MeasureError("relaxation: fewer than 2 gate bins hold enough samples")
    return points


def relaxed_chain(rows, points):
    """Chain table with the time constant of the relaxation points.

    Over the gate range of the points the time constant is theirs, elsewhere it
    stays that of the rows. Points beyond the rows add rows, whose share is held
    from the nearest row.
    """
    rows = sorted(rows)
    points = sorted(points)
    gate = np.array([row[0] for row in rows])
    tau = np.array([row[1] for row in rows])
    share = np.array([row[2] for row in rows])
    level = np.array([point[0] for point in points])
    value = np.array([point[1] for point in points])
    if len(rows) < 2 or len(points) < 2:
        raise MeasureError("relaxed chain: fewer than 2 rows or points")
    if not np.all(value > 0):
        raise MeasureError("relaxed chain: a relaxation time constant is not positive")

    outside = level[(level < gate[0] - GATE_STEP) | (level > gate[-1] + GATE_STEP)]
    merged, last = [], -math.inf
    for g in sorted(np.concatenate([gate, outside])):
        if g < last + GATE_STEP:
            continue
        inside = level[0] <= g <= level[-1]
        merged.append((float(g), float(np.interp(g, level, value) if inside else np.interp(g, gate, tau)),
                       float(np.interp(g, gate, share))))
        last = g
    return merged


def input_capacitance(t, vsrc, vin, gate_p, gate_n, source_ohm):
    """Input, P-side and N-side bypass capacitance from the source current."""
    dvin = np.gradient(vin, t)
    columns = np.column_stack([dvin, dvin - np.gradient(gate_p, t), dvin - np.gradient(gate_n, t)])
    current = (vsrc - vin) / source_ohm
    values = np.linalg.lstsq(columns, current, rcond=None)[0]
    if np.any(values <= 0):
        raise MeasureError(f"input capacitances {values * 1e12} pF are not all positive")
    return tuple(values)


# ------------------------------------------------------------------------------
# Large signal
# ------------------------------------------------------------------------------

def slew(t, vout, start, stop, low, high):
    """Output slope between SLEW_FROM and SLEW_TO of a step, in V/s."""
    inside = (t >= start) & (t <= stop)
    share = (vout[inside] - low) / (high - low)
    times = t[inside]
    begin = np.flatnonzero(share >= SLEW_FROM)
    end = np.flatnonzero(share >= SLEW_TO)
    if len(begin) == 0 or len(end) == 0:
        raise MeasureError(f"output never crosses {SLEW_TO:.0%} of the step after {start:.6g} s")
    span = times[end[0]] - times[begin[0]]
    if span <= 0:
        raise MeasureError(f"step after {start:.6g} s crosses its levels out of order")
    return (SLEW_TO - SLEW_FROM) * abs(high - low) / span


def range_gaps(level, values, vdd, share=TAIL_SHARE):
    """Distance of each end of a sweep from its rail where values hold at least
    share of their mid-rail value."""
    order = np.argsort(level)
    level, values = level[order], values[order]
    middle = values[np.argmin(np.abs(level - vdd / 2))]
    holding = np.flatnonzero(values >= share * middle)
    if len(holding) == 0:
        raise MeasureError("nothing holds over the sweep")
    return max(level[holding[0]], 0.0), max(vdd - level[holding[-1]], 0.0)


def swing_gaps(vout, vdd):
    return float(np.min(vout)), float(vdd - np.max(vout))


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def settle_times(t, vin, vout):
    report = step.measure(t, vin, vout)
    if report.warnings:
        raise MeasureError("the transistor step never settles within 1 mV")
    return report.figures["settle_rise_ns"], report.figures["settle_fall_ns"]


def settle_error(model, transistor):
    """Worst relative error in percent over edges and simulators.

    model maps each simulator to its (rise, fall) times; transistor is (rise, fall).
    """
    worst, where = -1.0, None
    for simulator, times in model.items():
        for edge, value, reference in zip(("rise", "fall"), times, transistor):
            if not reference > 0:
                raise MeasureError(f"transistor {edge} settling {reference} ns is not positive")
            error = abs(value - reference) / reference * 100
            if error > worst:
                worst, where = error, (simulator, edge)
    if where is None:
        raise MeasureError("no model settling times")
    return worst, where


FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$")


def figures(text, names):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasureError(f"figure line {line.strip()!r} does not parse") from None
            if not math.isfinite(value):
                raise MeasureError(f"figure {match.group(1)} is not finite")
            if match.group(1) in found:
                raise MeasureError(f"figure {match.group(1)} is printed twice")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"no line for {', '.join(missing)}")
    return found


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def write_params(path, scalars, tables, origin):
    missing = [name for name in SCALARS if name not in scalars]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    width = max(len(name) for name in SCALARS)
    with open(path, "w") as stream:
        stream.write(f"# generated by {origin}; do not edit\n")
        for name in SCALARS:
            value = scalars[name]
            if not math.isfinite(value):
                raise MeasureError(f"parameter {name} is not finite")
            stream.write(f"{name:<{width}}  {value:.9g}\n")
        for name, columns in TABLES.items():
            for row in tables[name]:
                if len(row) != columns or not all(math.isfinite(value) for value in row):
                    raise MeasureError(f"row {row} of table {name} is not {columns} finite numbers")
                stream.write(f"{name:<{width}}  " + "  ".join(f"{value:.9g}" for value in row) + "\n")


def read_params(path):
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    scalars, tables = {}, {name: [] for name in TABLES}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        name, values = fields[0], fields[1:]
        expected = TABLES.get(name, 1 if name in SCALARS else None)
        if expected is None:
            raise MeasureError(f"{path}: line {number}: unknown name {name}")
        if len(values) != expected:
            raise MeasureError(f"{path}: line {number}: {len(values)} values for {name}, {expected} expected")
        try:
            numbers = [float(value) for value in values]
        except ValueError:
            raise MeasureError(f"{path}: line {number} does not parse as numbers") from None
        if not all(math.isfinite(value) for value in numbers):
            raise MeasureError(f"{path}: line {number} holds NaN or infinity")
        if name in TABLES:
            if tables[name] and numbers[0] <= tables[name][-1][0]:
                raise MeasureError(f"{path}: line {number}: table {name} does not increase")
            tables[name].append(numbers)
        else:
            if name in scalars:
                raise MeasureError(f"{path}: line {number}: {name} given twice")
            scalars[name] = numbers[0]

    missing = [name for name in SCALARS if name not in scalars]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    short = [name for name, rows in tables.items() if len(rows) < 2]
    if short:
        raise MeasureError(f"{path}: table {', '.join(short)} has fewer than 2 rows")
    return scalars, tables
