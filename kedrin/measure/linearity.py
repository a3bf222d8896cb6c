"""Static linearity from a code sweep."""

import numpy as np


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
