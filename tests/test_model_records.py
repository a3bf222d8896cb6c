"""Model records: mismatch sigma, array sizes, zero-sigma record, fault comparison."""

import json
import os

import numpy as np
import pytest

from kedrin.measure.linearity import dnl_inl, worst
from kedrin.measure.spectrum import tone_figures
from kedrin.model import records
from kedrin.model.dac import ModelError, Parameters, static_levels

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ARRAY = os.path.join(ROOT, "cells", "kd_array.sp")
GM_OVER_ID = {"msb": 8.0, "mid": 8.0, "lsb4": 8.0, "lsb2": 8.0, "lsb1": 8.0}


def parameters_with_error():
    """Ideal currents with MSB cell 3 one LSB short, so the nominal DNL is known."""
    parameters = Parameters.ideal()
    parameters.cell_currents[3] *= 127 / 128
    parameters.gm_over_id = dict(GM_OVER_ID)
    return parameters


def test_instance_sigma_of_one_square_micron():
    print("records: sigma of W = L = 1 um at gm/I = 10 /V")
    expected = np.sqrt(0.022**2 + 0.0033**2 + 0.002**2 + 0.004**2)
    assert records.instance_sigma(10.0, 1e-6, 1e-6) == pytest.approx(expected, rel=1e-9)


def test_instance_sigma_scales_with_area_and_multiplier():
    # Area terms fall by 2 for four times the area, the edge terms by the width and length
    wide = records.instance_sigma(10.0, 4e-6, 1e-6)
    expected = np.sqrt(0.011**2 + 0.00165**2 + 0.002**2 + 0.001**2)
    assert wide == pytest.approx(expected, rel=1e-9)
    assert records.instance_sigma(10.0, 1e-6, 1e-6, 4) == pytest.approx(
        np.sqrt(0.011**2 + 0.00165**2 + 0.002**2 + 0.004**2), rel=1e-9)


def test_array_sizes_are_read_from_kd_array():
    cells = records.source_sizes(ARRAY)
    assert [len(sources) for sources in cells] == [16] * 7 + [1] * 15 + [1, 1, 1]
    assert cells[0][0]["w"] == pytest.approx(28e-6)
    assert cells[0][0]["l"] == pytest.approx(2.3e-6)
    assert [cells[cell][0]["w"] for cell in (22, 23, 24)] == pytest.approx([14e-6, 7e-6, 3.5e-6])


def test_array_without_kd_array_fails(tmp_path):
    path = tmp_path / "other.sp"
    path.write_text(".subckt other a b\nr1 a b 1k\n.ends other\n")
    with pytest.raises(records.RecordError, match="no complete kd_array"):
        records.source_sizes(str(path))
    with pytest.raises(records.RecordError, match="missing"):
        records.source_sizes(str(tmp_path / "none.sp"))


def test_array_with_a_cell_lost_fails(tmp_path):
    text = open(ARRAY).read().replace("xc9 c9 vbc", "xc9 c99 vbc")
    path = tmp_path / "kd_array.sp"
    path.write_text(text)
    with pytest.raises(records.RecordError, match="cell 9"):
        records.source_sizes(str(path))


def test_zero_sigma_gives_the_nominal_linearity():
    print("records: zero sigma against the nominal DNL of a 1 LSB short MSB cell")
    parameters = parameters_with_error()
    sigmas = [np.zeros(16)] * 7 + [np.zeros(1)] * 18
    errors = records.draw_errors(sigmas, np.random.default_rng(1))
    assert np.array_equal(errors, np.zeros(25))
    dnl, inl = records.worst_linearity(parameters, errors)
    nominal = dnl_inl(static_levels(parameters))
    assert dnl == pytest.approx(abs(worst(nominal[0])[0]), abs=1e-12)
    assert inl == pytest.approx(abs(worst(nominal[1])[0]), abs=1e-12)
    # The 511 to 512 step is lost, and code 511 sits half an LSB of 1022/1023 high
    assert dnl == pytest.approx(1.0, abs=1e-9)
    assert inl == pytest.approx(0.5, abs=1e-9)


def test_cell_sigma_is_the_instance_sigma_over_root_count():
    sigmas = [np.full(16, 0.01)]
    draws = np.array([records.draw_errors(sigmas, np.random.default_rng(seed))[0] for seed in range(2000)])
    assert draws.std() == pytest.approx(0.01 / 4, rel=0.05)


def test_missing_gm_over_id_fails():
    parameters = Parameters.ideal()
    with pytest.raises(records.RecordError, match="no gm_over_id for msb"):
        records.instance_sigmas(parameters, records.source_sizes(ARRAY))


def test_missing_parameter_file_fails(tmp_path, capsys):
    path = str(tmp_path / "model_parameters.json")
    for command in (["mismatch", path, "--transistors", str(tmp_path)], ["frequency", path]):
        with pytest.raises(ModelError, match="missing: run the model bench"):
            records.main(command)


def test_transistor_samples_missing_or_garbled(tmp_path):
    with pytest.raises(records.RecordError, match="no ss_hot_sample_N"):
        records.transistor_samples(str(tmp_path))
    for sample, text in ((1, "dnl_lsb = 0.25\ninl_lsb = 0.19\n"), (2, "dnl_lsb = 0.31\n")):
        folder = tmp_path / f"ss_hot_sample_{sample}"
        folder.mkdir()
        (folder / "command.log").write_text(text)
    with pytest.raises(records.RecordError, match="ss_hot_sample_2"):
        records.transistor_samples(str(tmp_path))
    (tmp_path / "ss_hot_sample_2" / "command.log").write_text("dnl_lsb = 0.31\ninl_lsb = 0.4\n")
    assert records.transistor_samples(str(tmp_path)).tolist() == [[0.25, 0.19], [0.31, 0.4]]


def test_folded_second_harmonic_and_low_tone_agree_with_tone_figures():
    level = np.full(513, 1e-12)
    level[51], level[102], level[300] = 1.0, 1e-6, 1e-7
    low = records.tone_result(level, 51)
    reference = tone_figures(level, 51)
    assert low["sfdr_dbc"] == pytest.approx(reference["sfdr_dbc"])
    assert low["hd2_dbc"] == pytest.approx(-60.0)

    # A tone at bin 461 of 1024 has its second harmonic at 922, seen at 102
    level[461], level[51] = 1.0, 1e-12
    high = records.tone_result(level, 461)
    assert high["hd2_dbc"] == pytest.approx(-60.0)
    assert high["sfdr_dbc"] == pytest.approx(60.0)


def test_fault_comparison_needs_a_move(tmp_path):
    clean = tmp_path / "clean.log"
    faulted = tmp_path / "faulted.log"
    clean.write_text("dnl_lsb = 0.05\ninl_lsb = 0.10\nsfdr_dbc = 70.86\nhd2_se_dbc = -60.28\n")
    faulted.write_text("dnl_lsb = 0.40\ninl_lsb = 0.30\nsfdr_dbc = 70.50\nhd2_se_dbc = -60.00\n")
    assert records.fault_comparison(str(clean), str(faulted)) == []
    faulted.write_text("dnl_lsb = 8.0\ninl_lsb = 4.0\nsfdr_dbc = 60.0\nhd2_se_dbc = -60.00\n")
    assert records.fault_comparison(str(clean), str(faulted)) == ["dnl_lsb", "inl_lsb", "sfdr_dbc"]
    faulted.write_text("model: failed: steps\n")
    with pytest.raises(records.RecordError, match="no dnl_lsb"):
        records.fault_comparison(str(clean), str(faulted))


def test_parameter_file_is_read_for_the_records(tmp_path):
    record = {"cell_currents": list(Parameters.ideal().cell_currents),
              "transitions": {segment: {"on_delay": 1e-9, "off_delay": 1e-9, "skew": 0, "edge": 30e-12,
                                        "return_time": 40e-12} for segment in ("msb", "mid", "lsb4", "lsb1")},
              "admittance": {"codes": [0, 512, 1023], "volts": [0, 0.1, 0.2], "frequencies": [1, 1e7],
                             "real": np.zeros((2, 3, 3)).tolist(), "imag": np.zeros((2, 3, 3)).tolist()},
              "noise": {"frequencies": [1e3, 1e8], "current_density": [1e-11, 1e-11]},
              "gm_over_id": GM_OVER_ID,
              "transfer": {segment: 150e-12 for segment in ("msb", "mid", "lsb4", "lsb1")}}
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(record))
    for sample in (1, 2):
        folder = tmp_path / f"ss_hot_sample_{sample}"
        folder.mkdir()
        (folder / "command.log").write_text(f"dnl_lsb = 0.2{sample}\ninl_lsb = 0.1{sample}\n")
    model, measured = records.mismatch_record(str(path), ARRAY, str(tmp_path), samples=20)
    assert model.shape == (20, 2) and measured.shape == (2, 2)
    assert np.all(model[:, 0] < 0.5)
