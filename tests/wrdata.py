"""wrdata files as ngspice writes them with wr_singlescale and wr_vecnames."""

import numpy as np


def write_wrdata(path, names, columns):
    rows = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<16s}" for name in names) + "\n")
        for row in rows:
            handle.write("".join(f"{value: .8e} " for value in row) + "\n")
