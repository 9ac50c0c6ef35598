"""ngspice raw files (binary or ASCII), read into numpy arrays."""

from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


def read(path):
    """Return {plotname: {vector: array}} for every plot in the file."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")
    data = path.read_bytes()
    plots, offset = {}, 0
    while data[offset:].strip():
        name, vectors, offset = _plot(path, data, offset)
        plots[name] = vectors
    if not plots:
        raise RawFileError(f"{path}: no plot in the file")
    return plots


def vectors(path, plot="Transient Analysis"):
    plots = read(path)
    for name, found in plots.items():
        if name.startswith(plot):
            return found
    raise RawFileError(f"{path}: no plot named {plot!r} (found {', '.join(plots)})")


def _plot(path, data, offset):
    header = {}
    names, kinds = [], []
    position = offset
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before its data")
        line = data[position:end].decode("latin-1")
        position = end + 1
        if line.startswith(("Binary:", "Values:")):
            body = line.split(":")[0]
            break
        key, _, value = line.partition(":")
        if key == "Variables":
            count = _integer(path, header, "No. Variables")
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawFileError(f"{path}: variable list cut short")
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawFileError(f"{path}: garbled variable line {fields}")
                names.append(fields[1].lower())
                kinds.append(fields[2])
            continue
        header[key.strip()] = value.strip()
    for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in header:
            raise RawFileError(f"{path}: header has no {key!r}")
    count = _integer(path, header, "No. Variables")
    points = _integer(path, header, "No. Points")
    if len(names) != count:
        raise RawFileError(f"{path}: {len(names)} variables listed, {count} declared")
    complex_data = "complex" in header["Flags"]
    width = 2 if complex_data else 1
    if body == "Binary":
        size = 8 * width * count * points
        if position + size > len(data):
            raise RawFileError(f"{path}: truncated, {len(data) - position} of {size} data bytes")
        array = np.frombuffer(data, dtype="<f8", count=width * count * points, offset=position)
        position += size
        array = array.reshape(points, count * width)
        if complex_data:
            array = array[:, 0::2] + 1j * array[:, 1::2]
    else:
        array, position = _ascii(path, data, position, count, points, complex_data)
    if points == 0:
        raise RawFileError(f"{path}: the plot holds no points")
    vectors = {name: array[:, index].copy() for index, name in enumerate(names)}
    if not complex_data:
        scale = vectors[names[0]]
        if names[0] == "time" and np.any(np.diff(scale) < 0):
            raise RawFileError(f"{path}: time runs backwards")
    return header["Plotname"], vectors, position


def _ascii(path, data, position, count, points, complex_data):
    dtype = complex if complex_data else float
    array = np.empty((points, count), dtype=dtype)
    lines = data[position:].decode("latin-1").split("\n")
    index = 0
    for point in range(points):
        for variable in range(count):
            while index < len(lines) and not lines[index].strip():
                index += 1
            if index >= len(lines):
                raise RawFileError(f"{path}: truncated at point {point}")
            fields = lines[index].split()
            index += 1
            text = fields[-1] if variable else fields[1] if len(fields) > 1 else ""
            try:
                if complex_data:
                    real, imag = text.split(",")
                    array[point, variable] = complex(float(real), float(imag))
                else:
                    array[point, variable] = float(text)
            except ValueError:
                raise RawFileError(f"{path}: garbled value {fields!r} at point {point}") from None
    consumed = sum(len(line) + 1 for line in lines[:index])
    return array, position + consumed


def _integer(path, header, key):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: header field {key!r} is missing or not a number") from None
