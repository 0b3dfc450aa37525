import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawError(Exception):
    pass


@dataclass
class Plot:
    title: str
    name: str
    complex: bool
    vectors: dict = field(default_factory=dict)
    source: str = ""

    def __getitem__(self, key):
        try:
            return self.vectors[key.lower()]
        except KeyError:
            raise RawError(f"{self.source}: plot '{self.name}' has no vector '{key}' "
                           f"(it has {', '.join(self.vectors)})") from None

    def __contains__(self, key):
        return key.lower() in self.vectors


# HEADER

def _line(data, position, source):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawError(f"{source}: file ends inside the header")
    try:
        text = data[position:end].decode("ascii")
    except UnicodeDecodeError:
        raise RawError(f"{source}: header line is not text") from None
    return text.rstrip("\r"), end + 1


def _integer(fields, key, source):
    try:
        value = int(fields[key].strip())
    except KeyError:
        raise RawError(f"{source}: header has no '{key}' line") from None
    except ValueError:
        raise RawError(f"{source}: cannot read '{key}: {fields[key].strip()}'") from None
    if value < 1:
        raise RawError(f"{source}: '{key}' is {value}")
    return value


def _header(data, position, source):
    fields = {}
    while True:
        text, position = _line(data, position, source)
        if not text.strip():
            continue
        key, colon, value = text.partition(":")
        if not colon:
            raise RawError(f"{source}: header line '{text}' does not parse")
        key = key.strip()
        if key == "Variables":
            break
        fields[key] = value

    variables = _integer(fields, "No. Variables", source)
    points = _integer(fields, "No. Points", source)
    flags = fields.get("Flags", "").lower().split()
    if ("real" in flags) == ("complex" in flags):
        raise RawError(f"{source}: flags '{' '.join(flags)}' name neither real nor complex data")
    if "Plotname" not in fields:
        raise RawError(f"{source}: header has no 'Plotname' line")

    names = []
    for index in range(variables):
        text, position = _line(data, position, source)
        parts = text.split()
        if len(parts) < 3 or parts[0] != str(index):
            raise RawError(f"{source}: variable line '{text.strip()}' does not parse")
        names.append(parts[1].lower())

    text, position = _line(data, position, source)
    if text.strip() not in ("Values:", "Binary:"):
        raise RawError(f"{source}: expected 'Values:' or 'Binary:', found '{text.strip()}'")
    plot = Plot(fields.get("Title", "").strip(), fields["Plotname"].strip(), "complex" in flags,
                source=source)
    return plot, names, points, text.strip() == "Binary:", position


# DATA

def _binary(data, position, plot, names, points):
    width = 2 if plot.complex else 1
    size = points * len(names) * width * 8
    if len(data) - position < size:
        raise RawError(f"{plot.source}: truncated, plot '{plot.name}' needs {size} bytes "
                       f"of data and {len(data) - position} remain")
    table = np.frombuffer(data, dtype="<f8", count=points * len(names) * width, offset=position)
    table = table.reshape(points, len(names), width)
    if plot.complex:
        table = table[:, :, 0] + 1j * table[:, :, 1]
    else:
        table = table[:, :, 0]
    return table, position + size


def _ascii(data, position, plot, names, points):
    # The block runs to the next plot header or to the end of the file.
    end = data.find(b"\nTitle:", position)
    end = len(data) if end < 0 else end + 1
    tokens = data[position:end].replace(b",", b" ").split()
    width = 2 if plot.complex else 1
    columns = 1 + len(names) * width
    if len(tokens) != points * columns:
        raise RawError(f"{plot.source}: plot '{plot.name}' should hold {points} points of "
                       f"{len(names)} vectors, the data has {len(tokens)} fields "
                       f"(truncated or wrong point count)")
    try:
        table = np.array(tokens).reshape(points, columns)
        index = table[:, 0].astype(np.int64)
        values = table[:, 1:].astype(np.float64)
    except ValueError as error:
        raise RawError(f"{plot.source}: unreadable number in plot '{plot.name}' ({error})") from None
    if not np.array_equal(index, np.arange(points)):
        raise RawError(f"{plot.source}: point numbers in plot '{plot.name}' are out of sequence")
    if plot.complex:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    return values, end


def read_raw(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise RawError(f"{path}: raw file is missing") from None
    source = str(path)

    plots = []
    position = 0
    while data[position:].strip():
        plot, names, points, binary, position = _header(data, position, source)
        reader = _binary if binary else _ascii
        table, position = reader(data, position, plot, names, points)
        if not np.all(np.isfinite(table)):
            bad = [name for column, name in enumerate(names)
                   if not np.all(np.isfinite(table[:, column]))]
            raise RawError(f"{source}: NaN or infinite values in {', '.join(bad)}")
        for column, name in enumerate(names):
            vector = table[:, column].copy()
            # ngspice writes the frequency scale of an AC plot as complex
            if column == 0 and plot.complex and not np.any(vector.imag):
                vector = vector.real
            # An operating point plot repeats its first vector as the scale
            if name in plot.vectors and not np.array_equal(plot.vectors[name], vector):
                raise RawError(f"{source}: plot '{plot.name}' holds two different vectors {name}")
            plot.vectors.setdefault(name, vector)
        plots.append(plot)
        if binary and data[position:].strip() and not data[position:].lstrip().startswith(b"Title:"):
            raise RawError(f"{source}: data continues past the {points} points of plot "
                           f"'{plot.name}' (wrong point count)")
    if not plots:
        raise RawError(f"{source}: file holds no plot")
    return plots


def load(path, names):
    plots = read_raw(path)
    holding = [plot for plot in plots if all(name in plot for name in names)]
    if len(holding) == 1:
        return {name.lower(): holding[0][name] for name in names}
    if holding:
        raise RawError(f"{path}: {len(holding)} plots hold {', '.join(names)}; expected one")
    if len(plots) == 1:
        missing = [name for name in names if name not in plots[0]]
        raise RawError(f"{path}: no vector {', '.join(missing)} "
                       f"(the file has {', '.join(plots[0].vectors)})")
    raise RawError(f"{path}: no plot holds all of {', '.join(names)}")


# COMMAND LINE

def main():
    parser = argparse.ArgumentParser(description="List the plots and vectors of ngspice raw files.")
    parser.add_argument("files", nargs="+", type=Path)
    args = parser.parse_args()
    try:
        for path in args.files:
            for plot in read_raw(path):
                kind = "complex" if plot.complex else "real"
                length = len(next(iter(plot.vectors.values())))
                print(f"{path}: '{plot.name}', {kind}, {length} points: {' '.join(plot.vectors)}")
    except RawError as error:
        print(error, file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
