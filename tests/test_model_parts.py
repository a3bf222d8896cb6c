"""Distortion of parts: cell errors in the model, statistics, draws and the records."""

import json
import os

import numpy as np
import pytest

from kedrin.measure.spectrum import fourier_bins, hold, ideal_codes
from kedrin.model import parts
from kedrin.model.dac import (
    CELLS, EDGE_ERRORS, SEGMENTS, CellErrors, ModelError, Parameters, Transition, output_spectra, power,
    thermometer)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ARRAY = os.path.join(ROOT, "cells", "kd_array.sp")
PERIOD = 5e-9
FULL_SCALE = 2e-3
CYCLES = 7
LENGTH = 128 * PERIOD
POINTS = 1000
SHAPE = {"edge": 30e-12, "return_time": 40e-12, "on_delay": 1.2e-9, "off_delay": 1.25e-9, "skew": 5e-12}
GM_OVER_ID = {segment: 8.0 for segment in SEGMENTS}
TABLE = {corner: {segment: (2.25 * np.eye(4)).tolist() for segment in SEGMENTS} for corner in ("tt", "ss_hot")}


def sine_codes():
    return ideal_codes(128, CYCLES, 10)


def ideal(**changes):
    parameters = Parameters.ideal(FULL_SCALE, PERIOD)
    for segment, transition in parameters.transitions.items():
        parameters.transitions[segment] = Transition(**{**transition.__dict__, **changes})
    return parameters


def spectra(parameters, errors=None, points=POINTS):
    return output_spectra(sine_codes(), PERIOD, parameters, points, noise=False, errors=errors)


def figures(parameters, errors=None):
    return parts.record_figures(spectra(parameters, errors), CYCLES, 64)


def difference(changed, base):
    return changed["a"] - changed["b"] - base["a"] + base["b"]


def test_zero_errors_give_exactly_the_nominal_spectra():
    print("parts: zero cell errors against no errors")
    parameters = ideal(**SHAPE)
    parameters.noise = (np.array([1.0, 1e9]), np.array([1e-11, 1e-11]))
    nominal = output_spectra(sine_codes(), PERIOD, parameters, 200, seed=4)
    zero = output_spectra(sine_codes(), PERIOD, parameters, 200, seed=4, errors=CellErrors())
    for side in ("a", "b"):
        assert np.array_equal(zero[side], nominal[side])


@pytest.mark.parametrize("error", [0.01, -0.01])
def test_one_msb_cell_current_error_gives_the_static_levels_spectrum(error):
    print(f"parts: MSB cell 2 with a current error of {error}")
    currents = np.zeros(CELLS)
    currents[2] = error
    found = figures(ideal(), CellErrors(current=currents))

    # Hold the differential levels of the weighted codes
    parameters = ideal()
    levels = (parameters.cell_currents * (1 + currents)) @ (2 * thermometer(sine_codes()) - 1)
    t, x = hold(levels, PERIOD)
    level = power(fourier_bins(t, x, 0.0, LENGTH, range(65)), 64)
    assert found[0] == pytest.approx(10 * np.log10(level[2 * CYCLES] / level[CYCLES]), abs=0.01)
    assert found[1] == pytest.approx(10 * np.log10(level[3 * CYCLES] / level[CYCLES]), abs=0.01)
    assert -75 < found[0] < -60

    # Twice the error gives twice the spur
    doubled = figures(ideal(), CellErrors(current=2 * currents))
    assert doubled[0] - found[0] == pytest.approx(20 * np.log10(2), abs=0.05)
    nominal = spectra(ideal())
    spur = [abs(difference(spectra(ideal(), CellErrors(current=scale * currents)), nominal)[2 * CYCLES])
            for scale in (1, 2)]
    assert 20 * np.log10(spur[1] / spur[0]) == pytest.approx(20 * np.log10(2), abs=0.001)


def test_equal_on_and_off_delay_errors_are_a_pure_delay():
    print("parts: 3.3 ps more on and off delay in every cell")
    delay = 3.3e-12
    base = spectra(ideal(**SHAPE))
    errors = CellErrors(**{edge: np.full(CELLS, delay) for edge in EDGE_ERRORS})
    late = spectra(ideal(**SHAPE), errors)
    before = parts.record_figures(base, CYCLES, 64)
    after = parts.record_figures(late, CYCLES, 64)
    assert np.allclose(after, before, atol=0.001)
    assert before[0] < -70
    turn = np.angle((late["a"] - late["b"])[CYCLES] / (base["a"] - base["b"])[CYCLES])
    assert turn == pytest.approx(-2 * np.pi * CYCLES / LENGTH * delay, rel=1e-3)


def skewed(to_a, to_b):
    """Errors that skew every cell's turn to IOUTA and its turn to IOUTB about each turn's mean."""
    return CellErrors(a_on=np.full(CELLS, to_a / 2), b_off=np.full(CELLS, -to_a / 2),
                      a_off=np.full(CELLS, to_b / 2), b_on=np.full(CELLS, -to_b / 2))


def test_skew_errors_act_through_the_part_common_to_both_turns():
    """A turn to IOUTA with skew s returns s I to IOUTA, a turn to IOUTB returns -s I to IOUTB.

    The held charge thus adds s I to A - B at every turn of either direction.
    A skew error common to both turns follows the size of each step and makes
    even harmonics, while errors of opposite sign follow its sign, like the
    signal's own slope, and make odd ones.
    """
    print("parts: skew errors of 2 ps, equal and of opposite sign on the two turns")
    skew = 2e-12
    parameters = ideal(**SHAPE)
    base = spectra(parameters)
    states = thermometer(sine_codes())
    change = states - np.roll(states, 1, axis=1)
    times = PERIOD * np.arange(128) + (SHAPE["on_delay"] + SHAPE["off_delay"]) / 2

    def expected(steps, harmonic):
        turn = np.exp(-2j * np.pi * harmonic * times / LENGTH)
        return np.sum(parameters.cell_currents[:, None] * skew * steps * turn) / LENGTH

    equal = difference(spectra(parameters, skewed(skew, skew)), base)
    opposite = difference(spectra(parameters, skewed(skew, -skew)), base)
    for found, reference in ((equal[2 * CYCLES], expected(np.abs(change), 2 * CYCLES)),
                             (opposite[CYCLES], expected(change, CYCLES)),
                             (opposite[3 * CYCLES], expected(change, 3 * CYCLES))):
        assert abs(found) == pytest.approx(abs(reference), rel=1e-3)
        assert abs(np.angle(found / reference)) < np.radians(1)
    assert abs(opposite[2 * CYCLES]) < 1e-3 * abs(equal[2 * CYCLES])
    assert abs(equal[CYCLES]) < 1e-3 * abs(opposite[CYCLES])

    # Only the common part moves the differential HD2
    nominal = figures(parameters)[0]
    moved = figures(parameters, skewed(skew, skew))[0]
    kept = figures(parameters, skewed(skew, -skew))[0]
    assert moved - nominal > 2
    assert abs(kept - nominal) < 0.01


def test_cell_errors_of_the_wrong_size_or_leaving_the_sample_fail():
    with pytest.raises(ModelError, match="current must be 25"):
        CellErrors(current=np.zeros(24))
    with pytest.raises(ModelError, match="a_on must be 25"):
        CellErrors(a_on=np.full(CELLS, np.nan))
    late = np.zeros(CELLS)
    late[5] = 3.9e-9
    with pytest.raises(ModelError, match="cell 5: its errors move a ramp out of its own sample"):
        spectra(ideal(), CellErrors(b_on=late), points=100)


@pytest.mark.parametrize("order", ["rising", "falling", "shuffled"])
def test_statistics_pick_median_95th_and_worst(order):
    values = np.arange(1000, dtype=float) * 0.01 - 90
    values = {"rising": values, "falling": values[::-1],
              "shuffled": np.random.default_rng(3).permutation(values)}[order]

    # HD2 and HD3: 950 parts at -80.51 dBc or under, the worst the highest
    median, level, worst = parts.statistics(values, higher_is_better=False)
    assert median == pytest.approx(-85.005)
    assert level == pytest.approx(-80.51)
    assert worst == pytest.approx(-80.01)
    assert np.mean(values <= level) >= 0.95 > np.mean(values < level)

    # SFDR: 950 parts at 80.51 dBc or over, the worst the lowest
    median, level, worst = parts.statistics(-values, higher_is_better=True)
    assert median == pytest.approx(85.005)
    assert level == pytest.approx(80.51)
    assert worst == pytest.approx(80.01)
    assert np.mean(-values >= level) >= 0.95 > np.mean(-values > level)


def test_statistics_of_few_parts_and_bad_values():
    assert parts.statistics([3.0, 1.0, 2.0], False) == (2.0, 3.0, 3.0)
    assert parts.statistics([3.0, 1.0, 2.0], True) == (2.0, 1.0, 1.0)
    with pytest.raises(parts.PartsError):
        parts.statistics([], False)
    with pytest.raises(parts.PartsError):
        parts.statistics([1.0, np.nan], True)


def record(corner="tt", seed=1):
    sigmas = [np.full(16, 0.0025)] * 7 + [np.full(1, 0.0025)] * 18
    return parts.Record(ideal(**SHAPE), corner, sigmas, parts.timing_factors(corner, TABLE), seed, points=100)


def test_draws_depend_on_seed_corner_and_sample_only():
    print("parts: draws of sample 5 alone and among others")
    sigmas = [np.full(16, 0.0025)] * 7 + [np.full(1, 0.0025)] * 18
    timing = parts.timing_factors("tt", TABLE)
    alone = parts.draw(sigmas, timing, 1, "tt", 5)
    among = {index: parts.draw(sigmas, timing, 1, "tt", index) for index in (7, 5, 0)}
    assert all(np.array_equal(alone[name], among[5][name]) for name in alone)
    for other in (parts.draw(sigmas, timing, 2, "tt", 5), parts.draw(sigmas, timing, 1, "ss_hot", 5),
                  parts.draw(sigmas, timing, 1, "tt", 6)):
        assert not np.any(alone["current"] == other["current"])
    assert np.std(alone["edges"]) == pytest.approx(1.5e-12, rel=0.5)


def test_same_seed_gives_the_same_parts_with_one_and_two_workers():
    print("parts: six samples with 1 and with 2 workers")
    one = parts.run(record(), range(6), 1)
    two = parts.run(record(), range(6), 2)
    assert one.shape == (6, len(parts.VARIANTS), len(parts.FIGURES))
    assert np.array_equal(one, two)
    assert np.array_equal(parts.run(record(), [4], 1)[0], one[4])
    with pytest.raises(parts.PartsError, match="from 1 to 4"):
        parts.run(record(), range(6), 5)


def test_zero_sigmas_give_the_nominal_figures():
    quiet = record()
    quiet.sigmas = [np.zeros(s.size) for s in quiet.sigmas]
    quiet.timing = {segment: np.zeros((4, 4)) for segment in SEGMENTS}
    rows = parts.run(quiet, range(2), 1)
    assert np.allclose(rows, quiet.figures(quiet.nominal), atol=1e-6)


def test_timing_table_missing_a_segment_or_corner_fails():
    table = {"tt": {segment: np.eye(4).tolist() for segment in SEGMENTS if segment != "lsb2"}}
    with pytest.raises(parts.PartsError, match="tt has no lsb2"):
        parts.timing_factors("tt", table)
    with pytest.raises(parts.PartsError, match="no corner ff_cold"):
        parts.timing_factors("ff_cold", table)
    table["tt"]["lsb2"] = np.eye(3).tolist()
    with pytest.raises(parts.PartsError, match="lsb2: expected a symmetric 4 by 4"):
        parts.timing_factors("tt", table)
    table["tt"]["lsb2"] = (-np.eye(4)).tolist()
    with pytest.raises(parts.PartsError, match="not positive definite"):
        parts.timing_factors("tt", table)
    for corner in parts.TIMING_COVARIANCE_PS2:
        assert parts.timing_factors(corner)["msb"].shape == (4, 4)


def test_drawn_edges_follow_the_covariance():
    print("parts: 4000 draws of correlated edges")
    covariance = np.array([[4.0, 3.0, 0.0, 0.0], [3.0, 4.0, 0.0, 0.0], [0.0, 0.0, 1.0, -0.5], [0.0, 0.0, -0.5, 1.0]])
    timing = parts.timing_factors("tt", {"tt": {segment: covariance.tolist() for segment in SEGMENTS}})
    sigmas = [np.zeros(16)] * 7 + [np.zeros(1)] * 18
    edges = np.concatenate([parts.draw(sigmas, timing, 1, "tt", index)["edges"] for index in range(160)]) * 1e12
    assert np.cov(edges, rowvar=False) == pytest.approx(covariance, abs=0.35)


def test_variants_split_each_turn_into_skew_and_delay():
    edges = np.tile([3.0, 1.0, -2.0, 4.0], (CELLS, 1)) * 1e-12
    drawn = {"current": np.full(CELLS, 1e-3), "edges": edges}
    skew, delay, whole = (parts.variant_errors(drawn, name) for name in ("skew", "delay", "all"))
    for name in EDGE_ERRORS:
        assert np.allclose(getattr(skew, name) + getattr(delay, name), getattr(whole, name))
    assert np.allclose(skew.a_on - skew.b_off, 2e-12) and np.allclose(skew.a_off - skew.b_on, -6e-12)
    assert np.allclose(delay.a_on, 2e-12) and np.allclose(delay.b_on, 1e-12)
    assert np.all(skew.current == 0) and np.allclose(parts.variant_errors(drawn, "current").current, 1e-3)


def parameter_file(folder):
    record = {"cell_currents": list(Parameters.ideal().cell_currents),
              "transitions": {segment: {"on_delay": 1e-9, "off_delay": 1e-9, "skew": 1e-12, "edge": 30e-12,
                                        "return_time": 40e-12} for segment in ("msb", "mid", "lsb4", "lsb1")},
              "admittance": {"codes": [0, 512, 1023], "volts": [0, 0.1, 0.25], "frequencies": [1, 1e7, 3e7],
                             "real": np.full((3, 3, 3), 1e-5).tolist(),
                             "imag": (np.array([1, 1e7, 3e7])[:, None, None] * 2 * np.pi * 0.5e-12
                                      * np.array([1.0, 1.5, 2.0])[None, :, None] * np.ones((3, 3, 3))).tolist()},
              "noise": {"frequencies": [1e3, 1e8], "current_density": [1e-11, 1e-11]},
              "gm_over_id": GM_OVER_ID,
              "transfer": {segment: 150e-12 for segment in ("msb", "mid", "lsb4", "lsb1")}}
    folder.mkdir()
    path = folder / "model_parameters.json"
    path.write_text(json.dumps(record))
    return str(path)


def test_mismatch_record_runs_on_a_parameter_file(tmp_path, capsys):
    path = parameter_file(tmp_path / "tt")
    results = parts.mismatch([path], ARRAY, samples=4, jobs=2, points=100, check_samples=2)
    assert results["tt"].shape == (4, 4, 4)
    output = capsys.readouterr().out
    assert "95 % of parts stay under for HD2" in output and "95 % of parts exceed for SFDR" in output
    assert "against the full computation" in output and "is set by" in output


def test_missing_parameter_file_fails(tmp_path):
    path = str(tmp_path / "tt" / "model_parameters.json")
    for command in (["mismatch", path], ["twotone", path]):
        with pytest.raises(ModelError, match="missing: run the model bench"):
            parts.main(command)


def test_corner_outside_the_timing_table_fails(tmp_path):
    path = parameter_file(tmp_path / "ss_cold")
    with pytest.raises(parts.PartsError, match="no corner ss_cold"):
        parts.main(["mismatch", path, "--samples", "2", "--points", "100"])


def test_two_tone_codes_and_products():
    codes = parts.two_tone_codes()
    assert codes.min() >= 0 and codes.max() <= 1023
    level = power(np.fft.rfft(codes - codes.mean()) / codes.size, 64)
    assert level[8] == pytest.approx(level[9], rel=1e-3)
    assert 10 * np.log10(2 * level[8]) == pytest.approx(20 * np.log10(1023 / 4), abs=0.01)

    # Known levels: one tone at 1, products at -70 and -80 dBc, a spur at -60 dBc
    level = np.full(65, 1e-12)
    level[8], level[9], level[7], level[10], level[40] = 1.0, 1.0, 1e-7, 1e-8, 1e-6
    found = parts.two_tone_figures(level)
    assert found["im3_low_dbc"] == pytest.approx(-70)
    assert found["im3_high_dbc"] == pytest.approx(-80)
    assert (found["spur_dbc"], found["spur_bin"]) == (pytest.approx(-60), 40)


def test_two_tone_of_the_ideal_model_is_its_held_codes(tmp_path, capsys):
    print("parts: two tones on an ideal DAC against the held codes")
    codes = parts.two_tone_codes()
    found = output_spectra(codes, PERIOD, ideal(), POINTS, noise=False)
    model = parts.two_tone_figures(power(found["a"] - found["b"], 64))
    t, x = hold(codes, PERIOD)
    held = parts.two_tone_figures(power(fourier_bins(t, x, 0.0, LENGTH, range(65)), 64))
    for name in ("im3_low_dbc", "im3_high_dbc", "spur_dbc"):
        assert model[name] == pytest.approx(held[name], abs=0.01)
    path = parameter_file(tmp_path / "tt")
    results = parts.two_tone([path], points=100)
    assert set(results) == {"ideal", "tt"}
    assert "IM3 at bin 7" in capsys.readouterr().out


def test_timing_table_scales_the_msb_matrix_by_each_segment_own_variance(monkeypatch):
    print("parts: lags of known spread behind MSB cell 0, whose own variance is taken out")
    msb = np.array([[4.0, 3.0, 3.0, 3.0], [3.0, 4.0, 3.0, 3.0], [3.0, 3.0, 4.0, 3.0], [3.0, 3.0, 3.0, 4.0]])
    monkeypatch.setattr(parts, "timing_record", lambda folder, corner, samples: msb)

    # The MSB turn delay's own variance is 3.5 ps^2 in both directions; the lags add it
    generator = np.random.default_rng(5)
    own = {"mid": 10.5, "lsb4": 31.5, "lsb1": 3.5}
    rows = []
    for _ in range(4000):
        row = {}
        for segment, variance in own.items():
            for direction in ("up", "down"):
                row[(segment, direction)] = generator.normal(0.0, np.sqrt(variance + 3.5))
        rows.append(row)
    monkeypatch.setattr(parts, "steps_lags", lambda folder, corner, samples: rows)
    table = parts.timing_table("skew", "steps", "tt", 30, 4000)
    assert np.array_equal(table["msb"], msb)
    for segment, variance in own.items():
        assert table[segment] == pytest.approx(msb * variance / 3.5, rel=0.08)
    assert np.allclose(table["lsb2"], 0.5 * (table["lsb4"] + table["lsb1"]))
