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


def _sine_run(delay, spur_dbc, points_per_sample=40):
    """Output currents of an ideal DAC playing the record codes, with a bin-33 spur on IOUTA.

    IOUTB carries the code, so the differential output is inverted.
    """
    codes = sine.record_codes()
    fraction = np.linspace(0.0, 1.0, points_per_sample)
    t = (sine.FIRST_OUTPUT + delay + (np.arange(codes.size)[:, None] + fraction) * sine.PERIOD).ravel()
    step = 2e-3 / 1023
    ib = np.repeat(step * codes, points_per_sample).astype(float)
    ia = 2e-3 - ib

    # Scale the spur to the differential fundamental, whose codes swing twice one output
    held_t, held_x = post.hold(post.ideal_codes(sine.SAMPLES, sine.CYCLES, sine.BITS), sine.PERIOD)
    ideal = post.coherent(held_t, held_x, 0.0, sine.PERIOD)
    fundamental = 2 * 2 * step * abs(ideal["amplitude"][sine.CYCLES])
    record = sine.WINDOW_STOP - sine.WINDOW_START
    angle = 2 * np.pi * 33 * (t - sine.WINDOW_START) / record + 0.6
    ia += fundamental * 10 ** (spur_dbc / 20) * np.sin(angle)
    return {"time": t, "ia": ia, "ib": ib}


def test_spectrum_figures_separate_the_own_spur():
    print("ideal DAC 0.23 ns late, bin 33 at -80 dBc on IOUTA")
    data = _sine_run(0.23e-9, -80.0)
    differential, single, ideal = post.spectrum_figures(data)
    print(f"sfdr {differential['sfdr_dbc']:.2f} dBc, ideal {ideal['sfdr_dbc']:.2f} dBc, "
          f"hd3 {differential['hd3_dbc']:.2f} dBc, ideal {ideal['hd3_dbc']:.2f} dBc, "
          f"own spur {differential['own_spur_dbc']:.2f} dBc at bin {differential['own_spur_bin']}")
    assert differential["own_spur_dbc"] == pytest.approx(-80.0, abs=0.1)
    assert differential["own_spur_bin"] == 33
    assert differential["hd3_dbc"] == pytest.approx(ideal["hd3_dbc"], abs=0.01)
    assert ideal["hd3_dbc"] == pytest.approx(10 * np.log10(ideal["spectrum"][21] / ideal["spectrum"][7]))

    # Check the figures printed before are those of the plain spectra
    direct = post.coherent(data["time"], data["ia"] - data["ib"], sine.WINDOW_START, sine.PERIOD,
                           samples=sine.SAMPLES, cycles=sine.CYCLES)
    assert differential["sfdr_dbc"] == direct["sfdr_dbc"]
    assert differential["hd2_dbc"] == direct["hd2_dbc"]
    assert ideal["sfdr_dbc"] == pytest.approx(71.04, abs=0.01)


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


def test_main_prints_the_spectrum_figures(tmp_path, monkeypatch, capsys):
    data = _sine_run(0.23e-9, -80.0)
    for name in ("idda", "iddd"):
        data[name] = np.full_like(data["time"], -1e-3)
    for name in ("vdda", "vddd"):
        data[name] = np.full_like(data["time"], 1.2)
    files = {post.OUTPUT_FILE: data, post.TIMING_FILE: _timing([16e-9]), post.MARGIN_FILE: _margins(3)}
    monkeypatch.setattr(post, "read_wrdata", lambda path, names: files[path.split("/")[-1]])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.main()

    # Read back every name = number line
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            printed[name] = float(value)
    print(sorted(printed))
    for name in ("sfdr_dbc", "sndr_db", "hd2_dbc", "hd2_se_dbc", "sfdr_se_dbc", "sfdr_ideal_dbc",
                 "hd3_dbc", "hd3_ideal_dbc", "own_spur_dbc", "own_spur_bin"):
        assert name in printed
    assert printed["own_spur_dbc"] == pytest.approx(-80.0, abs=0.1)
    assert printed["own_spur_bin"] == 33
    assert printed["sfdr_ideal_dbc"] == pytest.approx(71.04, abs=0.01)
    assert printed["hd3_ideal_dbc"] == pytest.approx(-87.43, abs=0.01)
    assert printed["power_mw"] == pytest.approx(2.4, abs=1e-3)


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
