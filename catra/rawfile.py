from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    """A raw file that cannot be read as ngspice real data."""


@dataclass(eq=False)
class Plot:
    title: str
    date: str
    name: str
    flags: str
    variables: list[str]
    kinds: list[str]
    data: np.ndarray
    _index: dict[str, int] = field(init=False, repr=False, compare=False)

    def __post_init__(self):
        self._index = {}
        for position, variable in enumerate(self.variables):
            self._index.setdefault(variable.lower(), position)

    def __getitem__(self, name: str) -> np.ndarray:
        """Return the column of a variable, matched without regard to case."""
        position = self._index.get(name.lower())
        if position is None:
            raise KeyError(f"no variable {name!r} in plot {self.name!r}; it holds {', '.join(self.variables)}")
        return self.data[:, position]

    def __contains__(self, name: str) -> bool:
        return name.lower() in self._index

    @property
    def time(self) -> np.ndarray:
        """Return the time column, with any negative zero made positive."""
        if "time" not in self.kinds:
            raise KeyError(f"plot {self.name!r} has no time variable; it holds {', '.join(self.variables)}")
        time = self.data[:, self.kinds.index("time")] + 0.0
        if np.any(time < 0.0):
            raise RawFileError(f"plot {self.name!r} has negative time values")
        return time


# HEADER KEYS
_TEXT_KEYS = {"Title": "title", "Date": "date", "Plotname": "name", "Flags": "flags"}
_COUNT_KEYS = {"No. Variables": "variables", "No. Points": "points"}
_IGNORED_KEYS = {"Command", "Option", "Dimensions"}


def read(path) -> list[Plot]:
    """Return every plot of an ngspice raw file, binary or ASCII, in file order."""
    path = Path(path)
    content = path.read_bytes()

    plots = []
    position = 0
    while position < len(content):
        while position < len(content) and content[position] in b"\r\n":
            position += 1
        if position == len(content):
            break
        if plots and not content.startswith(b"Title:", position):
            raise RawFileError(
                f"{path}: data of plot {len(plots)} is not followed by a 'Title:' line; "
                f"its point count does not match the data written"
            )
        plot, position = _read_plot(content, position, path, len(plots) + 1)
        plots.append(plot)
    if not plots:
        raise RawFileError(f"{path}: empty raw file")
    return plots


def _next_line(content: bytes, position: int, path: Path, context: str) -> tuple[str, int]:
    end = content.find(b"\n", position)
    if end < 0:
        end = len(content)
    try:
        line = content[position:end].decode("utf-8").rstrip("\r")
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: unreadable bytes in {context} at byte {position}") from None
    return line, end + 1


def _read_plot(content: bytes, position: int, path: Path, number: int) -> tuple[Plot, int]:
    context = f"header of plot {number}"
    text = {"title": "", "date": "", "name": "", "flags": ""}
    counts = {}
    variables = []
    kinds = []
    listing = False
    marker = None

    # HEADER
    while marker is None:
        if position >= len(content):
            raise RawFileError(f"{path}: plot {number} ends without a 'Binary:' or 'Values:' line")
        line, position = _next_line(content, position, path, context)
        if listing and line[:1] in ("\t", " "):
            _add_variable(line, variables, kinds, path, number)
            continue
        listing = False
        key, separator, value = line.partition(":")
        value = value.strip()
        if not separator:
            raise RawFileError(f"{path}: cannot parse header line {line!r} in plot {number}")
        if key in _TEXT_KEYS:
            text[_TEXT_KEYS[key]] = value
        elif key in _COUNT_KEYS:
            try:
                counts[_COUNT_KEYS[key]] = int(value)
            except ValueError:
                raise RawFileError(f"{path}: cannot parse header line {line!r} in plot {number}") from None
        elif key == "Variables":
            listing = True
            if value:
                _add_variable(value, variables, kinds, path, number)
        elif key in ("Binary", "Values"):
            marker = key
        elif key not in _IGNORED_KEYS:
            raise RawFileError(f"{path}: cannot parse header line {line!r} in plot {number}")

    # HEADER CHECKS
    for key in ("variables", "points"):
        if key not in counts:
            raise RawFileError(f"{path}: plot {number} has no 'No. {key.capitalize()}' line")
    flags = text["flags"].split()
    if "complex" in flags:
        raise RawFileError(f"{path}: plot {number} ({text['name']}) is complex; only real data is read")
    if not flags or flags[0] != "real" or any(flag != "padded" for flag in flags[1:]):
        raise RawFileError(f"{path}: plot {number} has unsupported flags {text['flags']!r}")
    width, points = counts["variables"], counts["points"]
    if len(variables) != width:
        raise RawFileError(f"{path}: plot {number} lists {len(variables)} variables but 'No. Variables' is {width}")
    if width < 1 or points < 1:
        raise RawFileError(f"{path}: plot {number} holds no data ({width} variables, {points} points)")

    # DATA BLOCK
    if marker == "Binary":
        size = points * width * 8
        if len(content) - position < size:
            raise RawFileError(
                f"{path}: plot {number} is truncated: {len(content) - position} bytes of data "
                f"for {points} points of {width} variables ({size} bytes)"
            )
        block = np.frombuffer(content, dtype="<f8", count=points * width, offset=position)
        position += size
    else:
        block, position = _read_values(content, position, path, number, points, width)

    data = block.reshape(points, width).copy()
    plot = Plot(text["title"], text["date"], text["name"], text["flags"], variables, kinds, data)
    return plot, position


def _add_variable(line: str, variables: list[str], kinds: list[str], path: Path, number: int):
    tokens = line.split()
    if len(tokens) < 3 or not tokens[0].isdigit():
        raise RawFileError(f"{path}: cannot parse variable line {line!r} in plot {number}")
    if int(tokens[0]) != len(variables):
        raise RawFileError(
            f"{path}: variable index {tokens[0]} out of order in plot {number} (expected {len(variables)})"
        )
    variables.append(tokens[1])
    kinds.append(tokens[2])


def _read_values(content: bytes, position: int, path: Path, number: int, points: int, width: int):
    block = np.empty(points * width)
    context = f"values of plot {number}"
    for point in range(points):
        for column in range(width):
            line = ""
            while not line.strip():
                if position >= len(content):
                    raise RawFileError(f"{path}: plot {number} is truncated at point {point} of {points}")
                line, position = _next_line(content, position, path, context)
            tokens = line.split()
            if column == 0:
                if len(tokens) != 2 or tokens[0] != str(point):
                    raise RawFileError(f"{path}: plot {number} is truncated or garbled at point {point}: {line!r}")
                text = tokens[1]
            else:
                if len(tokens) != 1:
                    raise RawFileError(f"{path}: cannot parse value line {line!r} at point {point} of plot {number}")
                text = tokens[0]
            try:
                block[point * width + column] = float(text)
            except ValueError:
                raise RawFileError(f"{path}: cannot parse value {text!r} at point {point} of plot {number}") from None
    return block, position
