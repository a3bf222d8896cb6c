"""Tests for kedrin.measure.edges."""

import numpy as np
import pytest

from kedrin.measure.edges import crossings, pair_skew, worst

VDD = 1.2
LEVEL = VDD / 2
EDGE = 50e-12


def ramp(t, start, rising):
    """A 50 ps linear edge between the rails that starts at start."""
    fraction = np.clip((t - start) / EDGE, 0.0, 1.0)
    return VDD * (fraction if rising else 1.0 - fraction)


def gate_pair(true_skews, period=5e-9, step=7e-12):
    """True and complement gates with a given skew at each data edge."""
    t = np.arange(0.0, period * (len(true_skews) + 1), step)
    v_true = np.zeros_like(t)
    v_comp = np.full_like(t, VDD)
    rising = True
    for index, skew in enumerate(true_skews):
        middle = period * (index + 1)
        true_now = ramp(t, middle - EDGE / 2, rising)
        comp_now = ramp(t, middle - skew - EDGE / 2, not rising)
        after = t >= middle - period / 2
        v_true = np.where(after, true_now, v_true)
        v_comp = np.where(after, comp_now, v_comp)
        rising = not rising
    return t, v_true, v_comp


def test_crossings_interpolate_between_points():
    print("crossings of a coarse sine")
    t = np.linspace(0.0, 1.0, 1001)
    v = np.sin(2 * np.pi * 2 * t + 0.3)
    rises = crossings(t, v, 0.0, "rise")
    falls = crossings(t, v, 0.0, "fall")
    both = crossings(t, v, 0.0, "both")
    expected_rise = (np.arange(1, 3) - 0.3 / (2 * np.pi)) / 2
    expected_fall = (np.arange(0, 2) + 0.5 - 0.3 / (2 * np.pi)) / 2
    assert rises == pytest.approx(expected_rise, abs=1e-6)
    assert falls == pytest.approx(expected_fall, abs=1e-6)
    assert both == pytest.approx(np.sort(np.concatenate([rises, falls])))


def test_crossings_of_a_flat_line_are_empty():
    assert crossings([0.0, 1.0, 2.0], [0.1, 0.1, 0.1], 0.5).size == 0


def test_pair_skew_keeps_sign_of_each_edge():
    print("skew +3 ps on the rising data edge, -4 ps on the falling one")
    t, v_true, v_comp = gate_pair([3e-12, -4e-12])
    pairs = pair_skew(t, v_true, v_comp, LEVEL)
    assert len(pairs) == 2
    times = [time for time, _ in pairs]
    skews = [skew for _, skew in pairs]
    assert times == pytest.approx([5e-9, 10e-9], abs=1e-15)
    assert skews == pytest.approx([3e-12, -4e-12], abs=1e-15)


def test_pair_skew_swapped_gates_flip_the_sign():
    t, v_true, v_comp = gate_pair([3e-12, -4e-12])
    skews = [skew for _, skew in pair_skew(t, v_comp, v_true, LEVEL)]
    assert skews == pytest.approx([-3e-12, 4e-12], abs=1e-15)


def test_pair_skew_other_order_of_signs():
    t, v_true, v_comp = gate_pair([-4e-12, 3e-12, 2e-12])
    skews = [skew for _, skew in pair_skew(t, v_true, v_comp, LEVEL)]
    assert skews == pytest.approx([-4e-12, 3e-12, 2e-12], abs=1e-15)


def test_pair_skew_rejects_missing_complement_edge():
    t, v_true, _ = gate_pair([3e-12, -4e-12, 1e-12, 2e-12])
    # Drop the complement's edges at 10 ns and 15 ns
    v_comp = np.where(t < 12.5e-9, ramp(t, 5e-9 - EDGE / 2, False),
                      ramp(t, 20e-9 - EDGE / 2, True))
    with pytest.raises(ValueError, match="edge is missing"):
        pair_skew(t, v_true, v_comp, LEVEL)


def test_pair_skew_rejects_still_gates():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError, match="never crosses"):
        pair_skew(t, np.zeros_like(t), np.full_like(t, VDD), LEVEL)
    t, v_true, _ = gate_pair([1e-12])
    with pytest.raises(ValueError, match="no falling"):
        pair_skew(t, v_true, np.zeros_like(t), LEVEL)


def test_worst_keeps_sign_in_either_order():
    assert worst([3e-12, -4e-12]) == -4e-12
    assert worst([-4e-12, 3e-12]) == -4e-12
    assert worst([4e-12, -3e-12]) == 4e-12
    assert worst([-3e-12, 4e-12]) == 4e-12
    assert worst([2.0]) == 2.0


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [[1.0, 2.0]], ["x"], None])
def test_worst_rejects_bad_input(values):
    with pytest.raises(ValueError):
        worst(values)


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0], [1.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0]),
    ([[0.0, 1.0]], [[0.0, 1.0]]),
])
def test_crossings_reject_garbled_waveform(t, v):
    with pytest.raises(ValueError):
        crossings(t, v, 0.5)


def test_crossings_reject_bad_direction():
    with pytest.raises(ValueError, match="direction"):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")
