# ==============================================================================
# injection.py  Middlebrook double injection and netlist breaks
# ==============================================================================

import numpy as np

from measure import MeasureError

# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

# Each break holds a series source from the driving net to the break node, a
# current source into the break node and an ammeter from the break node to the
# loading terminal. The voltage run reads the driving net and the break node;
# the current run reads the current leaving the driving net and the current
# entering the loading terminal.

def loop_gain(v_driver, v_load, i_driver, i_load):
    v_driver, v_load, i_driver, i_load = (np.asarray(values, dtype=complex)
                                          for values in (v_driver, v_load, i_driver, i_load))
    if np.any(v_load == 0) or np.any(i_load == 0):
        raise MeasureError("the loading side of the break carries no signal")
    voltage_ratio = -v_driver / v_load
    current_ratio = -i_driver / i_load
    denominator = voltage_ratio + current_ratio + 2
    if np.any(denominator == 0):
        raise MeasureError("the two injections cancel, so the loop gain is undefined")
    return (voltage_ratio * current_ratio - 1) / denominator


def bode(gain):
    return 20 * np.log10(np.abs(gain)), np.degrees(np.angle(gain))


# ------------------------------------------------------------------------------
# Netlist break
# ------------------------------------------------------------------------------

def _statements(lines):
    # Join continuation lines, keeping the index of each statement's first line.
    joined = []
    for index, line in enumerate(lines):
        if line.startswith("+") and joined:
            joined[-1][1].append(line[1:])
        else:
            joined.append((index, [line]))
    return [(index, " ".join(parts)) for index, parts in joined]


def _fields(statement):
    return statement.split("$", 1)[0].split()


TERMINALS = "dgsb"


def cut(netlist, cell, device, terminals, net, label):
    """Cut net at some terminals of one MOS device of a subcircuit and insert the injection.

    terminals holds letters of drain, gate, source and bulk. A source whose
    bulk sits on the same net is cut as "sb", so that the body follows it.
    """
    lines = netlist.splitlines()
    inside, found, ends = False, None, None
    for index, statement in _statements(lines):
        fields = _fields(statement)
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == cell.lower():
            if inside or ends is not None:
                raise MeasureError(f"subcircuit {cell} is defined twice")
            inside = True
        elif keyword == ".ends" and inside:
            inside, ends = False, index
        elif inside and keyword == device.lower():
            if found is not None:
                raise MeasureError(f"{device} appears twice in {cell}")
            found = (index, statement)
    if ends is None:
        raise MeasureError(f"no subcircuit {cell}")
    if found is None:
        raise MeasureError(f"no device {device} in {cell}")

    index, statement = found
    fields = _fields(statement)
    if len(fields) < 6:
        raise MeasureError(f"{device} is not a four-terminal device")
    if not terminals or any(letter not in TERMINALS for letter in terminals):
        raise MeasureError(f"terminals {terminals!r} are not letters of {TERMINALS}")
    if "s" in terminals and "b" not in terminals and fields[4].lower() == net.lower():
        raise MeasureError(f"the bulk of {device} sits on {net} with its source; cut both as \"sb\"")
    node, load = f"{label}_break", f"{label}_load"
    for letter in terminals:
        place = TERMINALS.index(letter) + 1
        if fields[place].lower() != net.lower():
            raise MeasureError(f"{letter} terminal of {device} is {fields[place]}, not {net}")
        fields[place] = load
    injection = [
        f"vinj_{label}   {node}  {net}   dc 0  ac 1",
        f"iinj_{label}   0  {node}   dc 0  ac 0",
        f"vload_{label}  {node}  {load}  dc 0",
    ]

    # Drop the device's continuation lines, then put the rewritten device in its place.
    following = index + 1
    while following < len(lines) and lines[following].startswith("+"):
        following += 1
    ends_at = ends - (following - index - 1)
    lines[index:following] = [" ".join(fields)]
    lines[ends_at:ends_at] = injection
    return "\n".join(lines) + "\n"
