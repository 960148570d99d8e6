import numpy as np


def write_table(path, columns):
    """A table as ngspice's wrdata writes it with wr_vecnames and wr_singlescale."""
    path.parent.mkdir(parents=True, exist_ok=True)
    names = list(columns)
    rows = np.column_stack([np.atleast_1d(columns[name]) for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows) + "\n")
