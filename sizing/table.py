from pathlib import Path

import numpy as np

COLUMNS = ("temp_c", "vgs", "vds", "id", "gm", "vth", "vdsat")


class TableError(RuntimeError):
    pass


class Table:
    def __init__(self, columns, source="table"):
        missing = [name for name in COLUMNS if name not in columns]
        if missing:
            raise TableError(f"{source}: no column {', '.join(missing)}")
        lengths = {len(np.asarray(columns[name])) for name in COLUMNS}
        if len(lengths) != 1 or 0 in lengths:
            raise TableError(f"{source}: columns are empty or of unequal length")
        self.columns = {name: np.asarray(columns[name], dtype=float) for name in COLUMNS}
        self.source = source
        if not all(np.all(np.isfinite(values)) for values in self.columns.values()):
            raise TableError(f"{source}: table holds a value that is not finite")

    def __getitem__(self, name):
        return self.columns[name]

    def __len__(self):
        return len(self.columns["vgs"])

    def temperatures(self):
        return sorted(set(self.columns["temp_c"].tolist()))

    def at(self, temp_c):
        rows = np.isclose(self.columns["temp_c"], temp_c, rtol=0, atol=1e-6)
        if not rows.any():
            raise TableError(f"{self.source}: no sweep at {temp_c} C")
        curve = {name: values[rows] for name, values in self.columns.items()}
        order = np.argsort(curve["vgs"])
        return {name: values[order] for name, values in curve.items()}


def write_table(path, table):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [",".join(COLUMNS)]
    for row in zip(*(table[name] for name in COLUMNS)):
        lines.append(",".join(f"{value:.9e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def write_rows(path, headers, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [",".join(headers)] + [",".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"sweep table {path} does not exist")
    lines = path.read_text().splitlines()
    if not lines:
        raise TableError(f"sweep table {path} is empty")
    if tuple(lines[0].strip().split(",")) != COLUMNS:
        raise TableError(f"{path}:1: header is not {','.join(COLUMNS)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.strip().split(",")
        if len(fields) != len(COLUMNS):
            raise TableError(f"{path}:{number}: expected {len(COLUMNS)} fields, found {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise TableError(f"{path}:{number}: cannot parse {line!r}") from None
    if not rows:
        raise TableError(f"sweep table {path} has a header and no rows")

    data = np.array(rows)
    return Table({name: data[:, index] for index, name in enumerate(COLUMNS)}, source=str(path))
