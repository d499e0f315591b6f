# ----------------------------------------------------------------------------
# rawfile.py  ngspice raw waveform reader
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawError(Exception):
    pass


@dataclass
class Plot:
    title: str
    name: str
    flags: str
    names: list
    kinds: list
    data: np.ndarray
    index: dict = field(default_factory=dict)

    def __post_init__(self):
        for column, name in enumerate(self.names):
            self.index.setdefault(node_key(name), column)

    @property
    def is_transient(self):
        return self.name.lower().startswith("transient") and self.names[0].lower() == "time"

    @property
    def time(self):
        return self.data[:, 0]

    def has(self, node):
        return node_key(node) in self.index

    def voltage(self, node):
        key = node_key(node)
        if key in ("0", "gnd"):
            return np.zeros(len(self.data))
        if key not in self.index:
            raise RawError(f"node {node} is not in the raw file")
        return self.data[:, self.index[key]]


def node_key(name):
    """Lower-case node name with any v(...) wrapper taken off."""
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


# ============================================================================
# Header
# ============================================================================

def _read_header(blob, start, path):
    fields = {}
    names, kinds = [], []
    position = start
    in_variables = False

    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends without Binary: or Values:")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1

        if in_variables and line[:1] in ("\t", " ") and line.strip():
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise RawError(f"{path}: bad variable line {line.strip()!r}")
            names.append(parts[1])
            kinds.append(parts[2])
            continue
        in_variables = False

        key, colon, value = line.partition(":")
        if not colon:
            if line.strip():
                raise RawError(f"{path}: unexpected header line {line!r}")
            continue
        key = key.strip().lower()
        if key in ("binary", "values"):
            return fields, names, kinds, key, position
        if key == "variables":
            in_variables = True
            continue
        fields[key] = value.strip()


def _count(fields, key, path):
    try:
        value = int(fields[key])
    except (KeyError, ValueError):
        raise RawError(f"{path}: header has no valid '{key}'") from None
    if value < 0:
        raise RawError(f"{path}: negative '{key}'")
    return value


# ============================================================================
# Data
# ============================================================================

def _read_binary(blob, position, variables, points, complex_data, path):
    width = 2 if complex_data else 1
    count = variables * points * width
    size = 8 * count
    if len(blob) - position < size:
        raise RawError(f"{path}: binary data is short ({len(blob) - position} of {size} bytes)")
    values = np.frombuffer(blob, dtype="<f8", count=count, offset=position)
    values = values.reshape(points, variables * width)
    if complex_data:
        values = values[:, 0::2]
    return values.copy(), position + size


def _read_ascii(blob, position, variables, points, complex_data, path):
    text_end = blob.find(b"\nTitle:", position)
    text_end = len(blob) if text_end < 0 else text_end + 1
    tokens = blob[position:text_end].decode("latin-1").split()
    expected = points * (variables + 1)
    if len(tokens) != expected:
        raise RawError(f"{path}: ascii data holds {len(tokens)} fields, header implies {expected}")

    values = np.empty((points, variables))
    for point in range(points):
        row = tokens[point * (variables + 1):(point + 1) * (variables + 1)]
        if row[0] != str(point):
            raise RawError(f"{path}: ascii point {point} is numbered {row[0]!r}")
        for column, token in enumerate(row[1:]):
            if complex_data:
                token = token.split(",")[0]
            try:
                values[point, column] = float(token)
            except ValueError:
                raise RawError(f"{path}: bad number {token!r} at point {point}") from None
    return values, text_end


# ============================================================================
# File
# ============================================================================

def read_raw(path):
    """Every plot in an ngspice raw file, binary or ascii."""
    path = Path(path)
    try:
        blob = path.read_bytes()
    except OSError as error:
        raise RawError(f"cannot read raw file {path}: {error.strerror}") from None
    if not blob.startswith(b"Title:"):
        raise RawError(f"{path}: not an ngspice raw file (no Title: line)")

    plots = []
    position = 0
    while position < len(blob):
        if not blob[position:].strip():
            break
        fields, names, kinds, mode, position = _read_header(blob, position, path)
        variables = _count(fields, "no. variables", path)
        points = _count(fields, "no. points", path)
        if variables == 0 or len(names) != variables:
            raise RawError(f"{path}: header lists {len(names)} variables, expects {variables}")
        flags = fields.get("flags", "real").lower()
        complex_data = "complex" in flags

        reader = _read_binary if mode == "binary" else _read_ascii
        data, position = reader(blob, position, variables, points, complex_data, path)
        plots.append(Plot(fields.get("title", ""), fields.get("plotname", ""), flags,
                          names, kinds, data))
    return plots


def transient_plots(path):
    plots = [plot for plot in read_raw(path) if plot.is_transient]
    if not plots:
        raise RawError(f"{path}: holds no transient analysis")
    for plot in plots:
        if len(plot.data) == 0:
            raise RawError(f"{path}: transient analysis has no time points")
        if not np.isfinite(plot.data).all():
            raise RawError(f"{path}: transient analysis contains NaN or infinite values")
    return plots
