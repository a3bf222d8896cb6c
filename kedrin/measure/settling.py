"""Settling of a waveform after a supply ramp."""

import numpy as np

from kedrin.measure.edges import crossings


def ramp_end(t, supply, share=0.9999):
    """First time the supply reaches the given share of its final value."""
    t = np.asarray(t, dtype=float)
    supply = np.asarray(supply, dtype=float)
    final = supply[-1]
    if not final > 0:
        raise ValueError(f"ramp end: the supply ends at {final:.4g} V")
    reached = np.flatnonzero(supply >= share * final)
    if reached.size == 0 or reached[0] == 0:
        raise ValueError("ramp end: the supply does not ramp up from below its final value")
    times = crossings(t, supply, share * final, "rise")
    if times.size == 0:
        raise ValueError("ramp end: the supply never crosses its final level")
    return float(times[0])


def settling_time(t, value, start, stop, band, quiet):
    """Time from start until value stays within band (relative) of its value at stop.

    Returns (settle, final, movement): settle is None where the value at stop
    still moves, that is, where its span over the last quiet seconds exceeds
    band / 4 of the final value. movement is that span, relative.
    """
    t = np.asarray(t, dtype=float)
    value = np.asarray(value, dtype=float)
    if not 0 < band < 1:
        raise ValueError(f"settling: band must lie in (0, 1), got {band!r}")
    if not 0 <= start < stop:
        raise ValueError(f"settling: start {start!r} must lie before stop {stop!r}")
    if t[0] > start or t[-1] < stop * (1 - 1e-9):
        raise ValueError(f"settling: the record spans {t[0]:.4g} to {t[-1]:.4g} s, "
                         f"not {start:.4g} to {stop:.4g} s")
    if not 0 < quiet < stop - start:
        raise ValueError(f"settling: quiet window {quiet!r} does not fit after the start")

    final = float(np.interp(stop, t, value))
    if final == 0:
        raise ValueError("settling: the final value is zero, so no relative band")

    # Span over the quiet window before stop, the stop point itself included
    window = (t >= stop - quiet) & (t <= stop)
    tail = np.append(value[window], [np.interp(stop - quiet, t, value), final])
    movement = float((tail.max() - tail.min()) / abs(final))
    if movement > band / 4:
        return None, final, movement

    # Last exit from the band after start
    inside = (t >= start) & (t <= stop)
    times = np.concatenate(([start], t[inside], [stop]))
    error = np.abs(np.interp(times, t, value) / final - 1.0)
    outside = np.flatnonzero(error > band)
    if outside.size == 0:
        return 0.0, final, movement
    last = outside[-1]
    exit_time = float(crossings(times[last:last + 2], error[last:last + 2], band, "fall")[0])
    return exit_time - start, final, movement
