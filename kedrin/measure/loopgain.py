"""Loop gain by Tian's method and its stability margins."""

import numpy as np


def _complex_array(values, what):
    try:
        array = np.asarray(values, dtype=complex)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{what}: not numbers ({error})") from None
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{what}: expected a flat, non-empty list")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{what}: contains NaN or infinity")
    return array


def tian_loop_gain(v_driver, v_receiver, i_probe):
    """Loop gain T, positive for negative feedback, from the two runs of Tian's method.

    The probe source sits in the broken wire with its positive node on the
    receiving side (v_receiver - v_driver = 1 in the first run), and a
    current source of 1 A flows into the driving side in the second run.
    v_driver and v_receiver come from the first run, i_probe (the probe
    source's branch current) from the second.
    """
    v_driver = _complex_array(v_driver, "driving-side voltage")
    v_receiver = _complex_array(v_receiver, "receiving-side voltage")
    i_probe = _complex_array(i_probe, "probe current")
    if not v_driver.size == v_receiver.size == i_probe.size:
        raise ValueError("loop gain: the three traces differ in length")
    if np.any(v_receiver == 0) or np.any(i_probe == 0):
        raise ValueError("loop gain: a receiving-side voltage or probe current is zero")

    # Middlebrook's voltage and current ratios, then their combination
    voltage_ratio = -v_driver / v_receiver
    current_ratio = (1.0 + i_probe) / -i_probe
    denominator = voltage_ratio + current_ratio + 2.0
    if np.any(denominator == 0):
        raise ValueError("loop gain: the voltage and current ratios cancel")
    return (voltage_ratio * current_ratio - 1.0) / denominator


def _level_crossings(log_f, values, level):
    """Interpolated log-frequencies where values cross level, with +1 rising or -1 falling."""
    before, after = values[:-1] - level, values[1:] - level
    index = np.flatnonzero(((before > 0) & (after <= 0)) | ((before < 0) & (after >= 0)))
    share = before[index] / (before[index] - after[index])
    where = log_f[index] + share * (log_f[index + 1] - log_f[index])
    directions = np.where(after[index] > before[index], 1, -1)
    return where, index, share, directions


def stability_margins(frequency, loop_gain):
    """Phase margin, crossover and gain margin of a loop gain sampled in frequency.

    The phase margin is 180 deg plus the phase at every unity-gain crossing,
    and the worst of them is returned. The gain margin is read where the
    phase passes -180 deg, the worst again, or None when the phase stays
    above -180 deg over the whole sweep.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = _complex_array(loop_gain, "loop gain")
    if frequency.ndim != 1 or frequency.size != gain.size:
        raise ValueError("margins: frequency and loop gain differ in length")
    if frequency.size < 3:
        raise ValueError("margins: needs at least three frequencies")
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise ValueError("margins: frequencies must be positive and finite")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("margins: frequencies must rise")
    if np.any(gain == 0):
        raise ValueError("margins: the loop gain is zero at some frequency")

    log_f = np.log10(frequency)
    magnitude_db = 20.0 * np.log10(np.abs(gain))
    phase_deg = np.degrees(np.unwrap(np.angle(gain)))

    # Check for negative feedback with gain at the low end
    if abs(phase_deg[0]) > 90.0:
        raise ValueError(f"margins: the loop gain has phase {phase_deg[0]:.1f} deg at "
                         f"{frequency[0]:.3g} Hz, so the loop is not negative feedback")
    if magnitude_db[0] <= 0.0:
        raise ValueError(f"margins: the loop gain is {magnitude_db[0]:.1f} dB at "
                         f"{frequency[0]:.3g} Hz, below unity")

    # Phase margin at every unity-gain crossing
    where, index, share, _ = _level_crossings(log_f, magnitude_db, 0.0)
    if where.size == 0:
        raise ValueError(f"margins: the loop gain stays above unity up to {frequency[-1]:.3g} Hz")
    phases = phase_deg[index] + share * (phase_deg[index + 1] - phase_deg[index])
    margins = 180.0 + phases
    worst = int(np.argmin(margins))

    # Gain margin wherever the phase passes -180 deg
    where_180, index_180, share_180, _ = _level_crossings(log_f, phase_deg, -180.0)
    gain_margin = None
    phase_crossover = None
    if where_180.size:
        levels = magnitude_db[index_180] + share_180 * (
            magnitude_db[index_180 + 1] - magnitude_db[index_180])
        lowest = int(np.argmax(levels))
        gain_margin = float(-levels[lowest])
        phase_crossover = float(10.0 ** where_180[lowest])

    return {
        "pm_deg": float(margins[worst]),
        "crossover_hz": float(10.0 ** where[worst]),
        "crossings": int(where.size),
        "gain_margin_db": gain_margin,
        "phase_crossover_hz": phase_crossover,
        "low_gain_db": float(magnitude_db[0]),
        "sweep_top_db": float(magnitude_db[-1]),
        "sweep_top_phase_deg": float(phase_deg[-1]),
    }
