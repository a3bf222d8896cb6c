"""Sine bench stimulus and post-processing."""

import numpy as np
import pytest

from kedrin import sine
from kedrin.post import sine as post


def test_vector_file_matches_its_generator():
    with open(sine.VECTOR_FILE) as handle:
        committed = handle.read().splitlines()
    assert committed == sine.vector_lines()


def test_record_repeats_the_ideal_codes_after_settling():
    codes = sine.record_codes()
    ideal = post.ideal_codes(sine.SAMPLES, sine.CYCLES, sine.BITS)
    assert np.array_equal(codes[sine.SETTLING:sine.SETTLING + sine.SAMPLES], ideal)
    assert np.array_equal(codes[:sine.SETTLING], ideal[-sine.SETTLING:])
    assert codes.min() >= 0 and codes.max() <= 1023


def _square(times, level_first, vdd, stop):
    """Piecewise-linear logic waveform with 20 ps edges at the given times."""
    t, v = [0.0], [level_first]
    level = level_first
    for edge in times:
        t += [edge - 10e-12, edge + 10e-12]
        v += [level, vdd - level]
        level = vdd - level
    t.append(stop)
    v.append(level)
    return np.array(t), np.array(v)


def _timing(data_edges, vdd=1.2, stop=60e-9):
    """Clock falls at 10, 20, ... ns; every cell gets the same data edges."""
    falls = np.arange(10e-9, stop, 10e-9)
    clock_edges = np.sort(np.concatenate((falls, falls - 5e-9)))
    t = np.linspace(0.0, stop, 60001)
    timing = {"time": t}
    clock_t, clock_v = _square(clock_edges, 0.0, vdd, stop)
    for clock in post.CLOCKS:
        timing[clock] = np.interp(t, clock_t, clock_v)
    data_t, data_v = _square(data_edges, 0.0, vdd, stop)
    for cell in range(25):
        timing[f"t{cell}"] = np.interp(t, data_t, data_v)
    return timing


def test_master_margins_known_answer():
    # Data at 16 ns: 4 ns before the fall at 20 ns, 6 ns after the one at 10 ns
    setup, hold_time = post.master_margins(_timing([16e-9]), 1.2)
    assert setup == pytest.approx(4.0, abs=0.01)
    assert hold_time == pytest.approx(6.0, abs=0.01)


@pytest.mark.parametrize("edges", [[12e-9, 28.5e-9], [28.5e-9, 42e-9]])
def test_master_margins_take_the_smallest_in_any_order(edges):
    # 28.5 ns gives the smallest setup (1.5 ns); 12 ns or 42 ns the smallest hold (2 ns)
    setup, hold_time = post.master_margins(_timing(edges), 1.2)
    assert setup == pytest.approx(1.5, abs=0.01)
    assert hold_time == pytest.approx(2.0, abs=0.01)


def test_master_margins_fail_without_data_edges():
    with pytest.raises(ValueError, match="no data edge"):
        post.master_margins(_timing([]), 1.2)


def test_window_mean_of_a_known_waveform():
    t = np.linspace(0.0, sine.WINDOW_STOP + 5e-9, 20001)
    x = 2e-3 + 1e-3 * np.sin(2 * np.pi * t / (sine.WINDOW_STOP - sine.WINDOW_START))
    x[t < sine.WINDOW_START] = 9.0
    assert post.window_mean(t, x) == pytest.approx(2e-3 + 0.0, abs=2e-5)


def test_main_fails_on_a_missing_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="missing"):
        post.main()


def _margins(dip_sample):
    t = np.linspace(0.0, sine.WINDOW_STOP + 1e-9, 200001)
    margins = {"time": t}
    for index, device in enumerate(post.MARGIN_DEVICES):
        margins[f"{device}_vds"] = 0.3 + 0.01 * index + np.zeros_like(t)
        margins[f"{device}_vdss"] = 0.2 + np.zeros_like(t)

    # A dip before the window, and a glitch just after a clock edge, must not count
    margins["msb_source_vds"][t < sine.WINDOW_START] = 0.0
    edge = sine.WINDOW_START + sine.PERIOD * dip_sample
    glitch = (t > edge + 0.2e-9) & (t < edge + 1.0e-9)
    margins["msb_cascode_vds"][glitch] = 0.0

    # A settled dip lasting one whole sample must count
    settled = (t > edge) & (t < edge + sine.PERIOD)
    margins["mid_cascode_vds"][settled] = 0.25
    return margins


@pytest.mark.parametrize("dip_sample", [3, 100])
def test_saturation_margins_known_answer(dip_sample):
    result = post.saturation_margins(_margins(dip_sample))
    assert result["msb_source"] == pytest.approx(100.0)
    assert result["msb_cascode"] == pytest.approx(110.0)
    assert result["mid_source"] == pytest.approx(120.0)
    assert result["mid_cascode"] == pytest.approx(50.0)


def test_saturation_margins_fail_on_a_short_record():
    t = np.linspace(0.0, 10e-9, 11)
    margins = {"time": t}
    for device in post.MARGIN_DEVICES:
        margins[f"{device}_vds"] = np.ones_like(t)
        margins[f"{device}_vdss"] = np.zeros_like(t)
    with pytest.raises(ValueError, match="does not cover"):
        post.saturation_margins(margins)
