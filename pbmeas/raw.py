"""ngspice raw files"""
from pathlib import Path

import numpy as np


class RawError(Exception):
    pass


class Plot:
    def __init__(self, name, names, data):
        self.name = name
        self.names = names
        self.data = data

    def __getitem__(self, key):
        lowered = [n.lower() for n in self.names]
        for name in (key.lower(), f"v({key.lower()})", f"i({key.lower()})"):
            if name in lowered:
                return self.data[:, lowered.index(name)]
        raise RawError(f"no vector {key} in plot {self.name}; it has {', '.join(self.names)}")


def _header(blob, start):
    fields, names, position = {}, [], start
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawError("header ends early")
        line = blob[position:end].decode("ascii", "replace").rstrip("\r")
        position = end + 1
        if line.startswith(("Binary:", "Values:")):
            return fields, names, line.rstrip(":"), position
        if line.startswith("Variables:"):
            count = int(fields["No. Variables"])
            for _ in range(count):
                end = blob.find(b"\n", position)
                if end < 0:
                    raise RawError("variable list ends early")
                words = blob[position:end].decode("ascii").split()
                position = end + 1
                names.append(words[1])
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()


def read(path):
    """Every plot of a raw file; a short or garbled file raises RawError."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    blob = path.read_bytes()
    plots, position = [], 0
    while position < len(blob) and blob[position:].strip():
        fields, names, kind, position = _header(blob, position)
        try:
            points = int(fields["No. Points"])
            count = int(fields["No. Variables"])
        except (KeyError, ValueError):
            raise RawError(f"{path}: header has no point or variable count") from None
        is_complex = "complex" in fields.get("Flags", "")
        width = 2 if is_complex else 1
        if kind == "Binary":
            size = points * count * width * 8
            chunk = blob[position:position + size]
            if len(chunk) != size:
                raise RawError(f"{path}: {len(chunk)} of {size} data bytes")
            values = np.frombuffer(chunk, dtype="<f8").reshape(points, count * width)
            position += size
        else:
            values, position = _ascii_values(blob, position, points, count, width, path)
        if is_complex:
            values = values[:, 0::2] + 1j * values[:, 1::2]
        plots.append(Plot(fields.get("Plotname", ""), names, values))
    if not plots:
        raise RawError(f"{path}: no plot")
    return plots


def _ascii_values(blob, position, points, count, width, path):
    rows = []
    text = blob[position:].decode("ascii", "replace").splitlines(keepends=True)
    consumed, index = 0, 0
    for _ in range(points):
        row = []
        for variable in range(count):
            while index < len(text) and not text[index].strip():
                consumed += len(text[index])
                index += 1
            if index >= len(text):
                raise RawError(f"{path}: {len(rows)} of {points} points")
            words = text[index].split()
            consumed += len(text[index])
            index += 1
            if variable == 0:
                words = words[1:]
            try:
                numbers = [float(w) for w in ",".join(words).split(",") if w]
            except ValueError:
                raise RawError(f"{path}: unreadable value line {text[index - 1]!r}") from None
            if len(numbers) != width:
                raise RawError(f"{path}: expected {width} numbers in {text[index - 1]!r}")
            row.extend(numbers)
        rows.append(row)
    return np.array(rows, dtype=float).reshape(points, count * width), position + consumed


def last(path, kind=None):
    """The last plot of a raw file, optionally the last whose name holds kind."""
    plots = read(path)
    if kind:
        plots = [p for p in plots if kind.lower() in p.name.lower()]
        if not plots:
            raise RawError(f"{path}: no {kind} plot")
    return plots[-1]
