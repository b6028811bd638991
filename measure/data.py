# ==============================================================================
# data.py  Reader for ngspice wrdata files, summary writer
# ==============================================================================

import csv
import os
import re

import numpy as np

from measure import MeasureError


class Table:

    def __init__(self, path, names, rows):
        self.path = path
        self.names = names
        self.rows = rows

    def __len__(self):
        return self.rows.shape[0]

    def column(self, name):
        key = name.lower()
        count = self.names.count(key)
        if count == 0:
            raise MeasureError(f"{self.label}: no column {name}")
        if count > 1:
            raise MeasureError(f"{self.label}: column {name} appears {count} times")
        values = self.rows[:, self.names.index(key)]
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{self.label}: column {name} holds NaN or infinity")
        return values

    @property
    def label(self):
        return os.path.basename(self.path)


def read_table(path, min_rows=2):
    label = os.path.basename(path)
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {label}: {error.strerror}") from None

    numbered = [(n + 1, line.split()) for n, line in enumerate(lines) if line.strip()]
    if not numbered:
        raise MeasureError(f"{label}: empty file")

    # header of vector names, then rows
    names = [name.lower() for name in numbered[0][1]]
    if _is_number(names[0]):
        raise MeasureError(f"{label}: no header line of vector names")

    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{label}: line {number} has {len(fields)} values for {len(names)} columns")
        try:
            rows.append([float(text) for text in fields])
        except ValueError:
            raise MeasureError(f"{label}: line {number} does not parse as numbers") from None

    if len(rows) < min_rows:
        raise MeasureError(f"{label}: {len(rows)} rows, at least {min_rows} needed")
    return Table(path, names, np.array(rows))


def numbered_files(folder, label, count, noun):
    # LABEL_0.dat to LABEL_{count-1}.dat, one for each sweep point, and no others
    names = {name for name in os.listdir(folder) if re.fullmatch(rf"{label}_\d+\.dat", name)}
    expected = [f"{label}_{k}.dat" for k in range(count)]
    extra = sorted(names - set(expected))
    missing = [name for name in expected if name not in names]
    if extra:
        raise MeasureError(f"unexpected {', '.join(extra)} beyond {count} {noun}")
    if missing:
        raise MeasureError(f"missing {', '.join(missing)} of {count} {noun}")
    return [os.path.join(folder, name) for name in expected]


def write_csv(path, names, columns):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(names)
        for row in zip(*columns):
            writer.writerow([f"{value:.6g}" for value in row])


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
