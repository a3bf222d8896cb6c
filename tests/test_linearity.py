"""Tests for kedrin.measure.linearity."""

import numpy as np
import pytest

from kedrin.measure.linearity import WEIGHTS, code_levels, dnl_inl, steering, worst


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


# Superposition of cell currents

UNIT = 2e-6
LOAD = 100.0
GRID = np.linspace(-0.05, 0.3, 36)


def flat_cells(errors=None, leakage=0.0):
    """On and off tables of ideal cells, with errors in LSB added to chosen cells."""
    currents = UNIT * WEIGHTS.astype(float)
    for cell, error in (errors or {}).items():
        currents[cell] += UNIT * error
    on = np.tile(currents, (GRID.size, 1))
    off = np.full_like(on, leakage)
    return (GRID, on), (GRID, off)


def test_steering_sums_to_the_code():
    steer = steering()
    assert steer.shape == (1024, 25)
    assert np.array_equal(steer @ WEIGHTS, np.arange(1024))
    assert steer[0].sum() == 0 and steer[1023].sum() == 25
    assert list(np.flatnonzero(steer[128])) == [0]
    assert list(np.flatnonzero(steer[127])) == list(range(7, 25))
    assert list(np.flatnonzero(steer[8])) == [7]
    assert list(np.flatnonzero(steer[5])) == [22, 24]


def test_thermometer_cells_turn_on_in_order():
    steer = steering()
    codes = np.arange(1024)
    for cell in range(7):
        assert np.array_equal(steer[:, cell], (codes >= 128 * (cell + 1)).astype(int))
    for cell in range(15):
        assert np.array_equal(steer[:, 7 + cell], (codes % 128 >= 8 * (cell + 1)).astype(int))


def test_ideal_cells_are_linear():
    on, off = flat_cells()
    levels = code_levels(on, off, LOAD, steering())
    assert levels == pytest.approx(UNIT * np.arange(1024), rel=1e-12, abs=1e-18)


def test_msb_cell_error_gives_its_step():
    print("MSB cell 3 carries 128.5 LSB, so the 511 to 512 step is 1.5 LSB")
    on, off = flat_cells({3: 0.5})
    dnl, inl = dnl_inl(code_levels(on, off, LOAD, steering()))
    scale = 1023 / 1023.5
    assert dnl[511] == pytest.approx(1.5 * scale - 1, abs=1e-9)
    assert np.delete(dnl, 511) == pytest.approx(scale - 1, abs=1e-9)
    codes = np.arange(1024)
    assert inl == pytest.approx((codes + 0.5 * (codes >= 512)) * scale - codes, abs=1e-9)
    assert worst(dnl) == (pytest.approx(1.5 * scale - 1, abs=1e-9), 511)


def test_middle_cell_error_repeats_in_every_msb_block():
    print("middle cell 9 carries 7.7 LSB: steps into it are 0.7 LSB, steps out of it 1.3 LSB")
    on, off = flat_cells({9: -0.3})
    dnl, _ = dnl_inl(code_levels(on, off, LOAD, steering()))
    scale = 1023 / (1023 - 0.3)
    into = [128 * block + 23 for block in range(8)]
    out_of = [128 * block + 127 for block in range(7)]
    assert dnl[into] == pytest.approx(0.7 * scale - 1, abs=1e-9)
    assert dnl[out_of] == pytest.approx(1.3 * scale - 1, abs=1e-9)
    assert worst(dnl) == (pytest.approx(1.3 * scale - 1, abs=1e-9), 127)


def test_fifteen_unit_msb_cell():
    print("MSB cell 0 built from 15 units misses 8 LSB at code 128")
    on, off = flat_cells({0: -8.0})
    dnl, _ = dnl_inl(code_levels(on, off, LOAD, steering()))
    assert worst(dnl) == (pytest.approx(-7 * 1023 / 1015 - 1, abs=1e-9), 127)


def test_output_conductance_gives_the_known_bow():
    print("every LSB loses 1 % a volt, so I = c a / (1 + c b) with b = 2e-6")
    conductance = 0.01
    currents = UNIT * WEIGHTS * (1 - conductance * GRID[:, None])
    levels = code_levels((GRID, currents), (GRID, np.zeros_like(currents)), LOAD, steering())
    b = UNIT * conductance * LOAD
    codes = np.arange(1024)
    assert levels == pytest.approx(codes * UNIT / (1 + codes * b), rel=1e-10)
    _, inl = dnl_inl(levels)
    assert inl == pytest.approx(codes * b * (1023 - codes) / (1 + codes * b), abs=1e-9)
    value, code = worst(inl)
    assert value == pytest.approx(0.5227, abs=1e-4) and code in (511, 512)


def test_leakage_of_the_cells_steered_away():
    on, off = flat_cells(leakage=1e-9)
    levels = code_levels(on, off, LOAD, steering())
    assert levels[0] == pytest.approx(25e-9, rel=1e-9)
    assert levels[1023] == pytest.approx(1023 * UNIT, rel=1e-12)
    assert levels[128] == pytest.approx(128 * UNIT + 24e-9, rel=1e-12)


@pytest.mark.parametrize("errors, expected", [
    ([0.1, -0.4, 0.3], (-0.4, 1)),
    ([0.4, -0.1, -0.3], (0.4, 0)),
    ([-0.2, 0.1, 0.25], (0.25, 2)),
])
def test_worst_keeps_sign_and_place(errors, expected):
    assert worst(errors) == (pytest.approx(expected[0]), expected[1])


@pytest.mark.parametrize("errors", [[], [[0.1, 0.2]], [0.1, float("nan")], None])
def test_worst_of_garbled_errors_raises(errors):
    with pytest.raises((ValueError, TypeError)):
        worst(errors)


def garbled_tables(how):
    on, off = flat_cells()
    voltages, currents = on
    steer = steering()
    load = LOAD
    if how == "nan":
        currents = currents.copy()
        currents[3, 4] = np.nan
    elif how == "falling":
        voltages = voltages[::-1]
    elif how == "short":
        voltages, currents = voltages[:-1], currents
    elif how == "cells":
        currents = currents[:, :24]
    elif how == "narrow":
        voltages = np.linspace(0.0, 0.1, voltages.size)
    elif how == "steering":
        steer = steer * 2
    elif how == "load":
        load = 0.0
    elif how == "text":
        currents = currents.astype(str)
        currents[0, 0] = "x"
    elif how == "missing":
        return None, off, steer, load
    return (voltages, currents), off, steer, load


@pytest.mark.parametrize("how, message", [
    ("nan", "NaN"),
    ("falling", "do not rise"),
    ("short", "shape"),
    ("cells", "shape"),
    ("narrow", "leaves the on sweep"),
    ("steering", "0 or 1"),
    ("load", "positive"),
    ("text", "not voltages and currents"),
    ("missing", "not voltages and currents"),
])
def test_garbled_tables_raise(how, message):
    on, off, steer, load = garbled_tables(how)
    with pytest.raises(ValueError, match=message):
        code_levels(on, off, load, steer)


def test_unsettled_output_raises():
    on, off = flat_cells()
    with pytest.raises(ValueError, match="still moving"):
        code_levels(on, off, LOAD, steering(), iterations=1)
