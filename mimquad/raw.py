"""ngspice raw file reader."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from mimquad import RecordError

HEADER_KEYS = {
    "title": "Title",
    "date": "Date",
    "command": "Command",
    "option": "Option",
    "options": "Option",
    "dimensions": "Dimensions",
    "plotname": "Plotname",
    "flags": "Flags",
    "no. variables": "No. Variables",
    "no. points": "No. Points",
}
REQUIRED_KEYS = ("Title", "Plotname", "Flags", "No. Variables", "No. Points")


@dataclass
class Plot:
    """One plot of a raw file, with its vectors in file order."""

    title: str
    plotname: str
    flags: tuple
    names: list
    types: list
    points: int
    data: dict = field(repr=False)
    source: str = ""

    @property
    def is_complex(self):
        return "complex" in self.flags

    @property
    def scale(self):
        return self.names[0]

    def has(self, name):
        return self._lookup(name) is not None

    def vector(self, name):
        """Return the named vector.

        Names compare without regard to case, and a bare name also finds
        v(name) or i(name), because ngspice writes a current vector made
        by let as i(name).
        """
        key = self._lookup(name)
        if key is None:
            known = ", ".join(self.names)
            raise RecordError(
                f"{self.source}: plot '{self.plotname}' has no vector "
                f"'{name}' (it has {known})")
        values = self.data[key]
        if not np.all(np.isfinite(values)):
            raise RecordError(
                f"{self.source}: vector '{name}' holds non-finite values")
        return values

    def _lookup(self, name):
        key = _key(name)
        if key in self.data:
            return key
        if "(" in key:
            return None
        wrapped = [f"{kind}({key})" for kind in "vi"
                   if f"{kind}({key})" in self.data]
        if len(wrapped) > 1:
            raise RecordError(f"{self.source}: '{name}' could be either of "
                              f"{', '.join(wrapped)}")
        return wrapped[0] if wrapped else None


def _key(name):
    return name.strip().lower()


def read_raw(path):
    """Read every plot of an ngspice raw file, binary or ASCII.

    A missing or empty file, a header that cannot be parsed, a plot with
    fewer values than its No. Points and bytes left over after the last
    plot all raise RecordError.
    """
    path = Path(path)
    try:
        content = path.read_bytes()
    except OSError as error:
        raise RecordError(f"{path}: cannot be read ({error.strerror})") from None
    if not content.strip():
        raise RecordError(f"{path}: empty raw file")

    plots = []
    position = 0
    while True:
        plot, position = _read_plot(content, position, str(path), len(plots))
        plots.append(plot)

        # stop at the end, allowing trailing blank lines
        rest = content[position:]
        if not rest.strip():
            return plots
        position += len(rest) - len(rest.lstrip())
        if not content.startswith(b"Title:", position):
            raise RecordError(
                f"{path}: unexpected bytes after plot {len(plots)} "
                f"at offset {position}")


def select(plots, *names):
    """Return the last plot that holds every one of the names."""
    for plot in reversed(plots):
        if all(plot.has(name) for name in names):
            return plot
    source = plots[0].source if plots else "raw file"
    missing = [name for name in names
               if not any(plot.has(name) for plot in plots)]
    wanted = ", ".join(missing or names)
    together = "" if missing else " together"
    held = "; ".join(", ".join(plot.names) for plot in plots)
    raise RecordError(f"{source}: no plot holds {wanted}{together} "
                      f"(vectors: {held})")


def gather(plots, name):
    """Join one vector over every plot that holds it, in file order."""
    parts = [plot.vector(name) for plot in plots if plot.has(name)]
    if not parts:
        select(plots, name)
    return np.concatenate(parts)


def _read_line(content, position, source):
    end = content.find(b"\n", position)
    if end < 0:
        raise RecordError(f"{source}: header ends without a data section")
    line = content[position:end].decode("latin-1").rstrip("\r")
    return line, end + 1


def _read_plot(content, position, source, index):
    label = f"{source}: plot {index + 1}"
    header = {}

    # header lines up to the variable list
    while True:
        line, position = _read_line(content, position, source)
        if not line.strip() and not header:
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RecordError(f"{label}: cannot parse header line '{line}'")
        if key.strip() == "Variables":
            break
        name = HEADER_KEYS.get(key.strip().lower())
        if name is None:
            raise RecordError(f"{label}: unknown header line '{line}'")
        header[name] = value.strip()

    missing = [key for key in REQUIRED_KEYS if key not in header]
    if missing:
        raise RecordError(f"{label}: header lacks {', '.join(missing)}")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except ValueError:
        raise RecordError(f"{label}: bad variable or point count") from None
    if count < 1:
        raise RecordError(f"{label}: no variables")
    if points < 1:
        raise RecordError(f"{label}: no points")

    flags = tuple(header["Flags"].lower().split())
    if ("real" in flags) == ("complex" in flags):
        raise RecordError(f"{label}: flags '{header['Flags']}' are not "
                          "exactly one of real and complex")
    if "unpadded" in flags:
        raise RecordError(f"{label}: unpadded plots are not supported")

    # variable list
    names, types = [], []
    for number in range(count):
        line, position = _read_line(content, position, source)
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(number):
            raise RecordError(f"{label}: bad variable line '{line.strip()}'")
        names.append(fields[1])
        types.append(fields[2])
    if len({_key(name) for name in names}) != count:
        raise RecordError(f"{label}: repeated variable names")

    # data section
    line, position = _read_line(content, position, source)
    complex_values = "complex" in flags
    if line.strip() == "Binary:":
        table, position = _binary_values(
            content, position, points, count, complex_values, label)
    elif line.strip() == "Values:":
        table, position = _ascii_values(
            content, position, points, count, complex_values, label)
    else:
        raise RecordError(f"{label}: expected Binary: or Values:, "
                          f"found '{line}'")

    data = {_key(name): table[:, column] for column, name in enumerate(names)}
    plot = Plot(title=header["Title"], plotname=header["Plotname"],
                flags=flags, names=names, types=types, points=points,
                data=data, source=source)
    return plot, position


def _binary_values(content, position, points, count, complex_values, label):
    width = 16 if complex_values else 8
    size = points * count * width
    available = len(content) - position
    if available < size:
        whole = available // (count * width)
        raise RecordError(f"{label}: truncated, {whole} of {points} points "
                          f"({available} of {size} data bytes)")
    values = np.frombuffer(content, dtype="<f8", count=size // 8,
                           offset=position)
    if complex_values:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(points, count).copy(), position + size


def _ascii_values(content, position, points, count, complex_values, label):
    table = np.empty((points, count),
                     dtype=complex if complex_values else float)
    for point in range(points):
        for column in range(count):

            # skip blank separator lines
            while True:
                line, position = _next_line(content, position, point,
                                            points, label)
                if line.strip():
                    break

            fields = line.split()
            if column == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise RecordError(f"{label}: bad value line '{line}' "
                                      f"at point {point}")
                text = fields[1]
            else:
                if len(fields) != 1 or not line[:1].isspace():
                    raise RecordError(f"{label}: bad value line '{line}' "
                                      f"at point {point}")
                text = fields[0]
            table[point, column] = _parse_value(text, complex_values, label)
    return table, position


def _next_line(content, position, point, points, label):
    # refuse an unterminated last line, which may hold a cut number
    end = content.find(b"\n", position)
    if end < 0:
        raise RecordError(f"{label}: truncated, {point} of {points} points")
    return content[position:end].decode("latin-1").rstrip("\r"), end + 1


def _parse_value(text, complex_values, label):
    try:
        if complex_values:
            real, comma, imaginary = text.partition(",")
            if not comma:
                raise ValueError
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise RecordError(f"{label}: bad value '{text}'") from None
