"""Model of errors and noise: known answers and bad block simulations."""

import json
import os

import numpy as np
import pytest

from kedrin.measure.spectrum import coherent, hold, ideal_codes
from kedrin.model import bench, blocks
from kedrin.model.dac import (
    LOAD, SEGMENTS, TOP, Admittance, ModelError, Parameters, Transition, output_spectra, thermometer,
    tone_record)

PERIOD = 5e-9
FULL_SCALE = 2e-3
CYCLES = 7
POINTS = 1000


def sine_codes():
    return ideal_codes(128, CYCLES, 10)


def ideal(**changes):
    parameters = Parameters.ideal(FULL_SCALE, PERIOD)
    for segment, transition in parameters.transitions.items():
        parameters.transitions[segment] = Transition(**{**transition.__dict__, **changes})
    return parameters


def step_train(states, delay, bins, length):
    """Coefficients of a unit step train at the sample edges plus a delay."""
    changes = np.diff(np.r_[states[-1], states])
    times = PERIOD * np.arange(states.size) + delay
    omega = 2 * np.pi * np.asarray(bins) / length
    return np.array([np.sum(changes * np.exp(-1j * w * times)) / (1j * w * length) for w in omega])


def test_decoding_matches_the_code_weights():
    codes = np.arange(TOP + 1)
    weights = np.array([128] * 7 + [8] * 15 + [4, 2, 1])
    assert np.array_equal(weights @ thermometer(codes), codes)


def test_ideal_model_gives_the_ideal_codes_sfdr():
    print("model: ideal DAC against the held ideal codes")
    differential, single = tone_record(sine_codes(), CYCLES, PERIOD, ideal(), POINTS, noise=False)
    t, x = hold(sine_codes(), PERIOD)
    reference = coherent(t, x, 0.0, PERIOD)
    assert differential["sfdr_dbc"] == pytest.approx(reference["sfdr_dbc"], abs=0.01)
    assert 70 < differential["sfdr_dbc"] < 72
    assert differential["sndr_db"] == pytest.approx(reference["sndr_db"], abs=0.01)


def test_one_cell_current_error_gives_its_spur():
    error = 0.01
    clean = ideal()
    faulty = ideal()
    faulty.cell_currents = clean.cell_currents.copy()
    faulty.cell_currents[3] *= 1 + error
    spectra = [output_spectra(sine_codes(), PERIOD, p, POINTS, noise=False)["a"] for p in (clean, faulty)]
    bins = np.arange(1, 65)
    found = (spectra[1] - spectra[0])[bins]
    expected = error * clean.cell_currents[3] * step_train(
        thermometer(sine_codes())[3], PERIOD / 4, bins, 128 * PERIOD)
    strong = np.abs(expected) > 1e-3 * np.abs(expected).max()
    assert np.allclose(found[strong], expected[strong], rtol=2e-3)


@pytest.mark.parametrize("skew", [20e-12, -20e-12])
def test_skew_gives_its_second_harmonic_with_its_sign(skew):
    """A path late by s makes every cell that turns to IOUTA s/2 early and every other s/2 late."""
    shape = {"edge": 2e-12, "return_time": 40e-12}
    plain = output_spectra(sine_codes(), PERIOD, ideal(**shape), POINTS, noise=False)
    skewed = output_spectra(sine_codes(), PERIOD, ideal(skew=skew, **shape), POINTS, noise=False)
    found = (skewed["a"] - skewed["b"] - plain["a"] + plain["b"])[2 * CYCLES]
    # Every cell that switches counts, so a carry switches far more than its code step
    states = thermometer(sine_codes())
    weights = np.array([128] * 7 + [8] * 15 + [4, 2, 1])
    steps = weights @ np.abs(states - np.roll(states, 1, axis=1)) / TOP
    length = 128 * PERIOD
    times = PERIOD * np.arange(128) + PERIOD / 4
    expected = FULL_SCALE * skew * np.sum(steps * np.exp(-2j * np.pi * 2 * CYCLES * times / length)) / length
    assert abs(found) == pytest.approx(abs(expected), rel=0.03)
    assert abs(np.angle(found / expected)) < np.radians(3)


def test_code_dependent_capacitance_gives_its_single_ended_hd2():
    """q = C1 x v with v = R I x: HD2 of one output is 0.5 w C1 R."""
    slope = 0.3e-12
    shares = np.linspace(0, 1, 5)
    volts = np.linspace(0, 0.25, 3)
    frequencies = np.array([1.0, 10.9375e6, 21.875e6, 32.8125e6])
    values = 2j * np.pi * frequencies[:, None, None] * (slope * shares[None, :, None]
                                                        + 0 * volts[None, None, :])
    parameters = ideal()
    parameters.admittance = Admittance(shares, volts, frequencies, values)
    _, single = tone_record(sine_codes(), CYCLES, PERIOD, parameters, POINTS, noise=False)
    expected = 0.5 * 2 * np.pi * 10.9375e6 * slope * 100.0
    assert single["hd2_dbc"] == pytest.approx(20 * np.log10(expected), abs=0.3)


def test_constant_capacitance_adds_no_distortion():
    shares = np.linspace(0, 1, 3)
    volts = np.linspace(0, 0.25, 3)
    frequencies = np.array([1.0, 10.9375e6, 21.875e6])
    values = 2j * np.pi * frequencies[:, None, None] * 0.5e-12 * np.ones((1, 3, 3))
    parameters = ideal()
    parameters.admittance = Admittance(shares, volts, frequencies, values)
    _, single = tone_record(sine_codes(), CYCLES, PERIOD, parameters, POINTS, noise=False)
    assert single["hd2_dbc"] < -150


def test_noise_density_sets_the_noise_floor():
    parameters = ideal()
    density = 50e-12
    parameters.noise = (np.array([1.0, 1e9]), np.array([density, density]))
    clean = output_spectra(sine_codes(), PERIOD, ideal(), POINTS, noise=False)["a"]
    noisy = output_spectra(sine_codes(), PERIOD, parameters, POINTS, seed=3)["a"]
    power = 2 * np.abs(noisy - clean)[1:65] ** 2
    assert power.sum() == pytest.approx(density**2 * 100e6, rel=0.25)


def block_record():
    shares = [0, 512, 1023]
    return {
        "cell_currents": list(Parameters.ideal().cell_currents),
        "transitions": {segment: {"on_delay": 1e-9, "off_delay": 1e-9, "skew": 0, "edge": 30e-12,
                                  "return_time": 40e-12} for segment in ("msb", "mid", "lsb4", "lsb1")},
        "admittance": {"codes": shares, "volts": [0, 0.1, 0.2], "frequencies": [1, 1e7],
                       "real": np.zeros((2, 3, 3)).tolist(), "imag": np.full((2, 3, 3), 1e-9).tolist()},
        "noise": {"frequencies": [1e3, 1e8], "current_density": [1e-11, 1e-11]},
        "transfer": {"msb": 150e-12, "mid": 140e-12, "lsb4": 240e-12, "lsb1": 160e-12},
    }


def test_block_record_loads_and_takes_the_2_lsb_cell_between_its_neighbours():
    parameters = Parameters.from_dict(block_record())
    assert parameters.transitions["lsb2"].edge == pytest.approx(30e-12)
    assert parameters.transfer["lsb2"] == pytest.approx(200e-12)


@pytest.mark.parametrize("change, message", [
    (lambda r: r.pop("noise"), "no 'noise'"),
    (lambda r: r["transitions"].pop("mid"), "transitions missing for mid"),
    (lambda r: r["transitions"]["msb"].pop("skew"), "transition msb"),
    (lambda r: r["transitions"]["msb"].update(on_delay="soon"), "transition msb"),
    (lambda r: r.update(cell_currents=[1e-6] * 24), "cell currents"),
    (lambda r: r["admittance"].update(real=[[0.0]]), "admittance"),
    (lambda r: r["admittance"].pop("volts"), "admittance"),
    (lambda r: r["noise"].update(current_density=[1e-11]), "noise"),
    (lambda r: r.pop("transfer"), "no 'transfer'"),
    (lambda r: r["transfer"].pop("mid"), "charge transfer missing for mid"),
    (lambda r: r["transfer"].update(msb="fast"), "charge transfer"),
])
def test_garbled_block_record_fails(change, message):
    record = block_record()
    change(record)
    with pytest.raises(ModelError, match=message):
        Parameters.from_dict(record)


def test_parameter_file_missing_or_garbled(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        bench.load(str(tmp_path / "none.json"))
    path = tmp_path / "model_parameters.json"
    path.write_text("{ not json")
    with pytest.raises(ModelError, match="not a parameter record"):
        bench.load(str(path))
    path.write_text(json.dumps(block_record()))
    assert bench.load(str(path)).cell_currents.size == 25


def test_ramp_outside_its_sample_fails():
    parameters = ideal(on_delay=4.99e-9)
    with pytest.raises(ModelError, match="leaves its own sample"):
        output_spectra(sine_codes(), PERIOD, parameters, 100, noise=False)


def test_block_outputs_missing_or_garbled(tmp_path):
    with pytest.raises(blocks.BlockError, match="missing"):
        blocks.read_rows(str(tmp_path / "model_admittance.dat"), 3)
    path = tmp_path / "model_admittance.dat"
    path.write_text("1 2 3\n4 5\n")
    with pytest.raises(blocks.BlockError, match="2 columns"):
        blocks.read_rows(str(path), 3)
    with pytest.raises(ValueError, match="missing"):
        blocks.transitions(str(tmp_path), {"a": 0.6e-12, "b": 0.6e-12})


def step_times(parameters, codes, points=2000):
    """Crossing time of the differential output's half-way level after each code change."""
    spectra = output_spectra(codes, PERIOD, parameters, points, noise=False)
    size = len(codes) * points
    difference = np.fft.irfft((spectra["a"] - spectra["b"]) * size, n=size)
    t = np.arange(size) * (PERIOD / points)
    levels = [difference[(n + 1) * points - 1] for n in range(len(codes))]
    times = []
    for n in range(len(codes)):
        before, after = levels[n - 1], levels[n]
        if before == after:
            continue
        half = 0.5 * (before + after)
        window = slice(n * points, (n + 1) * points)
        wave = difference[window] - half
        index = np.nonzero(np.sign(wave[1:]) != np.sign(wave[:-1]))[0][0]
        grid = t[window]
        crossing = grid[index] - wave[index] * (grid[index + 1] - grid[index]) / (wave[index + 1] - wave[index])
        times.append(crossing - n * PERIOD)
    return np.array(times)


@pytest.mark.parametrize("slope", [100e-12, 200e-12])
def test_charge_transfer_moves_each_turn_by_the_leaving_side(slope):
    print(f"MSB cell 0 toggles against code 0, g = {slope * 1e12:.0f} ps/V")
    codes = np.array([0, 128] * 4)
    plain = ideal()
    moved = Parameters(plain.cell_currents, plain.transitions, transfer={s: slope for s in SEGMENTS})
    shift = step_times(moved, codes) - step_times(plain, codes)

    # The record opens with a turn to B, which leaves A at 128 LSB; turns to A leave B at full scale
    full = LOAD * plain.cell_currents.sum()
    expected = np.array([-slope * (LOAD * plain.cell_currents[0] - full / 2), -slope * (full - full / 2)] * 4)
    assert shift == pytest.approx(expected, abs=0.05e-12)


def test_transfer_slopes_read_twice_the_residual_slope(monkeypatch):
    print("transistors' centroids that move 70 ps/V more than the model's with v_T - v_F give g = 140 ps/V")
    volts = {2: -0.19, 450: 0.02, 882: 0.17}
    slopes = {"msb": 70e-12, "mid": 60e-12, "lsb4": 110e-12, "lsb1": 80e-12}

    def measured(code):
        found = {}
        for segment in slopes:
            for direction, sign in (("up", 1), ("down", -1)):
                difference = sign * volts[code]
                before = {"a": 0.1 + difference / 2, "b": 0.1 - difference / 2}
                if direction == "down":
                    before = {"a": before["b"], "b": before["a"]}
                found[(segment, direction)] = (1.3e-9 + slopes[segment] * difference + 5e-12 * code / 882, before)
        return found

    monkeypatch.setattr(blocks, "differential_centroids", measured)
    monkeypatch.setattr(blocks, "model_centroids", lambda parameters, code: {
        (segment, direction): 1.3e-9 + 5e-12 * code / 882 for segment in slopes for direction in ("up", "down")})
    found = blocks.transfer_slopes({code: code for code in volts}, ideal())
    assert found == pytest.approx({segment: 2 * slope for segment, slope in slopes.items()}, rel=1e-9)

    # Held codes that hardly move the outputs leave the slope undecided
    volts.update({2: 0.0, 450: 0.01, 882: 0.02})
    with pytest.raises(blocks.BlockError, match="mV only"):
        blocks.transfer_slopes({code: code for code in volts}, ideal())


def test_held_deck_rewrites_every_held_cell():
    with open(os.path.join(blocks.ROOT, "benches", "steps.sp")) as handle:
        text = handle.read()
    high = blocks.held_deck(text, 882)
    assert "vdata6 data_source6 0 {vdd}" in high and "vdata21 data_source21 0 {vdd}" in high
    assert "vdata0 data_source0 0 pulse(" in high
    assert "v(xdac.xlow.xl21_m)={vdd} v(xdac.xlow.xl21_mb)=0" in high
    low = blocks.held_deck(text, 2)
    assert "vdata1 data_source1 0 0" in low and "vdata23 data_source23 0 {vdd}" in low
    assert "v(xdac.xlow.xl8_m)=0 v(xdac.xlow.xl8_mb)={vdd}" in low
    with pytest.raises(blocks.BlockError, match="held data sources"):
        blocks.held_deck(text.replace("vdata5 data_source5 0 0", "vdata5 data_source5 0 0.5"), 2)


def test_charge_transfer_too_large_for_the_sample_fails():
    plain = ideal()
    moved = Parameters(plain.cell_currents, plain.transitions, transfer={s: 20e-9 for s in SEGMENTS})
    with pytest.raises(ModelError, match="out of its own sample"):
        output_spectra(np.array([0, 128] * 4), PERIOD, moved, 100, noise=False)
