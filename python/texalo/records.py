# ==============================================================================
# records.py  ngspice wrdata reader and transient record sampling
# ==============================================================================

import numpy as np

# Sample timing defaults, to be matched to the loop testbench
START    = 1.0e-6
PERIOD   = 100.0e-9
OFFSET   = 50.0e-9
HOLD_ONE = "v(hold1)"
HOLD_TWO = "v(hold2)"


class DataError(ValueError):
    pass


# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------

def read_wrdata(path):
    """Column names and data rows of a file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise DataError(f"{path}: cannot read ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise DataError(f"{path}: empty file")

    # A cut file usually lacks the final line end, and its last number may still parse.
    if not text.endswith("\n"):
        raise DataError(f"{path}:{lines[-1][0]}: last line has no line end, file cut short")

    names = lines[0][1]
    if all(is_number(name) for name in names):
        raise DataError(f"{path}: first line holds no column names (set wr_vecnames)")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise DataError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        if not all(is_number(field) for field in fields):
            raise DataError(f"{path}:{number}: garbled line '{' '.join(fields)}'")
        values = [float(field) for field in fields]
        if not np.all(np.isfinite(values)):
            raise DataError(f"{path}:{number}: NaN or infinite value")
        rows.append(values)
    if not rows:
        raise DataError(f"{path}: no data rows")
    return names, np.array(rows)


def write_wrdata(path, names, columns):
    header = "".join(f" {name:<15}" for name in names)
    rows = ["".join(f"{value: .8e} " for value in row) for row in zip(*columns)]
    with open(path, "w") as handle:
        handle.write("\n".join([header] + rows) + "\n")


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def column_index(path, names, name):
    if name not in names:
        raise DataError(f"{path}: no column '{name}' (columns: {' '.join(names)})")
    return names.index(name)


def check_ascending(path, values):
    steps = np.diff(values)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 2
        raise DataError(f"{path}: first column not ascending at data row {row}")


# ------------------------------------------------------------------------------
# Transient records
# ------------------------------------------------------------------------------

class Record:
    def __init__(self, path):
        self.path = path
        self.names, self.data = read_wrdata(path)
        if self.names[0] != "time":
            raise DataError(f"{path}: first column is '{self.names[0]}', not time")
        if len(self.data) < 2:
            raise DataError(f"{path}: fewer than 2 time points")
        self.time = self.data[:, 0]
        check_ascending(path, self.time)

    def sample(self, name, instants):
        column = self.data[:, column_index(self.path, self.names, name)]
        instants = np.asarray(instants, dtype=float)
        outside = ~((instants >= self.time[0]) & (instants <= self.time[-1]))
        if np.any(outside):
            first = instants[outside].flat[0]
            raise DataError(f"{self.path}: instant {first:.6g} s outside the record "
                            f"({self.time[0]:.6g} s to {self.time[-1]:.6g} s)")
        return np.interp(instants, self.time, column)


def hold_samples(record, name, count, start, period, offset=0.0):
    """Column name read at start + n*period + offset for n = 0 .. count-1."""
    return record.sample(name, start + np.arange(count) * period + offset)
