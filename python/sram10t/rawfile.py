import dataclasses
import re
from pathlib import Path

import numpy as np

HEADER_KEYS = ("title", "date", "command", "plotname", "flags", "no. variables", "no. points", "dimensions", "option")


class RawFileError(Exception):
    """The file is missing, or is not a whole ngspice raw file."""


@dataclasses.dataclass
class Plot:
    title: str
    name: str
    complex: bool
    variables: list
    vectors: dict

    def __getitem__(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            raise KeyError(f"plot {self.name!r} has no vector {name!r} (it has {', '.join(self.variables)})") from None

    def __contains__(self, name):
        return name.lower() in self.vectors

    @property
    def scale(self):
        return self.vectors[self.variables[0].lower()]


def read(path):
    """Every plot of the file, in order. Anything short of whole plots raises RawFileError."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"can't read raw file {path}: {error.strerror}") from None
    plots, offset = [], 0
    while (start := re.compile(rb"\s*").match(data, offset).end()) < len(data):
        plot, offset = _plot(data, start, path)
        plots.append(plot)
    if not plots:
        raise RawFileError(f"{path} holds no plot")
    return plots


def read_plot(path, name):
    """The one plot whose Plotname starts with name (case ignored)."""
    found = [plot for plot in read(path) if plot.name.lower().startswith(name.lower())]
    if len(found) != 1:
        raise RawFileError(f"{path} has {len(found)} plots named {name!r}")
    return found[0]


def _plot(data, offset, path):
    header, variables = {}, []
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise RawFileError(f"{path}: the header ends before its data")
        line = data[offset:end].decode("ascii", errors="replace").rstrip("\r")
        offset = end + 1
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not header and key != "title":
            raise RawFileError(f"{path}: a plot must start with Title:, not {line[:60]!r}")
        if key in ("binary", "values") and colon:
            break
        if key == "variables" and colon:
            variables, offset = _variables(data, offset, header, path)
            continue
        if key not in HEADER_KEYS or not colon:
            raise RawFileError(f"{path}: unknown header line {line[:60]!r}")
        if key in header:
            raise RawFileError(f"{path}: the header of plot {header.get('plotname', '?')!r} has {line.partition(':')[0]}: twice")
        header[key] = value.strip()

    missing = [key for key in ("plotname", "flags", "no. variables", "no. points") if key not in header]
    if missing or not variables:
        raise RawFileError(f"{path}: the header of plot {header.get('plotname', '?')!r} lacks {', '.join(missing) or 'its variables'}")
    flags = header["flags"].lower().split()
    complex_ = "complex" in flags
    if not complex_ and "real" not in flags:
        raise RawFileError(f"{path}: unknown flags {header['flags']!r}")
    points = _count(header["no. points"], "No. Points", path)
    names = [name for name, _ in variables]
    if key == "binary":
        table, offset = _binary(data, offset, points, len(names), complex_, header, path)
    else:
        table, offset = _ascii(data, offset, points, len(names), complex_, header, path)
    vectors = {name.lower(): table[:, column].copy() for column, name in enumerate(names)}
    return Plot(header["title"], header["plotname"], complex_, names, vectors), offset


def _count(text, what, path):
    if not re.fullmatch(r"\d+", text):
        raise RawFileError(f"{path}: {what} is {text!r}, not a count")
    return int(text)


def _variables(data, offset, header, path):
    if "no. variables" not in header:
        raise RawFileError(f"{path}: Variables: comes before No. Variables:")
    count = _count(header["no. variables"], "No. Variables", path)
    found = []
    for index in range(count):
        end = data.find(b"\n", offset)
        if end < 0:
            raise RawFileError(f"{path}: the list of variables ends after {index} of {count}")
        words = data[offset:end].decode("ascii", errors="replace").split()
        offset = end + 1
        if len(words) < 3 or words[0] != str(index):
            raise RawFileError(f"{path}: variable {index} reads {' '.join(words)!r}")
        found.append((words[1], words[2]))
    return found, offset


def _binary(data, offset, points, columns, complex_, header, path):
    width = 2 if complex_ else 1
    size = points * columns * width * 8
    if len(data) - offset < size:
        raise RawFileError(f"{path}: plot {header['plotname']!r} is truncated, {len(data) - offset} of {size} data bytes")
    table = np.frombuffer(data, dtype="<f8", count=points * columns * width, offset=offset).reshape(points, columns * width)
    if complex_:
        table = table[:, 0::2] + 1j * table[:, 1::2]
    return table, offset + size


def _ascii(data, offset, points, columns, complex_, header, path):
    following = re.compile(rb"^Title:", re.M).search(data, offset)
    end = following.start() if following else len(data)
    section = data[offset:end]
    words = section.split()
    # A cut inside the last number still parses, so the section must end where ngspice ends a line.
    if words and not section[-1:].isspace():
        raise RawFileError(f"{path}: plot {header['plotname']!r} is truncated inside its last value")
    if len(words) != points * (columns + 1):
        raise RawFileError(f"{path}: plot {header['plotname']!r} holds {len(words)} words where {points} points need {points * (columns + 1)}")
    table = np.empty((points, columns), dtype=complex if complex_ else float)
    for point in range(points):
        row = words[point * (columns + 1):(point + 1) * (columns + 1)]
        if row[0] != str(point).encode():
            raise RawFileError(f"{path}: plot {header['plotname']!r} has point {row[0].decode(errors='replace')!r} where {point} belongs")
        try:
            table[point] = [_number(word, complex_) for word in row[1:]]
        except ValueError:
            raise RawFileError(f"{path}: plot {header['plotname']!r} has a value that is no number at point {point}") from None
    return table, end


def _number(word, complex_):
    parts = word.split(b",")
    if len(parts) != (2 if complex_ else 1):
        raise ValueError(word)
    return complex(float(parts[0]), float(parts[1])) if complex_ else float(parts[0])
