# ==============================================================================
# sensitivity.py  Offset share of every device from its mismatch
# ==============================================================================

import math
import re
from dataclasses import dataclass

import numpy as np

from measure import MeasureError

MOS_MODELS  = ("sg13_hv_nmos", "sg13_hv_pmos")
RESISTORS   = ("rppd",)
STEP_V      = 1e-3
SELECT_NODE = "sens_sel"
SCALE       = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
NUMBER      = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?$", re.IGNORECASE)


@dataclass
class Instance:
    index:  int
    block:  str
    name:   str
    model:  str
    nets:   tuple
    width:  float = 0.0
    length: float = 0.0
    device: str = ""

    @property
    def is_mos(self):
        return self.model in MOS_MODELS


def value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise MeasureError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def split_instance(line):
    body = line.split("$", 1)[0].split()
    params = {}
    words = []
    for word in body:
        if "=" in word:
            key, _, text = word.partition("=")
            params[key.lower()] = text
        else:
            words.append(word)
    return words, params


# ------------------------------------------------------------------------------
# Netlist with a stepped source beside every device
# ------------------------------------------------------------------------------


def instrument(netlist, blocks, required=True):
    """Put a behavioural source in series with every MOS gate and every
    resistor, each stepping by STEP_V when the node sens_sel equals its index."""
    lines = [f".global {SELECT_NODE}"]
    instances = []
    block = None
    for line in logical_lines(netlist):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            block = words[1] if words[1] in blocks else None
        elif head == ".ends":
            block = None
        elif block and head.startswith("x"):
            nets, params = split_instance(line)
            model = nets[-1] if nets else ""
            if model in MOS_MODELS + RESISTORS:
                count = 4 if model in MOS_MODELS else 2
                terminals = list(nets[1:1 + count])
                if len(nets) < count + 2:
                    raise MeasureError(f"{block}: {nets[0]} has too few nets")
                index = len(instances) + 1
                item = Instance(index, block, nets[0], model, tuple(terminals))
                item.width = value(params.get("w", "0"))
                item.length = value(params.get("l", "0"))

                # the gate of a MOS, the first end of a resistor
                moved = 1 if model in MOS_MODELS else 0
                original = terminals[moved]
                inner = f"{original}__sens{index}"
                terminals[moved] = inner
                rest = line.split("$", 1)[0].split()[1 + count:]
                lines.append(" ".join([nets[0], *terminals, *rest]))
                lines.append(f"Bsens{index} {inner} {original} "
                             f"V = {STEP_V:g} * max(0, 1 - abs(V({SELECT_NODE}) - {index}))")
                instances.append(item)
                continue
        lines.append(line)
    if required and not instances:
        raise MeasureError("no MOS or resistor instance in the listed blocks")
    return "\n".join(lines) + "\n", instances


def device_path(item, paths):
    inner = "nsg13_hv_nmos" if item.model == "sg13_hv_nmos" else \
            "nsg13_hv_pmos" if item.model == "sg13_hv_pmos" else "nr1"
    return f"n.xdut.{paths[item.block]}.{item.name.lower()}.{inner}"


# ------------------------------------------------------------------------------
# Schematic names of extracted devices
# ------------------------------------------------------------------------------


def device_key(model, nets):
    if model in MOS_MODELS:
        drain, gate, source = nets[0], nets[1], nets[2]
        return (model, gate, frozenset((drain, source)))
    return (model, frozenset(nets[:2]))


def schematic_names(texts):
    """{(block, key): name} from the hand-written block netlists. Resistors in
    series take one key, that of their string's ends, with their names joined."""
    names = {}
    for block, text in texts.items():
        _, instances = instrument(text, (block,), required=False)
        ends = series_ends(instances, net_use(text, (block,)))
        for item in instances:
            key = (block, device_key(item.model, ends.get(item.index, item.nets)))
            names[key] = "/".join(filter(None, (names.get(key), item.name)))
    return names


def net_use(netlist, blocks):
    """{(block, net): count} of device terminals and ports, every device kind."""
    use = {}
    block = None
    for line in logical_lines(netlist):
        words = line.split("$", 1)[0].split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            block = words[1] if words[1] in blocks else None
            for port in words[2:] if block else []:
                use[(block, port)] = use.get((block, port), 0) + 2
        elif head == ".ends":
            block = None
        elif block and head.startswith("x"):
            nets, _ = split_instance(line)
            count = 4 if nets[-1] in MOS_MODELS else 2 if nets[-1] in RESISTORS else len(nets) - 2
            for net in nets[1:1 + count]:
                use[(block, net)] = use.get((block, net), 0) + 1
    return use


def series_ends(instances, use):
    """Ends of the resistor string that each resistor piece belongs to. A net
    that joins exactly two resistor ends and nothing else lies inside a string,
    as where the layout draws one resistor as halves in series."""
    pieces = [item for item in instances if not item.is_mos]
    touching = {}
    for item in pieces:
        for net in item.nets:
            touching.setdefault((item.block, net), []).append(item)

    def inner(block, net):
        return use.get((block, net), 0) == 2 and len(touching.get((block, net), [])) == 2

    ends = {}
    for item in pieces:
        found = []
        for start in item.nets:
            previous, net = item, start
            seen = {item.index}
            while inner(item.block, net):
                following = next(other for other in touching[(item.block, net)] if other is not previous)
                if following.index in seen:
                    break
                seen.add(following.index)
                net = following.nets[1] if following.nets[0] == net else following.nets[0]
                previous = following
            found.append(net)
        ends[item.index] = tuple(found)
    return ends


def name_devices(instances, names, use=None):
    ends = series_ends(instances, use) if use is not None else {}
    for item in instances:
        nets = ends.get(item.index, item.nets)
        key = (item.block, device_key(item.model, nets))
        shorted = len(set(item.nets)) == 1
        item.device = names.get(key, "dummy" if shorted else item.name)


# ------------------------------------------------------------------------------
# Mismatch of one instance, from the kit's figures
# ------------------------------------------------------------------------------


def mos_sigmas(item, kit):
    """Threshold sigma (V) and current-factor sigma (relative) of one instance."""
    kind = "nmos" if item.model == "sg13_hv_nmos" else "pmos"
    area = item.width * item.length * 1e12
    if area <= 0:
        raise MeasureError(f"{item.block}: {item.name} has no gate area")
    sigma_vt = kit[f"{kind}_delvto"] / math.sqrt(area)
    sigma_beta = math.sqrt((kit[f"{kind}_factuo"] / math.sqrt(area)) ** 2
                           + (kit[f"{kind}_dl"] / item.length) ** 2
                           + (kit[f"{kind}_dw"] / item.width) ** 2)
    return sigma_vt, sigma_beta


def kit_mismatch(text):
    found = {}
    for kind in ("nmos", "pmos"):
        for name in ("delvto", "factuo", "dw", "dl"):
            match = re.search(rf"sg13g2_hv_{kind}_{name}_mm\s*=\s*(\S+)", text)
            if not match:
                raise MeasureError(f"no sg13g2_hv_{kind}_{name}_mm in the kit's mismatch file")
            found[f"{kind}_{name}"] = value(match.group(1))
    return found


def sample_sigma(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.size < 10:
        raise MeasureError(f"{samples.size} samples, at least 10")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("a sample is not finite")
    return float(np.std(samples, ddof=1))


# ------------------------------------------------------------------------------
# Shares
# ------------------------------------------------------------------------------


def shares(instances, steps, operating, kit, resistor_sigma):
    """Offset sigma (V) of every instance from threshold, current factor and
    resistance, each as its step response times its mismatch.

    steps:          {index: output change (V) for STEP_V on that instance}
    operating:      {index: (gm, ids)} of MOS, {index: (voltage, resistance)} of resistors
    kit:            kit_mismatch() of the kit's mismatch file
    resistor_sigma: {(width um, length um): relative sigma}"""
    result = {}
    for item in instances:
        if item.index not in steps or item.index not in operating:
            raise MeasureError(f"no step response or operating point of {item.block} {item.name}")
        gain = abs(steps[item.index]) / STEP_V
        if item.is_mos:
            gm, ids = operating[item.index]
            sigma_vt, sigma_beta = mos_sigmas(item, kit)
            # A current-factor error acts as a threshold error of ids / gm.
            overdrive = abs(ids) / gm if gm > 0 else 0.0
            parts = (gain * sigma_vt, gain * sigma_beta * overdrive, 0.0)
        else:
            voltage, _ = operating[item.index]
            key = resistor_size(item)
            if key not in resistor_sigma:
                raise MeasureError(f"no mismatch figure for rppd w={key[0]}u l={key[1]}u")
            parts = (0.0, 0.0, gain * abs(voltage) * resistor_sigma[key])
        result[item.index] = parts
    return result


def resistor_size(item):
    return (round(item.width * 1e6, 4), round(item.length * 1e6, 4))


def by_device(instances, parts):
    """Quadrature sums over the pieces of every schematic device."""
    totals = {}
    for item in instances:
        key = (item.block, item.device)
        power = totals.get(key, np.zeros(3))
        totals[key] = power + np.square(parts[item.index])
    return {key: np.sqrt(power) for key, power in totals.items()}


def total(parts):
    return math.sqrt(sum(float(np.sum(np.square(p))) for p in parts.values()))
