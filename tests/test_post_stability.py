"""Tests for the stability bench post-processing."""

import numpy as np
import pytest

from kedrin.post import stability
from test_loopgain import POLE, poles, tian_runs
from wrdata_files import garble as spoil
from wrdata_files import write_wrdata

FREQUENCY = np.logspace(1, 10, 9 * 40 + 1)


def stability_record(gain):
    """The columns that the stability deck writes, for a given loop gain."""
    v_driver, v_receiver, i_probe = tian_runs(gain)
    return {
        "time": FREQUENCY,
        "driver_re": v_driver.real, "driver_im": v_driver.imag,
        "receiver_re": v_receiver.real, "receiver_im": v_receiver.imag,
        "probe_re": i_probe.real, "probe_im": i_probe.imag,
    }


def run_main(folder, monkeypatch, capsys):
    capsys.readouterr()
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    stability.main()
    return capsys.readouterr().out.splitlines()


def test_three_pole_loop_figures(tmp_path, monkeypatch, capsys):
    print("T = 4 / (1 + jf/1 MHz)^3 through the deck's columns")
    gain = poles(FREQUENCY, 4.0, POLE, POLE, POLE)
    write_wrdata(tmp_path / stability.DATA_FILE, stability_record(gain), stability.COLUMNS)
    lines = run_main(tmp_path, monkeypatch, capsys)
    assert lines[0] == "stability: 361 points from 10 to 1e+10 Hz"
    assert lines[1] == "stability: loop gain 12.0 dB at 10 Hz, 1 unity-gain crossing(s)"
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in lines if " = " in line)}
    assert list(figures) == ["pm_deg", "crossover_mhz", "gain_margin_db", "phase_crossover_mhz"]
    assert figures["pm_deg"] == pytest.approx(27.14, abs=0.05)
    assert figures["crossover_mhz"] == pytest.approx(1.233, abs=0.002)
    assert figures["gain_margin_db"] == pytest.approx(6.02, abs=0.02)
    assert figures["phase_crossover_mhz"] == pytest.approx(1.732, abs=0.002)


def test_loop_with_no_phase_crossing(tmp_path, monkeypatch, capsys):
    print("one pole only: the phase never reaches -180 deg")
    gain = poles(FREQUENCY, 1000.0, 1e4)
    write_wrdata(tmp_path / stability.DATA_FILE, stability_record(gain), stability.COLUMNS)
    lines = run_main(tmp_path, monkeypatch, capsys)
    assert lines[-3:] == ["pm_deg = 90.06", "crossover_mhz = 10.000",
                          "gain_margin_bound_db = 60.00"]
    assert "phase stays above -180 deg" in lines[2]


def test_positive_feedback_fails(tmp_path, monkeypatch, capsys):
    gain = -poles(FREQUENCY, 100.0, 1e4)
    write_wrdata(tmp_path / stability.DATA_FILE, stability_record(gain), stability.COLUMNS)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as exit_info:
        stability.main()
    assert exit_info.value.code == 1
    assert "not negative feedback" in capsys.readouterr().err


def test_main_fails_on_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as exit_info:
        stability.main()
    assert exit_info.value.code == 1
    assert "stability:" in capsys.readouterr().err


@pytest.mark.parametrize("garble", ["text", "columns"])
def test_main_fails_on_garbled_file(tmp_path, monkeypatch, capsys, garble):
    path = tmp_path / stability.DATA_FILE
    write_wrdata(path, stability_record(poles(FREQUENCY, 4.0, POLE, POLE, POLE)),
                 stability.COLUMNS)
    spoil(path, garble)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as exit_info:
        stability.main()
    assert exit_info.value.code == 1
    assert "row" in capsys.readouterr().err
