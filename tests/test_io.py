"""Tests for kedrin.measure.io."""

import numpy as np
import pytest

from kedrin.measure.io import read_figures, read_wrdata, write_code_vectors

HEADER = " time            v(iouta)        v(ioutb)\n"
ROWS = (" 0.00000000e+00  1.00000000e-01  2.00000000e-01\n"
        " 1.00000000e-10  1.50000000e-01  1.50000000e-01\n"
        " 2.00000000e-10  2.00000000e-01  1.00000000e-01\n")


def write(tmp_path, text, name="run.dat"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


@pytest.mark.parametrize("text", [HEADER + ROWS, ROWS])
def test_reads_columns_with_or_without_names(tmp_path, text):
    data = read_wrdata(write(tmp_path, text), ["iouta", "ioutb"])
    assert sorted(data) == ["iouta", "ioutb", "time"]
    assert data["time"] == pytest.approx([0.0, 1e-10, 2e-10])
    assert data["iouta"] == pytest.approx([0.1, 0.15, 0.2])
    assert data["ioutb"] == pytest.approx([0.2, 0.15, 0.1])


def test_missing_file(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        read_wrdata(str(tmp_path / "none.dat"), ["a"])


def test_empty_file(tmp_path):
    with pytest.raises(ValueError, match="empty"):
        read_wrdata(write(tmp_path, "\n  \n"), ["a"])


def test_header_only(tmp_path):
    with pytest.raises(ValueError, match="fewer than two"):
        read_wrdata(write(tmp_path, HEADER), ["iouta", "ioutb"])


def test_scale_written_per_vector(tmp_path):
    text = "".join(f" {t:e} {t:e} {t:e} 0.5\n" for t in np.arange(3) * 1e-10)
    with pytest.raises(ValueError, match="wr_singlescale"):
        read_wrdata(write(tmp_path, text), ["iouta", "ioutb"])


def test_wrong_names_count(tmp_path):
    with pytest.raises(ValueError, match="3 columns, expected 2"):
        read_wrdata(write(tmp_path, ROWS), ["iouta"])


@pytest.mark.parametrize("row", [
    " 3.0e-10  abc  0.1\n",
    " 3.0e-10  0.1\n",
    " 3.0e-10  nan  0.1\n",
    " 1.0e-10  0.1  0.1\n",
])
def test_garbled_rows(tmp_path, row):
    with pytest.raises(ValueError, match="run.dat"):
        read_wrdata(write(tmp_path, HEADER + ROWS + row), ["iouta", "ioutb"])


@pytest.mark.parametrize("names", [[], ["a", "a"], ["time", "a"]])
def test_bad_names(tmp_path, names):
    with pytest.raises(ValueError, match="names"):
        read_wrdata(write(tmp_path, ROWS), names)


def test_code_vectors_format(tmp_path):
    path = tmp_path / "codes.vec"
    write_code_vectors(str(path), [1023, 5], 5e-9, 3.5e-9, reset_release=1e-9)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("*")
    rows = [line.split() for line in lines[1:]]
    assert [float(row[0]) for row in rows] == pytest.approx([0.0, 1e-9, 3.5e-9, 8.5e-9])
    assert [row[1] for row in rows] == ["0s", "1s", "1s", "1s"]
    assert rows[2][2:] == ["1s"] * 10
    assert rows[3][2:] == ["0s"] * 7 + ["1s", "0s", "1s"]


@pytest.mark.parametrize("codes, period, first, release", [
    ([], 5e-9, 0.0, None),
    ([1024], 5e-9, 0.0, None),
    ([-1], 5e-9, 0.0, None),
    ([1.5], 5e-9, 0.0, None),
    ([1], 0.0, 0.0, None),
    ([1], 5e-9, 1e-9, 2e-9),
])
def test_code_vectors_reject_bad_input(tmp_path, codes, period, first, release):
    with pytest.raises(ValueError):
        write_code_vectors(str(tmp_path / "codes.vec"), codes, period, first, release)


def test_figures_in_order(tmp_path):
    log = write(tmp_path, "latch: 4 write phases\nfailed_writes = 0\nrise_margin_mv = 231.5\n", "post.log")
    assert read_figures(log) == [("failed_writes", 0.0), ("rise_margin_mv", 231.5)]


@pytest.mark.parametrize("text", ["failed_writes = none\n", None])
def test_figures_garbled_or_missing(tmp_path, text):
    log = write(tmp_path, text, "post.log") if text else str(tmp_path / "post.log")
    with pytest.raises(ValueError):
        read_figures(log)

