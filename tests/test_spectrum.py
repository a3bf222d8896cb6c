"""Tests for kedrin.measure.spectrum."""

import numpy as np
import pytest

from kedrin.measure.spectrum import coherent, harmonic_bin, hold, ideal_codes, own_spur

PERIOD = 5e-9
SAMPLES = 128
RECORD = PERIOD * SAMPLES


def tone(spurs, t0=0.0, offset=0.0, points_per_sample=200, extra=0.0, cycles=7):
    """Tone of amplitude 1 at bin `cycles` with spurs {bin: dBc}, on a fine grid."""
    t = np.linspace(t0 - extra, t0 + RECORD + extra,
                    int(SAMPLES * points_per_sample * (1 + 2 * extra / RECORD)) + 1)
    x = offset + np.sin(2 * np.pi * cycles * (t - t0) / RECORD + 0.4)
    for number, (spur_bin, dbc) in enumerate(spurs.items()):
        phase = 1.1 + 0.7 * number
        x += 10 ** (dbc / 20) * np.sin(2 * np.pi * spur_bin * (t - t0) / RECORD + phase)
    return t, x


def db_sum(*dbc):
    return -10 * np.log10(sum(10 ** (value / 10) for value in dbc))


def test_hd2_and_spur_known_levels():
    print("HD2 at -60 dBc, bin 21 at -70 dBc")
    t, x = tone({14: -60.0, 21: -70.0})
    result = coherent(t, x, 0.0, PERIOD)
    assert result["fundamental_bin"] == 7
    assert result["hd2_dbc"] == pytest.approx(-60.0, abs=0.01)
    assert result["sfdr_dbc"] == pytest.approx(60.0, abs=0.01)
    assert result["sndr_db"] == pytest.approx(db_sum(-60.0, -70.0), abs=0.01)
    assert len(result["spectrum"]) == 65
    assert result["spectrum"][7] == pytest.approx(0.5, rel=1e-4)


def test_spur_larger_than_hd2():
    print("HD2 at -70 dBc, bin 21 at -60 dBc")
    t, x = tone({14: -70.0, 21: -60.0})
    result = coherent(t, x, 0.0, PERIOD)
    assert result["hd2_dbc"] == pytest.approx(-70.0, abs=0.01)
    assert result["sfdr_dbc"] == pytest.approx(60.0, abs=0.01)


@pytest.mark.parametrize("hd2, hd3", [(-70.0, -60.0), (-60.0, -70.0)])
def test_hd3_known_level_in_either_order(hd2, hd3):
    print(f"HD2 at {hd2} dBc, HD3 at bin 21 at {hd3} dBc")
    t, x = tone({14: hd2, 21: hd3})
    result = coherent(t, x, 0.0, PERIOD)
    assert result["hd2_dbc"] == pytest.approx(hd2, abs=0.01)
    assert result["hd3_dbc"] == pytest.approx(hd3, abs=0.01)


def test_hd3_folds_about_half():
    # HD3 of 31 cycles is bin 93, read at 128 - 93 = 35; bin 29 is 93 - 64, a wrong fold
    print("31 cycles, bin 35 at -66 dBc, bin 29 at -60 dBc")
    t, x = tone({35: -66.0, 29: -60.0, 62: -75.0}, cycles=31)
    result = coherent(t, x, 0.0, PERIOD, cycles=31)
    assert result["hd3_dbc"] == pytest.approx(-66.0, abs=0.01)
    assert result["hd2_dbc"] == pytest.approx(-75.0, abs=0.01)
    assert result["sfdr_dbc"] == pytest.approx(60.0, abs=0.01)


@pytest.mark.parametrize("cycles, order, expected", [
    (7, 2, 14), (7, 3, 21), (31, 2, 62), (31, 3, 35), (43, 3, 1), (21, 3, 63), (32, 2, 64),
])
def test_harmonic_bin_folds(cycles, order, expected):
    assert harmonic_bin(cycles, order, 64) == expected


@pytest.mark.parametrize("cycles, order, half", [(0, 3, 64), (7, 0, 64), (7, 3, 0), (7.5, 3, 64)])
def test_harmonic_bin_rejects_bad_input(cycles, order, half):
    with pytest.raises(ValueError):
        harmonic_bin(cycles, order, half)


def test_window_starts_at_t0_and_ignores_dc():
    print("window at 40 ns inside a longer record, with an offset")
    t, x = tone({14: -55.0, 21: -65.0}, t0=40e-9, offset=0.7, extra=30e-9)
    result = coherent(t, x, 40e-9, PERIOD)
    assert result["hd2_dbc"] == pytest.approx(-55.0, abs=0.01)
    assert result["sfdr_dbc"] == pytest.approx(55.0, abs=0.01)
    assert result["sndr_db"] == pytest.approx(db_sum(-55.0, -65.0), abs=0.01)


def test_bins_one_to_sixty_four_count():
    t, x = tone({14: -70.0, 64: -50.0, 1: -65.0})
    result = coherent(t, x, 0.0, PERIOD)
    assert result["sfdr_dbc"] == pytest.approx(50.0, abs=0.01)
    assert result["sndr_db"] == pytest.approx(db_sum(-70.0, -50.0, -65.0), abs=0.01)


def test_bins_above_sixty_four_do_not_count():
    t, x = tone({14: -70.0, 66: -40.0})
    result = coherent(t, x, 0.0, PERIOD)
    assert result["sfdr_dbc"] == pytest.approx(70.0, abs=0.01)


def glitch_train(offset, width=20e-12, area=1e-12):
    """Narrow triangles, one a sample at `offset` into it, with areas that follow the bin-7 sine.

    Only the triangles' corners are points, as a simulator gives them. Their
    exact spectrum is the bin-7 tone of amplitude area / PERIOD (times a
    triangle's transform, within 2e-5 of 1 up to bin 64) and nothing else in
    bins 1 to 64, wherever the triangles sit in the sample.
    """
    n = np.arange(SAMPLES)
    areas = area * np.sin(2 * np.pi * 7 * n / SAMPLES + 0.4)
    start = n * PERIOD + offset
    t = np.column_stack((start, start + width / 2, start + width)).ravel()
    x = np.column_stack((np.zeros(SAMPLES), 2 * areas / width, np.zeros(SAMPLES))).ravel()
    return np.concatenate(([0.0], t, [RECORD])), np.concatenate(([0.0], x, [0.0]))


@pytest.mark.parametrize("offset", [0.3e-12, 11e-12, 37.7e-12, 2.4e-9])
def test_narrow_glitches_count_whole_wherever_they_fall(offset):
    print(f"20 ps triangles {offset * 1e12:.1f} ps into each sample, areas following the tone")
    t, x = glitch_train(offset)
    result = coherent(t, x, 0.0, PERIOD)
    fundamental = result["spectrum"][7]
    print(f"fundamental {fundamental:.6g}, SFDR {result['sfdr_dbc']:.1f} dBc")
    assert fundamental == pytest.approx((1e-12 / PERIOD) ** 2 / 2, rel=1e-4)
    assert result["sfdr_dbc"] > 100.0


def test_ideal_codes_are_a_full_scale_sine():
    codes = ideal_codes()
    assert codes.shape == (128,)
    assert codes.dtype.kind == "i"
    assert codes.min() == 0 and codes.max() == 1023
    assert np.array_equal(codes[64:], 1023 - codes[:64])
    assert np.array_equal(codes, ideal_codes(128, 7, 10))


def test_ideal_codes_floor():
    print("spectrum of the ideal codes held for one sample")
    t, x = hold(ideal_codes(), PERIOD)
    result = coherent(t, x, 0.0, PERIOD)
    print(f"ideal SFDR {result['sfdr_dbc']:.2f} dBc, SNDR {result['sndr_db']:.2f} dB")
    assert 68.0 < result["sfdr_dbc"] < 74.0
    assert 61.0 < result["sndr_db"] < 64.0


def test_window_outside_waveform_raises():
    t, x = tone({})
    with pytest.raises(ValueError, match="window"):
        coherent(t, x, 1e-9, PERIOD)


def test_silent_input_raises():
    t = np.linspace(0, RECORD, 1001)
    with pytest.raises(ValueError, match="fundamental"):
        coherent(t, np.zeros_like(t), 0.0, PERIOD)


@pytest.mark.parametrize("t, x", [
    ([], []),
    ([0.0, 1.0], [0.0]),
    ([0.0, 1.0, 0.5], [0.0, 1.0, 2.0]),
    ([0.0, 1.0, 2.0], [0.0, float("inf"), 2.0]),
])
def test_garbled_waveform_raises(t, x):
    with pytest.raises(ValueError):
        coherent(t, x, 0.0, 0.001)


def test_bad_period_raises():
    t, x = tone({})
    with pytest.raises(ValueError, match="period"):
        coherent(t, x, 0.0, -PERIOD)


SCALE = 1.7e-3
POINTS_PER_SAMPLE = 40


def ideal_record():
    t, x = hold(ideal_codes(), PERIOD)
    return coherent(t, x, 0.0, PERIOD)


def delayed_record(scale, delay, spurs):
    """The ideal codes held, scaled, delayed by `delay` and with spurs {bin: dBc}.

    Three copies of the record are held on a grid of 40 points a sample, so
    the window from RECORD to 2 RECORD sees one period of the delayed record.
    """
    codes = np.tile(ideal_codes(), 3)
    fraction = np.linspace(0.0, 1.0, POINTS_PER_SAMPLE)
    t = ((np.arange(codes.size)[:, None] + fraction) * PERIOD).ravel() + delay
    x = np.repeat(scale * codes, POINTS_PER_SAMPLE).astype(float)

    # Add each spur relative to the output's fundamental
    fundamental = 2 * abs(scale) * abs(ideal_record()["amplitude"][7])
    for number, (spur_bin, dbc) in enumerate(spurs.items()):
        phase = 0.9 + 1.3 * number
        angle = 2 * np.pi * spur_bin * (t - RECORD) / RECORD + phase
        x += fundamental * 10 ** (dbc / 20) * np.sin(angle)
    return coherent(t, x, RECORD, PERIOD)


def level(result, spur_bin):
    return 10 * np.log10(result["spectrum"][spur_bin] / result["spectrum"][7])


def test_coherent_returns_the_coefficients():
    t, x = tone({21: -60.0})
    result = coherent(t, x, 0.0, PERIOD)
    assert result["amplitude"].shape == (65,)
    assert np.iscomplexobj(result["amplitude"])
    assert abs(result["amplitude"][7]) == pytest.approx(0.5, rel=1e-4)
    assert np.allclose(2 * np.abs(result["amplitude"][1:]) ** 2, result["spectrum"][1:])


@pytest.mark.parametrize("scale", [SCALE, -SCALE])
@pytest.mark.parametrize("delay", [0.37, 2.37])
def test_own_spur_reads_the_added_spur(scale, delay):
    print(f"ideal record times {scale} A a code, {delay} samples late, bin 33 at -80 dBc")
    ideal = ideal_record()
    output = delayed_record(scale, delay * PERIOD, {33: -80.0})
    print(f"bin 33 of the ideal record {level(ideal, 33):.2f} dBc, "
          f"of the output {level(output, 33):.2f} dBc")
    assert abs(level(ideal, 33) + 80.0) > 2.0

    spur = own_spur(output["amplitude"], ideal["amplitude"], 7)
    print(f"own spur {spur['own_spur_dbc']:.3f} dBc at bin {spur['own_spur_bin']}")
    assert spur["own_spur_dbc"] == pytest.approx(-80.0, abs=0.1)
    assert spur["own_spur_bin"] == 33


@pytest.mark.parametrize("spurs, expected", [
    ({33: -80.0, 50: -90.0}, (33, -80.0)),
    ({33: -90.0, 50: -80.0}, (50, -80.0)),
])
def test_own_spur_takes_the_larger_in_either_order(spurs, expected):
    output = delayed_record(SCALE, 0.37 * PERIOD, spurs)
    spur = own_spur(output["amplitude"], ideal_record()["amplitude"], 7)
    assert spur["own_spur_bin"] == expected[0]
    assert spur["own_spur_dbc"] == pytest.approx(expected[1], abs=0.1)


@pytest.mark.parametrize("scale", [SCALE, -SCALE])
def test_own_spur_of_a_delayed_ideal_record_is_empty(scale):
    output = delayed_record(scale, 0.37 * PERIOD, {})
    spur = own_spur(output["amplitude"], ideal_record()["amplitude"], 7)
    print(f"residual of the delayed ideal record {spur['own_spur_dbc']:.1f} dBc")
    assert spur["own_spur_dbc"] < -120.0


def test_own_spur_rejects_garbled_input():
    ideal = ideal_record()["amplitude"]
    output = SCALE * ideal
    with pytest.raises(ValueError, match="bins"):
        own_spur(output[:-1], ideal, 7)
    silent = output.copy()
    silent[7] = 0.0
    with pytest.raises(ValueError, match="no power"):
        own_spur(silent, ideal, 7)
    with pytest.raises(ValueError, match="no power"):
        own_spur(output, silent / SCALE, 7)
    for bad in (np.nan, np.inf):
        garbled = output.copy()
        garbled[20] = bad
        with pytest.raises(ValueError, match="NaN"):
            own_spur(garbled, ideal, 7)
        with pytest.raises(ValueError, match="NaN"):
            own_spur(output, garbled, 7)
    with pytest.raises(ValueError, match="fundamental bin"):
        own_spur(output, ideal, 64)
