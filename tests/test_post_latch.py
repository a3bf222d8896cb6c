"""Tests for the latch bench post-processing."""

import os
import re

import numpy as np
import pytest

from kedrin.post import latch
from wrdata_files import garble as spoil
from wrdata_files import write_wrdata as write_columns

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD = 1.2
PERIOD = 5e-9
CLOCK_EDGE = 50e-12
NODE_DELAY = 0.2e-9
FALL_TIME = 100e-12
RISE_TIME = 200e-12


def piecewise(points, t):
    times, values = zip(*points)
    return np.interp(t, times, values)


def latch_record(bits, rise_times=None, stuck=None):
    """Clock, data and latch nodes for one write per clock period.

    Write k opens at the falling clock edge 2.5 ns + k * 5 ns. Where the latch
    flips, the low node falls linearly in 100 ps and the high node rises in
    rise_times[k] (200 ps by default), both starting 0.2 ns into the phase.
    The falling node of write stuck only reaches 0.5 V.
    """
    rise_times = rise_times or [RISE_TIME] * len(bits)
    stop = PERIOD * len(bits) + 1e-9
    clock = [(0.0, VDD)]
    for rise in PERIOD * np.arange(len(bits) + 1):
        fall = rise + PERIOD / 2
        clock += [(rise - CLOCK_EDGE / 2, 0.0), (rise + CLOCK_EDGE / 2, VDD),
                  (fall - CLOCK_EDGE / 2, VDD), (fall + CLOCK_EDGE / 2, 0.0)]
    clock = [(time, value) for time, value in clock[2:] if time < stop]
    data = [(0.0, VDD * bits[0])]
    nodes = {"qa": [(0.0, VDD * bits[0])], "qb": [(0.0, VDD * (1 - bits[0]))]}

    for index, bit in enumerate(bits):
        # Change the data 0.5 ns after the rising edge
        change = index * PERIOD + 0.5e-9
        data += [(change - 40e-12, data[-1][1]), (change + 40e-12, VDD * bit)]

        # Drive the latch nodes once the write phase has opened
        start = index * PERIOD + PERIOD / 2 + NODE_DELAY
        low, high = ("qa", "qb") if bit else ("qb", "qa")
        if nodes[high][-1][1] < VDD / 2:
            floor = 0.5 if index == stuck else 0.0
            nodes[low] += [(start, nodes[low][-1][1]), (start + FALL_TIME, floor)]
            nodes[high] += [(start, nodes[high][-1][1]), (start + rise_times[index], VDD)]

    # Sample on every corner so the linear interpolation is exact
    corners = [time for points in [clock, data, *nodes.values()] for time, _ in points]
    t = np.unique(np.concatenate((corners, [stop])))
    return {
        "time": t,
        "clk": piecewise(clock, t),
        "d": piecewise(data, t),
        "qa": piecewise(nodes["qa"], t),
        "qb": piecewise(nodes["qb"], t),
        "vddd": np.full_like(t, VDD),
    }


def margin_mv(rise_time):
    """Rising node over the meeting level when the falling node is at 10 % of VDD."""
    level = VDD * FALL_TIME / (FALL_TIME + rise_time)
    return 1e3 * (VDD * 0.9 * FALL_TIME / rise_time - level)


def write_wrdata(path, wave):
    write_columns(path, wave, latch.COLUMNS)


def simulator_log(*notes):
    """An ngspice batch log whose operating point came after the given notes."""
    lines = ["Note: No compatibility mode selected!", "", "Circuit: * latch", ""]
    lines += list(notes)
    lines += ["", "Initial Transient Solution", "--------------------------", "",
              "Node                                   Voltage", "xcell.qa      1.08", ""]
    return "\n".join(lines) + "\n"


def write_run(folder, wave, log=None):
    write_wrdata(folder / latch.DATA_FILE, wave)
    (folder / latch.LOG_FILE).write_text(simulator_log() if log is None else log)


ALTERNATE = [1, 0] * 4


def test_margin_formula():
    assert margin_mv(200e-12) == pytest.approx(140.0)
    assert margin_mv(300e-12) == pytest.approx(60.0)


def test_settled_writes_pass():
    print("8 alternating writes, every node settles")
    figures = latch.latch_figures(latch_record(ALTERNATE))
    assert figures["failed_writes"] == 0
    assert figures["rise_margin_mv"] == pytest.approx(140.0, abs=1e-6)


@pytest.mark.parametrize("slow", [0, 1, 7])
def test_margin_is_the_slowest_write(slow):
    print(f"write {slow} rises in 300 ps, the others in 200 ps")
    rise_times = [RISE_TIME] * 8
    rise_times[slow] = 300e-12
    figures = latch.latch_figures(latch_record(ALTERNATE, rise_times))
    assert figures["failed_writes"] == 0
    assert figures["rise_margin_mv"] == pytest.approx(60.0, abs=1e-6)


def test_write_that_keeps_the_state_has_no_margin():
    print("a repeated 0 leaves the latch as it is")
    figures = latch.latch_figures(latch_record(ALTERNATE + [0]))
    assert figures["failed_writes"] == 0
    assert figures["rise_margin_mv"] == pytest.approx(140.0, abs=1e-6)


@pytest.mark.parametrize("stuck", [5, 7])
def test_node_left_at_half_rail_fails(stuck, capsys):
    print(f"write {stuck} leaves its low node at 0.5 V")
    figures = latch.latch_figures(latch_record(ALTERNATE, stuck=stuck))
    assert figures["failed_writes"] == 1
    assert figures["rise_margin_mv"] == pytest.approx(-1e3 * VDD)
    lines = [line for line in capsys.readouterr().out.splitlines()
             if line.startswith("latch: write")]
    assert [("FAILED" in line) for line in lines] == [index == stuck for index in range(8)]
    assert "qb 0.500 V" in lines[stuck]


def test_swapped_latch_nodes_never_flip():
    wave = latch_record(ALTERNATE)
    wave["qa"], wave["qb"] = wave["qb"], wave["qa"]
    with pytest.raises(ValueError, match="no write flipped"):
        latch.latch_figures(wave)


def test_too_few_writes_of_one_value():
    with pytest.raises(ValueError, match="writes of each value"):
        latch.latch_figures(latch_record([1, 0] + [1, 1]))


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    rise_times = [RISE_TIME] * 8
    rise_times[3] = 300e-12
    write_run(tmp_path, latch_record(ALTERNATE, rise_times))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    latch.main()
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "latch: operating point reached directly"
    assert lines[1] == "latch: 8 write phases, VDD 1.200 V"
    assert lines[2] == "latch: write 1 at   2.50 ns, qa 0.000 V, qb 1.200 V, ok"
    assert lines[-2:] == ["failed_writes = 0", "rise_margin_mv = 60.0"]


@pytest.mark.parametrize("missing", [latch.DATA_FILE, latch.LOG_FILE])
def test_main_fails_on_missing_file(tmp_path, monkeypatch, capsys, missing):
    write_run(tmp_path, latch_record(ALTERNATE))
    (tmp_path / missing).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as exit_info:
        latch.main()
    assert exit_info.value.code == 1
    assert "missing" in capsys.readouterr().err


@pytest.mark.parametrize("notes, message", [
    (["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
      "Note: Starting source stepping", "Note: Source stepping completed"], "not reached directly"),
    (["Note: Starting true gmin stepping"], "not reached directly"),
    (["Warning: source stepping failed", "Note: Transient op started",
      "Note: Transient op finished successfully"], "not reached directly"),
    (["Warning : IC on non-existent node - xcell.m, ignored"], "node that is missing"),
    (["Warning : Nodeset on non-existent node - xclock.ck0, ignored"], "node that is missing"),
])
def test_main_fails_unless_the_operating_point_is_direct(tmp_path, monkeypatch, capsys,
                                                         notes, message):
    print(f"log notes: {notes}")
    write_run(tmp_path, latch_record(ALTERNATE), simulator_log(*notes))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as exit_info:
        latch.main()
    assert exit_info.value.code == 1
    assert message in capsys.readouterr().err


def test_main_fails_without_an_operating_point(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, latch_record(ALTERNATE), "Error: no such vector\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as exit_info:
        latch.main()
    assert exit_info.value.code == 1
    assert "no initial transient solution" in capsys.readouterr().err


@pytest.mark.parametrize("garble", ["text", "columns"])
def test_main_fails_on_garbled_file(tmp_path, monkeypatch, capsys, garble):
    path = tmp_path / latch.DATA_FILE
    write_run(tmp_path, latch_record(ALTERNATE))
    spoil(path, garble)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as exit_info:
        latch.main()
    assert exit_info.value.code == 1
    assert "row" in capsys.readouterr().err


def test_deck_writes_what_the_post_script_reads():
    deck = open(os.path.join(ROOT, "benches", "latch.sp")).read().lower()
    wrdata = re.search(r"^wrdata latch\.dat (.*)$", deck, re.MULTILINE).group(1).split()
    assert [re.sub(r"^v\((?:xcell\.)?(\w+)\)$", r"\1", name) for name in wrdata] == latch.COLUMNS
    stop = float(re.search(r"^tran \S+ ([\d.]+)n$", deck, re.MULTILINE).group(1))
    last_close = 2 * latch.WRITES_EACH * 5.0
    print(f"transient stops at {stop} ns, last write phase closes at {last_close} ns")
    assert last_close < stop < last_close + 0.5
    initial = re.search(r"^\.ic (.*)$", deck, re.MULTILINE).group(1)
    assert sorted(re.findall(r"v\(xcell\.(\w+)\)", initial)) == ["m", "mb", "qa", "qb"]
