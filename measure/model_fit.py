# ==============================================================================
# model_fit.py  Parameters of the real-number model from transistor runs
# ==============================================================================

import math
import re

import numpy as np

from measure import MeasureError
from measure import step
from measure.data import read_table
from measure.gm import auxiliary_current

# scalar parameters, in the order of model/sample_buffer.sv
SCALARS = ("supply", "source_ohm", "offset", "c_miller", "dc_gain",
           "c_tail", "fold_limit", "in_gap_low", "in_gap_high", "out_gap_low", "out_gap_high")
TABLES  = {"gm": 2, "aux": 3, "pair": 3, "tail": 3, "static": 3, "chain_p": 3, "chain_n": 3, "input": 2,
           "boost": 2, "charge": 2}

SLEW_FROM   = 0.3
SLEW_TO     = 0.7
TAIL_SHARE  = 0.5
GATE_STEP   = 1e-3
MAX_SHARE   = 1.2
MEDIAN_WIDTH = 5
MIN_PHASE   = 3.0
RELAX_FLOOR = 5e-3
RELAX_RATE  = 5e6
RELAX_REACH = 0.5
RELAX_BIN   = 20e-3
RELAX_COUNT = 3
PAIR_LOW    = 0.5
PAIR_HIGH   = 4.0
PAIR_FROM   = 10.0
PAIR_POINTS = 3
Q_FLOOR     = 0.25
AUX_SHARE   = 0.5
AUX_FLOOR   = 0.02
AUX_SLOPE   = 0.2
BOOST_REST  = 0.1e-6
BOOST_ONSET = 0.1
BOOST_HOLD  = 5e-9
BOOST_AWAY  = 0.1       # V of drive, a step away from balance
UGB_FROM    = 1e6       # Hz, crossover search
UGB_TO      = 1e9       # Hz
UGB_DECADE  = 40        # points a decade
MIN_STEP    = 0.1e-3    # V
STEP_ROWS   = 20
STILL       = 1e-2      # of the step, movement ahead of it and at the end of its record
STILL_SHARE = 0.2       # of the record, its end
LEVEL_MATCH = 1e-6      # V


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


def dominant(frequency, response):
    """DC gain and dominant pole (Hz) of a loop gain, the pole where it is 3 dB down."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if len(frequency) != len(response) or not np.all(np.isfinite(response)):
        raise MeasureError("loop gain and frequency differ in length or hold NaN")
    magnitude = np.abs(response)
    gain = magnitude[0]
    if gain <= 1:
        raise MeasureError("loop gain is not above 1 at the lowest frequency")
    found = _log_crossing(frequency, magnitude, gain / math.sqrt(2))
    if found is None:
        raise MeasureError("loop gain never falls 3 dB below its low-frequency value")
    return gain, found[0]


def pole_pair(frequency, response, gain, first):
    """Frequency (Hz) and Q of the pole pair beyond the dominant pole.

    The loop gain is taken as gain / ((1 + j f/first)(1 + j f/(Q f_p) - (f/f_p)^2)).
    Its quadratic is fitted by least squares where the loop gain lies between
    PAIR_LOW and PAIR_HIGH, which spans the crossover. The real part gives
    1/f_p^2 and the imaginary part 1/(Q f_p).
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    magnitude = np.abs(response)
    band = (magnitude >= PAIR_LOW) & (magnitude <= PAIR_HIGH) & (frequency >= PAIR_FROM * first)
    if band.sum() < PAIR_POINTS:
        raise MeasureError(f"loop gain holds {band.sum()} points between {PAIR_LOW:g} and {PAIR_HIGH:g}, "
                           f"at least {PAIR_POINTS} needed for the pole pair")
    f = frequency[band]
    rest = gain / (response[band] * (1 + 1j * f / first))
    square = -np.sum(f ** 2 * (rest.real - 1)) / np.sum(f ** 4)
    linear = np.sum(f * rest.imag) / np.sum(f ** 2)
    if not linear > 0:
        raise MeasureError("the loop gain beyond its dominant pole does not fit a damped pole pair")

    # A band without curvature is a first-order lag; keep its linear term and
    # hold Q at the floor, so the far pole stays within the model's time step.
    if square <= (Q_FLOOR * linear) ** 2:
        return 1 / (Q_FLOOR * linear), Q_FLOOR
    return 1 / math.sqrt(square), math.sqrt(square) / linear


def miller(gm, gain, first):
    # dominant pole of an integrator: gain times first pole is gm / (2 pi C)
    return gm / (2 * math.pi * gain * first)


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


def chain_table(vin, gate, slope, response, frequency, fast):
    """Rows of gate voltage, time constant and share, the gate rising.

    The time constant comes from the single-pole fit of the response at
    frequency, and points where that form does not hold take their values from
    their neighbours. The share is fast, the real part of the gate's transfer
    well above the chain's pole, because near the knee of a chain the slope
    lies close to the share and the fit divides one small number by another.
    A gate that barely moves keeps its first point.
    """
    fast = np.asarray(fast, dtype=float)
    if len(fast) != len(vin) or not np.all(np.isfinite(fast)):
        raise MeasureError("shift chain share differs in length from the sweep or holds NaN")
    if np.any(fast <= 0) or np.any(fast > MAX_SHARE):
        raise MeasureError(f"shift chain share {fast.min():.3g} to {fast.max():.3g} lies outside 0 to {MAX_SHARE:g}")
    fits = [chain(s, h, frequency) for s, h in zip(slope, response)]
    valid = np.array([fit is not None for fit in fits])
    if valid.sum() < 2:
        raise MeasureError("shift chain response fits a single pole at fewer than 2 points")
    share = fast
    tau = running_median(np.interp(vin, vin[valid], [fit[1] for fit in fits if fit is not None]))

    rows, last = [], -math.inf
    for g, t, k in sorted(zip(gate, tau, share)):
        if g >= last + GATE_STEP:
            rows.append((g, t, k))
            last = g
    if len(rows) < 2:
        raise MeasureError("shift chain gate does not move over the sweep")
    return rows


def relaxation(t, vin, vout, gate_b, gate_a, static_vin, static_gate, share_gate, share):
    """Time constant of a pair of shift chains against their static level, from
    a transient of the follower.

    The b-side chain follows vin and the a-side chain vout, each by the chain
    equation dg/dt = k dv/dt + (g_s(v) - g) / tau with the share k of the
    static gate at its input. The difference of the two equations is solved for
    tau at every sample where both inputs hold still, and the samples are binned
    by the mean static gate of the two inputs.
    """
    t, vin, vout, gate_b, gate_a = (np.asarray(values, dtype=float) for values in (t, vin, vout, gate_b, gate_a))
    if not len(t) == len(vin) == len(vout) == len(gate_b) == len(gate_a) or len(t) < 3:
        raise MeasureError("relaxation: time, inputs and gates differ in length or hold fewer than 3 samples")
    if not all(np.all(np.isfinite(values)) for values in (t, vin, vout, gate_b, gate_a)):
        raise MeasureError("relaxation: the transient holds NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("relaxation: time does not increase")
    if np.any(np.diff(static_vin) <= 0) or np.any(np.diff(share_gate) <= 0):
        raise MeasureError("relaxation: the static or share table does not increase")

    # Every large edge kicks the chain bias lines, which then shift both gates
    # of a side together for some 100 ns. The difference of the two gates and
    # the static level of the inputs are free of that shift.
    static_b = np.interp(vin, static_vin, static_gate)
    static_a = np.interp(vout, static_vin, static_gate)
    rate_b, rate_a = np.gradient(vin, t), np.gradient(vout, t)
    coupled = np.interp(static_b, share_gate, share) * rate_b - np.interp(static_a, share_gate, share) * rate_a
    relax = np.gradient(gate_b - gate_a, t) - coupled
    distance = (static_b - static_a) - (gate_b - gate_a)

    # Samples close to the static level divide one small number by another, and
    # samples while an input moves fast are dominated by the bypass share.
    # Samples far from it are dropped too, because there the chain follower is
    # cut off and the gate slews at a rate set by its currents, not by R and C.
    usable = ((np.abs(rate_b) < RELAX_RATE) & (np.abs(rate_a) < RELAX_RATE)
              & (np.abs(distance) >= RELAX_FLOOR) & (np.abs(distance) <= RELAX_REACH) & (distance * relax > 0))
    if usable.sum() < RELAX_COUNT:
        raise MeasureError("relaxation: the gates never relax towards their static level")
    level, tau = 0.5 * (static_b + static_a)[usable], distance[usable] / relax[usable]

    # The samples gather at the levels that the steps hold, so they are grouped
    # where the level jumps by more than RELAX_BIN rather than on a fixed grid,
    # whose edges could split one hold.
    order = np.argsort(level)
    level, tau = level[order], tau[order]
    groups = np.split(np.arange(len(level)), np.flatnonzero(np.diff(level) > RELAX_BIN) + 1)
    points = [(float(np.median(level[group])), float(np.median(tau[group])))
              for group in groups if len(group) >= RELAX_COUNT]
    if len(points) < 2:
        raise MeasureError("relaxation: fewer than 2 held levels give enough samples")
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


def auxiliary_gm(vcm, gm_port, slope, vdd, low_end):
    """Gm at the gate of an auxiliary pair over common mode, from its port's gm.

    The main pair's share of the port is the straight line of measure/gm.py,
    and the rest, divided by the low-frequency slope of the pair's shift chain,
    is the gm at the auxiliary gate. The pair counts from its own end of the
    sweep up to where it first carries less than AUX_FLOOR of its gm there.
    """
    vcm, gm_port, slope = (np.asarray(values, dtype=float) for values in (vcm, gm_port, slope))
    if not len(vcm) == len(gm_port) == len(slope) or not all(np.all(np.isfinite(v)) for v in (vcm, gm_port, slope)):
        raise MeasureError("auxiliary gm: sweep columns differ in length or hold NaN")
    if np.any(np.diff(vcm) <= 0):
        raise MeasureError("auxiliary gm: common mode does not increase")
    name = "auxiliary P gm" if low_end else "auxiliary N gm"
    mid = int(np.argmin(np.abs(vcm - vdd / 2)))
    auxiliary, full = auxiliary_current(vcm, gm_port, mid, low_end, AUX_SHARE, name)
    if not full > 0:
        raise MeasureError(f"{name}: the pair has no gm at its end of the sweep")

    # The straight line drifts away from the port near mid-rail, so only the
    # stretch joined to the pair's own end is kept.
    order = np.arange(len(vcm)) if low_end else np.arange(len(vcm))[::-1]
    below = np.flatnonzero(auxiliary[order] < AUX_FLOOR * full)
    on = np.zeros(len(vcm), dtype=bool)
    on[order[:below[0] if len(below) else len(vcm)]] = True
    if np.any(slope[on] < AUX_SLOPE):
        raise MeasureError(f"{name}: the shift chain slope falls below {AUX_SLOPE:g} where the pair is on")
    return np.where(on, auxiliary / np.where(on, slope, 1.0), 0.0)


# ------------------------------------------------------------------------------
# Input pin
# ------------------------------------------------------------------------------

def input_table(drive, capacitance):
    """Rows of differential input and input capacitance, sorted by the input.

    The table must span balance, where the model takes its reference value.
    """
    drive, capacitance = (np.asarray(values, dtype=float) for values in (drive, capacitance))
    if len(drive) != len(capacitance) or len(drive) < 2:
        raise MeasureError("input capacitance: drive and capacitance differ in length or hold fewer than 2 points")
    if not (np.all(np.isfinite(drive)) and np.all(np.isfinite(capacitance))):
        raise MeasureError("input capacitance: the sweep holds NaN or infinity")
    order = np.argsort(drive)
    drive, capacitance = drive[order], capacitance[order]
    if np.any(np.diff(drive) <= 0):
        raise MeasureError("input capacitance: a differential input appears twice")
    if not drive[0] < 0 < drive[-1]:
        raise MeasureError("input capacitance: the sweep does not span balance")
    if np.any(capacitance <= 0):
        low = drive[np.argmin(capacitance)]
        raise MeasureError(f"input capacitance {capacitance.min() * 1e12:.4g} pF at {low:.3g} V is not positive")
    return list(zip(drive, capacitance))


# ------------------------------------------------------------------------------
# Large signal
# ------------------------------------------------------------------------------

def _ramp(t, vout, start, stop, low, high):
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
    window = np.zeros(len(t), dtype=bool)
    window[np.flatnonzero(inside)[begin[0]:end[0] + 1]] = True
    return (SLEW_TO - SLEW_FROM) * abs(high - low) / span, window


def slew(t, vout, start, stop, low, high):
    """Output slope between SLEW_FROM and SLEW_TO of a step, in V/s."""
    return _ramp(t, vout, start, stop, low, high)[0]


def boost_table(drive, current):
    """Rows of inp - out and the current that the slew boost pulls out of
    gate_p and gate_n together, sorted by the drive.

    The current is positive where it pulls the gates down (inp above out). It
    must stay within BOOST_REST of zero at balance and never oppose the drive.
    """
    drive, current = (np.asarray(values, dtype=float) for values in (drive, current))
    if len(drive) != len(current) or len(drive) < 2:
        raise MeasureError("slew boost: drive and current differ in length or hold fewer than 2 points")
    if not (np.all(np.isfinite(drive)) and np.all(np.isfinite(current))):
        raise MeasureError("slew boost: the sweep holds NaN or infinity")
    if np.all(np.diff(drive) < 0):
        drive, current = drive[::-1], current[::-1]
    if not np.all(np.diff(drive) > 0):
        raise MeasureError("slew boost: the drive is not monotonic")
    if not drive[0] < 0 < drive[-1]:
        raise MeasureError("slew boost: the sweep does not span balance")
    rest = float(np.interp(0.0, drive, current))
    if abs(rest) > BOOST_REST:
        raise MeasureError(f"slew boost: {rest * 1e6:.4g} uA at balance, more than {BOOST_REST * 1e6:.4g} uA")
    against = current * np.sign(drive) < -BOOST_REST
    if np.any(against):
        where = drive[np.flatnonzero(against)[0]]
        raise MeasureError(f"slew boost: the current at {where:.3g} V opposes the drive")
    return list(zip(drive, current))


def boost_charge(t, drive, current):
    """Rows of inp - out and the charge that the slew boost passes before it
    turns on, from steps of the drive away from balance, sorted by the drive.

    Each step starts from balance with the boost off. The boost's current
    reaches BOOST_ONSET of its final value only once its sense device has
    charged the mirror's diode node from the rail, so the time to that point
    times the final current is a charge. It grows with the drive, so every
    step gives its own row. A step below the boost's threshold gives none.
    """
    t, drive, current = (np.asarray(values, dtype=float) for values in (t, drive, current))
    if not (len(t) == len(drive) == len(current)) or len(t) < 10:
        raise MeasureError("boost steps: time, drive and current differ in length or hold fewer than 10 points")
    if not (np.all(np.isfinite(drive)) and np.all(np.isfinite(current))):
        raise MeasureError("boost steps: the record holds NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("boost steps: time does not increase")
    away = np.abs(drive) > BOOST_AWAY
    starts = np.flatnonzero(away[1:] & ~away[:-1]) + 1
    ends = np.flatnonzero(~away[1:] & away[:-1]) + 1
    ends = ends[ends > starts[0]] if len(starts) else ends
    if len(starts) < 2 or len(ends) < len(starts) - 1:
        raise MeasureError(f"boost steps: {len(starts)} steps away from balance found, at least 2 needed")
    signs = {float(np.sign(drive[k])) for k in starts}
    if signs != {-1.0, 1.0}:
        raise MeasureError("boost steps: the record does not step both ways")

    rows = []
    for k, start in enumerate(starts):
        stop = ends[k] if k < len(ends) else len(t) - 1
        begin = t[start]
        if t[stop] - begin < 2 * BOOST_HOLD:
            raise MeasureError(f"boost steps: the step at {begin:.6g} s is held less than {2e9 * BOOST_HOLD:g} ns")
        settled = (t >= t[stop] - BOOST_HOLD) & (t <= t[stop])
        final = float(np.mean(current[settled]))
        level = float(np.median(drive[settled]))
        if final * np.sign(level) <= BOOST_REST:
            continue
        inside = np.arange(start, stop + 1)
        share = current[inside] / final
        first = np.flatnonzero(share >= BOOST_ONSET)[0]
        if first == 0:
            moment = t[inside[0]]
        else:
            before, after = share[first - 1], share[first]
            moment = t[inside[first - 1]] + (BOOST_ONSET - before) / (after - before) * \
                (t[inside[first]] - t[inside[first - 1]])
        rows.append((level, (moment - begin) * abs(final)))
    if {float(np.sign(row[0])) for row in rows} != {-1.0, 1.0}:
        raise MeasureError("boost steps: the boost does not turn on both ways")
    rows.sort()
    if np.any(np.diff([row[0] for row in rows]) <= 0):
        raise MeasureError("boost steps: two steps drive to the same level")
    return rows


def _mean(t, values, window):
    # The simulator takes short steps where the boost turns on or off, so a
    # plain mean over the samples would weight those instants too much.
    times, values = t[window], values[window]
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / (2 * (times[-1] - times[0])))


def _boost(rows, drive):
    # table current at each drive, held at the ends
    level = np.array([row[0] for row in rows], dtype=float)
    current = np.array([row[1] for row in rows], dtype=float)
    if len(level) < 2 or np.any(np.diff(level) <= 0):
        raise MeasureError("the boost table does not increase")
    return np.interp(drive, level, current)


def tail_capacitance(t, vin, vout, level, tail_n, tail_p, boost, c_miller, start, stop, low, high):
    """Tail capacitance that the steered pairs charge, from a rising step.

    On the ramp the N pairs carry their tail current at the input and the P
    pairs theirs at the output, whose tail node rises with it, and the slew
    boost adds its pull at inp - out. The Miller capacitance and the P tail
    capacitance share that current, averaged over time.
    """
    if np.any(np.diff(level) <= 0):
        raise MeasureError("tail capacitance: the tail table does not increase")
    rate, window = _ramp(t, vout, start, stop, low, high)
    if not high > low:
        raise MeasureError("tail capacitance: the step does not rise")
    tails = _mean(t, np.interp(vin, level, tail_n) + np.interp(vout, level, tail_p), window)
    pull = _mean(t, _boost(boost, vin - vout), window)
    value = float((tails + pull) / rate - c_miller)
    if not value > 0:
        raise MeasureError(f"tail capacitance {value * 1e12:.4g} pF is not positive: {tails * 1e6:.4g} uA "
                           f"of the tails and {pull * 1e6:.4g} uA of the boost drive only {rate / 1e6:.4g} V/us")
    return value


def fold_limit(t, vin, vout, boost, c_miller, start, stop, high, low):
    """Largest falling current of the summing stage, from a falling step.

    On the ramp the Miller capacitance takes the fold current and the push of
    the slew boost at inp - out, averaged over time.
    """
    if not high > low:
        raise MeasureError("fold limit: the step does not fall")
    rate, window = _ramp(t, vout, start, stop, high, low)
    push = -_mean(t, _boost(boost, vin - vout), window)
    value = float(c_miller * rate - push)
    if not value > 0:
        raise MeasureError(f"fold limit {value * 1e6:.4g} uA is not positive: the boost pushes {push * 1e6:.4g} uA "
                           f"and the ramp of {rate / 1e6:.4g} V/us takes {c_miller * rate * 1e6:.4g} uA")
    return value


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


def swing_error(transistor, model):
    """Worst relative error in percent of the model's full-swing settling over
    edges and simulators, and where.

    transistor is (rise, fall, settled) of the transistors' record; model maps
    each simulator to the same of its record. A model that never settles keeps
    the length of its segment, which the error then shows.
    """
    if len(transistor) != 3 or any(len(times) != 3 for times in model.values()):
        raise MeasureError("full swing: each record needs a rise, a fall and whether it settled")
    if not transistor[2]:
        raise MeasureError("the transistor full swing never settles within 1 mV")
    return settle_error({name: times[:2] for name, times in model.items()}, transistor[:2])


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
# Unity-gain bandwidth of the model
# ------------------------------------------------------------------------------

def _runs(vin):
    # first row of each run of equal input, and the row after its last
    change = np.flatnonzero(np.diff(vin) != 0) + 1
    return list(zip(np.concatenate(([0], change)), np.concatenate((change, [len(vin)]))))


def follower_record(path):
    table = read_table(path, STEP_ROWS)
    return table.column("time"), table.column("input"), table.column("output")


def step_records(t, vin, vout, levels):
    """One step response a level from a record of model/tb_ugb.sv.

    The input holds each level, then the level plus the step, so runs of equal
    input alternate between the two. Each step ends at the first row of the
    next level, where the output has not yet moved, or at the last row.
    Returns rows of level, time from the step, output and step size.
    """
    t, vin, vout = (np.asarray(column, dtype=float) for column in (t, vin, vout))
    if not len(t) == len(vin) == len(vout):
        raise MeasureError("time, input and output differ in length")
    if len(t) < 2:
        raise MeasureError(f"the record holds {len(t)} rows")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))):
        raise MeasureError("the record holds NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    runs = _runs(vin)
    if len(runs) != 2 * len(levels):
        raise MeasureError(f"the record holds {len(runs)} runs of equal input for {len(levels)} levels, "
                           f"{2 * len(levels)} expected")

    steps = []
    for k, level in enumerate(levels):
        (first, start), (_, stop) = runs[2 * k], runs[2 * k + 1]
        if abs(vin[first] - level) > LEVEL_MATCH:
            raise MeasureError(f"step {k + 1} starts from {vin[first]:.6g} V, not from its level {level:.6g} V")
        jump = vin[start] - vin[first]
        if abs(jump) < MIN_STEP:
            raise MeasureError(f"the step at {level:.4g} V of {jump * 1e3:.3g} mV is below {MIN_STEP * 1e3:g} mV")
        if stop - start < STEP_ROWS:
            raise MeasureError(f"the step at {level:.4g} V holds {stop - start} rows, "
                               f"at least {STEP_ROWS} needed")
        ahead = vout[first + 1:start + 1]
        if len(ahead) and np.ptp(ahead) > STILL * abs(jump):
            raise MeasureError(f"the output still moves by {np.ptp(ahead) * 1e3:.3g} mV ahead of "
                               f"the step at {level:.4g} V")

        end = min(stop, len(t) - 1)
        time, output = t[start:end + 1] - t[start], vout[start:end + 1]
        tail = output[time >= (1 - STILL_SHARE) * time[-1]]
        if np.max(np.abs(tail - output[-1])) > STILL * abs(jump):
            raise MeasureError(f"the output has not settled by the end of the step at {level:.4g} V")
        steps.append((level, time, output, jump))
    return steps


def closed_loop(time, output, jump, frequency):
    """Response of the follower from a step response, the transform of the
    output's derivative over the step.

    The output is taken as piecewise linear between rows, so each interval
    integrates exactly, and an interval without change adds nothing.
    """
    slope = np.diff(output) / np.diff(time)
    moving = slope != 0
    start, stop, slope = time[:-1][moving], time[1:][moving], slope[moving]
    w = 2 * math.pi * np.asarray(frequency, dtype=float)
    response = np.array([np.sum(slope * (np.exp(-1j * x * start) - np.exp(-1j * x * stop))) for x in w])
    return response / (1j * w * jump)


def unity_crossing(frequency, loop):
    """First frequency at which |loop| falls through 1, interpolated on log scales."""
    magnitude = np.abs(loop)
    if not np.all(np.isfinite(magnitude)):
        raise MeasureError("loop gain holds NaN")
    if magnitude[0] < 1:
        raise MeasureError(f"loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, already below 1")
    found = _log_crossing(frequency, np.log10(np.maximum(magnitude, 1e-300)), 0.0)
    if found is None:
        raise MeasureError(f"loop gain never falls through 1 below {frequency[-1]:.3g} Hz")
    return found[0]


def source_time_constant(scalars, tables):
    # source resistance into the input capacitance at balance, as the model charges it
    drive, capacitance = (np.array(column) for column in zip(*tables["input"]))
    return scalars["source_ohm"] * float(np.interp(0.0, drive, capacitance))


def follower_ugb(t, vin, vout, levels, source_tau=0.0):
    """Lowest unity-gain frequency of the follower's loop over its levels, and where.

    The source resistance and the input capacitance make a pole ahead of the
    loop. It is divided out with its time constant source_tau before the loop
    gain H / (1 - H) of the unity-feedback follower is taken.
    """
    decades = math.log10(UGB_TO / UGB_FROM)
    frequency = np.logspace(math.log10(UGB_FROM), math.log10(UGB_TO), int(round(decades * UGB_DECADE)) + 1)
    found = []
    for level, time, output, jump in step_records(t, vin, vout, levels):
        follower = closed_loop(time, output, jump, frequency) * (1 + 2j * math.pi * frequency * source_tau)
        try:
            found.append((unity_crossing(frequency, follower / (1 - follower)), level))
        except MeasureError as error:
            raise MeasureError(f"step at {level:.4g} V: {error}") from None
    return min(found)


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
