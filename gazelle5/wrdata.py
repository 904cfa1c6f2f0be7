"""Reader and writer for ngspice wrdata files."""

import warnings
from pathlib import Path

import numpy as np

from gazelle5 import MeasureError


class DataError(MeasureError):
    pass


class Table:
    """Columns of one wrdata file, looked up by vector name.

    The file must be written after `set wr_singlescale` and `set wr_vecnames`, so
    the first line names every column and the first column is the scale. A complex
    vector takes two neighbouring columns under the same name (real, imaginary).
    """

    def __init__(self, path, names, columns):
        self.path = str(path)
        self.names = names
        self._columns = columns

    @property
    def scale(self):
        return self._columns[self.names[0]]

    def __contains__(self, name):
        return name.lower() in self._columns

    def __len__(self):
        return len(self.scale)

    def get(self, name):
        key = name.lower()
        if key not in self._columns:
            raise DataError(f"{self.path}: no vector {name!r} (has {', '.join(self.names)})")
        return self._columns[key]

    def real(self, name):
        values = self.get(name)
        if np.iscomplexobj(values):
            raise DataError(f"{self.path}: vector {name!r} is complex, a real one is needed")
        return values

    def complex(self, name):
        values = self.get(name)
        if not np.iscomplexobj(values):
            raise DataError(f"{self.path}: vector {name!r} is real, a complex AC vector is needed")
        return values


def _number(token):
    try:
        return float(token)
    except ValueError:
        return None


def _locate_fault(path, lines, first, width):
    for number in range(first + 1, len(lines)):
        tokens = lines[number].split()
        if not tokens:
            continue
        if len(tokens) != width:
            raise DataError(f"{path}: line {number + 1} has {len(tokens)} fields, header has {width}")
        if any(_number(token) is None for token in tokens):
            raise DataError(f"{path}: line {number + 1} is not numeric: {' '.join(tokens)}")


def read(path, min_rows=2, monotonic=True):
    """Read a wrdata file. Anything that is not a clean, finite table raises DataError."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DataError(f"{path}: cannot read ({error.strerror})") from error

    lines = text.splitlines()
    first = next((number for number, line in enumerate(lines) if line.strip()), None)
    if first is None:
        raise DataError(f"{path}: empty file")
    header = [token.lower() for token in lines[first].split()]
    if any(_number(token) is not None for token in header):
        raise DataError(f"{path}: first line is not a header of vector names (set wr_vecnames)")

    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(lines[first + 1:], dtype=float, comments=None, ndmin=2)
    except ValueError:
        data = None
    if data is None or (data.size and data.shape[1] != len(header)):
        _locate_fault(path, lines, first, len(header))
        raise DataError(f"{path}: not a table of {len(header)} numeric columns")
    if len(data) < min_rows:
        raise DataError(f"{path}: {len(data)} data rows, at least {min_rows} needed")
    if not np.all(np.isfinite(data)):
        row = int(np.nonzero(~np.all(np.isfinite(data), axis=1))[0][0])
        raise DataError(f"{path}: data row {row + 1} holds a NaN or infinite value")

    # pair repeated neighbours into complex vectors
    names = []
    columns = {}
    index = 0
    while index < len(header):
        name = header[index]
        if name in columns:
            raise DataError(f"{path}: vector {name!r} appears twice")
        if index + 1 < len(header) and header[index + 1] == name and index > 0:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
        names.append(name)

    if monotonic:
        # ngspice can cut its step below the printed resolution of the scale, so rows with
        # the same printed time are merged into the last of them. A scale that falls is
        # still an error.
        step = np.diff(columns[names[0]])
        if np.any(step < 0):
            row = int(np.nonzero(step < 0)[0][0]) + 2
            raise DataError(f"{path}: scale {names[0]!r} is not strictly increasing (it falls at data row {row})")
        keep = np.append(step > 0, True)
        if keep.sum() < min_rows:
            raise DataError(f"{path}: {int(keep.sum())} distinct points of {names[0]!r}, at least {min_rows} needed")
        columns = {name: values[keep] for name, values in columns.items()}
    return Table(path, names, columns)


def write(path, scale_name, scale, vectors, digits=8):
    """Write columns in the wrdata layout, complex vectors as two columns."""
    header = [scale_name]
    columns = [np.asarray(scale, dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            header += [name, name]
            columns += [values.real, values.imag]
        else:
            header.append(name)
            columns.append(values.astype(float))
    np.savetxt(path, np.column_stack(columns), fmt=f"% .{digits}e",
               header=" ".join(f"{name:<15}" for name in header), comments="")
