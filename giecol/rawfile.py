from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

REQUIRED_KEYS = ("title", "plotname", "flags", "no. variables", "no. points")


class RawFileError(Exception):
    """A raw file that cannot be read as written by ngspice."""


class MissingVectorError(RawFileError, KeyError):
    """A vector that is not in the raw file."""

    def __str__(self):
        return self.args[0] if self.args else "missing vector"


@dataclass
class Plot:
    """One plot of a raw file, its vectors keyed by lower-case name."""

    title: str
    name: str
    flags: str
    vectors: dict = field(default_factory=dict)

    @property
    def scale_name(self):
        return next(iter(self.vectors))

    @property
    def scale(self):
        return self.vectors[self.scale_name]

    def has(self, name):
        return _lookup_key(self.vectors, name) is not None

    def __getitem__(self, name):
        key = _lookup_key(self.vectors, name)
        if key is None:
            raise MissingVectorError(
                f"vector '{name}' not in plot '{self.name}' "
                f"(has {', '.join(self.vectors)})")
        return self.vectors[key]


class RawFile:
    """Every plot of one raw file."""

    def __init__(self, path):
        self.path = Path(path)
        self.plots = read_plots(self.path)

    def plots_with(self, name):
        return [plot for plot in self.plots if plot.has(name)]

    def plot_of(self, name):
        """Return the one plot that holds a vector."""
        found = self.plots_with(name)
        if not found:
            available = sorted({key for plot in self.plots for key in plot.vectors})
            raise MissingVectorError(
                f"{self.path}: vector '{name}' not found (has {', '.join(available)})")
        if len(found) > 1:
            raise RawFileError(
                f"{self.path}: vector '{name}' is in {len(found)} plots, name the plot")
        return found[0]

    def vector(self, name):
        """Return a vector by name, case-insensitive."""
        return self.plot_of(name)[name]

    def with_scale(self, name):
        """Return (scale, vector) from the plot that holds the vector."""
        plot = self.plot_of(name)
        return plot.scale, plot[name]


def _lookup_key(vectors, name):
    wanted = name.strip().lower()
    candidates = [wanted]

    # ngspice writes a source current as i(v1) or v1#branch depending on version
    if wanted.startswith("i(") and wanted.endswith(")"):
        candidates.append(wanted[2:-1] + "#branch")
    elif wanted.endswith("#branch"):
        candidates.append("i(" + wanted[:-7] + ")")

    for candidate in candidates:
        if candidate in vectors:
            return candidate
    return None


def read_raw(path):
    """Read a raw file and return a RawFile."""
    return RawFile(path)


def read_plots(path):
    """Read every plot of a raw file."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise RawFileError(f"raw file not found: {path}") from None
    except OSError as error:
        raise RawFileError(f"cannot read raw file {path}: {error}") from None
    if not data.strip():
        raise RawFileError(f"{path}: raw file is empty")

    plots = []
    position = 0
    while True:
        while position < len(data) and data[position:position + 1] in (b"\n", b"\r", b" ", b"\t"):
            position += 1
        if position >= len(data):
            break
        plot, position = _read_plot(path, data, position)
        plots.append(plot)
    return plots


def _read_line(path, data, position):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{path}: header ends before its data section")
    try:
        line = data[position:end].decode("ascii").rstrip("\r")
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: garbled header near byte {position}") from None
    return line, end + 1


def _read_plot(path, data, position):
    header = {}
    while True:
        line, position = _read_line(path, data, position)
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"{path}: garbled header line '{line[:60]}'")
        key = key.strip().lower()
        if key in ("binary", "values", "variables"):
            break
        header[key] = value.strip()

    if not header or "title" not in header:
        raise RawFileError(f"{path}: garbled header, no title line at byte {position}")
    if key != "variables":
        raise RawFileError(f"{path}: header has no variable list")
    missing = [name for name in REQUIRED_KEYS if name not in header]
    if missing:
        raise RawFileError(f"{path}: header lacks {', '.join(missing)}")
    try:
        variable_count = int(header["no. variables"])
        point_count = int(header["no. points"])
    except ValueError:
        raise RawFileError(f"{path}: header counts are not integers") from None
    if variable_count < 1:
        raise RawFileError(f"{path}: header gives {variable_count} variables")
    if point_count < 1:
        raise RawFileError(f"{path}: plot '{header['plotname']}' has no points")

    flags = header["flags"].lower().split()
    if "complex" in flags:
        complex_data = True
    elif "real" in flags:
        complex_data = False
    else:
        raise RawFileError(f"{path}: unknown flags '{header['flags']}'")

    # VARIABLE LIST
    names = []
    for index in range(variable_count):
        line, position = _read_line(path, data, position)
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawFileError(f"{path}: garbled variable line '{line[:60]}'")
        names.append(fields[1].lower())
    if len(set(names)) != len(names):
        raise RawFileError(f"{path}: repeated vector names")

    line, position = _read_line(path, data, position)
    section = line.strip().lower()
    if section == "binary:":
        values, position = _read_binary(path, data, position, variable_count, point_count, complex_data)
    elif section == "values:":
        values, position = _read_ascii(path, data, position, variable_count, point_count, complex_data)
    else:
        raise RawFileError(f"{path}: expected 'Binary:' or 'Values:', found '{line[:60]}'")

    if not np.all(np.isfinite(values)):
        bad = [names[column] for column in range(variable_count) if not np.all(np.isfinite(values[:, column]))]
        raise RawFileError(f"{path}: NaN or infinite data in {', '.join(bad)}")

    vectors = {}
    for column, name in enumerate(names):
        vector = values[:, column]
        if complex_data and column == 0:
            vector = vector.real.copy()
        vectors[name] = vector
    plot = Plot(title=header["title"], name=header["plotname"], flags=header["flags"], vectors=vectors)
    return plot, position


def _read_binary(path, data, position, variable_count, point_count, complex_data):
    width = 16 if complex_data else 8
    size = point_count * variable_count * width
    if len(data) - position < size:
        available = (len(data) - position) // (variable_count * width)
        raise RawFileError(
            f"{path}: truncated binary data, header gives {point_count} points, "
            f"file holds {available}")
    raw = np.frombuffer(data, dtype="<f8", count=size // 8, offset=position)
    if complex_data:
        values = raw[0::2] + 1j * raw[1::2]
    else:
        values = raw.copy()
    values = values.reshape(point_count, variable_count)
    position += size

    # whatever follows must be another plot
    rest = data[position:].lstrip(b"\r\n\t ")
    if rest and not rest.startswith(b"Title:"):
        raise RawFileError(
            f"{path}: {len(data) - position} bytes after the last of {point_count} points "
            "do not start a plot, so the point count is wrong")
    return values, position


def _read_ascii(path, data, position, variable_count, point_count, complex_data):
    dtype = complex if complex_data else float
    values = np.empty((point_count, variable_count), dtype=dtype)
    for point in range(point_count):
        for column in range(variable_count):
            line, position = _read_line_or_end(path, data, position, point_count)
            fields = line.split()
            if column == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise RawFileError(f"{path}: garbled data line '{line[:60]}' at point {point}")
                text = fields[1]
            else:
                if len(fields) != 1:
                    raise RawFileError(f"{path}: garbled data line '{line[:60]}' at point {point}")
                text = fields[0]
            values[point, column] = _parse_value(path, text, complex_data)

    rest = data[position:].lstrip(b"\r\n\t ")
    if rest and not rest.startswith(b"Title:"):
        raise RawFileError(
            f"{path}: data beyond the {point_count} points of the header, so the point count is wrong")
    return values, position


def _read_line_or_end(path, data, position, point_count):
    while True:
        if position >= len(data):
            raise RawFileError(f"{path}: truncated ASCII data, header gives {point_count} points")
        end = data.find(b"\n", position)
        if end < 0:
            end = len(data)
        line = data[position:end].decode("ascii", errors="replace").strip()
        position = end + 1
        if line:
            return line, position


def _parse_value(path, text, complex_data):
    try:
        if complex_data:
            real, comma, imaginary = text.partition(",")
            if not comma:
                raise ValueError(text)
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise RawFileError(f"{path}: cannot read value '{text[:40]}'") from None
