"""Reader for ngspice raw files, binary or ascii, with one or more plots."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np


class RawError(Exception):
    """A raw file that cannot be read in full."""


class MissingVariableError(RawError):
    """A variable or plot that the raw file does not hold."""


@dataclass(frozen=True)
class Plot:
    title: str
    name: str
    vectors: dict

    @property
    def names(self):
        return list(self.vectors)

    def __contains__(self, name):
        return name.lower() in self.vectors

    def __getitem__(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            raise MissingVariableError(
                f"no variable {name!r} in plot {self.name!r} (has {', '.join(self.vectors)})"
            ) from None


@dataclass(frozen=True)
class _Header:
    fields: dict
    names: list
    points: int
    complex: bool
    binary: bool

    @property
    def values_per_point(self):
        return len(self.names) * (2 if self.complex else 1)


def read_plots(path):
    """Every plot of a raw file, in file order."""
    data = Path(path).read_bytes()
    plots = []
    position = _skip_blank(data, 0)
    while position < len(data):
        header, position = _read_header(data, position, path)
        read_values = _binary_values if header.binary else _ascii_values
        table, position = read_values(data, position, header, path)
        plots.append(_make_plot(header, table))
        position = _skip_blank(data, position)
    if not plots:
        raise RawError(f"{path}: empty raw file")
    return plots


def read_plot(path, name=None):
    """The one plot of a raw file, or the one plot called name (e.g. 'AC Analysis')."""
    plots = read_plots(path)
    if name is not None:
        plots = [plot for plot in plots if plot.name.lower() == name.lower()]
    if len(plots) != 1:
        wanted = f"plot {name!r}" if name else "plot"
        raise MissingVariableError(f"{path}: expected one {wanted}, found {len(plots)}")
    return plots[0]


# header

def _read_header(data, position, path):
    fields = {}
    while True:
        line, position = _next_line(data, position, path)
        key, colon, value = line.partition(":")
        if not colon or not key.strip():
            raise RawError(f"{path}: header line {line!r} is not 'key: value'")
        key = key.strip().lower()
        if key == "variables":
            break
        fields[key] = value.strip()

    for key in ("title", "plotname", "flags", "no. variables", "no. points"):
        if key not in fields:
            raise RawError(f"{path}: header has no {key!r} line")

    names = []
    for index in range(_count(fields, "no. variables", path)):
        line, position = _next_line(data, position, path)
        words = line.split()
        if len(words) < 3 or words[0] != str(index):
            raise RawError(f"{path}: variable line {line!r} is not '{index} name type'")
        names.append(words[1].lower())
    if len(set(names)) != len(names):
        raise RawError(f"{path}: repeated variable name in {names}")

    line, position = _next_line(data, position, path)
    if line.strip() not in ("Binary:", "Values:"):
        raise RawError(f"{path}: expected 'Binary:' or 'Values:', found {line!r}")

    kind = fields["flags"].split()[0].lower() if fields["flags"] else ""
    if kind not in ("real", "complex"):
        raise RawError(f"{path}: flags {fields['flags']!r} are neither real nor complex")

    points = _count(fields, "no. points", path)
    header = _Header(fields, names, points, kind == "complex", line.strip() == "Binary:")
    return header, position


def _count(fields, key, path):
    text = fields[key]
    if not text.isdigit() or int(text) == 0:
        raise RawError(f"{path}: header field {key!r} is {text!r}, not a positive count")
    return int(text)


def _next_line(data, position, path):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawError(f"{path}: file ends inside a plot header")
    try:
        return data[position:end].decode("ascii"), end + 1
    except UnicodeDecodeError:
        raise RawError(f"{path}: header line at byte {position} is not text") from None


def _skip_blank(data, position):
    while position < len(data) and data[position:position + 1].isspace():
        position += 1
    return position


# values

def _binary_values(data, position, header, path):
    count = header.points * header.values_per_point
    end = position + 8 * count
    if end > len(data):
        raise RawError(
            f"{path}: plot {header.fields['plotname']!r} is truncated, "
            f"{(len(data) - position) // 8} of {count} values present"
        )
    values = np.frombuffer(data, dtype="<f8", count=count, offset=position)
    return values.reshape(header.points, header.values_per_point), end


def _ascii_values(data, position, header, path):
    # a plot's values run up to the next plot's title line
    end = data.find(b"\nTitle:", position)
    end = len(data) if end < 0 else end + 1
    block = data[position:end]

    # a cut inside the last number would still parse
    if not block.endswith(b"\n"):
        raise RawError(f"{path}: plot {header.fields['plotname']!r} is truncated inside a value")
    words = block.replace(b",", b" ").split()

    width = 1 + header.values_per_point
    if len(words) != header.points * width:
        raise RawError(
            f"{path}: plot {header.fields['plotname']!r} holds {len(words)} numbers, "
            f"its header gives {header.points} points of {width}"
        )
    try:
        table = np.array(words).astype(float).reshape(header.points, width)
    except ValueError as error:
        raise RawError(f"{path}: {error}") from None
    if not np.array_equal(table[:, 0], np.arange(header.points)):
        raise RawError(f"{path}: point numbers of {header.fields['plotname']!r} are out of sequence")
    return table[:, 1:], end


def _make_plot(header, table):
    if header.complex:
        table = table[:, 0::2] + 1j * table[:, 1::2]
    vectors = {name: table[:, index].copy() for index, name in enumerate(header.names)}

    # ngspice stores the frequency scale of an ac plot as complex with a zero imaginary part
    scale = header.names[0]
    if header.complex and not np.any(vectors[scale].imag):
        vectors[scale] = vectors[scale].real

    return Plot(header.fields["title"], header.fields["plotname"], vectors)
