# ==============================================================================
# maptable.py  DC map table with interpolation and slopes
# ==============================================================================

import numpy as np

from texalo.records import DataError, check_ascending, column_index, read_wrdata

MINIMUM_ROWS = 3


class MapTable:
    def __init__(self, inputs, outputs, name="map table"):
        self.name = name
        self.inputs = np.asarray(inputs, dtype=float)
        self.outputs = np.asarray(outputs, dtype=float)
        if len(self.inputs) < MINIMUM_ROWS:
            raise DataError(f"{name}: {len(self.inputs)} rows, at least {MINIMUM_ROWS} needed")
        if not (np.all(np.isfinite(self.inputs)) and np.all(np.isfinite(self.outputs))):
            raise DataError(f"{name}: NaN or infinite value")
        check_ascending(name, self.inputs)
        self.slopes = np.diff(self.outputs) / np.diff(self.inputs)

    @classmethod
    def load(cls, path, column=None):
        """Sweep input from the first column, output from the named column or else the second."""
        names, data = read_wrdata(path)
        if column is None:
            if len(names) < 2:
                raise DataError(f"{path}: no output column")
            index = 1
        else:
            index = column_index(path, names, column)
        return cls(data[:, 0], data[:, index], name=str(path))

    def check_range(self, x):
        x = np.asarray(x, dtype=float)
        low, high = self.inputs[0], self.inputs[-1]
        outside = ~((x >= low) & (x <= high))
        if np.any(outside):
            first = x[outside].flat[0]
            raise DataError(f"{self.name}: input {first:.6g} outside the table "
                            f"({low:.6g} to {high:.6g})")
        return x

    def value(self, x):
        return np.interp(self.check_range(x), self.inputs, self.outputs)

    def slope(self, x):
        """Slope of the segment holding x, the upper one at a table point."""
        segment = np.searchsorted(self.inputs, self.check_range(x), side="right") - 1
        return self.slopes[np.clip(segment, 0, len(self.slopes) - 1)]
