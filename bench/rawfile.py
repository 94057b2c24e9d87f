"""ngspice raw file reader, binary or ASCII, real data only."""

from pathlib import Path

import numpy as np


class RawFileError(Exception):
    pass


def _parse_header(data, path):
    """Return the header fields, the variable names and the offset of the data section."""
    fields = {}
    names = []
    position = 0
    in_variables = False

    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before its Binary: or Values: line")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1

        if in_variables and line[:1] in (" ", "\t"):
            parts = line.split()
            if len(parts) < 3:
                raise RawFileError(f"{path}: garbled variable line {line.strip()!r}")
            names.append(parts[1])
            continue

        key, colon, value = line.partition(":")
        if not colon:
            if line.strip():
                raise RawFileError(f"{path}: garbled header line {line!r}")
            continue
        key = key.strip()
        if key in ("Binary", "Values"):
            return fields, names, key, position
        in_variables = key == "Variables"
        if not in_variables:
            fields[key] = value.strip()


def _header_count(fields, key, path):
    text = fields.get(key)
    if text is None:
        raise RawFileError(f"{path}: header has no {key} line")
    try:
        count = int(text)
    except ValueError:
        raise RawFileError(f"{path}: {key} is {text!r}, not a count") from None
    if count <= 0:
        raise RawFileError(f"{path}: {key} is {count}")
    return count


def _binary_values(data, start, variables, points, path):
    expected = variables * points * 8
    available = len(data) - start
    if available < expected:
        raise RawFileError(
            f"{path}: truncated, {available} bytes of data where {points} points of "
            f"{variables} variables need {expected}"
        )
    if available > expected:
        raise RawFileError(f"{path}: {available - expected} bytes beyond the {points} declared points")
    values = np.frombuffer(data, dtype="<f8", count=variables * points, offset=start)
    return values.reshape(points, variables)


def _ascii_values(data, start, variables, points, path):
    tokens = data[start:].split()
    expected = points * (variables + 1)
    if len(tokens) < expected:
        raise RawFileError(f"{path}: truncated, {len(tokens) // (variables + 1)} of {points} points")
    if len(tokens) > expected:
        raise RawFileError(f"{path}: more values than the {points} declared points")
    table = np.array(tokens, dtype=object).reshape(points, variables + 1)
    if any(int(index) != number for number, index in enumerate(table[:, 0])):
        raise RawFileError(f"{path}: point indices out of sequence")
    try:
        return table[:, 1:].astype(np.float64)
    except ValueError:
        raise RawFileError(f"{path}: garbled value in the Values: section") from None


def read_raw(path):
    """Read one real plot into a dict of name -> numpy array, in file order."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read ({error.strerror})") from None

    fields, names, section, start = _parse_header(data, path)
    flags = fields.get("Flags", "").lower().split()
    if "complex" in flags or "real" not in flags:
        raise RawFileError(f"{path}: flags {fields.get('Flags')!r}, only real data is read")
    variables = _header_count(fields, "No. Variables", path)
    points = _header_count(fields, "No. Points", path)
    if len(names) != variables:
        raise RawFileError(f"{path}: {len(names)} variables listed, header declares {variables}")
    if len(set(names)) != len(names):
        raise RawFileError(f"{path}: a variable name appears twice")

    if section == "Binary":
        values = _binary_values(data, start, variables, points, path)
    else:
        values = _ascii_values(data, start, variables, points, path)

    if not np.all(np.isfinite(values)):
        raise RawFileError(f"{path}: non-finite values")
    return {name: values[:, column].copy() for column, name in enumerate(names)}
