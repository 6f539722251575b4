import math
import re
from pathlib import Path

import numpy as np


class RawError(Exception):
    pass


class Plot:
    def __init__(self, name, flags, names, data):
        self.name = name
        self.flags = flags
        self.names = names
        self.data = data

    def __contains__(self, vector):
        return vector.lower() in self.names

    def __getitem__(self, vector):
        key = vector.lower()
        if key not in self.names:
            raise RawError(f"plot '{self.name}' has no vector {vector} (it has {', '.join(self.names)})")
        return self.data[:, self.names.index(key)]

    @property
    def scale(self):
        return self.data[:, 0]


def read(path):
    path = Path(path)
    if not path.is_file():
        raise RawError(f"no raw file {path}")
    blob = path.read_bytes()
    plots, position = [], 0
    while position < len(blob):
        if not blob[position:].strip():
            break
        plot, position = _plot(blob, position, path)
        plots.append(plot)
    if not plots:
        raise RawError(f"raw file {path} is empty")
    return plots


def _plot(blob, position, path):
    fields, names = {}, []
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawError(f"raw file {path} ends inside a header")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.startswith(("Binary:", "Values:")):
            form = line[:-1].lower()
            break
        if line.startswith("Variables:"):
            count = _count(fields, "no. variables", path)
            for _ in range(count):
                end = blob.find(b"\n", position)
                if end < 0:
                    raise RawError(f"raw file {path} ends inside its variable list")
                words = blob[position:end].decode("latin-1").split()
                position = end + 1
                if len(words) < 2:
                    raise RawError(f"raw file {path} has a garbled variable line")
                names.append(words[1].lower())
            continue
        key, colon, value = line.partition(":")
        if colon:
            fields[key.strip().lower()] = value.strip()

    variables = _count(fields, "no. variables", path)
    points = _count(fields, "no. points", path)
    if len(names) != variables:
        raise RawError(f"raw file {path} lists {len(names)} of {variables} variables")
    complex_data = "complex" in fields.get("flags", "").lower()
    width = 2 if complex_data else 1

    if form == "binary":
        size = points * variables * width * 8
        chunk = blob[position:position + size]
        if len(chunk) < size:
            raise RawError(f"raw file {path} is truncated: plot '{fields.get('plotname')}' "
                           f"holds {len(chunk)} of {size} bytes")
        values = np.frombuffer(chunk, dtype="<f8").reshape(points, variables * width)
        position += size
    else:
        values, position = _ascii(blob, position, points, variables, width, path)

    if complex_data:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    plot = Plot(fields.get("plotname", ""), fields.get("flags", ""), names, np.array(values))
    return plot, position


def _ascii(blob, position, points, variables, width, path):
    values = np.empty((points, variables * width))
    text = blob[position:].decode("latin-1")
    lines = text.split("\n")
    used = index = 0
    for point in range(points):
        for variable in range(variables):
            while index < len(lines) - 1 and not lines[index].strip():
                used += len(lines[index]) + 1
                index += 1
            # The last piece of the split has no line end, so a value there was cut short.
            if index >= len(lines) - 1:
                raise RawError(f"raw file {path} is truncated at point {point}")
            line = lines[index]
            index += 1
            used += len(line) + 1
            words = line.split()
            if variable == 0:
                words = words[1:]
            if len(words) != 1:
                raise RawError(f"raw file {path} has a garbled value line: {line.strip()!r}")
            parts = words[0].split(",")
            if len(parts) != width:
                raise RawError(f"raw file {path} has a garbled value line: {line.strip()!r}")
            try:
                values[point, variable * width:(variable + 1) * width] = [float(part) for part in parts]
            except ValueError:
                raise RawError(f"raw file {path} has a garbled value line: {line.strip()!r}") from None
    return values, position + used


def _count(fields, key, path):
    text = fields.get(key)
    if text is None or not re.fullmatch(r"\d+", text):
        raise RawError(f"raw file {path} has no usable '{key}' line")
    return int(text)


def finite(values, what):
    values = np.asarray(values)
    if values.size == 0:
        raise RawError(f"{what} is empty")
    if not np.all(np.isfinite(values)):
        bad = int(np.count_nonzero(~np.isfinite(values)))
        raise RawError(f"{what} holds {bad} values that are not numbers")
    return values


def nan_free(value, what):
    if value is None or not isinstance(value, (int, float, np.floating, np.integer)) or not math.isfinite(value):
        raise RawError(f"{what} is {value!r}, not a number")
    return float(value)
