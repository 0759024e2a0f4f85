"""Reader for ngspice raw files, binary and ASCII, with any number of plots."""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    """A raw file that is missing, truncated or garbled."""

    def __init__(self, path, problem):
        super().__init__(f"{path}: {problem}")
        self.path = Path(path)
        self.problem = problem


@dataclass
class Plot:
    """One analysis of a raw file: its header and one array per variable."""

    title: str
    plotname: str
    flags: tuple[str, ...]
    names: list[str]
    kinds: list[str]
    data: dict[str, np.ndarray] = field(repr=False)
    path: Path = field(repr=False)

    @property
    def complex(self):
        return "complex" in self.flags

    @property
    def scale(self):
        """The first variable (time or frequency), always real."""
        values = self.data[self.names[0]]
        return values.real if np.iscomplexobj(values) else values

    def __len__(self):
        return len(self.scale)

    def __contains__(self, name):
        return self._key(name) is not None

    def __getitem__(self, name):
        key = self._key(name)
        if key is None:
            raise KeyError(f"{self.path}: plot '{self.plotname}' has no vector '{name}' "
                           f"(it has {', '.join(self.names)})")
        return self.data[key]

    def _key(self, name):
        if name in self.data:
            return name
        lowered = name.lower()
        for key in self.names:
            if key.lower() == lowered:
                return key
        return None


class RawFile:
    """The plots of one raw file, in the order ngspice wrote them."""

    def __init__(self, path, plots):
        self.path = Path(path)
        self.plots = list(plots)

    def __iter__(self):
        return iter(self.plots)

    def __len__(self):
        return len(self.plots)

    def __getitem__(self, index):
        return self.plots[index]

    def find(self, plotname):
        """Every plot whose name starts with plotname, ignoring case."""
        prefix = plotname.lower()
        return [plot for plot in self.plots if plot.plotname.lower().startswith(prefix)]

    def plot(self, plotname):
        """The one plot whose name starts with plotname."""
        found = self.find(plotname)
        if len(found) != 1:
            names = ", ".join(f"'{plot.plotname}'" for plot in self.plots)
            raise RawFileError(self.path, f"{len(found)} plots named '{plotname}' (plots: {names})")
        return found[0]


_REQUIRED = ("title", "plotname", "flags", "no. variables", "no. points")


def read_raw(path):
    """Read every plot of an ngspice raw file.

    Raises RawFileError, naming the file and the fault, for a missing, empty,
    truncated or garbled file; no partial data is ever returned.
    """
    path = Path(path)
    try:
        content = path.read_bytes()
    except FileNotFoundError:
        raise RawFileError(path, "no such file") from None
    except OSError as error:
        raise RawFileError(path, f"cannot be read ({error.strerror})") from None
    if not content.strip():
        raise RawFileError(path, "the file is empty")

    plots = []
    offset = 0
    while offset < len(content):
        if not content[offset:].strip():
            break
        plot, offset = _read_plot(path, content, offset, len(plots) + 1)
        plots.append(plot)
    return RawFile(path, plots)


def _read_line(path, content, offset, number):
    if offset >= len(content):
        raise RawFileError(path, f"plot {number}: header ends without a data section (truncated)")
    end = content.find(b"\n", offset)
    if end < 0:
        raise RawFileError(path, f"plot {number}: ends in the middle of a line (truncated)")
    try:
        line = content[offset:end].decode("ascii").rstrip("\r")
    except UnicodeDecodeError:
        raise RawFileError(path, f"plot {number}: header line at byte {offset} is not text") from None
    return line, end + 1


def _read_plot(path, content, offset, number):
    header = {}
    names = []
    kinds = []
    while True:
        line, offset = _read_line(path, content, offset, number)
        if not line.strip() and not header:
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            section = line.split(":")[0]
            break
        if line.startswith("Variables:"):
            count = _count(path, header, "no. variables", number)
            for index in range(count):
                line, offset = _read_line(path, content, offset, number)
                fields = line.split()
                if len(fields) < 3 or fields[0] != str(index):
                    raise RawFileError(path, f"plot {number}: variable {index} is garbled: '{line}'")
                if fields[1] in names:
                    raise RawFileError(path, f"plot {number}: variable '{fields[1]}' appears twice")
                names.append(fields[1])
                kinds.append(fields[2])
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(path, f"plot {number}: garbled header line '{line}'")
        header[key.strip().lower()] = value.strip()

    missing = [key for key in _REQUIRED if key not in header]
    if missing:
        raise RawFileError(path, f"plot {number}: header lacks {', '.join(missing)}")
    variables = _count(path, header, "no. variables", number)
    points = _count(path, header, "no. points", number)
    if len(names) != variables:
        raise RawFileError(path, f"plot {number}: {len(names)} variables listed, header says {variables}")
    if variables < 1 or points < 1:
        raise RawFileError(path, f"plot {number}: holds no data ({variables} variables, {points} points)")
    flags = tuple(header["flags"].lower().split())
    if ("real" in flags) == ("complex" in flags):
        raise RawFileError(path, f"plot {number}: flags '{header['flags']}' are neither real nor complex")
    is_complex = "complex" in flags

    if section == "Binary":
        values, offset = _binary(path, content, offset, number, variables, points, is_complex)
    else:
        values, offset = _ascii(path, content, offset, number, variables, points, is_complex)

    data = {name: values[:, column].copy() for column, name in enumerate(names)}
    plot = Plot(title=header["title"], plotname=header["plotname"], flags=flags,
                names=names, kinds=kinds, data=data, path=path)
    return plot, offset


def _count(path, header, key, number):
    text = header.get(key)
    if text is None:
        raise RawFileError(path, f"plot {number}: '{key}' comes after the variable list or is missing")
    try:
        value = int(text)
    except ValueError:
        raise RawFileError(path, f"plot {number}: '{key}' is not a count: '{text}'") from None
    if value < 0:
        raise RawFileError(path, f"plot {number}: '{key}' is negative")
    return value


def _binary(path, content, offset, number, variables, points, is_complex):
    width = 16 if is_complex else 8
    size = variables * points * width
    available = len(content) - offset
    if available < size:
        raise RawFileError(path, f"plot {number}: truncated, {available} bytes of data "
                                 f"where {points} points of {variables} variables need {size}")
    raw = np.frombuffer(content, dtype="<f8", count=size // 8, offset=offset)
    if is_complex:
        values = (raw[0::2] + 1j * raw[1::2]).reshape(points, variables)
    else:
        values = raw.reshape(points, variables).copy()
    offset += size
    _expect_next_plot(path, content, offset, number)
    return values, offset


def _ascii(path, content, offset, number, variables, points, is_complex):
    values = np.empty((points, variables), dtype=complex if is_complex else float)
    for point in range(points):
        for column in range(variables):
            while True:
                if offset >= len(content):
                    raise RawFileError(path, f"plot {number}: truncated in point {point} "
                                             f"of {points}")
                line, offset = _read_line(path, content, offset, number)
                if line.strip():
                    break
            fields = line.split()
            if column == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise RawFileError(path, f"plot {number}: point {point} is garbled: '{line}'")
                text = fields[1]
            else:
                if len(fields) != 1:
                    raise RawFileError(path, f"plot {number}: point {point} is garbled: '{line}'")
                text = fields[0]
            values[point, column] = _number(path, number, point, text, is_complex)
    _expect_next_plot(path, content, offset, number)
    return values, offset


def _number(path, number, point, text, is_complex):
    try:
        if is_complex:
            real, comma, imaginary = text.partition(",")
            if not comma:
                raise ValueError
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise RawFileError(path, f"plot {number}: point {point} holds '{text}', "
                                 f"not a {'complex' if is_complex else 'real'} number") from None


def _expect_next_plot(path, content, offset, number):
    rest = content[offset:].lstrip()
    if rest and not rest.startswith(b"Title:"):
        raise RawFileError(path, f"plot {number}: {len(content) - offset} unexpected bytes "
                                 f"after its data (garbled or wrong point count)")
