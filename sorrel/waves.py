"""Reader of ngspice raw files, binary and ASCII."""

from pathlib import Path

import numpy


class WaveError(Exception):
    """A waveform file that is missing, cut short or not a raw file."""


class Waves:
    def __init__(self, names, data, path=""):
        self.names = [_key(name) for name in names]
        self.data = data
        self.path = path

    def __contains__(self, name):
        return _key(name) in self.names

    def __getitem__(self, name):
        key = _key(name)
        if key not in self.names:
            raise WaveError(f"{self.path}: no vector {name} (saved: {', '.join(self.names[:12])})")
        return self.data[:, self.names.index(key)]

    @property
    def time(self):
        return self["time"]


def _key(name):
    name = name.lower().strip()
    if name.startswith("v(") and name.endswith(")") and "," not in name:
        return name[2:-1]
    return name


def read(path):
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such waveform file")
    blob = path.read_bytes()
    header, names, rows, complex_values, body = _header(blob, path)
    columns = len(names)
    if body is None:
        raise WaveError(f"{path}: no Binary: or Values: section")
    kind, offset = body
    if kind == "binary":
        width = 16 if complex_values else 8
        expected = rows * columns * width
        raw = blob[offset:offset + expected]
        if len(raw) < expected:
            raise WaveError(f"{path}: cut short ({len(raw)} of {expected} bytes)")
        data = numpy.frombuffer(raw, dtype="<f8").copy()
        if complex_values:
            data = data[0::2]
        data = data.reshape(rows, columns)
    else:
        data = _ascii_values(blob[offset:].decode("ascii", "replace"), rows, columns, complex_values, path)
    if not numpy.all(numpy.isfinite(data)):
        raise WaveError(f"{path}: holds values that are not finite")
    waves = Waves(names, data, str(path))
    if "time" in waves and numpy.any(numpy.diff(waves.time) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return waves


def _header(blob, path):
    position, names, rows, columns, complex_values = 0, [], None, None, False
    while position < len(blob):
        end = blob.find(b"\n", position)
        if end < 0:
            break
        line = blob[position:end].decode("ascii", "replace").strip()
        position = end + 1
        lower = line.lower()
        if lower.startswith("flags:"):
            complex_values = "complex" in lower
        elif lower.startswith("no. variables:"):
            columns = _count(line, path)
        elif lower.startswith("no. points:"):
            rows = _count(line, path)
        elif lower.startswith("variables:"):
            if columns is None:
                raise WaveError(f"{path}: Variables: before No. Variables:")
            for _ in range(columns):
                end = blob.find(b"\n", position)
                if end < 0:
                    raise WaveError(f"{path}: cut short in the list of variables")
                fields = blob[position:end].decode("ascii", "replace").split()
                position = end + 1
                if len(fields) < 2:
                    raise WaveError(f"{path}: unreadable variable line")
                names.append(fields[1])
        elif lower.startswith("binary:"):
            return _checked(names, rows, columns, path) + (complex_values, ("binary", position))
        elif lower.startswith("values:"):
            return _checked(names, rows, columns, path) + (complex_values, ("ascii", position))
    if not names:
        raise WaveError(f"{path}: not an ngspice raw file")
    return None, names, rows, complex_values, None


def _checked(names, rows, columns, path):
    if rows is None or columns is None or len(names) != columns:
        raise WaveError(f"{path}: header lacks its counts of points or variables")
    if rows == 0:
        raise WaveError(f"{path}: holds no points")
    return None, names, rows


def _count(line, path):
    try:
        return int(line.split(":", 1)[1])
    except ValueError:
        raise WaveError(f"{path}: unreadable line '{line}'") from None


def _ascii_values(text, rows, columns, complex_values, path):
    tokens = text.split()
    values, index = [], 0
    for _ in range(rows):
        if index >= len(tokens):
            raise WaveError(f"{path}: cut short in the values")
        index += 1
        row = []
        for _ in range(columns):
            if index >= len(tokens):
                raise WaveError(f"{path}: cut short in the values")
            token = tokens[index].split(",")[0]
            index += 1
            try:
                row.append(float(token))
            except ValueError:
                raise WaveError(f"{path}: unreadable value '{token}'") from None
        values.append(row)
    return numpy.array(values)
