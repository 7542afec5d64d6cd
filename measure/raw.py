from pathlib import Path

import numpy as np

from .errors import MeasureError


class Plot:
    """One plot of an ngspice raw file, with its vectors as numpy arrays."""

    def __init__(self, path, title, name, names, types, values, complex_data):
        self.path = Path(path)
        self.title = title
        self.name = name
        self.names = list(names)
        self.types = list(types)
        self.complex = complex_data
        self._values = values
        self._index = {vector.lower(): number for number, vector in enumerate(self.names)}

    @property
    def scale(self):
        return self.names[0]

    def __len__(self):
        return self._values.shape[1]

    def __repr__(self):
        return f"Plot({self.name!r}, {len(self.names)} vectors, {len(self)} points)"

    def vector(self, name):
        number = self._index.get(name.lower())
        if number is None:
            raise MeasureError(
                f"{self.path}: plot '{self.name}' has no vector '{name}' "
                f"(it has {', '.join(self.names)})"
            )
        values = self._values[number].copy()

        # the scale of a complex plot is stored complex with a zero imaginary part
        if number == 0 and self.complex:
            values = values.real

        if not np.all(np.isfinite(values)):
            raise MeasureError(
                f"{self.path}: vector '{name}' of plot '{self.name}' holds non-finite values"
            )
        return values


def read(path):
    path = Path(path)
    try:
        content = path.read_bytes()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read raw file ({error.strerror})") from None
    if not content.strip():
        raise MeasureError(f"{path}: raw file is empty")

    plots = []
    position = 0
    while content[position:].strip():
        plot, position = _read_plot(path, content, position)
        plots.append(plot)
    return plots


def find_plot(plots, kind):
    matches = [plot for plot in plots if kind.lower() in plot.name.lower()]
    source = plots[0].path if plots else "raw file"
    if not matches:
        names = ", ".join(f"'{plot.name}'" for plot in plots) or "none"
        raise MeasureError(f"{source}: no plot named like '{kind}' (plots: {names})")
    if len(matches) > 1:
        raise MeasureError(f"{source}: {len(matches)} plots are named like '{kind}', expected one")
    return matches[0]


def _next_line(path, content, position, where):
    end = content.find(b"\n", position)
    if end < 0:
        raise MeasureError(f"{path}: file is truncated {where}")
    try:
        line = content[position:end].decode("utf-8")
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: unreadable bytes {where}") from None
    return line.rstrip("\r"), end + 1


def _count(path, header, key):
    text = header.get(key)
    if text is None:
        raise MeasureError(f"{path}: plot header has no '{key}' line")
    try:
        count = int(text)
    except ValueError:
        raise MeasureError(f"{path}: '{key}' is not a number ({text!r})") from None
    if count < 1:
        raise MeasureError(f"{path}: '{key}' is {count}")
    return count


def _read_plot(path, content, position):
    header = {}
    names = []
    types = []

    # header lines up to the data
    while True:
        line, position = _next_line(path, content, position, "inside a plot header")
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise MeasureError(f"{path}: unexpected line in plot header: {line[:60]!r}")
        if key == "variables":
            count = _count(path, header, "no. variables")
            for number in range(count):
                line, position = _next_line(path, content, position, "inside the variable list")
                fields = line.split()
                if len(fields) < 3 or fields[0] != str(number):
                    raise MeasureError(f"{path}: bad variable line {number}: {line[:60]!r}")
                names.append(fields[1])
                types.append(fields[2])
        elif key in ("values", "binary"):
            layout = key
            break
        else:
            header[key] = value.strip()

    for required in ("title", "plotname", "flags"):
        if required not in header:
            raise MeasureError(f"{path}: plot header has no '{required}' line")
    name = header["plotname"]
    variables = _count(path, header, "no. variables")
    points = _count(path, header, "no. points")
    if len(names) != variables:
        raise MeasureError(f"{path}: plot '{name}' lists {len(names)} of {variables} variables")

    flags = header["flags"].lower().split()
    if "complex" in flags:
        complex_data = True
    elif "real" in flags:
        complex_data = False
    else:
        raise MeasureError(f"{path}: plot '{name}' has unknown flags '{header['flags']}'")

    if layout == "binary":
        values, position = _binary_values(path, name, content, position, variables, points, complex_data)
    else:
        values, position = _ascii_values(path, name, content, position, variables, points, complex_data)

    plot = Plot(path, header["title"], name, names, types, values, complex_data)
    return plot, position


def _binary_values(path, name, content, position, variables, points, complex_data):
    width = 2 if complex_data else 1
    size = points * variables * width * 8
    available = len(content) - position
    if available < size:
        raise MeasureError(
            f"{path}: file is truncated in the data of '{name}' ({available} of {size} bytes)"
        )
    data = np.frombuffer(content, dtype="<f8", count=points * variables * width, offset=position)
    data = data.reshape(points, variables, width)
    if complex_data:
        values = data[:, :, 0] + 1j * data[:, :, 1]
    else:
        values = data[:, :, 0].copy()
    return values.T, position + size


def _ascii_values(path, name, content, position, variables, points, complex_data):
    needed = points * (variables + 1)
    tokens = []
    while len(tokens) < needed:
        where = f"after {len(tokens) // (variables + 1)} of {points} points of '{name}'"
        line, position = _next_line(path, content, position, where)
        tokens.extend(line.split())
    if len(tokens) != needed:
        raise MeasureError(f"{path}: plot '{name}' has stray values after point {points - 1}")

    rows = [tokens[start:start + variables + 1] for start in range(0, needed, variables + 1)]
    values = np.empty((variables, points), dtype=complex if complex_data else float)
    for point, row in enumerate(rows):
        if row[0] != str(point):
            raise MeasureError(f"{path}: plot '{name}' has point {row[0]!r} where {point} belongs")
        for number, text in enumerate(row[1:]):
            try:
                if complex_data:
                    real, imaginary = text.split(",")
                    values[number, point] = complex(float(real), float(imaginary))
                else:
                    values[number, point] = float(text)
            except ValueError:
                raise MeasureError(
                    f"{path}: plot '{name}' has an unreadable value {text[:30]!r} at point {point}"
                ) from None
    return values, position
