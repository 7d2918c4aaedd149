from dataclasses import dataclass
from pathlib import Path

import numpy as np

from meas.errors import MeasError

WHITESPACE = b" \t\r\n"


class RawError(MeasError):
    pass


@dataclass
class Plot:
    title: str
    name: str
    flags: str
    names: list
    vectors: dict

    @property
    def complex(self):
        return "complex" in self.flags.lower().split()

    @property
    def scale(self):
        return self.vectors[self.names[0]]

    def __contains__(self, name):
        return name.lower() in self.vectors

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.vectors:
            raise RawError(f"plot '{self.name}' has no vector {key} (it has {', '.join(self.names)})")
        return self.vectors[key]


def new_plot(name, vectors, title="meas"):
    names = [key.lower() for key in vectors]
    arrays = {key.lower(): np.asarray(value) for key, value in vectors.items()}
    flags = "complex" if any(np.iscomplexobj(value) for value in arrays.values()) else "real"
    return Plot(title, name, flags, names, arrays)


def read(path):
    path = Path(path)
    try:
        content = path.read_bytes()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error.strerror}") from None
    try:
        return parse(content)
    except RawError as error:
        raise RawError(f"{path}: {error}") from None


def parse(content):
    plots = []
    position = skip_whitespace(content, 0)
    while position < len(content):
        plot, position = parse_plot(content, position)
        plots.append(plot)
        position = skip_whitespace(content, position)
    if not plots:
        raise RawError("file holds no plot")
    return plots


def skip_whitespace(content, position):
    while position < len(content) and content[position] in WHITESPACE:
        position += 1
    return position


def next_line(content, position):
    end = content.find(b"\n", position)
    if end < 0:
        raise RawError(f"header ends early at byte {position}")
    try:
        text = content[position:end].decode("utf-8")
    except UnicodeDecodeError:
        raise RawError(f"header line at byte {position} is not text") from None
    return text.rstrip("\r"), end + 1


def parse_plot(content, position):
    start = position
    text, position = next_line(content, position)
    if not text.startswith("Title:"):
        raise RawError(f"expected 'Title:' at byte {start}, found {text[:40]!r}")
    header = {"title": text[len("Title:"):].strip()}

    # header fields
    while True:
        text, position = next_line(content, position)
        key, separator, value = text.partition(":")
        if not separator:
            raise RawError(f"header line {text[:40]!r} at byte {start} is not 'key: value'")
        key = key.strip().lower()
        if key == "variables":
            break
        header[key] = value.strip()
    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in header:
            raise RawError(f"plot at byte {start} has no '{key}' line")
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except ValueError:
        raise RawError(f"plot at byte {start} gives a count that is not a number") from None
    if count < 1 or points < 1:
        raise RawError(f"plot '{header['plotname']}' holds {count} variables and {points} points")

    # variable table
    names = []
    for index in range(count):
        text, position = next_line(content, position)
        fields = text.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawError(f"variable line {text!r} of plot '{header['plotname']}' is not variable {index}")
        name = fields[1].lower()
        if name in names:
            raise RawError(f"plot '{header['plotname']}' names {name} twice")
        names.append(name)

    complex_data = "complex" in header["flags"].lower().split()
    text, position = next_line(content, position)
    marker = text.strip()
    if marker == "Binary:":
        table, position = binary_table(content, position, points, count, complex_data, header["plotname"])
    elif marker == "Values:":
        table, position = ascii_table(content, position, points, count, complex_data, header["plotname"])
    else:
        raise RawError(f"expected 'Binary:' or 'Values:' in plot '{header['plotname']}', found {text[:40]!r}")

    vectors = {name: table[:, index] for index, name in enumerate(names)}
    if complex_data:
        vectors[names[0]] = vectors[names[0]].real.copy()
    plot = Plot(header["title"], header["plotname"], header["flags"], names, vectors)
    return plot, position


def binary_table(content, position, points, count, complex_data, plotname):
    width = 2 if complex_data else 1
    size = points * count * width * 8
    left = len(content) - position
    if size > left:
        raise RawError(f"plot '{plotname}' is truncated: {points} points need {size} bytes, {left} left")
    data = np.frombuffer(content, dtype="<f8", count=points * count * width, offset=position)
    if complex_data:
        data = data.reshape(points, count, 2)
        table = data[:, :, 0] + 1j * data[:, :, 1]
    else:
        table = data.reshape(points, count).copy()
    return table, position + size


def ascii_number(token, complex_data, plotname):
    try:
        if complex_data:
            real, imaginary = token.split(",")
            return complex(float(real), float(imaginary))
        return float(token)
    except ValueError:
        raise RawError(f"plot '{plotname}' holds {token!r}, which is not a number") from None


def ascii_table(content, position, points, count, complex_data, plotname):
    table = np.zeros((points, count), dtype=complex if complex_data else float)
    for point in range(points):
        for index in range(count):
            if index == 0:
                position = skip_whitespace(content, position)
            if position >= len(content):
                raise RawError(f"plot '{plotname}' is truncated at point {point} of {points}")
            end = content.find(b"\n", position)
            if end < 0:
                raise RawError(f"plot '{plotname}' is truncated at point {point} of {points}")
            fields = content[position:end].decode("ascii", errors="replace").split()
            position = end + 1
            if index == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise RawError(f"plot '{plotname}' has a garbled line at point {point}")
                token = fields[1]
            else:
                if len(fields) != 1:
                    raise RawError(f"plot '{plotname}' has a garbled line at point {point}")
                token = fields[0]
            table[point, index] = ascii_number(token, complex_data, plotname)
    return table, position


def write(path, plots, binary=True):
    chunks = []
    for plot in plots:
        points = len(plot.scale)
        header = [
            f"Title: {plot.title}",
            f"Plotname: {plot.name}",
            f"Flags: {'complex' if plot.complex else 'real'}",
            f"No. Variables: {len(plot.names)}",
            f"No. Points: {points}",
            "Variables:",
        ]
        for index, name in enumerate(plot.names):
            header.append(f"\t{index}\t{name}\t{variable_type(name, index)}")
        table = np.column_stack([np.asarray(plot.vectors[name]) for name in plot.names])
        if plot.complex:
            table = table.astype(complex)
        else:
            table = table.astype(float)
        if binary:
            header.append("Binary:")
            chunks.append(("\n".join(header) + "\n").encode())
            if plot.complex:
                table = np.stack([table.real, table.imag], axis=-1)
            chunks.append(table.astype("<f8").tobytes())
        else:
            header.append("Values:")
            lines = header
            for point, row in enumerate(table):
                tokens = [f"{value.real:.16e},{value.imag:.16e}" if plot.complex else f"{value:.16e}" for value in row]
                lines.append(f" {point}\t{tokens[0]}")
                lines.extend(f"\t{token}" for token in tokens[1:])
                lines.append("")
            chunks.append(("\n".join(lines) + "\n").encode())
    Path(path).write_bytes(b"".join(chunks))


def variable_type(name, index):
    if index == 0 and name in ("time", "frequency"):
        return name
    return "current" if name.startswith("i(") else "voltage"
