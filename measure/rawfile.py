"""Reader for ngspice raw files, binary and ASCII."""

from __future__ import annotations

import os
from dataclasses import dataclass, field

import numpy as np


class RawFileError(ValueError):
    """A raw file that is missing, truncated or not in ngspice's format."""


KNOWN_FLAGS = {"real", "complex", "padded", "unpadded"}
HEADER_KEYS = ("title", "date", "plotname", "flags", "no. variables", "no. points",
               "dimensions", "command", "option")


@dataclass
class Plot:
    name: str
    title: str
    flags: list[str]
    variables: list[str]
    types: dict[str, str]
    data: dict[str, np.ndarray]
    date: str = ""
    commands: list[str] = field(default_factory=list)

    @property
    def is_complex(self) -> bool:
        return "complex" in self.flags

    @property
    def points(self) -> int:
        return len(self.data[self.variables[0]])

    @property
    def scale(self) -> np.ndarray:
        return self.data[self.variables[0]]

    def _lookup(self, name: str) -> str | None:
        wanted = name.strip().lower()
        for variable in self.variables:
            if variable.lower() == wanted:
                return variable

        # bare node name as v(node)
        if "(" not in wanted:
            for variable in self.variables:
                if variable.lower() == f"v({wanted})":
                    return variable
        return None

    def __getitem__(self, name: str) -> np.ndarray:
        variable = self._lookup(name)
        if variable is None:
            raise KeyError(f"no vector {name!r} in plot {self.name!r}; "
                           f"it holds {', '.join(self.variables)}")
        return self.data[variable]

    def __contains__(self, name: str) -> bool:
        return self._lookup(name) is not None

    def __repr__(self) -> str:
        return (f"Plot({self.name!r}, {len(self.variables)} variables, "
                f"{self.points} points, {' '.join(self.flags)})")


def read_raw(path) -> list[Plot]:
    """Read every plot of an ngspice raw file, in file order."""
    path = os.fspath(path)
    try:
        with open(path, "rb") as handle:
            content = handle.read()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read raw file ({error.strerror})") from error

    if not content.strip():
        raise RawFileError(f"{path}: raw file is empty")

    plots = []
    position = 0
    while position < len(content):
        # trailing blank lines after the last plot
        if not content[position:].strip():
            break
        plot, position = _read_plot(content, position, path, len(plots) + 1)
        plots.append(plot)
    return plots


def find_plot(plots: list[Plot], kind: str, index: int | None = None) -> Plot:
    """Plot whose name contains kind (case-insensitive).

    With several matches, index picks one (0 is the first in the file) and
    None refuses, so that a deck that grows a second analysis is noticed.
    """
    matches = [plot for plot in plots if kind.lower() in plot.name.lower()]
    names = ", ".join(repr(plot.name) for plot in plots) or "none"
    if not matches:
        raise KeyError(f"no plot named like {kind!r}; plots are {names}")
    if index is None:
        if len(matches) > 1:
            raise KeyError(f"{len(matches)} plots named like {kind!r} ({names}); "
                           "give index to pick one")
        return matches[0]
    if not -len(matches) <= index < len(matches):
        raise KeyError(f"plot {index} named like {kind!r} asked for, "
                       f"but there are {len(matches)}")
    return matches[index]


def _read_line(content: bytes, position: int) -> tuple[str | None, int]:
    if position >= len(content):
        return None, position
    end = content.find(b"\n", position)
    if end < 0:
        end = len(content)
    line = content[position:end].decode("latin-1").rstrip("\r")
    return line, end + 1


def _count(value: str, what: str, where: str) -> int:
    try:
        number = int(value.strip())
    except ValueError:
        raise RawFileError(f"{where}: {what} is {value.strip()!r}, not a whole number") from None
    if number < 0:
        raise RawFileError(f"{where}: {what} is negative ({number})")
    return number


def _read_plot(content: bytes, position: int, path: str, number: int) -> tuple[Plot, int]:
    where = f"{path}, plot {number}"
    header: dict[str, str] = {}
    commands: list[str] = []

    # header lines up to Variables:
    while True:
        line, position = _read_line(content, position)
        if line is None:
            raise RawFileError(f"{where}: header ends before a Variables: section")
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            hint = " (data beyond the points promised by the plot before?)" if number > 1 else ""
            raise RawFileError(f"{where}: header line {line[:60]!r} is not 'key: value'{hint}")
        if key == "variables":
            break
        if key in ("binary", "values"):
            raise RawFileError(f"{where}: data section starts before a Variables: section")
        if key not in HEADER_KEYS:
            raise RawFileError(f"{where}: unknown header line {line[:60]!r}")
        if key == "command":
            commands.append(value.strip())
        else:
            header[key] = value.strip()

    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in header:
            raise RawFileError(f"{where}: header has no '{key}' line")
    name = header["plotname"]
    where = f"{path}, plot {number} ({name})"

    flags = header["flags"].lower().split()
    unknown = [flag for flag in flags if flag not in KNOWN_FLAGS]
    if unknown:
        raise RawFileError(f"{where}: unknown flags {' '.join(unknown)}")
    if ("real" in flags) == ("complex" in flags):
        raise RawFileError(f"{where}: flags {header['flags']!r} must give exactly one of real or complex")
    if "unpadded" in flags:
        raise RawFileError(f"{where}: unpadded plots are not supported (unset nopadding)")
    is_complex = "complex" in flags

    variable_count = _count(header["no. variables"], "No. Variables", where)
    point_count = _count(header["no. points"], "No. Points", where)
    if variable_count == 0:
        raise RawFileError(f"{where}: No. Variables is 0")
    if point_count == 0:
        raise RawFileError(f"{where}: No. Points is 0, the run wrote no data")

    # variable table
    variables: list[str] = []
    types: dict[str, str] = {}
    while len(variables) < variable_count:
        line, position = _read_line(content, position)
        if line is None:
            raise RawFileError(f"{where}: Variables: section ends after "
                               f"{len(variables)} of {variable_count} entries")
        fields = line.split()
        if not fields:
            continue
        if len(fields) < 3 or fields[0] != str(len(variables)):
            raise RawFileError(f"{where}: bad variable line {line[:60]!r}, "
                               f"expected index {len(variables)}, name and type")
        if fields[1].lower() in (known.lower() for known in variables):
            raise RawFileError(f"{where}: variable {fields[1]!r} appears twice")
        variables.append(fields[1])
        types[fields[1]] = fields[2]

    # data section marker
    while True:
        line, position = _read_line(content, position)
        if line is None:
            raise RawFileError(f"{where}: no Binary: or Values: section")
        if line.strip():
            break
    marker = line.strip().lower()
    if marker == "binary:":
        columns, position = _binary_values(content, position, variable_count,
                                           point_count, is_complex, where)
    elif marker == "values:":
        columns, position = _ascii_values(content, position, variable_count,
                                          point_count, is_complex, where)
    else:
        raise RawFileError(f"{where}: expected Binary: or Values: after "
                           f"{variable_count} variables, found {line[:60]!r}")

    # ngspice's batch writer leaves the imaginary part of a complex scale
    # uninitialized (we have seen 4.6e-310), so the scale is kept real.
    data = {variable: columns[:, index] for index, variable in enumerate(variables)}
    data[variables[0]] = columns[:, 0].real.copy()
    plot = Plot(name=name, title=header.get("title", ""), flags=flags, variables=variables,
                types=types, data=data, date=header.get("date", ""), commands=commands)
    return plot, position


def _binary_values(content, position, variable_count, point_count, is_complex, where):
    width = 16 if is_complex else 8
    needed = variable_count * point_count * width
    available = len(content) - position
    if available < needed:
        whole = available // (variable_count * width)
        raise RawFileError(f"{where}: truncated, No. Points promises {point_count} points "
                           f"but the file holds {whole} whole points "
                           f"({available} of {needed} data bytes)")

    values = np.frombuffer(content, dtype="<f8", count=needed // 8, offset=position)
    position += needed
    if is_complex:
        values = values[0::2] + 1j * values[1::2]
    columns = values.reshape(point_count, variable_count).copy()
    _check_scale(columns, where)
    return columns, position


def _ascii_values(content, position, variable_count, point_count, is_complex, where):
    columns = np.zeros((point_count, variable_count), dtype=complex if is_complex else float)
    point = 0
    column = 0
    while point < point_count:
        line, position = _read_line(content, position)
        if line is None:
            partial = f" and {column} values of the next" if column else ""
            raise RawFileError(f"{where}: truncated, No. Points promises {point_count} points "
                               f"but the file holds {point}{partial}")
        if content[position - 1:position] != b"\n":
            raise RawFileError(f"{where}: truncated inside point {point} of the {point_count} "
                               f"that No. Points promises, the last line {line[:40]!r} is cut short")
        fields = line.split()
        if not fields:
            continue

        # a point opens with its index
        if column == 0:
            if len(fields) != 2 or fields[0] != str(point):
                raise RawFileError(f"{where}: expected point {point} to start, "
                                   f"found {line[:60]!r}")
            text = fields[1]
        else:
            if len(fields) != 1:
                raise RawFileError(f"{where}: point {point} is short or garbled at "
                                   f"{line[:60]!r}")
            text = fields[0]

        columns[point, column] = _ascii_number(text, is_complex, where, point)
        column += 1
        if column == variable_count:
            column = 0
            point += 1

    _check_scale(columns, where)
    return columns, position


def _ascii_number(text, is_complex, where, point):
    try:
        if is_complex:
            real, comma, imaginary = text.partition(",")
            if not comma:
                raise ValueError
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise RawFileError(f"{where}: point {point} holds {text!r}, not a number") from None


def _check_scale(columns, where):
    scale = columns[:, 0]
    if not np.all(np.isfinite(scale.real)):
        raise RawFileError(f"{where}: the scale holds nan or inf")
