"""Table lookup for sizing from the generated device and delay tables."""

import csv
import math
from pathlib import Path

import numpy as np

TABLES = Path(__file__).resolve().parent.parent / "tables"

MOS_COLUMNS = ("vgs", "id_per_um", "gm_id", "ft_hz", "vdsat", "cgg_per_um",
               "cgs_per_um", "cgd_per_um", "cdb_per_um", "csb_per_um")
DELAY_COLUMNS = ("wn_um", "load_ff", "tpd_rise_ps", "tpd_fall_ps", "t_rise_ps", "t_fall_ps")


class TableError(ValueError):
    pass


class Table:
    def __init__(self, path, columns):
        self.path = Path(path)
        self.columns = columns

    def __getitem__(self, name):
        if name not in self.columns:
            raise TableError(f"{self.path}: no column '{name}' (has {', '.join(self.columns)})")
        return self.columns[name]

    def __len__(self):
        return len(next(iter(self.columns.values())))

    def rows(self, selection):
        return Table(self.path, {name: values[selection] for name, values in self.columns.items()})


def load(path, required=()):
    """Read a CSV table; lines starting with '#' are comments, the first other line is the header."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"table not found: {path}")
    with open(path, newline="") as handle:
        lines = [line for line in handle if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise TableError(f"{path}: empty table")

    reader = csv.reader(lines)
    header = [name.strip() for name in next(reader)]
    if len(set(header)) != len(header) or "" in header:
        raise TableError(f"{path}: bad header {header}")
    missing = [name for name in required if name not in header]
    if missing:
        raise TableError(f"{path}: missing column(s) {', '.join(missing)}")

    values = []
    for number, row in enumerate(reader, start=2):
        if len(row) != len(header):
            raise TableError(f"{path}: data row {number} has {len(row)} fields, "
                             f"expected {len(header)}")
        parsed = []
        for name, cell in zip(header, row):
            try:
                value = float(cell)
            except ValueError:
                raise TableError(f"{path}: data row {number}, column {name}: "
                                 f"'{cell}' is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{path}: data row {number}, column {name}: '{cell}'")
            parsed.append(value)
        values.append(parsed)
    if not values:
        raise TableError(f"{path}: header but no data")

    matrix = np.array(values)
    return Table(path, {name: matrix[:, k] for k, name in enumerate(header)})


def load_device(device, length):
    """Device table by name and length, e.g. load_device("nfet_01v8", 0.15)."""
    tag = f"l{length:g}".replace(".", "p")
    return load(TABLES / f"{device}_{tag}.csv", MOS_COLUMNS)


def load_delay(gate):
    """Gate delay grid, "inv" or "nand2"."""
    return load(TABLES / f"{gate}_delay.csv", DELAY_COLUMNS)


def interpolate(table, x_column, x, y_column):
    """y_column at x_column = x, linear between rows; x_column must be strictly monotonic."""
    xs, ys = table[x_column], table[y_column]
    steps = np.diff(xs)
    if len(xs) < 2 or not (np.all(steps > 0) or np.all(steps < 0)):
        raise TableError(f"{table.path}: column {x_column} is not strictly monotonic")
    if steps[0] < 0:
        xs, ys = xs[::-1], ys[::-1]
    if not xs[0] <= x <= xs[-1]:
        raise TableError(f"{table.path}: {x_column} = {x:g} outside {xs[0]:g} .. {xs[-1]:g}")
    return float(np.interp(x, xs, ys))


def strong_side(table):
    """Rows from the top of the Vgs sweep down to the gm/ID peak, where gm/ID rises monotonically.

    The walk starts from strong inversion because leakage and model kinks at low Vgs
    can put a spurious maximum of gm/ID far below threshold.
    """
    order = np.argsort(table["vgs"])
    gm_id = table["gm_id"][order]
    start = len(gm_id) - 1
    while start > 0 and gm_id[start - 1] > gm_id[start]:
        start -= 1
    if start == len(gm_id) - 1:
        raise TableError(f"{table.path}: gm_id does not fall with vgs at the top of the sweep")
    return table.rows(order[start:])


def at_gm_id(table, gm_id, column):
    """A device column at a given gm/ID, on the strong-inversion side of the peak."""
    return interpolate(strong_side(table), "gm_id", gm_id, column)


def width_for(table, current, gm_id):
    """Width in um that carries `current` (A) at the given gm/ID."""
    return current / at_gm_id(table, gm_id, "id_per_um")


def bilinear(table, x_column, x, y_column, y, z_column):
    """z_column at (x, y) on a full grid of x_column by y_column values."""
    xs, ys = np.unique(table[x_column]), np.unique(table[y_column])
    if len(xs) < 2 or len(ys) < 2 or len(table) != len(xs) * len(ys):
        raise TableError(f"{table.path}: {x_column} by {y_column} is not a full grid")
    grid = np.full((len(xs), len(ys)), np.nan)
    grid[np.searchsorted(xs, table[x_column]), np.searchsorted(ys, table[y_column])] = table[z_column]
    if np.isnan(grid).any():
        raise TableError(f"{table.path}: {x_column} by {y_column} is not a full grid")
    if not (xs[0] <= x <= xs[-1] and ys[0] <= y <= ys[-1]):
        raise TableError(f"{table.path}: ({x:g}, {y:g}) outside the grid")

    i = min(int(np.searchsorted(xs, x, side="right")) - 1, len(xs) - 2)
    j = min(int(np.searchsorted(ys, y, side="right")) - 1, len(ys) - 2)
    u = (x - xs[i]) / (xs[i + 1] - xs[i])
    v = (y - ys[j]) / (ys[j + 1] - ys[j])
    return float((1 - u) * (1 - v) * grid[i, j] + u * (1 - v) * grid[i + 1, j]
                 + (1 - u) * v * grid[i, j + 1] + u * v * grid[i + 1, j + 1])


def gate_delay(gate, wn_um, load_ff, column="tpd_rise_ps"):
    return bilinear(load_delay(gate), "wn_um", wn_um, "load_ff", load_ff, column)
