"""Reading ngspice raw files, binary or ascii."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawError(Exception):
    """A raw file that is missing, cut short or not understood."""


@dataclass
class Plot:
    title: str
    name: str
    complex: bool
    names: list
    data: dict = field(default_factory=dict)

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.data:
            raise RawError(f"plot '{self.name}' has no vector {name}; it has {', '.join(self.names)}")
        return self.data[key]


def read(path):
    """Every plot of a raw file, in order."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    blob = path.read_bytes()
    plots, position = [], 0
    while position < len(blob):
        plot, position = _plot(blob, position, path)
        plots.append(plot)
    if not plots:
        raise RawError(f"{path}: empty raw file")
    return plots


def last(path, kind=None):
    """The last plot, or the last whose name starts with kind (such as 'transient' or 'noise spectral')."""
    plots = [plot for plot in read(path) if kind is None or plot.name.lower().startswith(kind.lower())]
    if not plots:
        raise RawError(f"{path}: no {kind} plot")
    return plots[-1]


def _plot(blob, position, path):
    header, count, variables, flags = {}, None, [], ""
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header cut short")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            for _ in range(count or 0):
                end = blob.find(b"\n", position)
                if end < 0:
                    raise RawError(f"{path}: variable list cut short")
                words = blob[position:end].decode("latin-1").split()
                position = end + 1
                if len(words) < 3:
                    raise RawError(f"{path}: unreadable variable line {' '.join(words)!r}")
                variables.append(words[1].lower())
            continue
        if key in ("binary", "values"):
            break
        header[key] = value.strip()
        if key == "no. variables":
            count = int(value)
        elif key == "flags":
            flags = value.lower()
    try:
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: no point count in the header") from None
    if count is None or len(variables) != count:
        raise RawError(f"{path}: variable list does not match its count")
    complex_data = "complex" in flags
    width = 2 if complex_data else 1
    if key == "binary":
        size = points * count * width * 8
        if len(blob) - position < size:
            raise RawError(f"{path}: data cut short ({len(blob) - position} of {size} bytes)")
        values = np.frombuffer(blob, dtype="<f8", count=points * count * width, offset=position)
        position += size
        values = values.reshape(points, count * width)
        if complex_data:
            values = values[:, 0::2] + 1j * values[:, 1::2]
    else:
        values, position = _ascii(blob, position, points, count, complex_data, path)
    plot = Plot(header.get("title", ""), header.get("plotname", ""), complex_data, variables)
    for index, name in enumerate(variables):
        plot.data[name] = values[:, index]
    return plot, position


def _ascii(blob, position, points, count, complex_data, path):
    values = np.zeros((points, count), dtype=complex if complex_data else float)
    for point in range(points):
        for index in range(count):
            end = blob.find(b"\n", position)
            if end < 0:
                raise RawError(f"{path}: data cut short at point {point}")
            words = blob[position:end].decode("latin-1").split()
            position = end + 1
            if not words:
                raise RawError(f"{path}: data cut short at point {point}")
            text = words[-1] if index else words[1] if len(words) > 1 else ""
            try:
                if complex_data:
                    real, imaginary = text.split(",")
                    values[point, index] = complex(float(real), float(imaginary))
                else:
                    values[point, index] = float(text)
            except ValueError:
                raise RawError(f"{path}: unreadable value {text!r} at point {point}") from None
    while position < len(blob) and blob[position:position + 1] in (b"\n", b"\r"):
        position += 1
    return values, position
