# ---------------------------------------------------------------------------
# wrdata.py  Reader for ngspice wrdata records
# ---------------------------------------------------------------------------
"""Read an ngspice wrdata file into an array, refusing anything garbled."""

import numpy as np


def read_columns(path, columns, minimum=2):
    """Return the rows of a wrdata file with exactly this many columns.

    Every field must be a finite number, the first column (time) must not
    decrease, and at least `minimum` rows must be present.
    """
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise ValueError(f"{path}:{number}: expected {columns} columns, found {len(fields)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number: {line.strip()}") from None
    if len(rows) < minimum:
        raise ValueError(f"{path}: fewer than {minimum} samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite sample")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: time is not monotonic")
    return data
