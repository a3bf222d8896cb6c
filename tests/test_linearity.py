"""Tests for kedrin.measure.linearity."""

import numpy as np
import pytest

from kedrin.measure.linearity import dnl_inl


def test_small_ramp_exact():
    dnl, inl = dnl_inl([0.0, 1.0, 3.0, 3.0])
    assert dnl == pytest.approx([0.0, 1.0, -1.0])
    assert inl == pytest.approx([0.0, 0.0, 1.0, 0.0])


def known_ramp(lsb=1.955e-6, offset=3e-6):
    """A 10-bit ramp with a 0.5 LSB step at code 512 and a 0.4 LSB bow."""
    codes = np.arange(1024)
    bow = 0.4 * 4 * codes * (1023 - codes) / 1023**2
    step = 0.5 * (codes >= 512) - 0.5 * codes / 1023
    inl = bow + step
    return offset + lsb * (codes + inl), inl


def test_step_and_bow():
    print("10-bit ramp, 0.5 LSB step at code 512, 0.4 LSB bow")
    levels, expected_inl = known_ramp()
    dnl, inl = dnl_inl(levels)
    assert dnl.shape == (1023,) and inl.shape == (1024,)
    assert inl == pytest.approx(expected_inl, abs=1e-9)
    assert dnl == pytest.approx(np.diff(expected_inl), abs=1e-9)
    assert dnl[511] == pytest.approx(0.5, abs=0.003)
    assert np.max(np.abs(np.delete(dnl, 511))) < 0.003
    assert inl[0] == 0.0 and inl[-1] == pytest.approx(0.0, abs=1e-12)
    assert inl[512] == pytest.approx(0.4 + 0.5 - 0.5 * 512 / 1023, abs=1e-3)


def test_falling_output_gives_same_linearity():
    levels, expected_inl = known_ramp(lsb=-1.955e-6, offset=2e-3)
    dnl, inl = dnl_inl(levels)
    assert inl == pytest.approx(expected_inl, abs=1e-9)
    assert dnl[511] == pytest.approx(0.5, abs=0.003)


def test_gain_and_offset_do_not_matter():
    ramp = np.arange(256, dtype=float)
    dnl, inl = dnl_inl(5.0 + 0.25 * ramp)
    assert np.max(np.abs(dnl)) < 1e-12
    assert np.max(np.abs(inl)) < 1e-12


@pytest.mark.parametrize("levels, message", [
    ([], "2\\^N"),
    ([0.0, 1.0], "2\\^N"),
    ([0.0, 1.0, 2.0, 3.0, 4.0], "2\\^N"),
    ([0.0, 1.0, float("nan"), 3.0], "NaN"),
    ([1.0, 2.0, 0.0, 1.0], "no LSB"),
    ([[0.0, 1.0], [2.0, 3.0]], "flat"),
    (["a", "b", "c", "d"], "not numbers"),
    (None, "flat|not numbers"),
])
def test_garbled_levels_raise(levels, message):
    with pytest.raises(ValueError, match=message):
        dnl_inl(levels)
