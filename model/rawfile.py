"""ngspice binary raw files: one plot a file, every vector checked."""

import pathlib

import numpy as np


class RawError(Exception):
    """A raw file that is missing, truncated or garbled, or that lacks a vector."""


HEADER_KEYS = ("Title", "Date", "Plotname", "Flags", "No. Variables", "No. Points")


def _header(data, path):
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: no 'Binary:' line, not an ngspice binary raw file")
    try:
        text = data[:marker].decode("ascii")
    except UnicodeDecodeError:
        raise RawError(f"{path}: header is not text") from None
    lines = text.splitlines()
    fields = {}
    names = []
    index = 0
    while index < len(lines):
        line = lines[index]
        key, colon, value = line.partition(":")
        if not colon:
            raise RawError(f"{path}: header line {index + 1} unreadable: {line!r}")
        if key == "Variables":
            index += 1
            while index < len(lines) and lines[index].startswith("\t"):
                parts = lines[index].split()
                if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                    raise RawError(f"{path}: variable line unreadable: {lines[index]!r}")
                names.append(parts[1].lower())
                index += 1
            continue
        fields[key.strip()] = value.strip()
        index += 1
    for key in HEADER_KEYS:
        if key not in fields:
            raise RawError(f"{path}: header lacks '{key}'")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except ValueError:
        raise RawError(f"{path}: variable or point count unreadable") from None
    if count != len(names) or count < 1 or points < 1:
        raise RawError(f"{path}: {count} variables declared, {len(names)} listed, {points} points")
    return fields, names, points, marker + len(b"Binary:\n")


def read(path, vectors=()):
    """Vectors of the raw file at path by lower-case name, with its plot name under 'plotname'.

    Every name in vectors must be present. A complex plot gives complex arrays, its scale too.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise RawError(f"{path}: missing")
    data = path.read_bytes()
    fields, names, points, start = _header(data, path)
    flags = fields["Flags"].split()
    complex_plot = "complex" in flags
    if not complex_plot and "real" not in flags:
        raise RawError(f"{path}: flags {fields['Flags']!r} are neither real nor complex")
    width = 2 if complex_plot else 1
    expected = points * len(names) * width * 8
    body = data[start:]
    if len(body) != expected:
        raise RawError(f"{path}: {len(body)} data bytes where {points} points need {expected} "
                       "(truncated or garbled)")
    values = np.frombuffer(body, dtype="<f8").reshape(points, len(names) * width)
    if not np.all(np.isfinite(values)):
        raise RawError(f"{path}: data holds values that are not finite (garbled)")
    if complex_plot:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    result = {name: values[:, column].copy() for column, name in enumerate(names)}
    for name in vectors:
        if name.lower() not in result:
            raise RawError(f"{path}: lacks vector {name!r} (has {', '.join(names)})")
    result["plotname"] = fields["Plotname"]
    return result
