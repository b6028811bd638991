# ==============================================================================
# __init__.py  Bench measurements for the sample buffer
# ==============================================================================

import os
from dataclasses import dataclass, field

# Nothing here needs more than one BLAS thread, and signoff runs corners side by
# side, so keep numpy from starting a thread per core when it is imported.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")


class MeasureError(Exception):
    pass


@dataclass
class Report:
    figures:  dict = field(default_factory=dict)
    comments: list = field(default_factory=list)
    warnings: list = field(default_factory=list)
