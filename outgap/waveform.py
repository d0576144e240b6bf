# ============================================================================
# waveform.py    Reader for ngspice wrdata tables
# ============================================================================
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A waveform or figure that can't be measured."""


def read_table(path):
    """Return the columns of a wrdata file as a dict of arrays by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such waveform file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two data rows")

    names = lines[0].split()
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        raise MeasurementError(f"{path}: no header of vector names")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {line!r}") from None

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        raise MeasurementError(f"{path}: time runs backwards")

    # ngspice can repeat a time point at a breakpoint
    data = data[np.concatenate(([True], steps > 0))]
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def column(table, name):
    """One vector of a table, by its ngspice name (case-insensitive)."""
    key = name.lower()
    if key not in table:
        raise MeasurementError(f"no vector {name} among {', '.join(sorted(table))}")
    return table[key]
