# ==============================================================================
# noise.py  Follower noise density, band integral and resistor noise
# ==============================================================================

import math
import os
import re

import numpy as np

from measure import MeasureError, Report
from measure.data import read_table
from measure.waves import check_scale

BOLTZMANN   = 1.380649e-23
KELVIN      = 273.15
BAND        = (1e3, 100e6)
SPOTS       = (("1k", 1e3), ("1m", 1e6))
LEVELS      = ("low", "mid", "high")
RAIL_MARGIN = 0.3
VCM_SLACK   = 1e-3
MIN_ROWS    = 10
TOTAL_SLACK = 0.05
RESISTORS   = ("rppd", "rhigh", "rsil")
FLAT_SLACK  = 0.01


def levels(vdd):
    return (RAIL_MARGIN, 0.5 * vdd, vdd - RAIL_MARGIN)


def check_density(frequency, density, name):
    if np.any(density <= 0):
        raise MeasureError(f"{name} is not positive at {frequency[np.argmax(density <= 0)]:.6g} Hz")


def density_at(frequency, density, at):
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:.6g} Hz lies outside the sweep")
    return 10 ** np.interp(np.log10(at), np.log10(frequency), np.log10(density))


def band_rms(frequency, density, start, stop):
    # Trapezoids over ln f of S*f, which are exact for a 1/f power density.
    if not frequency[0] <= start * (1 + 1e-9) or not stop * (1 - 1e-9) <= frequency[-1]:
        raise MeasureError(f"sweep {frequency[0]:.6g} to {frequency[-1]:.6g} Hz does not cover "
                           f"{start:.6g} to {stop:.6g} Hz")
    inside = (frequency > start) & (frequency < stop)
    f = np.concatenate(([start], frequency[inside], [stop]))
    s = np.array([density_at(frequency, density, x) for x in f]) ** 2
    return math.sqrt(np.trapezoid(s * f, np.log(f)))


def read_totals(path):
    # "name = value" lines of ngspice's integrated plot, one for every device and part
    label = os.path.basename(path)
    try:
        with open(path) as stream:
            lines = [line for line in stream.read().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {label}: {error.strerror}") from None
    totals = {}
    for number, line in enumerate(lines, 1):
        name, equals, value = line.rpartition(" = ")
        if not equals:
            raise MeasureError(f"{label}: line {number} is not 'name = value'")
        try:
            number_value = float(value)
        except ValueError:
            raise MeasureError(f"{label}: line {number} does not end in a number") from None
        # The kit can give a fully-on switch negative thermal noise, which lowers the sum.
        if not math.isfinite(number_value) or number_value < 0:
            raise MeasureError(f"{label}: {name.strip()} is {number_value:.6g}")

        # A part can be listed twice (two flicker sources of one device), so
        # repeated names add as powers.
        key = name.strip()
        totals[key] = math.hypot(totals.get(key, 0.0), number_value)
    for name in ("inoise_total", "onoise_total"):
        if name not in totals:
            raise MeasureError(f"{label}: no {name}")
    return totals


def device_shares(totals, prefix="onoise_total_"):
    """rms share of every device. ngspice's own device line adds its parts'
    rms values linearly, so a device with parts is taken as their quadrature
    sum instead."""
    names = {name for name in totals if name.startswith(prefix)}
    powers = {}
    for name in names:
        # the shortest listed name that this one extends by "_part"
        owner = next((name[:k] for k in range(len(prefix), len(name))
                      if name[k] == "_" and name[:k] in names), None)
        if owner is None:
            powers.setdefault(name, None)
        else:
            powers[owner] = (powers.get(owner) or 0.0) + totals[name] ** 2
    shares = {name[len(prefix):]: math.sqrt(power) if power is not None else totals[name]
              for name, power in powers.items()}
    if not shares:
        raise MeasureError("no device contributions among the totals")
    return shares


def largest(totals):
    shares = device_shares(totals)
    name = max(shares, key=shares.get)
    return name, shares[name]


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------


def run(folder, vdd):
    report = Report()
    for k, (label, expected) in enumerate(zip(LEVELS, levels(vdd))):
        table = read_table(os.path.join(folder, f"noise_{k}.dat"), MIN_ROWS)
        frequency = check_scale(table, "frequency", strict=True)
        level = table.column("vcm")
        if np.max(np.abs(level - expected)) > VCM_SLACK:
            raise MeasureError(f"{table.label}: vcm {level[0]:.4g} V, expected {expected:.4g} V")
        inoise = table.column("inoise_spectrum")
        onoise = table.column("onoise_spectrum")
        check_density(frequency, inoise, f"{table.label}: inoise_spectrum")
        check_density(frequency, onoise, f"{table.label}: onoise_spectrum")

        for spot, at in SPOTS:
            report.figures[f"in_{spot}_{label}_nv"] = density_at(frequency, inoise, at) * 1e9
        in_rms = band_rms(frequency, inoise, *BAND)
        out_rms = band_rms(frequency, onoise, *BAND)
        report.figures[f"in_rms_{label}_uv"] = in_rms * 1e6
        report.figures[f"out_rms_{label}_uv"] = out_rms * 1e6

        # ngspice's own integral over the same sweep
        totals = read_totals(os.path.join(folder, f"noise_totals_{k}.txt"))
        for name, value in (("inoise_total", in_rms), ("onoise_total", out_rms)):
            if abs(value / totals[name] - 1) > TOTAL_SLACK:
                raise MeasureError(f"noise_totals_{k}.txt: {name} {totals[name]:.6g} V against "
                                   f"{value:.6g} V from the spectrum")
        device, value = largest(totals)
        report.comments.append(f"{label} ({expected:.3g} V): largest output contributor {device}, "
                               f"{value * 1e6:.3g} uV of {totals['onoise_total'] * 1e6:.3g} uV")
    return report


# ------------------------------------------------------------------------------
# Shares of the hand-written devices
# ------------------------------------------------------------------------------
DEVICE_PATH = re.compile(r"^n\.xdut\.(x\d+)\.([^.]+)\.n(?:sg13_hv_nmos|sg13_hv_pmos|r1)$")
LISTED      = 10


def by_schematic_device(shares, instances, paths):
    """Quadrature sums over the fingers and pieces of each hand-written device.
    shares: device_shares(); instances: sensitivity instances named by
    name_devices(); paths: {block: instance name in sample_buffer}."""
    blocks = {path: block for block, path in paths.items()}
    names = {(item.block, item.name.lower()): item.device for item in instances}
    powers = {}
    for name, value in shares.items():
        match = DEVICE_PATH.match(name)
        if not match or match.group(1) not in blocks:
            continue
        block = blocks[match.group(1)]
        device = names.get((block, match.group(2)))
        if device is None:
            raise MeasureError(f"{name} is in no listed block of the netlist")
        powers[(block, device)] = powers.get((block, device), 0.0) + value ** 2
    if not powers:
        raise MeasureError("no device of the listed blocks among the totals")
    return {key: math.sqrt(power) for key, power in powers.items()}


def device_run(folder, root):
    """Largest shares of the hand-written devices at each level, read from a
    noise run folder and the netlist it ran (cells.spice)."""
    from measure import sensitivity
    blocks = ("bias_network", "input_stage", "summing_stage", "output_stage", "compensation", "slew_boost")
    try:
        with open(os.path.join(folder, "cells.spice")) as stream:
            netlist = stream.read()
        texts = {}
        for block in blocks:
            with open(os.path.join(root, "spice", f"{block}.spice")) as stream:
                texts[block] = stream.read()
        with open(os.path.join(root, "spice", "sample_buffer.spice")) as stream:
            top = stream.read()
    except OSError as error:
        raise MeasureError(f"cannot read {os.path.basename(error.filename)}: {error.strerror}") from None

    paths = {}
    for line in sensitivity.logical_lines(top):
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] in blocks:
            paths[words[-1]] = words[0].lower()
    _, instances = sensitivity.instrument(netlist, blocks)
    sensitivity.name_devices(instances, sensitivity.schematic_names(texts),
                             sensitivity.net_use(netlist, blocks))

    report = Report()
    for k, label in enumerate(LEVELS):
        totals = read_totals(os.path.join(folder, f"noise_totals_{k}.txt"))
        devices = by_schematic_device(device_shares(totals), instances, paths)
        whole = totals["onoise_total"]
        report.figures[f"listed_{label}_pct"] = 100 * sum(v ** 2 for v in devices.values()) / whole ** 2
        for (block, device), value in sorted(devices.items(), key=lambda item: -item[1])[:LISTED]:
            report.comments.append(f"{label}: {block} {device} {value * 1e6:.1f} uV "
                                   f"({100 * value ** 2 / whole ** 2:.1f} % of {whole * 1e6:.1f} uV)")
    return report


def resistor_run(folder, temp):
    table = read_table(os.path.join(folder, "resistor_noise.dat"), 2)
    frequency = check_scale(table, "frequency", strict=True)
    four_kt = 4 * BOLTZMANN * (temp + KELVIN)
    report = Report()
    for name in RESISTORS:
        resistance = table.column(f"r_{name}")
        density = table.column(f"n_{name}")
        if np.any(resistance <= 0):
            raise MeasureError(f"resistor_noise.dat: r_{name} is not positive")
        ratio = density / np.sqrt(four_kt * resistance)
        if np.ptp(ratio) > FLAT_SLACK * np.mean(ratio):
            raise MeasureError(f"resistor_noise.dat: {name} noise is not white, "
                               f"{ratio.min():.4g} to {ratio.max():.4g} of 4kTR")
        report.figures[f"{name}_ratio"] = float(np.mean(ratio))
        report.comments.append(f"{name}: {resistance[0]:.6g} ohm, {density[0] * 1e9:.4g} nV/rtHz")
    return report
