# ==============================================================================
# bench_run.py  Environment and ngspice runs of the command benches
# ==============================================================================

import os
import subprocess
import sys

from measure import MeasureError

TIMEOUT = 600


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def simulate(folder, label, text, timeout=TIMEOUT):
    path = os.path.join(folder, f"{label}.sp")
    with open(path, "w") as stream:
        stream.write(text)

    log_path = os.path.join(folder, f"{label}.log")
    with open(log_path, "w") as log:
        try:
            done = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise MeasureError(f"ngspice timed out on {label}; see {label}.log") from None

    # ngspice can exit 0 after an error line in batch mode
    with open(log_path) as log:
        lines = log.read().splitlines()
    failed = [line for line in lines
              if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    if done.returncode != 0 or failed:
        reason = failed[0] if failed else f"exit status {done.returncode}"
        raise MeasureError(f"ngspice failed on {label}: {reason}; see {label}.log")


def run_main(name, main):
    # A bench that cannot finish must exit non-zero, with its reason on stderr.
    try:
        main()
    except (MeasureError, OSError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
