"""Tests for the steps bench post-processing."""

import numpy as np
import pytest

from kedrin.post import steps
from wrdata_files import garble as spoil
from wrdata_files import write_wrdata

VDD = 1.2
PERIOD = 5e-9
STOP = 107.5e-9
EDGE = 50e-12
UNIT = 2e-6
STEP_DELAY = 900e-12
GATE_DELAY = 700e-12
BRANCH_DELAY = 250e-12
NODE = 0.6
SEGMENTS = steps.SEGMENTS


def ramp(points, time, value, width=EDGE):
    """Append a linear edge centred on time."""
    points.append((time - width / 2, points[-1][1]))
    points.append((time + width / 2, value))


def slot_edge(index):
    return steps.FIRST_EDGE + index * steps.SLOT


def steps_record(delays=None, glitches=None, flips=None, lost=None, disturbance=0.0,
                 stop=STOP):
    """Output, gate and node waveforms of the steps bench with known timing.

    Every step is a 40 ps linear ramp of 2 uA per LSB in the differential current,
    centred STEP_DELAY plus delays[(segment, direction)] after its falling clock
    edge. glitches[(segment, direction)] adds a triangle of that charge on top of
    the step. A disturbance of that height follows every clock edge in every slot.
    """
    delays, glitches = delays or {}, glitches or {}
    flips, lost = flips or set(), lost or set()

    # Clock, rising at whole periods
    clock = [(0.0, 0.0)]
    for cycle in range(int(stop / PERIOD) + 1):
        ramp(clock, cycle * PERIOD, VDD)
        ramp(clock, cycle * PERIOD + PERIOD / 2, 0.0)
    waves = {"clk": clock}

    # Differential current: the steps and their glitches
    differential = [(0.0, 0.0)]
    level = 0.0
    for index, (segment, direction) in enumerate(steps.SLOTS[1:], 1):
        if (segment, direction) in lost:
            continue
        sign = 1.0 if direction == "up" else -1.0
        if (segment, direction) in flips:
            sign = -sign
        height = sign * steps.WEIGHTS[segment] * UNIT
        middle = slot_edge(index) + STEP_DELAY + delays.get((segment, direction), 0.0)
        level += height
        ramp(differential, middle, level, 40e-12)
        charge = glitches.get((segment, direction), 0.0)
        if charge:
            peak = charge / 100e-12
            differential += [(middle + 100e-12, level), (middle + 200e-12, level - peak),
                             (middle + 300e-12, level)]

    # Clock disturbance, equal in every cycle
    disturbance_points = [(0.0, 0.0)]
    for cycle in range(int(stop / PERIOD) + 1):
        for edge in (cycle * PERIOD, cycle * PERIOD + PERIOD / 2):
            disturbance_points += [(edge + 50e-12, 0.0), (edge + 150e-12, disturbance),
                                   (edge + 600e-12, -0.5 * disturbance), (edge + 1.2e-9, 0.0)]

    # Switch gates and common nodes of each stepped cell
    for index, (segment, direction) in enumerate(steps.SLOTS[1:], 1):
        if direction != "up":
            continue
        ga, gb = [(0.0, VDD)], [(0.0, 0.0)]
        common = [(0.0, NODE)]
        for slot in (index, index + 1):
            crossing = slot_edge(slot) + GATE_DELAY
            ramp(ga, crossing, 0.0 if slot == index else VDD)
            ramp(gb, crossing, VDD if slot == index else 0.0)
            common += [(crossing, NODE), (crossing + 100e-12, NODE + 0.05), (crossing + 300e-12, NODE)]
        waves[f"ga_{segment}"], waves[f"gb_{segment}"], waves[f"c_{segment}"] = ga, gb, common

    # Clock branches, high from each falling clock edge to the next rising one
    for name in ("cksb", "ckmb", "cklb"):
        points = [(0.0, VDD)]
        for cycle in range(int(stop / PERIOD) + 1):
            ramp(points, cycle * PERIOD + BRANCH_DELAY, 0.0)
            ramp(points, cycle * PERIOD + PERIOD / 2 + BRANCH_DELAY, VDD)
        waves[name] = points

    # Sample on a 5 ps grid and on every corner
    corners = np.concatenate([[time for time, _ in points]
                              for points in list(waves.values()) + [differential]])
    t = np.unique(np.concatenate([np.arange(0.0, stop, 5e-12), corners[corners < stop], [stop]]))
    sampled = {name: np.interp(t, *zip(*points)) for name, points in waves.items()}
    current = np.interp(t, *zip(*differential)) + np.interp(t, *zip(*disturbance_points))
    out = {"time": t, "iouta": 1e-3 + current / 2, "ioutb": 1e-3 - current / 2,
           "clk": sampled["clk"], "vddd": np.full_like(t, VDD)}
    nodes = {"time": t, **{name: sampled[name] for name in steps.NODE_COLUMNS}}
    return out, nodes


def write_record(folder, out, nodes):
    write_wrdata(folder / steps.OUT_FILE, out, steps.OUT_COLUMNS)
    write_wrdata(folder / steps.NODE_FILE, nodes, steps.NODE_COLUMNS)


def test_aligned_steps():
    print("every cell steps 900 ps after its clock edge")
    figures = steps.step_figures(*steps_record())
    assert figures["msb_step_ps"] == pytest.approx(900.0, abs=0.05)
    assert figures["msb_step_up_ps"] == pytest.approx(900.0, abs=0.05)
    assert figures["msb_step_down_ps"] == pytest.approx(900.0, abs=0.05)
    assert figures["segment_lag_ps"] == pytest.approx(0.0, abs=0.05)


def test_lags_with_clock_disturbance_larger_than_the_smallest_step():
    print("lags of 30, -20, 12, 7, 250 and -90 ps under a 10 uA disturbance every edge")
    delays = {("msb", "up"): 15e-12, ("mid", "up"): 45e-12, ("mid", "down"): -20e-12,
              ("lsb4", "up"): 27e-12, ("lsb4", "down"): 7e-12,
              ("lsb1", "up"): 265e-12, ("lsb1", "down"): -90e-12}
    figures = steps.step_figures(*steps_record(delays=delays, disturbance=10e-6))
    assert figures["msb_step_up_ps"] == pytest.approx(915.0, abs=0.05)
    assert figures["msb_step_ps"] == pytest.approx(907.5, abs=0.05)
    assert figures["mid_lag_up_ps"] == pytest.approx(30.0, abs=0.05)
    assert figures["mid_lag_down_ps"] == pytest.approx(-20.0, abs=0.05)
    assert figures["mid_lag_ps"] == pytest.approx(30.0, abs=0.05)
    assert figures["lsb4_lag_ps"] == pytest.approx(12.0, abs=0.05)
    assert figures["lsb1_lag_up_ps"] == pytest.approx(250.0, abs=0.05)
    assert figures["lsb1_lag_down_ps"] == pytest.approx(-90.0, abs=0.05)
    assert figures["segment_lag_ps"] == pytest.approx(250.0, abs=0.05)


@pytest.mark.parametrize("up, down", [(40e-12, -60e-12), (-60e-12, 40e-12)])
def test_worst_lag_is_the_larger_magnitude_of_both_directions(up, down):
    print(f"middle cell lags {up * 1e12:+.0f} ps up and {down * 1e12:+.0f} ps down")
    figures = steps.step_figures(*steps_record(delays={("mid", "up"): up, ("mid", "down"): down}))
    assert figures["mid_lag_ps"] == pytest.approx(60.0, abs=0.05)
    assert figures["segment_lag_ps"] == pytest.approx(60.0, abs=0.05)


@pytest.mark.parametrize("larger, smaller", [("lsb4", "lsb1"), ("lsb1", "lsb4")])
def test_worst_segment(larger, smaller):
    print(f"{larger} lags 33 ps, {smaller} 21 ps")
    delays = {(larger, "down"): 33e-12, (smaller, "up"): -21e-12}
    figures = steps.step_figures(*steps_record(delays=delays))
    assert figures[f"{larger}_lag_ps"] == pytest.approx(33.0, abs=0.05)
    assert figures[f"{smaller}_lag_ps"] == pytest.approx(21.0, abs=0.05)
    assert figures["segment_lag_ps"] == pytest.approx(33.0, abs=0.05)


def test_glitch_charge_moves_the_centroid():
    print("a glitch of 0.32 fC on the 8 LSB step (16 uA) adds 20 ps")
    figures = steps.step_figures(*steps_record(glitches={("mid", "up"): 0.32e-15}))
    assert figures["mid_lag_up_ps"] == pytest.approx(20.0, abs=0.05)
    assert figures["mid_lag_down_ps"] == pytest.approx(0.0, abs=0.05)


def test_step_the_wrong_way_fails():
    with pytest.raises(ValueError, match="lsb4 down: the output steps the wrong way"):
        steps.step_figures(*steps_record(flips={("lsb4", "down")}))


def test_lost_step_fails():
    with pytest.raises(ValueError, match="lsb1"):
        steps.step_figures(*steps_record(lost={("lsb1", "up"), ("lsb1", "down")}))


def test_short_record_fails():
    with pytest.raises(ValueError, match="record ends"):
        steps.step_figures(*steps_record(stop=90e-9))


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    write_record(tmp_path, *steps_record(delays={("lsb1", "up"): 12.5e-12}))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    steps.main()
    lines = capsys.readouterr().out.splitlines()
    assert "msb_step_ps = 900.0" in lines
    assert "lsb1_lag_up_ps = 12.5" in lines
    assert lines[-1] == "segment_lag_ps = 12.5"


@pytest.mark.parametrize("missing", [steps.OUT_FILE, steps.NODE_FILE])
def test_main_fails_on_missing_file(tmp_path, monkeypatch, capsys, missing):
    write_record(tmp_path, *steps_record())
    (tmp_path / missing).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as exit_info:
        steps.main()
    assert exit_info.value.code == 1
    assert "missing" in capsys.readouterr().err


@pytest.mark.parametrize("name, garble", [(steps.OUT_FILE, "text"), (steps.NODE_FILE, "columns")])
def test_main_fails_on_garbled_file(tmp_path, monkeypatch, capsys, name, garble):
    write_record(tmp_path, *steps_record())
    spoil(tmp_path / name, garble)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as exit_info:
        steps.main()
    assert exit_info.value.code == 1
    assert "row" in capsys.readouterr().err
