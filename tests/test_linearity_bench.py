"""Tests for the linearity bench's reading and solving of its cell sweeps."""

import os

import numpy as np
import pytest

from kedrin.benches import linearity
from kedrin.measure.linearity import WEIGHTS
from wrdata_files import garble as spoil
from wrdata_files import write_wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
UNIT = 2e-6
NAMES = ["outa"] + [f"cell{k}" for k in range(25)]


def sweep(shifts, steered_to_a, errors=None):
    """One sweep record: output voltage and every cell's IOUTA current."""
    shift = np.arange(shifts[0], shifts[1] + 1e-9, 0.005)
    currents = UNIT * WEIGHTS.astype(float)
    for cell, error in (errors or {}).items():
        currents[cell] += UNIT * error
    if not steered_to_a:
        currents = np.zeros(25)
    output = shift + linearity.LOAD * currents.sum()
    wave = {"time": shift, "outa": output}
    for cell in range(25):
        wave[f"cell{cell}"] = np.full(shift.size, currents[cell])
    return wave


def write_sweeps(folder, errors=None):
    write_wrdata(folder / "cells_on.dat", sweep(linearity.ON_SHIFTS, True, errors), NAMES)
    write_wrdata(folder / "cells_off.dat", sweep(linearity.OFF_SHIFTS, False), NAMES)


def test_known_msb_error_from_files(tmp_path, capsys):
    print("MSB cell 5 carries 128.4 LSB")
    write_sweeps(tmp_path, {5: 0.4})
    levels, dnl_worst, inl_worst = linearity.code_linearity(str(tmp_path))
    scale = 1023 / 1023.4
    assert levels.size == 1024
    assert levels[-1] == pytest.approx(1023.4 * UNIT, rel=1e-12)
    assert dnl_worst == pytest.approx(1.4 * scale - 1, abs=1e-9)
    assert inl_worst == pytest.approx(767 * (scale - 1), abs=1e-9)
    output = capsys.readouterr().out
    assert "from code 767 to 768" in output and "at code 767" in output


@pytest.mark.parametrize("errors, worst_dnl, step", [
    ({2: -0.5, 4: 0.3}, 0.5 * 1023 / 1022.8 - 1, 383),
    ({2: -0.3, 4: 0.5}, 1.5 * 1023 / 1023.2 - 1, 639),
])
def test_worst_dnl_of_two_msb_errors(tmp_path, capsys, errors, worst_dnl, step):
    print(f"MSB cell errors {errors} in LSB")
    write_sweeps(tmp_path, errors)
    _, dnl_worst, _ = linearity.code_linearity(str(tmp_path))
    assert dnl_worst == pytest.approx(worst_dnl, abs=1e-9)
    assert f"from code {step} to {step + 1}" in capsys.readouterr().out


@pytest.mark.parametrize("name", ["cells_on.dat", "cells_off.dat"])
def test_missing_sweep_fails(tmp_path, name):
    write_sweeps(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(ValueError, match="missing"):
        linearity.code_linearity(str(tmp_path))


@pytest.mark.parametrize("garble", ["text", "columns"])
def test_garbled_sweep_fails(tmp_path, garble):
    write_sweeps(tmp_path)
    spoil(tmp_path / "cells_on.dat", garble)
    with pytest.raises(ValueError, match="row"):
        linearity.code_linearity(str(tmp_path))


def test_sweep_too_short_for_full_scale_fails(tmp_path):
    print("the on sweep stops 50 mV below full scale")
    write_sweeps(tmp_path)
    wave = sweep((-0.27, -0.05), True)
    write_wrdata(tmp_path / "cells_on.dat", wave, NAMES)
    with pytest.raises(ValueError, match="leaves the on sweep"):
        linearity.code_linearity(str(tmp_path))


def test_array_devices_of_the_array():
    cells, replica, internal = linearity.array_devices(os.path.join(ROOT, "cells", "kd_array.sp"))
    assert sorted(cells) == list(range(22))
    assert [len(cells[k]["sources"]) for k in range(7)] == [16] * 7
    assert all(len(cells[k]["sources"]) == 1 for k in range(7, 22))
    assert replica == "xcr"
    assert "s0" in internal and "sr" in internal


def test_array_devices_sees_a_missing_unit(tmp_path):
    text = open(os.path.join(ROOT, "cells", "kd_array.sp")).read()
    lines = [line for line in text.splitlines() if not line.startswith("xs4_9 ")]
    (tmp_path / "array.sp").write_text("\n".join(lines) + "\n")
    cells, _, _ = linearity.array_devices(str(tmp_path / "array.sp"))
    assert len(cells[4]["sources"]) == 15 and len(cells[3]["sources"]) == 16


def test_array_devices_without_the_array_fails(tmp_path):
    (tmp_path / "other.sp").write_text(".subckt other a b\nr1 a b 1k\n.ends other\n")
    with pytest.raises(linearity.BenchError, match="no kd_array"):
        linearity.array_devices(str(tmp_path / "other.sp"))
