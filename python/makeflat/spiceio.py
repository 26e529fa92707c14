"""Reading ngspice raw files (the first plot, real or complex)."""

from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


def read_raw(path):
    """Return {vector name: array} for the first plot of an ngspice raw file."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such waveform file")
    data = path.read_bytes()

    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before the data")
        line = data[position:end].decode("ascii", errors="replace").strip()
        position = end + 1
        if line.lower() in ("binary:", "values:"):
            kind = line.lower()[:-1]
            break
        if line.lower().startswith("variables:"):
            count = _header_int(header, "no. variables", path)
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawFileError(f"{path}: variable list is cut short")
                fields = data[position:end].decode("ascii", errors="replace").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawFileError(f"{path}: garbled variable line {fields}")
                names.append(fields[1].lower())
            continue
        if ":" in line:
            key, _, value = line.partition(":")
            header[key.strip().lower()] = value.strip()

    count = _header_int(header, "no. variables", path)
    points = _header_int(header, "no. points", path)
    if len(names) != count or count == 0:
        raise RawFileError(f"{path}: {len(names)} variables listed, {count} declared")
    complex_values = "complex" in header.get("flags", "").lower()

    if kind == "binary":
        width = 2 if complex_values else 1
        needed = points * count * width * 8
        if len(data) - position < needed:
            raise RawFileError(f"{path}: {len(data) - position} data bytes, {needed} needed")
        values = np.frombuffer(data, dtype="<f8", count=points * count * width, offset=position)
        if complex_values:
            values = values[0::2] + 1j * values[1::2]
        table = values.reshape(points, count)
    else:
        table = _read_ascii(data[position:].decode("ascii", errors="replace"), points, count,
                            complex_values, path)

    if not np.all(np.isfinite(table)):
        raise RawFileError(f"{path}: values that are not finite")
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def _header_int(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: header has no valid '{key}'") from None


def _read_ascii(text, points, count, complex_values, path):
    tokens = text.split()
    table = np.empty((points, count), dtype=complex if complex_values else float)
    cursor = 0
    try:
        for point in range(points):
            int(tokens[cursor])
            cursor += 1
            for index in range(count):
                field = tokens[cursor]
                cursor += 1
                if complex_values:
                    real, imag = field.split(",")
                    table[point, index] = complex(float(real), float(imag))
                else:
                    table[point, index] = float(field)
    except (IndexError, ValueError):
        raise RawFileError(f"{path}: ascii values are cut short or garbled") from None
    return table
