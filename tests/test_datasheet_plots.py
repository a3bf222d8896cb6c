"""Tests for the datasheet plot generator."""

import importlib.util
import os

import numpy as np
import pytest

from kedrin import sine
from kedrin.post import sine as sine_post
from kedrin.measure.loopgain import stability_margins
from kedrin.post import stability, startup
from test_linearity_bench import write_sweeps
from test_loopgain import POLE, poles
from test_post_stability import FREQUENCY, stability_record
from test_post_startup import startup_record
from wrdata_files import write_wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "doc", "plots", "datasheet_plots.py")
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
LOOP_GAINS = {"tt": 4.0, "ss_hot": 3.0, "ss_cold": 5.0, "ff_cold": 6.0}
TIME_CONSTANTS = {"tt": 0.5e-6, "ss_hot": 0.4e-6, "ss_cold": 0.6e-6, "ff_cold": 0.8e-6}
SKEWS = {"tt": 1.1, "ss_hot": 2.83, "ss_cold": 0.47, "ff_cold": 1.73}
MSB_ERRORS = [{5: 0.4}, {2: -0.3, 4: 0.5}, {3: 0.8}]
PLOTS = ["spectrum_tt.png", "corners.png", "linearity_ss_hot.png", "loop_gain.png", "startup.png"]
EXTRACTED = "* The cells of bench sine\n* kd_msb_slice, extracted by Magic\n.subckt kd_msb_slice\n.ends\n"
SCHEMATIC = "* The cells of bench stability\n* kd_array\n.subckt kd_array\n.ends\n"


def load_generator():
    spec = importlib.util.spec_from_file_location("datasheet_plots", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def phase_margin(gain):
    """Phase margin of gain / (1 + jf/POLE)^3."""
    return 180.0 - 3 * np.degrees(np.arctan(np.sqrt(gain ** (2 / 3) - 1)))


def sine_record():
    """IOUTA with HD2 at -40 dBc and IOUTB with HD2 at -40.92 dBc, so HD2 is -66.02 dBc differentially."""
    t = np.arange(0.0, 700e-9 + 1e-12, 0.5e-9)
    phase = 2 * np.pi * sine.CYCLES * (t - sine.WINDOW_START) / (sine.SAMPLES * sine.PERIOD)
    wave = {
        "time": t,
        "ia": 1e-3 * (1 + np.sin(phase) + 0.010 * np.cos(2 * phase)),
        "ib": 1e-3 * (1 - np.sin(phase) + 0.009 * np.cos(2 * phase)),
        "idda": np.full_like(t, -2.2e-3),
        "iddd": np.full_like(t, -1e-6),
        "vdda": np.full_like(t, 1.2),
        "vddd": np.full_like(t, 1.2),
    }
    return wave


def build_run(spec):
    """A run folder with known figures, and its values.csv."""
    rows = []

    # Write the sine and skew records
    for corner in CORNERS:
        for bench in ("sine", "skew"):
            (spec / bench / corner).mkdir(parents=True)
            (spec / bench / corner / "cells.spice").write_text(EXTRACTED)
    write_wrdata(spec / "sine" / "tt" / sine_post.OUTPUT_FILE, sine_record(),
                 sine_post.OUTPUT_COLUMNS)
    rows += [f"sfdr,{corner},{66.02 if corner == 'tt' else 60.0},dBc,schematic" for corner in CORNERS]
    rows += [f"skew,{corner},{SKEWS[corner]},ps,schematic" for corner in CORNERS]
    rows += ["hd2_diff,tt,-66.02,dBc,schematic", "hd2_se_transistors,tt,-40.0,dBc,schematic"]

    # Write three linearity samples, the third beyond 0.5 LSB DNL
    for number, errors in enumerate(MSB_ERRORS, 1):
        folder = spec / "linearity" / f"ss_hot_sample_{number}"
        folder.mkdir(parents=True)
        write_sweeps(folder, errors)
        (folder / "cells.spice").write_text(SCHEMATIC)
    rows += ['dnl_yield,"ss_hot, mean of 3 samples",0.6667,,schematic',
             'inl_yield,"ss_hot, mean of 3 samples",1.0,,schematic']

    # Write the loop gains and start-up records, with the figures that their own post scripts print
    for corner in CORNERS:
        for bench in ("stability", "startup"):
            (spec / bench / corner).mkdir(parents=True)
            (spec / bench / corner / "cells.spice").write_text(SCHEMATIC)
        gain = poles(FREQUENCY, LOOP_GAINS[corner], POLE, POLE, POLE)
        write_wrdata(spec / "stability" / corner / stability.DATA_FILE, stability_record(gain),
                     stability.COLUMNS)
        record = startup_record(tau=TIME_CONSTANTS[corner])
        write_wrdata(spec / "startup" / corner / startup.DATA_FILE, record, startup.COLUMNS)
        margin = stability_margins(FREQUENCY, gain)["pm_deg"]
        settle = startup.startup_figures(record)["settle_us"]
        rows.append(f"stability,{corner},{margin:.2f},deg,schematic")
        rows.append(f"startup,{corner},{settle:.3f},us,schematic")

    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(rows) + "\n")


def figure(lines, start):
    """The number that follows start on the one line that begins with it."""
    found = [line[len(start):].split()[0] for line in lines if line.startswith(start)]
    assert len(found) == 1, f"{len(found)} lines begin with {start!r}"
    return float(found[0])


@pytest.fixture(scope="module")
def generator():
    return load_generator()


def test_plots_of_a_known_run(tmp_path, capsys, generator):
    print("sine with known HD2, three-pole loops, exponential start-ups, three MSB error sets")
    build_run(tmp_path / "spec")
    status = generator.main([str(tmp_path / "spec"), str(tmp_path / "plots"), "--source", "test run"])
    output = capsys.readouterr()
    assert status == 0, output.err
    for name in PLOTS:
        size = (tmp_path / "plots" / name).stat().st_size
        assert 10_000 < size < 80_000, f"{name} is {size} bytes"

    # Check the figures read back from the records
    lines = output.out.splitlines()
    assert ("datasheet plots: tt SFDR 66.02 dBc, HD2 -66.02 dBc, SNDR 66.02 dB; "
            "IOUTA alone SFDR 40.00 dBc, HD2 -40.00 dBc") in output.out
    dnl = 1.8 * 1023 / 1023.8 - 1
    assert f"worst DNL {dnl:.4f} LSB (sample 3)" in output.out
    assert "2 of 3 within 0.5 LSB DNL, 3 within 1.0 LSB INL" in output.out
    for corner in CORNERS:
        margin = figure(lines, f"datasheet plots: {corner} phase margin ")
        assert margin == pytest.approx(phase_margin(LOOP_GAINS[corner]), abs=0.05)
        settle = figure(lines, f"datasheet plots: {corner} settles ")
        assert settle == pytest.approx(1e6 * TIME_CONSTANTS[corner] * np.log(100), abs=0.002)
    assert lines[-1] == "datasheet plots: done"


def test_captions_name_the_netlist(tmp_path, generator):
    build_run(tmp_path)
    assert generator.netlist_kind(tmp_path / "sine" / "tt") == "transistors, MSB slice extracted"
    assert generator.netlist_kind(tmp_path / "startup" / "tt") == "transistors, schematic"


def test_missing_record_fails(tmp_path, capsys, generator):
    build_run(tmp_path / "spec")
    (tmp_path / "spec" / "startup" / "ss_cold" / startup.DATA_FILE).unlink()
    status = generator.main([str(tmp_path / "spec"), str(tmp_path / "plots")])
    error = capsys.readouterr().err
    assert status == 1
    assert "missing from the run" in error and os.path.join("startup", "ss_cold", "startup.dat") in error
    assert not (tmp_path / "plots").exists()


def test_missing_sample_fails(tmp_path, capsys, generator):
    build_run(tmp_path / "spec")
    (tmp_path / "spec" / "linearity" / "ss_hot_sample_3" / "cells_off.dat").unlink()
    assert generator.main([str(tmp_path / "spec"), str(tmp_path / "plots")]) == 1
    assert "ss_hot_sample_3" in capsys.readouterr().err


def test_garbled_record_fails(tmp_path, capsys, generator):
    build_run(tmp_path / "spec")
    path = tmp_path / "spec" / "sine" / "tt" / sine_post.OUTPUT_FILE
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 3)
    path.write_text("\n".join(lines) + "\n")
    assert generator.main([str(tmp_path / "spec"), str(tmp_path / "plots")]) == 1
    assert "not numeric" in capsys.readouterr().err
    assert not list((tmp_path / "plots").glob("*.png"))


def test_values_that_differ_from_the_records_fail(tmp_path, capsys, generator):
    build_run(tmp_path / "spec")
    path = tmp_path / "spec" / "values.csv"
    path.write_text(path.read_text().replace("stability,ss_cold,", "stability,ss_cold,1"))
    assert generator.main([str(tmp_path / "spec"), str(tmp_path / "plots")]) == 1
    assert "stability at ss_cold: the records give" in capsys.readouterr().err
