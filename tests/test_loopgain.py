"""Tests for kedrin.measure.loopgain."""

import numpy as np
import pytest
from scipy.optimize import brentq

from kedrin.measure.loopgain import stability_margins, tian_loop_gain

POLE = 1e6
FREQUENCY = np.logspace(2, 10, 8 * 40 + 1)


def poles(frequency, gain, *corners):
    """Loop gain with real poles at the given corner frequencies."""
    result = np.full(np.shape(frequency), gain, dtype=complex)
    for corner in corners:
        result = result / (1 + 1j * np.asarray(frequency) / corner)
    return result


def tian_runs(gain, driver_conductance=1e-6, receiver_conductance=2e-4):
    """Probe readings of a transconductor loop with the break between two finite loads.

    The driver sinks gm * v(receiver) from its own node, so the loop gain is
    gm / (G_driver + G_receiver). Returns v_driver and v_receiver of the
    voltage run and the probe current of the current run.
    """
    total = driver_conductance + receiver_conductance
    gm = np.asarray(gain) * total
    node = driver_conductance + gm + receiver_conductance
    v_driver = -(gm + receiver_conductance) / node
    v_receiver = driver_conductance / node
    i_probe = -receiver_conductance / node
    return v_driver, v_receiver, i_probe


def test_tian_recovers_the_loop_gain():
    print("three-pole loop behind a 1 Mohm driver and a 5 kohm receiver")
    gain = poles(FREQUENCY, 2000.0, 1e3, 30e6, 80e6)
    measured = tian_loop_gain(*tian_runs(gain))
    assert measured == pytest.approx(gain, rel=1e-9)


@pytest.mark.parametrize("driver, receiver", [(1e-6, 2e-4), (2e-4, 1e-6), (1e-4, 1e-4)])
def test_tian_needs_both_runs(driver, receiver):
    print(f"driver {driver:g} S, receiver {receiver:g} S")
    gain = poles(FREQUENCY, 300.0, 1e4)
    v_driver, v_receiver, i_probe = tian_runs(gain, driver, receiver)
    assert tian_loop_gain(v_driver, v_receiver, i_probe) == pytest.approx(gain, rel=1e-9)

    # Either ratio alone is off by the loading of the other side
    voltage_only = -v_driver / v_receiver
    current_only = (1 + i_probe) / -i_probe
    assert abs(voltage_only[0] / gain[0] - 1) > 0.005
    assert abs(current_only[0] / gain[0] - 1) > 0.005


def test_tian_swapped_sides_is_wrong():
    gain = poles(FREQUENCY, 2000.0, 1e3, 30e6)
    v_driver, v_receiver, i_probe = tian_runs(gain)
    swapped = tian_loop_gain(v_receiver, v_driver, i_probe)
    assert abs(swapped[0] / gain[0] - 1) > 0.5


def test_three_equal_poles():
    print("T = 4 / (1 + jf/1 MHz)^3")
    margins = stability_margins(FREQUENCY, poles(FREQUENCY, 4.0, POLE, POLE, POLE))
    unity = np.sqrt(4 ** (2 / 3) - 1)
    assert margins["crossover_hz"] == pytest.approx(unity * POLE, rel=2e-3)
    assert margins["pm_deg"] == pytest.approx(180 - 3 * np.degrees(np.arctan(unity)), abs=0.05)
    assert margins["pm_deg"] == pytest.approx(27.14, abs=0.05)
    assert margins["phase_crossover_hz"] == pytest.approx(np.sqrt(3) * POLE, rel=2e-3)
    assert margins["gain_margin_db"] == pytest.approx(20 * np.log10(2), abs=0.02)
    assert margins["crossings"] == 1
    assert margins["low_gain_db"] == pytest.approx(20 * np.log10(4), abs=1e-3)


def test_two_poles_at_sixty_degrees():
    print("dominant pole at 1 kHz, second pole placed for 60 degrees")
    second = 10e6
    gain_at_dc = brentq(lambda a: np.abs(poles(second * np.sqrt(3), a, 1e3, second)) - 1,
                        10.0, 1e6)
    gain = poles(FREQUENCY, gain_at_dc, 1e3, second)
    margins = stability_margins(FREQUENCY, gain)
    # Crossover where the second pole adds 60 degrees, the first one almost 90
    exact = 180 - np.degrees(np.arctan(np.sqrt(3) * second / 1e3) + np.arctan(np.sqrt(3)))
    assert margins["crossover_hz"] == pytest.approx(np.sqrt(3) * second, rel=2e-3)
    assert margins["pm_deg"] == pytest.approx(exact, abs=0.05)
    assert margins["gain_margin_db"] is None
    assert margins["phase_crossover_hz"] is None


def shaped(points_db, points_deg):
    """Loop gain with piecewise-linear magnitude (dB) and phase over log frequency."""
    log_f = np.log10(FREQUENCY)
    magnitude = np.interp(log_f, *zip(*points_db))
    phase = np.interp(log_f, *zip(*points_deg))
    return 10 ** (magnitude / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second", [(70.0, 40.0), (40.0, 70.0)])
def test_worst_of_two_unity_crossings(first, second):
    print(f"margins {first} and {second} degrees at 1 MHz and 100 MHz")
    # Magnitude crosses 0 dB downwards at 1 MHz and 100 MHz, with a bump above it between
    gain = shaped([(2, 60), (5, 20), (6, 0), (7, -10), (7.5, 10), (8, 0), (9, -20), (10, -40)],
                  [(2, 0), (5, -90), (6, first - 180), (7, -100), (8, second - 180),
                   (9, -250), (10, -300)])
    margins = stability_margins(FREQUENCY, gain)
    assert margins["crossings"] == 3
    assert margins["pm_deg"] == pytest.approx(min(first, second), abs=1e-6)
    worst_at = 1e6 if first < second else 1e8
    assert margins["crossover_hz"] == pytest.approx(worst_at, rel=1e-6)


@pytest.mark.parametrize("low, high", [(-12.0, -20.0), (-20.0, -12.0)])
def test_worst_of_two_phase_crossings(low, high):
    print(f"loop gain {low} dB and {high} dB where the phase passes -180 deg")
    gain = shaped([(2, 60), (6, 0), (7, low), (8, -8), (9, high), (10, -40)],
                  [(2, 0), (6, -90), (7, -180), (7.5, -150), (8, -120), (9, -180), (10, -250)])
    margins = stability_margins(FREQUENCY, gain)
    assert margins["gain_margin_db"] == pytest.approx(-max(low, high), abs=1e-6)
    worst_at = 1e7 if low > high else 1e9
    assert margins["phase_crossover_hz"] == pytest.approx(worst_at, rel=1e-6)


def test_positive_feedback_fails():
    gain = -poles(FREQUENCY, 100.0, 1e4)
    with pytest.raises(ValueError, match="not negative feedback"):
        stability_margins(FREQUENCY, gain)


def test_gain_below_unity_fails():
    with pytest.raises(ValueError, match="below unity"):
        stability_margins(FREQUENCY, poles(FREQUENCY, 0.5, 1e4))


def test_no_crossover_in_the_sweep_fails():
    with pytest.raises(ValueError, match="stays above unity"):
        stability_margins(FREQUENCY, poles(FREQUENCY, 1e9, 1e2))


@pytest.mark.parametrize("spoil", ["nan", "length", "order"])
def test_bad_traces_fail(spoil):
    frequency = FREQUENCY.copy()
    gain = poles(frequency, 100.0, 1e4)
    if spoil == "nan":
        gain[10] = np.nan
    elif spoil == "length":
        gain = gain[:-1]
    else:
        frequency[[10, 11]] = frequency[[11, 10]]
    with pytest.raises(ValueError):
        stability_margins(frequency, gain)
