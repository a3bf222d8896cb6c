"""Tests for the sine records against the model."""

import numpy as np
import pytest

from kedrin import sine, sine_records
from kedrin.measure.linearity import steering
from kedrin.measure.spectrum import ideal_codes
from kedrin.model.dac import TOP, WEIGHTS, Parameters
from kedrin.model.records import tone_result
from kedrin.post.sine import OUTPUT_COLUMNS, OUTPUT_FILE
from tests.wrdata_files import write_wrdata

LSB = 2e-3 / TOP


def cell_errors(seed, scale=2e-3):
    return np.random.default_rng(seed).normal(0.0, scale, WEIGHTS.size)


def run_wave(errors, delay=0.3e-9, edge=40e-12, glitch=0.0):
    """Both output currents of a DAC with the given cell errors playing the sine record."""
    currents = LSB * WEIGHTS * (1 + errors)
    states = steering()[sine.record_codes()].astype(float)
    level_a, level_b = states @ currents, (1 - states) @ currents
    starts = sine.FIRST_OUTPUT + sine.PERIOD * np.arange(level_a.size) + delay
    t = np.concatenate([[0.0], np.ravel(np.column_stack([starts, starts + edge, starts + 3 * edge]))])
    previous_a, previous_b = np.r_[level_a[0], level_a[:-1]], np.r_[level_b[0], level_b[:-1]]
    bump = glitch * LSB
    wave_a = np.concatenate([[level_a[0]], np.ravel(np.column_stack([previous_a, level_a + bump, level_a]))])
    wave_b = np.concatenate([[level_b[0]], np.ravel(np.column_stack([previous_b, level_b + bump, level_b]))])
    end = sine.WINDOW_STOP + 2 * sine.PERIOD
    t, wave_a, wave_b = np.r_[t, end], np.r_[wave_a, wave_a[-1]], np.r_[wave_b, wave_b[-1]]
    supply = np.full(t.size, 1.2)
    return {"time": t, "ia": wave_a, "ib": wave_b, "idda": -wave_a - wave_b, "iddd": 0 * t,
            "vdda": supply, "vddd": supply}


def write_run(folder, errors, **options):
    folder.mkdir(parents=True)
    write_wrdata(folder / OUTPUT_FILE, run_wave(errors, **options), OUTPUT_COLUMNS)


def test_fit_recovers_known_cell_currents():
    print("fit 25 cell currents from 2 x 128 settled levels")
    codes = ideal_codes(sine.SAMPLES, sine.CYCLES, sine.BITS)
    currents = LSB * WEIGHTS * (1 + cell_errors(3))
    states = steering()[codes].astype(float)
    fitted, residual = sine_records.fit_cells(states @ currents, (1 - states) @ currents, codes)
    assert np.allclose(fitted, currents, rtol=1e-9, atol=1e-15)
    assert np.max(np.abs(residual)) < 1e-15


def test_fit_refuses_codes_that_do_not_set_every_cell_apart():
    codes = np.full(sine.SAMPLES, 300)
    levels = np.ones(sine.SAMPLES)
    with pytest.raises(sine_records.RecordError, match="every cell"):
        sine_records.fit_cells(levels, levels, codes)


def test_settled_levels_skip_the_switching_glitch():
    print("a 30 LSB glitch at each step must not reach the settled levels")
    errors = cell_errors(5)
    wave = run_wave(errors, glitch=30.0)
    level_a, level_b = sine_records.settled_levels(wave)
    states = steering()[ideal_codes(sine.SAMPLES, sine.CYCLES, sine.BITS)].astype(float)
    currents = LSB * WEIGHTS * (1 + errors)
    assert np.allclose(level_a, states @ currents, atol=1e-12)
    assert np.allclose(level_b, (1 - states) @ currents, atol=1e-12)


@pytest.mark.parametrize("second, third", [(-60.0, -70.0), (-70.0, -60.0)])
def test_tone_result_folds_harmonics(second, third):
    print(f"45 cycles of 128: HD2 folds to bin 38 at {second} dBc, HD3 to bin 7 at {third} dBc")
    level = np.full(65, 1e-12)
    level[45] = 1.0
    level[38] = 10 ** (second / 10)
    level[7] = 10 ** (third / 10)
    result = tone_result(level, 45)
    assert result["hd2_dbc"] == pytest.approx(second, abs=1e-6)
    assert result["hd3_dbc"] == pytest.approx(third, abs=1e-6)
    assert result["sfdr_dbc"] == pytest.approx(-max(second, third), abs=1e-6)


def test_mismatch_record_pairs_each_sample(tmp_path, monkeypatch):
    print("an ideal DAC with drawn currents: fitted errors and paired HD2 must match")
    monkeypatch.setattr(sine_records, "load", lambda path: Parameters.ideal())
    write_run(tmp_path / "tt", np.zeros(WEIGHTS.size))
    drawn = {1: cell_errors(11, 5e-3), 2: 2 * cell_errors(11, 5e-3)}
    for index, errors in drawn.items():
        write_run(tmp_path / f"tt_sample_{index}", errors)
    rows = sine_records.mismatch_record(str(tmp_path), 2, "unused.json")
    assert [row[0] for row in rows] == ["tt", "tt_sample_1", "tt_sample_2"]
    for (name, errors, _, transistors, model), expected in zip(rows[1:], drawn.values()):
        assert np.allclose(errors, expected, atol=1e-9)
        assert model["hd2_dbc"] == pytest.approx(transistors["hd2_dbc"], abs=0.3)

    # Twice the errors give 6 dB more HD2
    assert rows[2][3]["hd2_dbc"] - rows[1][3]["hd2_dbc"] == pytest.approx(6.02, abs=0.3)


def test_mismatch_record_needs_every_sample(tmp_path, monkeypatch):
    monkeypatch.setattr(sine_records, "load", lambda path: Parameters.ideal())
    write_run(tmp_path / "tt", np.zeros(WEIGHTS.size))
    write_run(tmp_path / "tt_sample_1", cell_errors(1))
    with pytest.raises(sine_records.RecordError, match="tt_sample_2"):
        sine_records.mismatch_record(str(tmp_path), 2, "unused.json")


def test_short_run_fails(tmp_path):
    wave = run_wave(np.zeros(WEIGHTS.size))
    keep = wave["time"] < sine.WINDOW_STOP - sine.PERIOD
    folder = tmp_path / "tt"
    folder.mkdir()
    write_wrdata(folder / OUTPUT_FILE, {name: values[keep] for name, values in wave.items()}, OUTPUT_COLUMNS)
    with pytest.raises(sine_records.RecordError, match="before the record ends"):
        sine_records.read_run(str(folder))
