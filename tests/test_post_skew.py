"""Tests for the skew bench post-processing."""

import numpy as np
import pytest

from kedrin.post import skew
from wrdata_files import garble as spoil
from wrdata_files import write_wrdata

VDD = 1.2
PERIOD = 5e-9
WRITES = 6
STOP = 31e-9
EDGE = 40e-12
GATE_DELAY = 850e-12
BRANCH_DELAY = 200e-12
NODE = 0.9
CELLS = skew.CELLS


def ramp(points, time, value):
    """Append a 40 ps linear edge centred on time."""
    points += [(time - EDGE / 2, points[-1][1]), (time + EDGE / 2, value)]


def skew_record(skews=None, shifts=None, branches=None, bumps=None, stop=STOP):
    """Gate and node waveforms of the seven cells with known timing.

    Write j follows the falling clock edge at 2.5 ns + j * 5 ns, and cell k
    switches ga high where j + k is even. Keys are (cell, write) for skews
    (ga minus gb), shifts of both gates and common-node bumps, and
    (branch, write) for extra ckb delay.
    """
    skews, shifts = skews or {}, shifts or {}
    branches, bumps = branches or {}, bumps or {}
    clock = [(0.0, 0.0)]
    for write in range(WRITES + 1):
        ramp(clock, write * PERIOD, VDD)
        ramp(clock, write * PERIOD + PERIOD / 2, 0.0)
    waves = {"clk": clock}

    # Drive the gates of every cell, splitting the skew evenly about the mid-time
    for cell in range(CELLS):
        ga = [(0.0, 0.0 if cell % 2 == 0 else VDD)]
        gb = [(0.0, VDD - ga[0][1])]
        for write in range(WRITES):
            edge = write * PERIOD + PERIOD / 2
            middle = edge + GATE_DELAY + shifts.get((cell, write), 0.0)
            offset = skews.get((cell, write), 0.0) / 2
            rising = (write + cell) % 2 == 0
            ramp(ga, middle + offset, VDD if rising else 0.0)
            ramp(gb, middle - offset, 0.0 if rising else VDD)
        waves[f"ga{cell}"], waves[f"gb{cell}"] = ga, gb

    # Drive the ckb branches, high from the falling clock edge to the rising one
    for name in ("cksb", "ckmb", "cklb"):
        points = [(0.0, 0.0)]
        for write in range(WRITES):
            edge = write * PERIOD + PERIOD / 2
            ramp(points, edge + BRANCH_DELAY + branches.get((name, write), 0.0), VDD)
            ramp(points, edge + PERIOD / 2 + BRANCH_DELAY, 0.0)
        waves[name] = points

    # Bump the common nodes 0.9 ns after the clock edge
    for cell in range(CELLS):
        points = [(0.0, NODE)]
        for write in range(WRITES):
            peak = write * PERIOD + PERIOD / 2 + 0.9e-9
            height = bumps.get((cell, write), 0.0)
            points += [(peak - 0.3e-9, NODE), (peak, NODE + height), (peak + 0.3e-9, NODE)]
        waves[f"c{cell}"] = points

    # Sample on every corner so the linear interpolation is exact
    corners = np.concatenate([[time for time, _ in points] for points in waves.values()])
    t = np.unique(np.append(corners[corners < stop], stop))
    sampled = {name: np.interp(t, *zip(*points)) for name, points in waves.items()}
    sampled["vddd"] = np.full_like(t, VDD)
    gates = {"time": t, **{name: sampled[name] for name in skew.GATE_COLUMNS}}
    nodes = {"time": t, **{name: sampled[name] for name in skew.NODE_COLUMNS}}
    return gates, nodes


def write_record(folder, gates, nodes):
    write_wrdata(folder / skew.GATE_FILE, gates, skew.GATE_COLUMNS)
    write_wrdata(folder / skew.NODE_FILE, nodes, skew.NODE_COLUMNS)


def test_aligned_cells():
    print("every cell switches 850 ps after the clock, no skew")
    figures = skew.skew_figures(*skew_record())
    assert figures["skew_ps"] == pytest.approx(0.0, abs=1e-6)
    assert figures["cell_spread_ps"] == pytest.approx(0.0, abs=1e-6)
    assert figures["cn_excursion_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["branch_skew_ps"] == pytest.approx(0.0, abs=1e-6)
    assert figures["clk_to_gate_ps"] == pytest.approx(850.0, abs=1e-6)


@pytest.mark.parametrize("rising, falling, expected", [
    (3e-12, -4e-12, -4.0),
    (-4e-12, 3e-12, -4.0),
    (4e-12, -3e-12, 4.0),
    (-3e-12, 4e-12, 4.0),
])
def test_worst_skew_keeps_its_sign(rising, falling, expected, capsys):
    print(f"cell 1 rising ga {rising * 1e12:+.0f} ps, cell 4 falling ga {falling * 1e12:+.0f} ps")
    figures = skew.skew_figures(*skew_record(skews={(1, 3): rising, (4, 3): falling}))
    assert figures["skew_signed_ps"] == pytest.approx(expected, abs=1e-6)
    assert figures["skew_ps"] == pytest.approx(abs(expected), abs=1e-6)
    out = capsys.readouterr().out
    cell_1 = next(line for line in out.splitlines() if line.startswith("skew: cell 1,"))
    cell_4 = next(line for line in out.splitlines() if line.startswith("skew: cell 4,"))
    assert f"ga rising {rising * 1e12:.2f}," in cell_1
    assert f"ga falling {falling * 1e12:.2f}," in cell_4


@pytest.mark.parametrize("larger, smaller", [(3, 4), (4, 3)])
def test_worst_write_of_spread_branches_and_common_node(larger, smaller):
    print(f"largest figures at write {larger}, smaller ones at write {smaller}")
    shifts = {(0, larger): 6e-12, (6, larger): -2e-12, (2, smaller): 5e-12}
    branches = {("ckmb", larger): 3.5e-12, ("cklb", larger): -2e-12,
                ("cksb", smaller): 2e-12, ("cklb", 1): 50e-12}
    bumps = {(2, larger): 0.040, (5, smaller): 0.025, (0, 1): 0.100, (3, larger): -0.060}
    figures = skew.skew_figures(*skew_record(shifts=shifts, branches=branches, bumps=bumps))
    assert figures["skew_ps"] == pytest.approx(0.0, abs=1e-6)
    assert figures["cell_spread_ps"] == pytest.approx(8.0, abs=1e-6)
    assert figures["branch_skew_ps"] == pytest.approx(5.5, abs=1e-6)
    assert figures["cn_excursion_mv"] == pytest.approx(40.0, abs=1e-6)
    assert figures["clk_to_gate_ps"] == pytest.approx(850.0 + (4.0 + 5.0) / 7 / 4, abs=1e-6)


def test_missing_gate_edge_names_the_cell():
    gates, nodes = skew_record()
    gates["gb3"] = np.full_like(gates["time"], VDD)
    with pytest.raises(ValueError, match="cell 3"):
        skew.skew_figures(gates, nodes)


def test_short_record_has_too_few_edges():
    with pytest.raises(ValueError, match="after settling"):
        skew.skew_figures(*skew_record(stop=20e-9))


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    write_record(tmp_path, *skew_record(skews={(2, 4): -4e-12, (5, 2): 3e-12},
                                        bumps={(6, 5): 0.0837}))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    skew.main()
    lines = capsys.readouterr().out.splitlines()
    assert lines[-7] == "skew: 28 data edges over 7 cells, VDD 1.200 V"
    assert lines[-6:-3] == ["skew_ps = 4.00", "skew_signed_ps = -4.00", "cell_spread_ps = 0.00"]
    assert lines[-3:] == ["cn_excursion_mv = 83.7", "branch_skew_ps = 0.00",
                          "clk_to_gate_ps = 850.0"]


@pytest.mark.parametrize("missing", [skew.GATE_FILE, skew.NODE_FILE])
def test_main_fails_on_missing_file(tmp_path, monkeypatch, capsys, missing):
    write_record(tmp_path, *skew_record())
    (tmp_path / missing).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as exit_info:
        skew.main()
    assert exit_info.value.code == 1
    assert "missing" in capsys.readouterr().err


@pytest.mark.parametrize("name, garble", [(skew.GATE_FILE, "text"), (skew.NODE_FILE, "columns")])
def test_main_fails_on_garbled_file(tmp_path, monkeypatch, capsys, name, garble):
    write_record(tmp_path, *skew_record())
    spoil(tmp_path / name, garble)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as exit_info:
        skew.main()
    assert exit_info.value.code == 1
    assert "row" in capsys.readouterr().err
