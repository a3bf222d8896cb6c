"""Skew under mismatch records"""

import os

import numpy as np
import pytest

from kedrin import skew_records
from kedrin.skew_records import RecordError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
CELLS = skew_records.CELLS


def post_text(rising, falling, worst=None):
    """The skew post's printed lines for one run, two edges of each direction a cell."""
    lines = [f"skew: cell {k}, ga rising {rising[k]:.2f}, {rising[k]:.2f} ps, "
             f"ga falling {falling[k]:.2f}, {falling[k]:.2f} ps" for k in range(CELLS)]
    if worst is None:
        worst = max(abs(value) for value in [*rising, *falling])
    lines += [f"skew: {4 * CELLS} data edges over {CELLS} cells, VDD 1.200 V", f"skew_ps = {worst:.2f}",
              "skew_signed_ps = 0.00", "cell_spread_ps = 1.00"]
    return "\n".join(lines) + "\n"


def write_run(folder, name, rising, falling, text=None):
    run = folder / name
    run.mkdir(parents=True)
    (run / "post.log").write_text(text if text is not None else post_text(rising, falling))
    return run


def flat(value, peak_cell=None, peak=0.0):
    values = [value] * CELLS
    if peak_cell is not None:
        values[peak_cell] = peak
    return values


def write_corner(folder, corner, samples, nominal=True):
    """Samples whose cells all read +1 ps rising and -1 ps falling, but for sample s's cell s."""
    for seed in range(1, samples + 1):
        write_run(folder, f"{corner}_sample_{seed}", flat(1.0, seed % CELLS, 1.0 + seed), flat(-1.0))
    if nominal:
        write_run(folder, corner, flat(0.5), flat(-1.5))


def test_known_corner(tmp_path, capsys):
    print("records: three samples at tt, worst 2, 3 and 4 ps, nominal 1.5 ps")
    write_corner(tmp_path, "tt", 3)
    assert skew_records.main([str(tmp_path), "--corners", "tt", "--samples", "3"]) == 0
    out = capsys.readouterr().out
    assert "tt: worst skew within 5 ps in 3 of 3 samples" in out
    assert "tt: worst skew of a sample, mean 3.00 ps, sigma 1.00 ps, 2.00 to 4.00 ps" in out
    assert "tt: worst sample tt_sample_3, 4.00 ps (cell 3, ga rising, +4.00 ps)" in out

    # Each rising set holds six cells at +1 and one at 2, 3 or 4 ps
    rising = np.array([1.0] * 18 + [2.0, 3.0, 4.0])
    assert f"ga rising, mean {rising.mean():+.2f} ps, sigma {rising.std(ddof=1):.2f} ps over 21" in out
    assert "ga falling, mean -1.00 ps, sigma 0.00 ps over 21" in out
    assert "nominal 1.50 ps, sigma budget (5 - 1.50)/2.7 = 1.30 ps" in out
    assert "ga falling 0.00 ps within" in out


def test_limit_counts_exactly_five_as_within(tmp_path, capsys):
    print("records: one sample at 5.00 ps and one at 5.01 ps")
    write_run(tmp_path, "tt_sample_1", flat(0.0, 2, 5.0), flat(0.0))
    write_run(tmp_path, "tt_sample_2", flat(0.0), flat(0.0, 4, -5.01))
    assert skew_records.main([str(tmp_path), "--corners", "tt", "--samples", "2"]) == 0
    out = capsys.readouterr().out
    assert "within 5 ps in 1 of 2 samples" in out
    assert "tt: nominal not run, so no sigma budget" in out


@pytest.mark.parametrize("first, second", [(6.0, -7.0), (-7.0, 6.0)])
def test_worst_sample_in_both_orders(tmp_path, capsys, first, second):
    print(f"records: sample 1 at {first:+.0f} ps, sample 2 at {second:+.0f} ps")
    write_run(tmp_path, "ff_cold_sample_1", flat(0.0, 1, first), flat(0.0))
    write_run(tmp_path, "ff_cold_sample_2", flat(0.0), flat(0.0, 5, second))
    assert skew_records.main([str(tmp_path), "--corners", "ff_cold", "--samples", "2"]) == 0
    out = capsys.readouterr().out
    seed, cell, edge = (2, 5, "falling") if second == -7.0 else (1, 1, "rising")
    assert f"worst sample ff_cold_sample_{seed}, 7.00 ps (cell {cell}, ga {edge}, -7.00 ps)" in out


@pytest.mark.parametrize("rising, falling", [(3.5, -4.25), (-4.25, 3.5)])
def test_worst_edge_of_a_sample_in_both_orders(rising, falling):
    print(f"records: cell 2 rising {rising:+.2f} ps, cell 6 falling {falling:+.2f} ps")
    sample = skew_records.parse_post(post_text(flat(0.0, 2, rising), flat(0.0, 6, falling)), "run")
    expected = (2, "rising", -4.25) if rising == -4.25 else (6, "falling", -4.25)
    assert sample.worst_edge() == expected
    assert sample.worst_ps == pytest.approx(4.25)


def test_post_of_an_extracted_sample():
    print("records: the post log of tt_sample_1 on the extracted slice")
    with open(os.path.join(CASES, "skew_post_tt_sample.log")) as handle:
        sample = skew_records.parse_post(handle.read(), "tt_sample_1")
    assert sample.worst_ps == pytest.approx(5.37)
    assert sample.worst_edge() == (3, "rising", -5.37)
    assert sample.rising[0] == [1.13, 1.25]
    assert sample.cell_means("falling")[6] == pytest.approx(-2.43)


@pytest.mark.parametrize("spoil, message", [
    (lambda text: text.replace("1.00, 1.00 ps, ga falling", "1.0x, 1.00 ps, ga falling", 1), "not a list of numbers"),
    (lambda text: text.replace("ga rising 1.00, 1.00 ps", "ga rising  ps", 1), "not a list of numbers"),
    (lambda text: text.replace("skew: cell 4,", "skew: cell 4;", 1), "no skew line for cell 4"),
    (lambda text: text.replace("skew_ps = ", "skew_ps: ", 1), "no skew_ps line"),
    (lambda text: text.replace("skew_ps = 1.00", "skew_ps = 2.00", 1), "skew_ps is 2.00"),
    (lambda text: text.replace("skew: cell 0,", "skew: cell 3,", 1), "cell 3 is printed twice"),
    (lambda text: text.replace("ga falling -1.00, -1.00", "ga falling nan, -1.00", 1), "not a list of numbers"),
    (lambda text: "", "no skew line"),
])
def test_garbled_post_fails(spoil, message):
    text = spoil(post_text(flat(1.0), flat(-1.0)))
    print(f"records: garbled post, expecting '{message}'")
    with pytest.raises(RecordError, match=message):
        skew_records.parse_post(text, "run")


def test_garbled_sample_fails_the_record(tmp_path, capsys):
    print("records: one of three samples garbled")
    write_corner(tmp_path, "ss_hot", 3)
    (tmp_path / "ss_hot_sample_2" / "post.log").write_text("skew: cell 0: 3 data edges after settling\n")
    assert skew_records.main([str(tmp_path), "--corners", "ss_hot", "--samples", "3"]) == 1
    captured = capsys.readouterr()
    assert "2 of 3 samples read, 1 failed and counted as misses" in captured.out
    assert "within 5 ps in 2 of 3 samples" in captured.out
    assert "ss_hot_sample_2" in captured.err


def test_crashed_and_lost_samples_fail(tmp_path, capsys):
    print("records: sample 1 without a post log, sample 3 without a folder")
    write_corner(tmp_path, "tt", 2)
    os.remove(tmp_path / "tt_sample_1" / "post.log")
    assert skew_records.main([str(tmp_path), "--corners", "tt", "--samples", "3"]) == 1
    err = capsys.readouterr().err
    assert "tt_sample_1" in err and "no post.log" in err
    assert "tt_sample_3: no run folder" in err


def test_missing_corner_fails(tmp_path, capsys):
    print("records: ss_cold asked for but never run")
    write_corner(tmp_path, "tt", 2)
    assert skew_records.main([str(tmp_path), "--corners", "tt,ss_cold", "--samples", "2"]) == 1
    assert "ss_cold: no run of this corner" in capsys.readouterr().err


def test_crashed_nominal_fails(tmp_path, capsys):
    print("records: the nominal run of tt left no post log")
    write_corner(tmp_path, "tt", 2)
    os.remove(tmp_path / "tt" / "post.log")
    assert skew_records.main([str(tmp_path), "--corners", "tt", "--samples", "2"]) == 1
    captured = capsys.readouterr()
    assert "tt: nominal run failed" in captured.out
    assert "tt nominal" in captured.err


def test_sample_beyond_the_count_fails(tmp_path):
    print("records: a fourth sample where three are expected")
    write_corner(tmp_path, "tt", 4)
    with pytest.raises(RecordError, match="sample 4 is outside 1 to 3"):
        skew_records.main([str(tmp_path), "--corners", "tt", "--samples", "3"])


def test_missing_folder_fails(tmp_path):
    with pytest.raises(RecordError, match="missing"):
        skew_records.main([str(tmp_path / "none"), "--corners", "tt", "--samples", "2"])


def gate_files(folder, shifts, vdd=1.2):
    """Gate and node records of one run: the clock falls at 12.5, 22.5 ns, and every cell writes
    a turn to IOUTA after the first fall and a turn to IOUTB after the second, twice each.

    shifts[cell] holds the ps after the clock fall of ga falling, gb rising, ga rising and gb falling.
    """
    from tests.wrdata_files import write_wrdata
    from kedrin.post.skew import GATE_COLUMNS, NODE_COLUMNS, GATE_FILE, NODE_FILE

    t = np.linspace(0, 52e-9, 52001)
    falls = [12.5e-9, 22.5e-9, 32.5e-9, 42.5e-9]
    clock = np.full(t.size, vdd)
    for fall in falls:
        clock[(t >= fall) & (t < fall + 5e-9)] = 0.0
    wave = {"time": t, "clk": clock, "vddd": np.full(t.size, vdd)}
    for name in ("cksb", "ckmb", "cklb") + tuple(f"c{k}" for k in range(CELLS)):
        wave[name] = np.zeros(t.size)

    def gate(edges, start_high):
        level = np.full(t.size, vdd if start_high else 0.0)
        high = start_high
        for when in edges:
            high = not high
            level = np.where(t >= when, vdd if high else 0.0, level)
        return level

    for cell in range(CELLS):
        a_fall, b_rise, a_rise, b_fall = (value * 1e-12 for value in shifts[cell])
        wave[f"ga{cell}"] = gate([falls[0] + a_fall, falls[1] + a_rise, falls[2] + a_fall, falls[3] + a_rise], True)
        wave[f"gb{cell}"] = gate([falls[0] + b_rise, falls[1] + b_fall, falls[2] + b_rise, falls[3] + b_fall], False)
    folder.mkdir(parents=True)
    write_wrdata(folder / GATE_FILE, wave, GATE_COLUMNS)
    write_wrdata(folder / NODE_FILE, wave, NODE_COLUMNS)


def test_gate_times_read_each_edge_after_its_clock(tmp_path):
    print("four known edges a cell, each cell its own")
    shifts = [[700 + cell, 690 - cell, 710 + 2 * cell, 705] for cell in range(CELLS)]
    gate_files(tmp_path / "run", shifts)
    times = skew_records.gate_times(str(tmp_path / "run"))
    assert times == pytest.approx(np.array(shifts, dtype=float), abs=1.5)


def test_timing_record_covariance_about_each_sample_mean(tmp_path, monkeypatch):
    print("edge deviations of known covariance, with a common shift each sample that must drop out")
    covariance = np.array([[4.0, 3.0, 1.0, 0.0], [3.0, 4.0, 0.0, 1.0], [1.0, 0.0, 2.0, 0.5], [0.0, 1.0, 0.5, 3.0]])
    generator = np.random.default_rng(7)
    factor = np.linalg.cholesky(covariance)
    runs = {f"tt_sample_{seed}": 700 + 50 * seed + generator.standard_normal((CELLS, 4)) @ factor.T
            for seed in range(1, 601)}
    monkeypatch.setattr(skew_records, "gate_times", lambda folder: runs[os.path.basename(folder)])
    found = skew_records.timing_record(str(tmp_path), "tt", 600)
    assert found == pytest.approx(covariance, abs=0.25)


def test_gate_times_fail_on_a_missing_record(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        skew_records.gate_times(str(tmp_path))
