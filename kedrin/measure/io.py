"""Readers for simulator output files."""

import os
import re

import numpy as np


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale.

    Returns {"time": ..., name: ...} for the value columns in the order
    given. A header line from wr_vecnames is skipped.
    """
    names = list(names)
    if not names:
        raise ValueError("read_wrdata: no column names given")
    if len(set(names)) != len(names) or "time" in names:
        raise ValueError(f"read_wrdata: names must be unique and not 'time': {names}")
    if not os.path.isfile(path):
        raise ValueError(f"read_wrdata: {path} is missing")

    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise ValueError(f"read_wrdata: {path} is empty")

    # Skip the vector-name header if there is one
    try:
        float(lines[0][0])
    except ValueError:
        lines = lines[1:]
    if len(lines) < 2:
        raise ValueError(f"read_wrdata: {path} holds fewer than two data rows")

    columns = len(names) + 1
    rows = []
    for number, fields in enumerate(lines, 1):
        if len(fields) != columns:
            raise ValueError(
                f"read_wrdata: {path} data row {number} has {len(fields)} columns, "
                f"expected {columns} (time and {', '.join(names)}); "
                f"was wr_singlescale set?")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"read_wrdata: {path} data row {number} is not numeric: "
                             f"{' '.join(fields)[:80]}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"read_wrdata: {path} contains NaN or infinite values")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"read_wrdata: {path} time column is not monotonic")

    result = {"time": data[:, 0]}
    for index, name in enumerate(names, 1):
        result[name] = data[:, index]
    return result


def write_code_vectors(path, codes, period, first, reset_release=None, bits=10):
    """Write a d_source file for [rst_n code[bits-1:0]].

    codes[k] is applied at first + k * period. rst_n is low from time 0
    until reset_release when one is given, and high throughout otherwise.
    """
    try:
        codes = np.asarray(codes)
    except (TypeError, ValueError) as error:
        raise ValueError(f"write_code_vectors: codes are not numbers ({error})") from None
    if codes.ndim != 1 or codes.size == 0:
        raise ValueError("write_code_vectors: codes must be a non-empty flat list")
    if codes.dtype.kind not in "iu":
        raise ValueError(f"write_code_vectors: codes must be integers, got {codes.dtype}")
    if codes.min() < 0 or codes.max() > 2**bits - 1:
        raise ValueError(f"write_code_vectors: codes outside 0..{2**bits - 1}")
    if not (np.isfinite(period) and period > 0 and np.isfinite(first) and first >= 0):
        raise ValueError(f"write_code_vectors: bad period {period!r} or first {first!r}")
    if reset_release is not None and not 0 < reset_release <= first:
        raise ValueError(
            f"write_code_vectors: reset release {reset_release!r} must lie in (0, {first}]")

    # Collect the events, later entries at the same time win
    events = {0.0: (0 if reset_release is not None else 1, 0)}
    if reset_release is not None:
        events[float(reset_release)] = (1, 0)
    for index, code in enumerate(codes):
        events[float(first + index * period)] = (1, int(code))

    lines = [f"* time rst_n code[{bits - 1}:0]"]
    for time in sorted(events):
        reset, code = events[time]
        states = " ".join(f"{(code >> bit) & 1}s" for bit in range(bits - 1, -1, -1))
        lines.append(f"{time:.9e} {reset}s {states}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_figures(path):
    """Every 'name = number' line of a bench log, in order, as (name, value) pairs."""
    if not os.path.isfile(path):
        raise ValueError(f"{path} is missing")
    with open(path) as handle:
        found = re.findall(r"^(\w+) = (\S+)$", handle.read(), re.MULTILINE)
    figures = []
    for name, text in found:
        try:
            figures.append((name, float(text)))
        except ValueError:
            raise ValueError(f"{path}: {name} = {text} is not a number") from None
    return figures
