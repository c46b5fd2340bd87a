"""Reader for ngspice raw files, binary and ASCII."""

import pathlib
import re

import numpy as np


class RawError(ValueError):
    pass


class Plot:
    def __init__(self, name, flags, names, data):
        self.name = name
        self.flags = flags
        self.names = names
        self.data = data

    @property
    def scale(self):
        return self.data[self.names[0]]

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.data:
            raise RawError(f"no vector {name!r} in plot {self.name!r}; it has {', '.join(self.names)}")
        return self.data[key]

    def __contains__(self, name):
        return name.lower() in self.data


HEADER_KEYS = ("title", "date", "plotname", "flags", "no. variables", "no. points")


def _header(lines, position):
    fields = {}
    while position < len(lines):
        line = lines[position]
        position += 1
        if not line.strip():
            continue
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            return fields, position
        if key not in HEADER_KEYS and key not in ("command", "option"):
            raise RawError(f"unexpected header line {line!r}")
        fields[key] = value.strip()
    raise RawError("header ends before the variable list")


def _count(fields, key):
    if key not in fields:
        raise RawError(f"header has no '{key}' line")
    try:
        value = int(fields[key])
    except ValueError:
        raise RawError(f"'{key}' is not a number: {fields[key]!r}") from None
    if value < 1:
        raise RawError(f"'{key}' is {value}")
    return value


def _variables(lines, position, count):
    names = []
    for index in range(count):
        if position >= len(lines):
            raise RawError("variable list is cut short")
        parts = lines[position].split()
        position += 1
        if len(parts) < 3 or parts[0] != str(index):
            raise RawError(f"garbled variable line {lines[position - 1]!r}")
        names.append(parts[1].lower())
    return names, position


def read_raw(path):
    """Every plot in the file, in order. A file that is cut short or garbled raises RawError."""
    blob = pathlib.Path(path).read_bytes()
    if not blob:
        raise RawError(f"{path} is empty")
    plots = []
    offset = 0
    while offset < len(blob):
        if not blob[offset:].strip():
            break
        plot, offset = _read_plot(blob, offset, path)
        plots.append(plot)
    if not plots:
        raise RawError(f"{path} holds no plot")
    return plots


def _read_plot(blob, offset, path):
    marker = re.compile(rb"^(Binary|Values):[ \t]*\r?\n", re.M)
    found = marker.search(blob, offset)
    if not found:
        raise RawError(f"{path}: no data section after byte {offset}")
    try:
        text = blob[offset:found.start()].decode("ascii")
    except UnicodeDecodeError:
        raise RawError(f"{path}: header is not text") from None
    lines = text.splitlines()
    fields, position = _header(lines, 0)
    variables = _count(fields, "no. variables")
    points = _count(fields, "no. points")
    names, position = _variables(lines, position, variables)
    if any(line.strip() for line in lines[position:]):
        raise RawError(f"{path}: text between the variable list and the data")
    flags = fields.get("flags", "real").lower().split()
    complex_data = "complex" in flags
    start = found.end()
    if found.group(1) == b"Binary":
        width = 2 if complex_data else 1
        size = points * variables * width * 8
        if len(blob) - start < size:
            raise RawError(f"{path}: binary data cut short ({len(blob) - start} of {size} bytes)")
        values = np.frombuffer(blob, dtype="<f8", count=points * variables * width, offset=start)
        values = values.reshape(points, variables, width)
        array = values[..., 0] + 1j * values[..., 1] if complex_data else values[..., 0]
        end = start + size
    else:
        array, end = _ascii_values(blob, start, points, variables, complex_data, path)
    if not np.all(np.isfinite(array)):
        raise RawError(f"{path}: data holds NaN or infinity")
    data = {name: array[:, index] for index, name in enumerate(names)}
    return Plot(fields.get("plotname", ""), flags, names, data), end


def _ascii_values(blob, start, points, variables, complex_data, path):
    lines = blob[start:].decode("ascii", errors="strict").splitlines(keepends=True)
    array = np.zeros((points, variables), dtype=complex if complex_data else float)
    cursor = 0
    consumed = 0

    def next_token():
        nonlocal cursor, consumed
        while cursor < len(lines) and not lines[cursor].strip():
            consumed += len(lines[cursor])
            cursor += 1
        if cursor >= len(lines):
            raise RawError(f"{path}: ASCII data cut short")
        line = lines[cursor]
        consumed += len(line)
        cursor += 1
        return line.split()

    for point in range(points):
        for variable in range(variables):
            parts = next_token()
            if variable == 0:
                if len(parts) != 2 or parts[0] != str(point):
                    raise RawError(f"{path}: garbled data line {' '.join(parts)!r}")
                token = parts[1]
            else:
                if len(parts) != 1:
                    raise RawError(f"{path}: garbled data line {' '.join(parts)!r}")
                token = parts[0]
            array[point, variable] = _number(token, complex_data, path)
    return array, start + consumed


def _number(token, complex_data, path):
    try:
        if complex_data:
            real, imaginary = token.split(",")
            return complex(float(real), float(imaginary))
        return float(token)
    except ValueError:
        raise RawError(f"{path}: {token!r} is not a number") from None
