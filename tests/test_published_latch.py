"""Summary of the published latch runs"""

import os
import subprocess
import sys

import pytest

from kedrin import published_latch

LATCH_LOG = """latch: operating point reached directly
latch: 4 write phases, VDD 1.080 V
failed_writes = {failed}
rise_margin_mv = {margin}
"""
SKEW_LOG = """skew: 28 data edges over 7 cells, VDD 1.080 V
skew_ps = {skew}
skew_signed_ps = -{skew}
cell_spread_ps = 0.33
"""
SAMPLES = [(0, 231.5), (2, -1080.0), (0, 198.2)]
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def write_log(path, text):
    path.mkdir(parents=True, exist_ok=True)
    (path / "post.log").write_text(text)


def write_cell(folder, samples):
    """Run folders of one cell, with the same samples at both slow corners."""
    for corner in published_latch.SAMPLE_CORNERS:
        for number, (failed, margin) in enumerate(samples, start=1):
            write_log(folder / "latch/spec/latch" / f"{corner}_sample_{number}",
                      LATCH_LOG.format(failed=failed, margin=margin))
    for corner in published_latch.NOMINAL_CORNERS:
        write_log(folder / "crossings/spec/latch" / corner, LATCH_LOG.format(failed=0, margin=305.4))
    for number, corner in enumerate(published_latch.SKEW_CORNERS):
        write_log(folder / "skew/spec/skew" / corner, SKEW_LOG.format(skew=1.5 + number))


def test_known_answer(tmp_path, capsys):
    print("published-latch: three samples, one with two failed writes")
    write_cell(tmp_path / "published", SAMPLES)
    write_cell(tmp_path / "product", [])
    latch, skews = published_latch.cell_figures(str(tmp_path / "published"), 3)
    assert latch["ss_cold"] == {"samples": 3, "failing": 1, "failed": 2, "margin": -1080.0,
                                "where": "sample 2"}
    assert latch["sf_hot"]["margin"] == 305.4
    assert skews["ff_cold"] == (4.5, -4.5)

    assert published_latch.main([str(tmp_path / "published"), str(tmp_path / "product"),
                                 "--samples", "3"]) == 0
    assert "failed to write in 2 of 6 samples" in capsys.readouterr().out


@pytest.mark.parametrize("spoil", ["garbled number", "missing figure", "fractional count",
                                   "repeated figure", "missing sample", "missing skew"])
def test_spoiled_runs_fail(tmp_path, spoil):
    print(f"published-latch: {spoil} must stop the summary")
    write_cell(tmp_path, SAMPLES)
    log = tmp_path / "latch/spec/latch/ss_hot_sample_2/post.log"
    if spoil == "garbled number":
        log.write_text(LATCH_LOG.format(failed="0x1", margin=231.5))
    elif spoil == "missing figure":
        log.write_text("latch: the simulator log has no initial transient solution\n")
    elif spoil == "fractional count":
        log.write_text(LATCH_LOG.format(failed=0.5, margin=231.5))
    elif spoil == "repeated figure":
        log.write_text(LATCH_LOG.format(failed=0, margin=231.5) + "failed_writes = 0\n")
    elif spoil == "missing sample":
        log.unlink()
        log.parent.rmdir()
    else:
        (tmp_path / "skew/spec/skew/tt/post.log").unlink()
    with pytest.raises(ValueError):
        published_latch.cell_figures(str(tmp_path), 3)


def test_empty_run_folder_fails(tmp_path):
    print("published-latch: a run that left no folders must stop the summary")
    with pytest.raises(ValueError):
        published_latch.cell_figures(str(tmp_path), 200)
    with pytest.raises(ValueError):
        published_latch.cell_figures(str(tmp_path), 0)


def test_command_exits_with_failure(tmp_path):
    print("published-latch: the command exits 1 when the runs are missing")
    result = subprocess.run([sys.executable, "-m", "kedrin.published_latch", str(tmp_path / "published"),
                             str(tmp_path / "product"), "--samples", "4"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "published-latch: failed:" in result.stderr
