# ----------------------------------------------------------------------------
# rawfile.py: strict reader for ngspice raw files
# ----------------------------------------------------------------------------

from __future__ import annotations

import re
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class RawFileError(Exception):
    pass


# ============================================================================
# Format
# ============================================================================

REQUIRED_FIELDS = ("Title", "Date", "Plotname", "Flags", "No. Variables", "No. Points")
REPEATED_FIELDS = ("Command", "Option")
KNOWN_FLAGS     = {"real", "complex", "padded", "forward", "log"}
WHITESPACE      = b" \t\r\n"
BRANCH_NAME     = re.compile(r"^(.+)#branch$")


# ============================================================================
# Plot
# ============================================================================

@dataclass(frozen=True)
class Plot:
    source:   str
    title:    str
    date:     str
    plotname: str
    flags:    tuple[str, ...]
    commands: tuple[str, ...]
    names:    tuple[str, ...]
    kinds:    tuple[str, ...]
    vectors:  dict[str, np.ndarray]

    @property
    def is_complex(self) -> bool:
        return "complex" in self.flags

    @property
    def points(self) -> int:
        return len(self.vectors[self.names[0]])

    @property
    def scale(self) -> np.ndarray:
        return self.vectors[self.names[0]]

    def __contains__(self, name: str) -> bool:
        return normalise_name(name) in self.vectors

    def vector(self, name: str) -> np.ndarray:
        key = normalise_name(name)
        if key not in self.vectors:
            raise RawFileError(
                f"{self.source}: plot '{self.plotname}' has no vector {key} "
                f"(it has {', '.join(self.names)})")
        return self.vectors[key]

    def __getitem__(self, name: str) -> np.ndarray:
        return self.vector(name)


def normalise_name(name: str, kind: str = "") -> str:
    key = name.strip().lower()

    branch = BRANCH_NAME.match(key)
    if branch:
        return f"i({branch.group(1)})"
    if kind == "voltage" and "(" not in key:
        return f"v({key})"
    return key


# ============================================================================
# Reader
# ============================================================================

def read_raw(path: str | Path, *, drop_repeated: bool = False) -> list[Plot]:
    """Every plot of an ngspice raw file.

    ngspice lists some noise components of the kit's devices twice under one
    name. With drop_repeated such names are left out, both copies, and the
    rest of the plot is kept; otherwise a repeated name is an error.
    """
    source = str(path)
    try:
        blob = Path(path).read_bytes()
    except OSError as error:
        raise RawFileError(f"{source}: cannot be read ({error.strerror})") from None

    plots = []
    position = _skip_space(blob, 0)
    while position < len(blob):
        if not blob.startswith(b"Title:", position):
            if plots:
                raise RawFileError(
                    f"{source}: data of plot {len(plots)} does not end where its "
                    f"point count says ({plots[-1].points} points), or the file is garbled")
            raise RawFileError(f"{source}: does not start with a Title line")
        plot, position = _read_plot(blob, position, source, len(plots) + 1, drop_repeated)
        plots.append(plot)
        position = _skip_space(blob, position)

    if not plots:
        raise RawFileError(f"{source}: is empty")
    return plots


def _skip_space(blob: bytes, position: int) -> int:
    while position < len(blob) and blob[position] in WHITESPACE:
        position += 1
    return position


def _read_plot(blob: bytes, position: int, source: str, number: int,
               drop_repeated: bool = False) -> tuple[Plot, int]:
    where = f"{source}: plot {number}"

    # header fields
    fields: dict[str, str] = {}
    commands: list[str] = []
    while True:
        line, position = _read_line(blob, position, where)
        key, colon, value = line.partition(":")
        key = key.strip()
        value = value.strip()
        if not colon:
            raise RawFileError(f"{where}: cannot parse header line {line!r}")
        if key == "Variables":
            if value:
                raise RawFileError(f"{where}: cannot parse header line {line!r}")
            break
        if key in REPEATED_FIELDS:
            commands.append(value)
        elif key in REQUIRED_FIELDS:
            if key in fields:
                raise RawFileError(f"{where}: header field {key} is given twice")
            fields[key] = value
        elif key == "Dimensions":
            raise RawFileError(f"{where}: multi-dimensional plots are not supported")
        else:
            raise RawFileError(f"{where}: cannot parse header line {line!r}")

    missing = [key for key in REQUIRED_FIELDS if key not in fields]
    if missing:
        raise RawFileError(f"{where}: header lacks {', '.join(missing)}")
    where = f"{source}: plot {number} ('{fields['Plotname']}')"

    count = _read_count(fields["No. Variables"], "No. Variables", where)
    points = _read_count(fields["No. Points"], "No. Points", where)
    if count == 0:
        raise RawFileError(f"{where}: holds no variables")
    if points == 0:
        raise RawFileError(f"{where}: holds no points")

    # flags
    flags = tuple(fields["Flags"].lower().split())
    unknown = [flag for flag in flags if flag not in KNOWN_FLAGS]
    if unknown:
        raise RawFileError(f"{where}: unknown flag {unknown[0]!r}")
    if ("real" in flags) == ("complex" in flags):
        raise RawFileError(f"{where}: Flags must hold exactly one of real and complex")
    is_complex = "complex" in flags

    # variable list
    names: list[str] = []
    kinds: list[str] = []
    for index in range(count):
        line, position = _read_line(blob, position, where)
        tokens = line.split()
        columns = [column for column in line.split("\t") if column]
        # some kit noise parts have spaces in their names; the columns are
        # then told apart by tabs alone
        if len(columns) >= 3 and " " in columns[1].strip() and columns[0].strip() == str(index):
            tokens = [columns[0].strip(), columns[1].strip()] + columns[2].split()
        if (len(tokens) < 3 or tokens[0] != str(index)
                or any("=" not in token for token in tokens[3:])):
            raise RawFileError(f"{where}: cannot parse variable line {line!r}")
        kind = tokens[2].lower()
        name = normalise_name(tokens[1], kind)
        if name in names and not drop_repeated:
            raise RawFileError(f"{where}: variable {name} is listed twice")
        names.append(name)
        kinds.append(kind)

    # data block
    line, position = _read_line(blob, position, where)
    if line.strip() == "Binary:":
        table, position = _read_binary(blob, position, points, count, is_complex, where)
    elif line.strip() == "Values:":
        table, position = _read_ascii(blob, position, points, count, is_complex, where)
    else:
        raise RawFileError(
            f"{where}: expected Binary: or Values: after {count} variables, "
            f"found {line!r}")

    # sanity of the numbers
    finite = np.isfinite(table)
    if not finite.all():
        point, column = np.argwhere(~finite)[0]
        raise RawFileError(
            f"{where}: {names[column]} is NaN or infinite at point {point}")
    if names[0] == "time" and not is_complex:
        backwards = np.nonzero(np.diff(table[:, 0]) < 0)[0]
        if backwards.size:
            raise RawFileError(f"{where}: time runs backwards at point {backwards[0] + 1}")

    repeated = {name for name, times in Counter(names).items() if times > 1}
    if names[0] in repeated:
        raise RawFileError(f"{where}: the scale {names[0]} is listed twice")
    keep = [column for column, name in enumerate(names) if name not in repeated]
    vectors = {}
    for column in keep:
        vector = np.ascontiguousarray(table[:, column])
        vector.setflags(write=False)
        vectors[names[column]] = vector
    kinds = [kinds[column] for column in keep]
    names = [names[column] for column in keep]

    plot = Plot(
        source   = source,
        title    = fields["Title"],
        date     = fields["Date"],
        plotname = fields["Plotname"],
        flags    = flags,
        commands = tuple(commands),
        names    = tuple(names),
        kinds    = tuple(kinds),
        vectors  = vectors,
    )
    return plot, position


def _read_line(blob: bytes, position: int, where: str) -> tuple[str, int]:
    end = blob.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{where}: header is cut short")
    try:
        line = blob[position:end].decode("ascii")
    except UnicodeDecodeError:
        raise RawFileError(f"{where}: header holds a line that is not text") from None
    return line.rstrip("\r"), end + 1


def _read_count(text: str, field: str, where: str) -> int:
    if not text.isdigit():
        raise RawFileError(f"{where}: cannot parse {field} {text!r}")
    return int(text)


# ============================================================================
# Data blocks
# ============================================================================

def _read_binary(blob: bytes, position: int, points: int, count: int,
                 is_complex: bool, where: str) -> tuple[np.ndarray, int]:
    width = 16 if is_complex else 8
    size = points * count * width
    available = len(blob) - position
    if available < size:
        raise RawFileError(
            f"{where}: binary data is cut short ({available} of {size} bytes "
            f"for {points} points)")

    raw = np.frombuffer(blob, dtype="<f8", count=size // 8, offset=position)
    if is_complex:
        raw = raw[0::2] + 1j * raw[1::2]
    return raw.reshape(points, count), position + size


def _read_ascii(blob: bytes, position: int, points: int, count: int,
                is_complex: bool, where: str) -> tuple[np.ndarray, int]:

    # The values end at the next plot's Title line, or at the end of the file.
    end = blob.find(b"\nTitle:", position)
    end = len(blob) if end < 0 else end + 1
    if not blob[position:end].endswith(b"\n"):
        raise RawFileError(f"{where}: values are cut short in the middle of a line")
    try:
        tokens = blob[position:end].decode("ascii").split()
    except UnicodeDecodeError:
        raise RawFileError(f"{where}: values hold bytes that are not text") from None

    expected = points * (count + 1)
    if len(tokens) < expected:
        raise RawFileError(
            f"{where}: values are cut short ({len(tokens)} of {expected} "
            f"fields for {points} points)")
    if len(tokens) > expected:
        raise RawFileError(
            f"{where}: values run past the {points} points that No. Points declares")

    grid = np.array(tokens, dtype=object).reshape(points, count + 1)
    indices = grid[:, 0]
    for point, index in enumerate(indices):
        if index != str(point):
            raise RawFileError(f"{where}: point {point} is numbered {index!r}")

    cells = grid[:, 1:].ravel()
    try:
        if is_complex:
            pairs = [cell.split(",") for cell in cells]
            if any(len(pair) != 2 for pair in pairs):
                raise ValueError
            numbers = np.array(pairs, dtype=float)
            values = numbers[:, 0] + 1j * numbers[:, 1]
        else:
            values = np.array(cells, dtype=float)
    except ValueError:
        bad = next(cell for cell in cells if not _is_number(cell, is_complex))
        raise RawFileError(f"{where}: cannot parse value {bad!r}") from None
    return values.reshape(points, count), end


def _is_number(text: str, is_complex: bool) -> bool:
    parts = text.split(",")
    if len(parts) != (2 if is_complex else 1):
        return False
    try:
        for part in parts:
            float(part)
    except ValueError:
        return False
    return True
