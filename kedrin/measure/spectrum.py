"""Coherent spectrum of a sampled sine record."""

import numpy as np

from kedrin.measure.edges import _waveform

# Start the ideal sine 0.1 rad off zero so that no code value lands exactly
# halfway between two codes, which would leave the rounding to chance.
IDEAL_PHASE = 0.1


def _db(ratio):
    with np.errstate(divide="ignore"):
        return float(10.0 * np.log10(ratio))


def fourier_bins(t, x, t0, length, bins):
    """Fourier coefficients of the piecewise-linear waveform (t, x) over [t0, t0 + length].

    Each segment between two simulator points is integrated exactly against
    exp(-j 2 pi k (t - t0) / length), so a glitch shorter than any resampling
    grid counts with its whole area and shape. Coefficient k is
    (1 / length) times that integral, so a cosine of amplitude A at bin k > 0
    gives A / 2.
    """
    inside = (t > t0) & (t < t0 + length)
    tt = np.concatenate(([t0], t[inside], [t0 + length]))
    xx = np.concatenate((np.interp([t0], t, x), x[inside], np.interp([t0 + length], t, x)))

    # Points at one instant (a step) leave a segment of zero length
    h = np.diff(tt)
    keep = h > 0
    start, stop, h = tt[:-1][keep] - t0, tt[1:][keep] - t0, h[keep]
    x0, x1 = xx[:-1][keep], xx[1:][keep]
    slope = (x1 - x0) / h

    coefficients = np.empty(len(bins), dtype=complex)
    for index, k in enumerate(bins):
        if k == 0:
            coefficients[index] = np.sum(0.5 * (x0 + x1) * h) / length
            continue
        w = 2.0 * np.pi * k / length
        e0, e1 = np.exp(-1j * w * start), np.exp(-1j * w * stop)
        # Integral over one segment of (x0 + slope (t - start)) exp(-j w t)
        integral = (x0 * e0 - x1 * e1) / (1j * w) + slope * (e1 - e0) / (w * w)
        coefficients[index] = np.sum(integral) / length
    return coefficients


def coherent(t, x, t0, period, samples=128, cycles=7):
    """SFDR, SNDR, harmonics and bin coefficients of a coherent record, from the continuous waveform.

    The bins are the exact Fourier coefficients of the piecewise-linear
    waveform over the record window, not of a resampled copy, so switching
    glitches of about 100 ps are neither lost nor aliased.
    """
    t, x = _waveform(t, x, "spectrum input")
    if not (np.isfinite(t0) and np.isfinite(period)) or period <= 0:
        raise ValueError(f"spectrum: bad window start {t0!r} or period {period!r}")
    if int(samples) != samples or samples < 4:
        raise ValueError(f"spectrum: bad samples {samples!r}")
    half = int(samples) // 2
    if not 1 <= cycles < half / 2:
        raise ValueError(f"spectrum: {cycles} cycles leave HD2 outside bins 1..{half}")

    length = int(samples) * period
    if t0 < t[0] or t0 + length > t[-1]:
        raise ValueError(
            f"spectrum: window {t0:.6g} to {t0 + length:.6g} s is not inside "
            f"the waveform's {t[0]:.6g} to {t[-1]:.6g} s")

    # Take power per bin, single-sided, no window function: a sine of
    # amplitude A gives coefficients of magnitude A / 2 and power A^2 / 2
    amplitude = fourier_bins(t, x, t0, length, range(half + 1))
    power = np.abs(amplitude) ** 2
    power[1:] *= 2.0

    result = tone_figures(power, cycles)
    result["amplitude"] = amplitude
    return result


def harmonic_bin(cycles, order, half):
    """Bin 0 to half where harmonic `order` of a tone at bin `cycles` lands.

    Bins above half fold back about half, so bin b reads at 2 half - b.
    """
    whole = all(int(value) == value for value in (cycles, order, half))
    if not whole or cycles < 1 or order < 1 or half < 1:
        raise ValueError(f"harmonic_bin: bad cycles {cycles!r}, order {order!r} or half {half!r}")
    folded = (int(order) * int(cycles)) % (2 * int(half))
    return folded if folded <= half else 2 * int(half) - folded


def tone_figures(power, cycles):
    """SFDR, SNDR, HD2 and HD3 of one tone from single-sided bin powers 0 to half."""
    power = np.asarray(power, dtype=float)
    half = power.size - 1
    if not 1 <= cycles < half / 2:
        raise ValueError(f"spectrum: {cycles} cycles leave HD2 outside bins 1..{half}")
    fundamental = power[cycles]
    if not fundamental > 0:
        raise ValueError("spectrum: no power at the fundamental")
    others = np.delete(power[1 : half + 1], cycles - 1)
    return {
        "sfdr_dbc": _db(fundamental / np.max(others)),
        "sndr_db": _db(fundamental / np.sum(others)),
        "hd2_dbc": _db(power[2 * cycles] / fundamental),
        "hd3_dbc": _db(power[harmonic_bin(cycles, 3, half)] / fundamental),
        "fundamental_bin": cycles,
        "spectrum": power,
    }


def own_spur(output, ideal, cycles):
    """Largest spur of the output record that the ideal codes' record does not have.

    Both inputs are Fourier coefficients of bins 0 to half. The ideal spectrum
    is scaled to the output's fundamental and delayed by the phase between the
    two fundamentals, then subtracted. The phase is taken as a delay within a
    quarter of the fundamental's period, and a larger one as an inverted output
    (the other differential polarity) with the rest as delay.
    """
    output = np.asarray(output, dtype=complex)
    ideal = np.asarray(ideal, dtype=complex)
    if output.ndim != 1 or ideal.ndim != 1 or output.size != ideal.size:
        raise ValueError(f"own_spur: output has {output.size} bins but ideal has {ideal.size}")
    half = output.size - 1
    if int(cycles) != cycles or not 1 <= cycles < half:
        raise ValueError(f"own_spur: fundamental bin {cycles!r} is not inside bins 1..{half - 1}")
    if not (np.all(np.isfinite(output)) and np.all(np.isfinite(ideal))):
        raise ValueError("own_spur: contains NaN or infinite values")
    cycles = int(cycles)
    if output[cycles] == 0 or ideal[cycles] == 0:
        raise ValueError("own_spur: no power at the fundamental")

    # Take an inverted output as a sign, not as half a period of delay
    gain = output[cycles] / ideal[cycles]
    sign = 1.0
    if abs(np.angle(gain)) > np.pi / 2:
        sign, gain = -1.0, -gain

    # Subtract the scaled and delayed ideal record
    bins = np.arange(half + 1)
    delay = np.exp(1j * np.angle(gain) * bins / cycles)
    residual = output - sign * np.abs(gain) * ideal * delay
    power = np.abs(residual) ** 2

    # Pick the largest residual outside DC and the fundamental
    others = np.delete(bins[1:], cycles - 1)
    worst = int(others[np.argmax(power[others])])
    return {
        "own_spur_dbc": _db(power[worst] / np.abs(output[cycles]) ** 2),
        "own_spur_bin": worst,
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
