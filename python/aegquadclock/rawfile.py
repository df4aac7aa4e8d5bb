"""ngspice raw file reader"""

import numpy as np


def read_raw(path):
    """Return {name: array} of the first plot in an ngspice raw file (binary or ASCII, real)."""
    with open(path, "rb") as handle:
        data = handle.read()
    if not data:
        raise ValueError(f"{path}: empty raw file")

    # Parse the header
    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise ValueError(f"{path}: raw header ends before its data")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.startswith("Variables:"):
            count = int(header.get("No. Variables", "0"))
            if count < 2:
                raise ValueError(f"{path}: raw file lists {count} variables")
            for _ in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise ValueError(f"{path}: garbled variable line {fields}")
                names.append(fields[1].lower())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            kind = line.split(":")[0]
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()

    if "complex" in header.get("Flags", ""):
        raise ValueError(f"{path}: complex raw data is not read here")
    points = int(header.get("No. Points", "-1"))
    if points <= 0 or not names:
        raise ValueError(f"{path}: raw file has no points")

    # Read the values
    if kind == "Binary":
        needed = points * len(names) * 8
        block = data[position:position + needed]
        if len(block) < needed:
            raise ValueError(f"{path}: raw file is cut short ({len(block)} of {needed} bytes)")
        values = np.frombuffer(block, dtype="<f8").reshape(points, len(names))
    else:
        tokens = data[position:].decode("latin-1").split()
        values = np.empty((points, len(names)))
        index = 0
        try:
            for point in range(points):
                index += 1
                for column in range(len(names)):
                    values[point, column] = float(tokens[index])
                    index += 1
        except (IndexError, ValueError) as error:
            raise ValueError(f"{path}: garbled ASCII values near point {point}") from error

    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: raw file holds NaN or infinite values")
    return {name: values[:, column].copy() for column, name in enumerate(names)}
