# ==============================================================================
# supply.py  Quiescent supply current of a settled transient
# ==============================================================================

import os

from measure import MeasureError, Report
from measure.data import read_table
from measure.waves import check_scale, mean_over

TAIL_SHARE   = 0.1
DRIFT_LIMIT  = 0.01
MIN_ROWS     = 10


def iq_ma(t, idd):
    span = t[-1] - t[0]
    last = mean_over(t, idd, t[-1] - TAIL_SHARE * span, t[-1])
    before = mean_over(t, idd, t[-1] - 2 * TAIL_SHARE * span, t[-1] - TAIL_SHARE * span)
    if last <= 0:
        raise MeasureError(f"supply current {last:.4g} A is not positive, check the sign of idd")
    if abs(last - before) > DRIFT_LIMIT * last:
        raise MeasureError(f"not settled, {before:.6g} A then {last:.6g} A")
    return 1e3 * last


def run(folder):
    table = read_table(os.path.join(folder, "supply.dat"), MIN_ROWS)
    t = check_scale(table)
    return Report(figures={"iq_ma": iq_ma(t, table.column("idd"))})
