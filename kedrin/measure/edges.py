"""Edge timing measurements."""

import numpy as np

DIRECTIONS = ("rise", "fall", "both")


def _waveform(t, v, what="waveform"):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError(f"{what}: time and value must be one-dimensional")
    if t.size != v.size:
        raise ValueError(f"{what}: {t.size} time points but {v.size} values")
    if t.size < 2:
        raise ValueError(f"{what}: needs at least two points, got {t.size}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError(f"{what}: contains NaN or infinite values")
    if np.any(np.diff(t) < 0):
        raise ValueError(f"{what}: time is not monotonic")
    return t, v


def _crossings(t, v, level):
    """Return (times, directions) with direction +1 for rising, -1 for falling."""
    before, after = v[:-1], v[1:]
    rising = (before < level) & (after >= level)
    falling = (before > level) & (after <= level)
    index = np.flatnonzero(rising | falling)

    # Interpolate linearly inside each crossing interval
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    times = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    directions = np.where(rising[index], 1, -1)
    return times, directions


def crossings(t, v, level, direction="both"):
    """Interpolated times where v crosses level."""
    if direction not in DIRECTIONS:
        raise ValueError(f"direction must be one of {DIRECTIONS}, got {direction!r}")
    if not np.isfinite(level):
        raise ValueError(f"level must be finite, got {level!r}")
    t, v = _waveform(t, v)
    times, directions = _crossings(t, v, float(level))
    if direction == "rise":
        return times[directions > 0]
    if direction == "fall":
        return times[directions < 0]
    return times


def pair_skew(t, v_true, v_comp, level):
    """Skew t(true) - t(complement) at every crossing of the true gate.

    Each true crossing is paired with the nearest complement crossing of the
    opposite direction. A complement crossing claimed by two true crossings
    means an edge is missing, and raises.
    """
    if not np.isfinite(level):
        raise ValueError(f"level must be finite, got {level!r}")
    t_true, v_true = _waveform(t, v_true, "true gate")
    t_comp, v_comp = _waveform(t, v_comp, "complement gate")
    true_times, true_dirs = _crossings(t_true, v_true, float(level))
    comp_times, comp_dirs = _crossings(t_comp, v_comp, float(level))
    if true_times.size == 0:
        raise ValueError(f"true gate never crosses {level}")

    pairs = []
    used = set()
    for time, direction in zip(true_times, true_dirs):
        candidates = np.flatnonzero(comp_dirs == -direction)
        if candidates.size == 0:
            edge = "falling" if direction > 0 else "rising"
            raise ValueError(f"complement gate has no {edge} crossing of {level}")
        nearest = candidates[np.argmin(np.abs(comp_times[candidates] - time))]
        if nearest in used:
            raise ValueError(
                f"complement crossing at {comp_times[nearest]:.6g} s pairs with "
                f"two true crossings (an edge is missing near {time:.6g} s)")
        used.add(nearest)
        pairs.append((float(time), float(time - comp_times[nearest])))
    return pairs


def worst(values):
    """The value of largest magnitude, sign kept."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"worst: values are not numbers ({error})") from None
    if array.ndim != 1:
        raise ValueError(f"worst: expected a flat list of numbers, got shape {array.shape}")
    if array.size == 0:
        raise ValueError("worst: no values")
    if not np.all(np.isfinite(array)):
        raise ValueError("worst: values contain NaN or infinity")
    return float(array[np.argmax(np.abs(array))])
