# ==============================================================================
# headroom.py  Saturation margin of every device along the sweep
# ==============================================================================

import os
import re

from measure import MeasureError, Report
from measure.data import read_table

# A device without current can read a few microvolts of either sign, so only
# values below this count as a column written with its sign.
SIGN_SLACK = -1e-3


def devices(names):
    found, partners = [], set()
    # ngspice writes the sweep scale ahead of the vout column
    for name in names[1:]:
        if name == "vout":
            continue
        vds = re.fullmatch(r"vds_(\w+)", name)
        vdss = re.fullmatch(r"vdss_(\w+)", name)
        if vds:
            found.append(vds.group(1))
        elif vdss:
            partners.add(vdss.group(1))
        else:
            raise MeasureError(f"column {name} is neither vds_NAME nor vdss_NAME")
    for device in found:
        if device not in partners:
            raise MeasureError(f"vds_{device} has no vdss_{device} partner")
    orphans = sorted(partners - set(found))
    if orphans:
        raise MeasureError(f"vdss_{orphans[0]} has no vds_{orphans[0]} partner")
    if not found:
        raise MeasureError("no vds_NAME columns")
    return found


def measure(columns):
    report = Report()
    worst_value, worst_device = None, None
    for device in devices(list(columns)):
        vds, vdss = columns[f"vds_{device}"], columns[f"vdss_{device}"]
        if min(vds.min(), vdss.min()) < SIGN_SLACK:
            raise MeasureError(f"{device}: vds and vdss must be magnitudes")
        margin = 1e3 * (vds - vdss)
        for i, value in enumerate(margin):
            report.figures[f"margin_{device}_row{i}_mv"] = value
        if worst_value is None or margin.min() < worst_value:
            worst_value, worst_device = margin.min(), device

    report.figures["margin_min_mv"] = worst_value
    report.comments.append(f"margin_min_device = {worst_device}")
    return report


def run(folder):
    table = read_table(os.path.join(folder, "headroom.dat"), min_rows=2)
    return measure({name: table.column(name) for name in table.names})
