"""Waveforms written by ngspice's wrdata."""

from pathlib import Path

import numpy as np

from meas import MeasurementError


def normalise(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    if name.endswith("#branch"):
        return f"i({name[:-len('#branch')]})"
    return name


class Waves:
    """Vectors on one time column, looked up by name or by vector index."""

    def __init__(self, path, time, names, columns):
        self.path = path
        self.time = time
        self.names = names
        self.columns = columns

    def __len__(self):
        return len(self.columns)

    def __getitem__(self, key):
        if isinstance(key, (int, np.integer)):
            if not 0 <= key < len(self.columns):
                raise MeasurementError(f"{self.path}: no vector {key}, the file holds {len(self.columns)}")
            return self.columns[key]
        if self.names is None:
            raise MeasurementError(f"{self.path}: no header row, so vector '{key}' can only be read by index")
        wanted = normalise(key)
        for index, name in enumerate(self.names):
            if normalise(name) == wanted:
                return self.columns[index]
        raise MeasurementError(f"{self.path}: no vector '{key}' among {', '.join(self.names)}")


def parse_row(path, number, tokens):
    try:
        values = [float(token) for token in tokens]
    except ValueError:
        raise MeasurementError(f"{path}:{number}: not a number in '{' '.join(tokens)}'") from None
    if not all(np.isfinite(values)):
        raise MeasurementError(f"{path}:{number}: non-finite value in '{' '.join(tokens)}'")
    return values


def is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read(path):
    """Read a wrdata file, with or without the wr_vecnames header row."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read waveform {path}: {error.strerror}") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty waveform file")

    # header row
    header = None
    first_number, first = lines[0]
    numeric = [is_number(token) for token in first]
    if not any(numeric):
        header = first
        lines = lines[1:]
    elif not all(numeric):
        raise MeasurementError(f"{path}:{first_number}: mixed names and numbers in '{' '.join(first)}'")
    if len(lines) < 2:
        raise MeasurementError(f"{path}: fewer than two data rows")

    # data rows
    width = len(header) if header else len(lines[0][1])
    rows = []
    for number, tokens in lines:
        if len(tokens) != width:
            raise MeasurementError(f"{path}:{number}: {len(tokens)} columns where {width} were expected")
        rows.append(parse_row(path, number, tokens))
    data = np.array(rows)

    # column layout
    scale = header[0].lower() if header else None
    paired = width % 2 == 0 and (header is None or all(name.lower() == scale for name in header[0::2]))
    if paired:
        time = data[:, 0]
        columns = [data[:, index] for index in range(1, width, 2)]
        names = header[1::2] if header else None
        span = max(abs(time[-1] - time[0]), np.finfo(float).tiny)
        for index in range(2, width, 2):
            if np.max(np.abs(data[:, index] - time)) > 1e-6 * span:
                raise MeasurementError(f"{path}: column {index + 1} is not the same time scale as column 1")
    elif header and width >= 2 and scale not in (name.lower() for name in header[1:]):
        # wr_singlescale: one time column, then the vectors
        time = data[:, 0]
        columns = [data[:, index] for index in range(1, width)]
        names = header[1:]
    else:
        raise MeasurementError(f"{path}: {width} columns do not form time/value pairs")

    if names is not None and len({normalise(name) for name in names}) != len(names):
        raise MeasurementError(f"{path}: repeated vector names in the header")
    steps = np.diff(time)
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0))
        raise MeasurementError(f"{path}: time does not increase after t = {time[bad]:.6g} s")
    return Waves(str(path), time, names, columns)
