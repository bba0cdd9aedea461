from pathlib import Path

import numpy as np

from lumen import MeasureError


def read_raw(path):
    """Read a real ngspice binary raw file. Returns {vector name: array}.

    Node voltages are keyed by their node name without the v( ) wrapper.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    blob = path.read_bytes()
    if not blob:
        raise MeasureError(f"{path}: file is empty")
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: no 'Binary:' section, not an ngspice binary raw file")

    header = blob[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables and line[:1] in (" ", "\t"):
            parts = line.split()
            if len(parts) < 3:
                raise MeasureError(f"{path}: unreadable variable line '{line.strip()}'")
            names.append(parts[1])
            continue
        in_variables = False
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        else:
            fields[key.strip()] = value.strip()

    if "complex" in fields.get("Flags", "").lower():
        raise MeasureError(f"{path}: complex data, a real transient was expected")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header lacks 'No. Variables' or 'No. Points'") from None
    if count != len(names) or count == 0:
        raise MeasureError(f"{path}: header lists {len(names)} variables, expected {count}")
    if points < 1:
        raise MeasureError(f"{path}: no points")

    body = blob[marker + len(b"Binary:\n"):]
    size = 8 * count * points
    if len(body) < size:
        raise MeasureError(f"{path}: data truncated ({len(body)} bytes, {size} expected)")
    table = np.frombuffer(body[:size], dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: NaN or infinite value in the data")

    vectors = {}
    for index, name in enumerate(names):
        name = name.lower()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        vectors[name] = table[:, index]
    return vectors
