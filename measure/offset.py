# ==============================================================================
# offset.py  Follower input offset at the end of a transient
# ==============================================================================

import os

from measure import Report
from measure.data import read_table
from measure.waves import check_scale, mean_over

TAIL_SHARE = 0.1
MIN_ROWS   = 100


def offset_mv(t, vin, vout):
    start = t[-1] - TAIL_SHARE * (t[-1] - t[0])
    return 1e3 * mean_over(t, vout - vin, start, t[-1])


def run(folder):
    table = read_table(os.path.join(folder, "offset.dat"), MIN_ROWS)
    t = check_scale(table)
    return Report(figures={"offset_mv": offset_mv(t, table.column("vin"), table.column("vout"))})
