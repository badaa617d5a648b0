"""Vectors that a bench wrote with ngspice's wrdata, and the run folders that hold them."""

import math
import re
from pathlib import Path


class DataError(Exception):
    pass


def read_wrdata(path, names):
    """Columns of a wrdata file by name. A file written with wr_vecnames is read
    by its header; one without a header is taken to hold exactly the given names.
    Without wr_singlescale every vector comes with its own copy of the scale,
    which must agree with the first."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from None
    if not lines:
        raise DataError(f"{path}: empty")

    if any(not is_number(item) for item in lines[0]):
        header, rows = lines[0], lines[1:]
    else:
        header, rows = list(names), lines
    if not rows:
        raise DataError(f"{path}: no data rows")

    lower = [item.lower() for item in header]
    indices = []
    for name in names:
        if name.lower() not in lower:
            raise DataError(f"{path}: no column {name!r} in {' '.join(header)}")
        indices.append(lower.index(name.lower()))

    columns = {name: [] for name in names}
    for number, row in enumerate(rows, start=2 if header is lines[0] else 1):
        if len(row) != len(header) or not all(is_number(item) for item in row):
            raise DataError(f"{path} line {number}: expected {len(header)} numbers, got {' '.join(row)}")
        values = [float(item) for item in row]
        if any(not math.isfinite(value) for value in values):
            raise DataError(f"{path} line {number}: value not finite")
        if len(header) % 2 == 0 and header.count(header[0]) == len(header) // 2:
            scales = values[0::2]
            if max(scales) - min(scales) > 1e-9 * max(1.0, abs(scales[0])):
                raise DataError(f"{path} line {number}: the scale columns disagree")
        for name, index in zip(names, indices):
            columns[name].append(values[index])
    return columns


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def range_runs(folder, name, ranges=()):
    """The file NAME in each run folder under FOLDER/spec, by range (0 or 1).
    Each range in RANGES must have a run.

    The plots show the corner's own temperature, so a run whose folder names
    a temperature of its own (a row that takes the bench to -40 C, say) is
    left out.
    """
    runs = {}
    for path in sorted(Path(folder).glob(f"spec/*/*/{name}")):
        if re.search(r"(^|_)temp_", path.parent.name):
            continue
        match = re.search(r"full_range_([0-9.]+)", path.parent.name)
        if not match:
            raise DataError(f"{path}: run folder names no full_range")
        full_range = int(float(match.group(1)))
        if full_range in runs:
            raise DataError(f"{folder}: two runs of full_range={full_range} write {name}")
        runs[full_range] = path
    if not runs:
        raise DataError(f"{folder}: no run wrote {name}; run the bench with signoff sim first")
    for full_range in ranges:
        if full_range not in runs:
            raise DataError(f"{folder}: no run of full_range={full_range} wrote {name}")
    return runs
