"""Tests for the start-up bench post-processing."""

import numpy as np
import pytest

from kedrin.post import startup
from wrdata_files import garble as spoil
from wrdata_files import write_wrdata

STEP = 10e-9
VDD = 1.2


def startup_record(final=2e-3, tau=0.5e-6, ramp=1e-6, stop=20e-6, drift=0.0, sign=1.0):
    """Supply ramp, then IOUTA settling exponentially onto final from the ramp's end."""
    t = np.arange(0.0, stop + STEP / 2, STEP)
    after = np.clip(t - ramp, 0.0, None)
    current = final * (1 - np.exp(-after / tau))
    current *= 1 + drift * np.clip((t - 18e-6) / 2e-6, 0.0, 1.0)
    return {
        "time": t,
        "vdda": VDD * np.clip(t / ramp, 0.0, 1.0),
        "iouta": sign * current,
        "ioutb": np.full_like(t, 1e-9),
        "rep": np.full_like(t, 0.3),
        "vrg": np.full_like(t, 0.68),
        "vbp": np.full_like(t, 0.68),
        "vbc": np.full_like(t, 0.49),
    }


def run_main(folder, monkeypatch, capsys):
    capsys.readouterr()
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    startup.main()
    lines = capsys.readouterr().out.splitlines()
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in lines if " = " in line)}
    return lines, figures


def test_settling_after_the_ramp(tmp_path, monkeypatch, capsys):
    print("2 mA with a 0.5 us time constant from the end of a 1 us ramp")
    write_wrdata(tmp_path / startup.DATA_FILE, startup_record(), startup.COLUMNS)
    lines, figures = run_main(tmp_path, monkeypatch, capsys)
    assert lines[0] == "startup: supply ramp ends at 1.000 us, record ends at 20.000 us"
    assert list(figures) == ["settle_us", "ifs_final_ma", "ioutb_final_ua"]
    assert figures["settle_us"] == pytest.approx(0.5 * np.log(100), abs=0.002)
    assert figures["ifs_final_ma"] == pytest.approx(2.0, abs=1e-4)
    assert figures["ioutb_final_ua"] == pytest.approx(0.001, abs=1e-4)


@pytest.mark.parametrize("tau", [0.2e-6, 1e-6])
def test_time_constant_scales_the_figure(tmp_path, monkeypatch, capsys, tau):
    write_wrdata(tmp_path / startup.DATA_FILE, startup_record(tau=tau), startup.COLUMNS)
    _, figures = run_main(tmp_path, monkeypatch, capsys)
    assert figures["settle_us"] == pytest.approx(1e6 * tau * np.log(100), abs=0.002)


def test_longer_ramp_is_found(tmp_path, monkeypatch, capsys):
    print("a 2 us ramp, with the current settling from its end")
    write_wrdata(tmp_path / startup.DATA_FILE, startup_record(ramp=2e-6), startup.COLUMNS)
    lines, figures = run_main(tmp_path, monkeypatch, capsys)
    assert lines[0].startswith("startup: supply ramp ends at 2.000 us")
    assert figures["settle_us"] == pytest.approx(0.5 * np.log(100), abs=0.002)


@pytest.mark.parametrize("final", [7e-6, 1.6e-3, 2.4e-3])
def test_final_current_out_of_range(tmp_path, monkeypatch, capsys, final):
    print(f"final current {1e3 * final:.4f} mA")
    write_wrdata(tmp_path / startup.DATA_FILE, startup_record(final=final), startup.COLUMNS)
    lines, figures = run_main(tmp_path, monkeypatch, capsys)
    assert figures["settle_us"] == 1000.0
    assert figures["ifs_final_ma"] == pytest.approx(1e3 * final, rel=1e-6)
    assert any("no start-up" in line for line in lines)


def test_current_of_the_wrong_sign(tmp_path, monkeypatch, capsys):
    write_wrdata(tmp_path / startup.DATA_FILE, startup_record(sign=-1.0), startup.COLUMNS)
    _, figures = run_main(tmp_path, monkeypatch, capsys)
    assert figures["settle_us"] == 1000.0


# With a drift of 0.1 % the band is 0.1 % higher, so the exponential enters it later
@pytest.mark.parametrize("drift, expected", [(0.005, 1000.0),
                                             (0.001, -0.5 * np.log(1 - 0.99 * 1.001))])
def test_current_still_moving(tmp_path, monkeypatch, capsys, drift, expected):
    print(f"a drift of {100 * drift:.1f} % over the last 2 us")
    record = startup_record(drift=drift)
    write_wrdata(tmp_path / startup.DATA_FILE, record, startup.COLUMNS)
    lines, figures = run_main(tmp_path, monkeypatch, capsys)
    assert figures["settle_us"] == pytest.approx(expected, abs=0.002)
    assert any("still moves" in line for line in lines) == (expected == 1000.0)


def test_short_record_fails(tmp_path, monkeypatch, capsys):
    write_wrdata(tmp_path / startup.DATA_FILE, startup_record(stop=15e-6), startup.COLUMNS)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as exit_info:
        startup.main()
    assert exit_info.value.code == 1
    assert "record spans" in capsys.readouterr().err


def test_main_fails_on_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as exit_info:
        startup.main()
    assert exit_info.value.code == 1
    assert "startup:" in capsys.readouterr().err


@pytest.mark.parametrize("garble", ["text", "columns"])
def test_main_fails_on_garbled_file(tmp_path, monkeypatch, capsys, garble):
    path = tmp_path / startup.DATA_FILE
    write_wrdata(path, startup_record(), startup.COLUMNS)
    spoil(path, garble)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as exit_info:
        startup.main()
    assert exit_info.value.code == 1
    assert "row" in capsys.readouterr().err
