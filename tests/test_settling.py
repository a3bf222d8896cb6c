"""Tests for kedrin.measure.settling."""

import numpy as np
import pytest

from kedrin.measure.settling import ramp_end, settling_time

STEP = 10e-9
STOP = 20e-6
T = np.arange(0.0, STOP + STEP / 2, STEP)
FINAL = 2e-3


def bumps(*shapes):
    """FINAL plus trapezoids (start, top start, top end, end, relative height)."""
    value = np.full_like(T, FINAL)
    for start, rise, fall, end, height in shapes:
        shape = np.interp(T, [start, rise, fall, end], [0.0, 1.0, 1.0, 0.0], left=0, right=0)
        value += FINAL * height * shape
    return value


def test_ramp_end_of_a_linear_ramp():
    for length in (1e-6, 2e-6):
        supply = np.clip(T / length, 0.0, 1.0) * 1.2
        assert ramp_end(T, supply) == pytest.approx(0.9999 * length, rel=1e-9)


def test_supply_that_never_ramps_fails():
    with pytest.raises(ValueError, match="does not ramp"):
        ramp_end(T, np.full_like(T, 1.2))
    with pytest.raises(ValueError, match="ends at"):
        ramp_end(T, np.zeros_like(T))


def test_exponential_settling():
    print("2 mA approached with a 0.5 us time constant from 1 us")
    tau = 0.5e-6
    value = FINAL * (1 - np.exp(-np.clip(T - 1e-6, 0.0, None) / tau))
    settle, final, movement = settling_time(T, value, 1e-6, STOP, 0.01, 2e-6)
    assert final == pytest.approx(FINAL, rel=1e-9)
    assert settle == pytest.approx(tau * np.log(100), abs=2e-9)
    assert movement < 1e-9


@pytest.mark.parametrize("height", [0.05, -0.05])
def test_last_exit_of_a_bump(height):
    print(f"a {100 * height:+.0f} % bump that falls back between 4.0 and 4.2 us")
    value = bumps((3e-6, 3.2e-6, 4e-6, 4.2e-6, height))
    settle, _, _ = settling_time(T, value, 1e-6, STOP, 0.01, 2e-6)
    assert settle == pytest.approx(4.16e-6 - 1e-6, abs=1e-12)


@pytest.mark.parametrize("early, late", [(0.20, 0.02), (0.02, 0.20)])
def test_late_bump_sets_the_time_whatever_its_size(early, late):
    print(f"bumps of {100 * early:.0f} % at 2 us and {100 * late:.0f} % at 6 us")
    value = bumps((2e-6, 2.1e-6, 2.2e-6, 2.3e-6, early), (6e-6, 6.1e-6, 6.2e-6, 6.3e-6, late))
    settle, _, _ = settling_time(T, value, 1e-6, STOP, 0.01, 2e-6)
    exit_time = 6.3e-6 - 0.1e-6 * 0.01 / late
    assert settle == pytest.approx(exit_time - 1e-6, abs=1e-12)


def test_start_moves_the_time():
    value = bumps((3e-6, 3.2e-6, 4e-6, 4.2e-6, 0.05))
    late, _, _ = settling_time(T, value, 2e-6, STOP, 0.01, 2e-6)
    assert late == pytest.approx(4.16e-6 - 2e-6, abs=1e-12)


def test_already_settled_is_zero():
    settle, _, _ = settling_time(T, bumps(), 1e-6, STOP, 0.01, 2e-6)
    assert settle == 0.0


@pytest.mark.parametrize("drift, moving", [(0.005, True), (0.001, False)])
def test_drift_over_the_last_window(drift, moving):
    print(f"a drift of {100 * drift:.1f} % over the last 2 us")
    value = FINAL * (1 + drift * np.clip((T - 18e-6) / 2e-6, 0.0, 1.0))
    settle, final, movement = settling_time(T, value, 1e-6, STOP, 0.01, 2e-6)
    assert movement == pytest.approx(drift / (1 + drift), rel=1e-6)
    assert (settle is None) == moving
    if not moving:
        assert settle == 0.0


def test_short_record_fails():
    short = T <= 15e-6
    with pytest.raises(ValueError, match="record spans"):
        settling_time(T[short], bumps()[short], 1e-6, STOP, 0.01, 2e-6)


def test_zero_final_value_fails():
    with pytest.raises(ValueError, match="final value is zero"):
        settling_time(T, np.zeros_like(T), 1e-6, STOP, 0.01, 2e-6)
