from pathlib import Path

import numpy as np

from lumen import MeasureError


class WrData:
    def __init__(self, path, scale_name, scale, columns):
        self.path = path
        self.scale_name = scale_name
        self.scale = scale
        self.columns = columns

    def column(self, name):
        key = name.lower()
        if key not in self.columns:
            known = ", ".join(self.columns) or "none"
            raise MeasureError(f"{self.path}: no column '{name}' (columns: {known})")
        return self.columns[key]

    def names(self):
        return list(self.columns)


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    A name repeated in two adjacent columns is a complex vector (real, imag).
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    header = lines[0].split()
    if is_number(header[0]):
        raise MeasureError(f"{path}: first line is numbers, not a header of vector names")
    if len(lines) < 2:
        raise MeasureError(f"{path}: header but no data rows")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, the header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric: {line.strip()[:60]}") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: NaN or infinite value in the data")

    columns = {}
    index = 1
    while index < len(header):
        name = header[index].lower()
        if name in columns:
            raise MeasureError(f"{path}: column '{header[index]}' appears more than once")
        if index + 1 < len(header) and header[index + 1].lower() == name:
            columns[name] = table[:, index] + 1j * table[:, index + 1]
            index += 2
        else:
            columns[name] = table[:, index]
            index += 1
    return WrData(path, header[0].lower(), table[:, 0], columns)


def read_scalars(path, names):
    """Scalar vectors written by wrdata. They repeat on every row and must agree."""
    data = read_wrdata(path)
    values = {}
    for name in names:
        column = data.column(name)
        if np.iscomplexobj(column):
            raise MeasureError(f"{data.path}: '{name}' is complex, a real scalar was expected")
        if np.ptp(column) > 1e-9 * np.max(np.abs(column)):
            raise MeasureError(f"{data.path}: '{name}' is not constant over the rows")
        values[name] = float(column[0])
    return values


def increasing_scale(data):
    if np.any(np.diff(data.scale) < 0):
        raise MeasureError(f"{data.path}: '{data.scale_name}' is not an increasing scale")
    return data.scale
