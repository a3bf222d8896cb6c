"""Static linearity of the source array."""

import numpy as np

CODES = 1024
MSB_CELLS = 7
MIDDLE_CELLS = 15
WEIGHTS = np.array([128] * MSB_CELLS + [8] * MIDDLE_CELLS + [4, 2, 1])


def dnl_inl(levels):
    """DNL and INL in LSB, endpoint fit, from the level at each code 0..2^N-1."""
    try:
        levels = np.asarray(levels, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"dnl_inl: levels are not numbers ({error})") from None
    if levels.ndim != 1:
        raise ValueError(f"dnl_inl: expected a flat list of levels, got shape {levels.shape}")
    count = levels.size
    if count < 4 or count & (count - 1):
        raise ValueError(f"dnl_inl: expected 2^N levels (N >= 2), got {count}")
    if not np.all(np.isfinite(levels)):
        raise ValueError("dnl_inl: levels contain NaN or infinity")

    lsb = (levels[-1] - levels[0]) / (count - 1)
    if lsb == 0:
        raise ValueError("dnl_inl: first and last levels are equal, no LSB")
    dnl = np.diff(levels) / lsb - 1.0
    inl = (levels - levels[0]) / lsb - np.arange(count)
    return dnl, inl


def worst(errors):
    """The error of largest magnitude, with its sign, and its index."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("worst: expected a flat, finite, non-empty list of errors")
    index = int(np.argmax(np.abs(errors)))
    return float(errors[index]), index


def steering():
    """1 where a cell steers to IOUTA, one row a code and one column a cell.

    MSB cell k is on once the code's top three bits count past k, middle cell
    k likewise with bits 6:3, and the binary cells follow bits 2, 1 and 0.
    """
    codes = np.arange(CODES)[:, None]
    msb = (codes // 128 > np.arange(MSB_CELLS)).astype(int)
    middle = ((codes % 128) // 8 > np.arange(MIDDLE_CELLS)).astype(int)
    binary = (codes // np.array([4, 2, 1]) % 2).astype(int)
    return np.hstack([msb, middle, binary])


def _sweep_table(name, table, cells):
    """Swept output voltages and cell currents, checked."""
    try:
        voltages, currents = table
        voltages = np.asarray(voltages, dtype=float)
        currents = np.asarray(currents, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"code_levels: {name} table is not voltages and currents ({error})") from None
    if voltages.ndim != 1 or voltages.size < 2:
        raise ValueError(f"code_levels: {name} table needs at least two swept output voltages")
    if currents.shape != (voltages.size, cells):
        raise ValueError(f"code_levels: {name} currents have shape {currents.shape}, "
                         f"expected {(voltages.size, cells)}")
    if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(currents))):
        raise ValueError(f"code_levels: {name} table contains NaN or infinity")
    if np.any(np.diff(voltages) <= 0):
        raise ValueError(f"code_levels: {name} output voltages do not rise")
    return voltages, currents


def _currents_at(name, table, output):
    voltages, currents = table
    if output.min() < voltages[0] or output.max() > voltages[-1]:
        raise ValueError(f"code_levels: output {output.min():.4f} to {output.max():.4f} V leaves "
                         f"the {name} sweep, {voltages[0]:.4f} to {voltages[-1]:.4f} V")
    return np.column_stack([np.interp(output, voltages, column) for column in currents.T])


def code_levels(on_table, off_table, load, steer, tolerance=1e-12, iterations=50):
    """IOUTA current at each code, solved with the output at load times that current.

    Each table is (output voltages, currents), the currents one row a voltage
    and one column a cell. The on table holds each cell's current into IOUTA
    while it steers there, and the off table its leakage into IOUTA while it
    steers to IOUTB. Currents are interpolated linearly between the swept
    voltages and never extrapolated.
    """
    try:
        steer = np.asarray(steer, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"code_levels: steering is not numbers ({error})") from None
    if steer.ndim != 2 or not np.all((steer == 0) | (steer == 1)):
        raise ValueError("code_levels: steering must be 0 or 1, codes by cells")
    on_table = _sweep_table("on", on_table, steer.shape[1])
    off_table = _sweep_table("off", off_table, steer.shape[1])
    if not load > 0:
        raise ValueError(f"code_levels: load must be positive, got {load}")

    # Iterate V = load * I(V); the cells' output conductance keeps each step tiny
    output = np.zeros(steer.shape[0])
    for _ in range(iterations):
        on = _currents_at("on", on_table, output)
        off = _currents_at("off", off_table, output)
        current = np.sum(steer * on + (1 - steer) * off, axis=1)
        step = np.max(np.abs(load * current - output))
        output = load * current
        if step < tolerance:
            return current
    raise ValueError(f"code_levels: output voltage still moving by {step:.3g} V "
                     f"after {iterations} iterations")
