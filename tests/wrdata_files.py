"""Writers of synthetic ngspice wrdata files for the post-script tests."""

import numpy as np


def write_wrdata(path, wave, names):
    """Write a wr_singlescale file with a wr_vecnames header."""
    names = ["time"] + list(names)
    rows = np.column_stack([wave[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def garble(path, how):
    """Spoil row 40: letters inside its numbers ("text") or its last column dropped ("columns")."""
    lines = path.read_text().splitlines()
    if how == "text":
        lines[40] = lines[40].replace("e", "x", 3)
    elif how == "columns":
        lines[40] = " ".join(lines[40].split()[:-1])
    else:
        raise ValueError(f"unknown garbling {how!r}")
    path.write_text("\n".join(lines) + "\n")
