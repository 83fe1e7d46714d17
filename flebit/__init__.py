# ==============================================================================
# __init__.py  Sweep file reader shared by the margin extractors
# ==============================================================================

from pathlib import Path

import numpy as np


class DataError(Exception):
    pass


def read_table(path, names, min_rows=10):
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise DataError(f"{path}: file is empty")

    # A file cut off mid-line still parses if the cut falls inside the last number.
    if not text.endswith("\n"):
        raise DataError(f"{path}: last line is incomplete, the file is truncated")

    lines = [line for line in text.splitlines() if line.strip()]
    header = lines[0].split()
    if [name.lower() for name in header] != [name.lower() for name in names]:
        raise DataError(f"{path}: columns are {' '.join(header)}, expected {' '.join(names)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise DataError(f"{path}: line {number} has {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DataError(f"{path}: line {number} is not numeric: {line.strip()[:60]}") from None
        if not all(np.isfinite(values)):
            raise DataError(f"{path}: line {number} holds a non-finite value")
        rows.append(values)

    if len(rows) < min_rows:
        raise DataError(f"{path}: {len(rows)} data rows, at least {min_rows} expected")
    return np.array(rows)


def supply_of(path, supply):
    if np.ptp(supply) > 1e-3 or supply[0] <= 0:
        raise DataError(f"{path}: supply column is not a steady positive voltage")
    return float(np.mean(supply))
