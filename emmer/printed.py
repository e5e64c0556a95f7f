"""Vectors that an ngspice deck writes with print, one row an index."""


def read_columns(path, columns):
    """Rows of a print of `columns` vectors: the index first, then one value a vector."""
    rows = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields or not fields[0].isdigit():
                continue
            if len(fields) != columns + 1 or int(fields[0]) != len(rows):
                raise ValueError(f"{path}: unexpected line {line.strip()!r}")
            rows.append([float(field) for field in fields[1:]])
    return rows
