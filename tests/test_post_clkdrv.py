"""Tests for the clock driver bench post-processing."""

import numpy as np
import pytest

from kedrin.post import clkdrv
from wrdata_files import garble as spoil
from wrdata_files import write_wrdata

VDD = 1.2
PERIOD = 5e-9
STOP = 16e-9
EDGE = 40e-12
DELAY = 300e-12


def ramp(points, time, value):
    """Append a 40 ps linear edge centred on time."""
    points += [(time - EDGE / 2, points[-1][1]), (time + EDGE / 2, value)]


def branch_record(shifts=None, stop=STOP):
    """Clock and the six branches, each DELAY after its clock edge plus shifts[(name, edge)].

    The edge is "rise" or "fall" of clk. The ck branches follow clk and the ckb branches
    oppose it.
    """
    shifts = shifts or {}
    clock = [(-1e-9, 0.0)]
    for cycle in range(int(stop / PERIOD) + 1):
        ramp(clock, cycle * PERIOD, VDD)
        ramp(clock, cycle * PERIOD + PERIOD / 2, 0.0)
    waves = {"clk": clock}

    # Follow every clock edge in each branch, with its own shift
    for name in ("cks", "cksb", "ckm", "ckmb", "ckl", "cklb"):
        true_side = not name.endswith("b")
        points = [(-1e-9, 0.0 if true_side else VDD)]
        for cycle in range(int(stop / PERIOD) + 1):
            for edge, offset in (("rise", 0.0), ("fall", PERIOD / 2)):
                high = (edge == "rise") == true_side
                ramp(points, cycle * PERIOD + offset + DELAY + shifts.get((name, edge), 0.0),
                     VDD if high else 0.0)
        waves[name] = points

    # Sample on every corner so the linear interpolation is exact, and every 100 ps between
    corners = np.concatenate([[time for time, _ in points] for points in waves.values()])
    corners = np.concatenate([corners, np.arange(0.0, stop, 100e-12)])
    t = np.unique(np.append(corners[(corners >= 0) & (corners < stop)], stop))
    record = {"time": t, **{name: np.interp(t, *zip(*points)) for name, points in waves.items()}}
    record["vddd"] = np.full_like(t, VDD)
    return record


def test_aligned_branches():
    print("every branch switches 300 ps after its clock edge")
    figures = clkdrv.branch_figures(branch_record())
    assert figures["branch_skew_ps"] == pytest.approx(0.0, abs=1e-6)
    assert figures["slice_lag_ps"] == pytest.approx(0.0, abs=1e-6)
    assert figures["clk_to_cksb_ps"] == pytest.approx(300.0, abs=1e-6)


@pytest.mark.parametrize("name, edge, key, expected", [
    ("ckmb", "rise", "ckb_fall_skew_ps", 3.0),
    ("cklb", "fall", "ckb_rise_skew_ps", -4.0),
    ("ckm", "rise", "ck_rise_skew_ps", 4.5),
    ("ckl", "fall", "ck_fall_skew_ps", -2.5),
])
def test_each_edge_keeps_its_sign(name, edge, key, expected):
    shift = expected if name.startswith("ckm") else -expected
    print(f"{name} shifted by {shift:+.1f} ps after the {edge} of clk")
    figures = clkdrv.branch_figures(branch_record({(name, edge): shift * 1e-12}))
    assert figures[key] == pytest.approx(expected, abs=1e-6)
    assert figures["branch_skew_ps"] == pytest.approx(abs(expected), abs=1e-6)


def test_slice_lag_and_delay_follow_cksb():
    print("cksb rises 35 ps late, the slice's ck branch is ignored by the row")
    shifts = {("cksb", "fall"): 35e-12, ("cks", "rise"): 20e-12}
    figures = clkdrv.branch_figures(branch_record(shifts))
    assert figures["slice_lag_ps"] == pytest.approx(35.0, abs=1e-6)
    assert figures["clk_to_cksb_ps"] == pytest.approx(335.0, abs=1e-6)
    assert figures["branch_skew_ps"] == pytest.approx(0.0, abs=1e-6)


def test_missing_branch_edge_names_the_branch():
    record = branch_record()
    record["cklb"] = np.full_like(record["time"], VDD)
    with pytest.raises(ValueError, match="cklb"):
        clkdrv.branch_figures(record)


def test_short_record_has_too_few_edges():
    with pytest.raises(ValueError, match="after settling"):
        clkdrv.branch_figures(branch_record(stop=9e-9))


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    record = branch_record({("ckmb", "rise"): 2e-12, ("ckl", "rise"): 1e-12})
    write_wrdata(tmp_path / clkdrv.BRANCH_FILE, record, clkdrv.BRANCH_COLUMNS)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    clkdrv.main()
    lines = capsys.readouterr().out.splitlines()
    assert lines[-7:] == ["ckb_rise_skew_ps = 0.00", "ckb_fall_skew_ps = 2.00", "ck_rise_skew_ps = -1.00",
                          "ck_fall_skew_ps = 0.00", "branch_skew_ps = 2.00", "slice_lag_ps = 0.00",
                          "clk_to_cksb_ps = 300.00"]


def test_main_fails_on_garbled_file(tmp_path, monkeypatch, capsys):
    write_wrdata(tmp_path / clkdrv.BRANCH_FILE, branch_record(), clkdrv.BRANCH_COLUMNS)
    spoil(tmp_path / clkdrv.BRANCH_FILE, "text")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as exit_info:
        clkdrv.main()
    assert exit_info.value.code == 1
    assert "row" in capsys.readouterr().err
