"""Coherent spectrum of a sampled sine record."""

import numpy as np

from kedrin.measure.edges import _waveform

# Start the ideal sine 0.1 rad off zero so that no code value lands exactly
# halfway between two codes, which would leave the rounding to chance.
IDEAL_PHASE = 0.1


def _db(ratio):
    with np.errstate(divide="ignore"):
        return float(10.0 * np.log10(ratio))


def coherent(t, x, t0, period, samples=128, points=64, cycles=7):
    """SFDR, SNDR and HD2 of a coherent record, from the continuous waveform."""
    t, x = _waveform(t, x, "spectrum input")
    if not (np.isfinite(t0) and np.isfinite(period)) or period <= 0:
        raise ValueError(f"spectrum: bad window start {t0!r} or period {period!r}")
    if int(samples) != samples or int(points) != points or samples < 4 or points < 1:
        raise ValueError(f"spectrum: bad samples {samples!r} or points {points!r}")
    half = samples // 2
    if not 1 <= cycles < half / 2:
        raise ValueError(f"spectrum: {cycles} cycles leave HD2 outside bins 1..{half}")

    # Resample the window linearly, no window function
    count = int(samples) * int(points)
    step = period / points
    grid = t0 + step * np.arange(count)
    if grid[0] < t[0] or grid[-1] > t[-1]:
        raise ValueError(
            f"spectrum: window {grid[0]:.6g} to {grid[-1]:.6g} s is not inside "
            f"the waveform's {t[0]:.6g} to {t[-1]:.6g} s")
    resampled = np.interp(grid, t, x)

    # Take power per bin, single-sided
    amplitude = np.fft.rfft(resampled)[: half + 1] / count
    power = np.abs(amplitude) ** 2
    power[1:] *= 2.0

    fundamental = power[cycles]
    if not fundamental > 0:
        raise ValueError("spectrum: no power at the fundamental")
    others = np.delete(power[1 : half + 1], cycles - 1)
    return {
        "sfdr_dbc": _db(fundamental / np.max(others)),
        "sndr_db": _db(fundamental / np.sum(others)),
        "hd2_dbc": _db(power[2 * cycles] / fundamental),
        "fundamental_bin": cycles,
        "spectrum": power,
    }


def ideal_codes(samples=128, cycles=7, bits=10):
    """Codes of the full-scale coherent sine, phase IDEAL_PHASE."""
    if samples < 1 or cycles < 1 or bits < 1:
        raise ValueError(f"ideal_codes: bad samples {samples}, cycles {cycles} or bits {bits}")
    top = 2**bits - 1
    middle = top / 2.0
    n = np.arange(samples)
    sine = middle + middle * np.sin(2.0 * np.pi * cycles * n / samples + IDEAL_PHASE)
    return np.clip(np.floor(sine + 0.5), 0, top).astype(int)


def hold(codes, period, t0=0.0):
    """Zero-order-hold waveform (t, x) of a code record, two points per sample."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size == 0:
        raise ValueError("hold: codes must be a non-empty flat list")
    edges = t0 + period * np.arange(codes.size + 1)
    t = np.repeat(edges, 2)[1:-1]
    x = np.repeat(codes, 2)
    return t, x
