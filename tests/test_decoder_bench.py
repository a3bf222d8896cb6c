"""Decoder bench: reading of the testbench logs, and the testbenches on clean and faulty RTL."""

import os
import re
import shutil
import subprocess
import sys

import pytest

from kedrin.benches import decoder
from kedrin.measure.spectrum import ideal_codes

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FAULT = os.path.join(ROOT, "tests", "faults", "fault_decoder_off_by_one.patch")
RTL_FILE = os.path.join(ROOT, "rtl", "kd_decoder.sv")

GOOD_LOG = """decoder tb: 128 sine codes from sine_codes.hex, 20000 random codes, seed 7919
decoder tb: every code presented
checks = 21155
failures = 0
kd_decoder_tb.sv:193: $finish called at 105791000 (1ps)
"""


def phase_failures(folder):
    """Failures of each phase of the model bench, read from its log."""
    with open(os.path.join(folder, "kd_decoder_tb.log")) as handle:
        log = handle.read()
    return {name: int(count) for name, count in
            re.findall(r"^decoder tb: ([a-z ]+), \d+ checks, (\d+) failures$", log, re.MULTILINE)}


def reset_count(folder, name):
    with open(os.path.join(folder, "kd_decoder_reset_tb.log")) as handle:
        return decoder.read_count(handle.read(), name, "the reset log")


def rtl_copy(tmp_path, edit=None):
    """A copy of the RTL folder, changed by edit(text) when given."""
    folder = tmp_path / "copy"
    shutil.copytree(os.path.join(ROOT, "rtl"), folder / "rtl")
    if edit is not None:
        path = folder / "rtl" / "kd_decoder.sv"
        text = path.read_text()
        changed = edit(text)
        assert changed != text, "the edit left the RTL unchanged"
        path.write_text(changed)
    return folder


def run_folder(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    return folder


@pytest.fixture
def icarus():
    for name in ("iverilog", "vvp"):
        if shutil.which(name) is None:
            pytest.fail(f"{name} is not on PATH")


# Log reading

def test_counts_of_a_good_log():
    assert decoder.read_count(GOOD_LOG, "failures", "log") == 0
    assert decoder.read_count(GOOD_LOG, "checks", "log") == 21155
    assert decoder.read_count("reset_unknowns = 25\n", "reset_unknowns", "log") == 25


def test_missing_line_fails():
    log = GOOD_LOG.replace("failures = 0\n", "")
    with pytest.raises(decoder.BenchError, match="no 'failures = N' line"):
        decoder.read_count(log, "failures", "log")


@pytest.mark.parametrize("number", ["1x", "-1", "2.0", "", "x"])
def test_garbled_number_fails(number):
    log = GOOD_LOG.replace("failures = 0", f"failures = {number}")
    with pytest.raises(decoder.BenchError, match="garbled"):
        decoder.read_count(log, "failures", "log")


def test_two_lines_fail():
    log = GOOD_LOG + "failures = 0\n"
    with pytest.raises(decoder.BenchError, match="2 'failures = N' lines"):
        decoder.read_count(log, "failures", "log")


def test_name_is_not_a_prefix():
    with pytest.raises(decoder.BenchError, match="no 'checks = N' line"):
        decoder.read_count("reset_checks = 13\n", "checks", "log")


# Tool runs

def test_nonzero_vvp_exit_fails(tmp_path):
    command = [sys.executable, "-c", "print('failures = 0'); raise SystemExit(3)"]
    with pytest.raises(decoder.BenchError, match="exited with 3"):
        decoder.simulate(command, "kd_decoder_tb", str(tmp_path))
    assert "failures = 0" in (tmp_path / "kd_decoder_tb.log").read_text()


def test_fatal_line_fails_despite_exit_zero(tmp_path):
    command = [sys.executable, "-c", "print('FATAL: kd_decoder_tb.sv:80: time-out')"]
    with pytest.raises(decoder.BenchError, match="fatal"):
        decoder.simulate(command, "kd_decoder_tb", str(tmp_path))


def test_missing_iverilog_fails(tmp_path, monkeypatch, icarus):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "vvp").symlink_to(shutil.which("vvp"))
    monkeypatch.setenv("PATH", str(tools))
    with pytest.raises(decoder.BenchError, match="iverilog is not on PATH"):
        decoder.run_benches(str(tmp_path))


def test_missing_signoff_dir_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(decoder.BenchError, match="SIGNOFF_DIR is not set"):
        decoder.main()


def test_codes_file(tmp_path):
    path = tmp_path / "codes.hex"
    assert decoder.write_codes(str(path)) == 128
    lines = path.read_text().splitlines()
    assert lines[:3] == ["233", "2db", "36a"]
    assert [int(line, 16) for line in lines] == list(ideal_codes())
    assert decoder.model_checks(128) == 21155


# Testbenches in Icarus

def test_clean_decoder(tmp_path, icarus):
    folder = run_folder(tmp_path)
    print("running both testbenches on the RTL in", folder)
    figures = decoder.run_benches(str(folder))
    assert figures == {"failures": 0, "reset_unknowns": 0}
    assert phase_failures(folder) == {"idle": 0, "every code": 0, "sine record": 0, "random": 0}
    assert reset_count(folder, "reset_checks") == 13


def test_planted_fault_is_caught(tmp_path, icarus):
    copy = rtl_copy(tmp_path)
    print("applying", FAULT, "to", copy)
    result = subprocess.run(["patch", "-p1", "-i", FAULT], cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    folder = run_folder(tmp_path)
    figures = decoder.run_benches(str(folder), rtl=str(copy / "rtl"))

    # Every code but those with code[6:3] = 15 decodes wrongly
    codes = list(ideal_codes())
    sine_misses = sum(((code >> 3) & 15) != 15 for code in codes + codes[:1])
    phases = phase_failures(folder)
    assert phases["idle"] == 2
    assert phases["every code"] == 960
    assert phases["sine record"] == sine_misses == 115
    assert 18300 < phases["random"] < 19200
    assert figures["failures"] == sum(phases.values()) + reset_count(folder, "reset_mismatches")
    assert figures["reset_unknowns"] == 0


def test_output_one_edge_early_is_caught(tmp_path, icarus, capsys):
    def decode_the_input(text):
        return (text.replace("code_q[9:7] > 3'(i)", "code[9:7] > 3'(i)")
                    .replace("code_q[6:3] > 4'(i)", "code[6:3] > 4'(i)")
                    .replace("{code_q[0], code_q[1], code_q[2]}", "{code[0], code[1], code[2]}"))

    copy = rtl_copy(tmp_path, decode_the_input)
    folder = run_folder(tmp_path)
    figures = decoder.run_benches(str(folder), rtl=str(copy / "rtl"))
    phases = phase_failures(folder)
    assert phases["every code"] == 1024
    assert figures["failures"] > 1024
    log = (folder / "kd_decoder_tb.log").read_text()
    assert "shows code 1 one edge early, not 0" in log


def test_synchronous_reset_is_caught(tmp_path, icarus):
    def synchronous(text):
        return text.replace("@(posedge clk or negedge rst_n)", "@(posedge clk)")

    copy = rtl_copy(tmp_path, synchronous)
    folder = run_folder(tmp_path)
    figures = decoder.run_benches(str(folder), rtl=str(copy / "rtl"))

    # Every bit is unknown at the first check, before the first edge under reset
    assert figures["reset_unknowns"] == 25
    assert reset_count(folder, "reset_mismatches") == 3


def test_broken_rtl_fails_to_compile(tmp_path, icarus):
    copy = rtl_copy(tmp_path, lambda text: text.replace("endmodule", ""))
    folder = run_folder(tmp_path)
    with pytest.raises(decoder.BenchError, match="iverilog exited"):
        decoder.run_benches(str(folder), rtl=str(copy / "rtl"))


def test_cycle_count_time_out_fails(tmp_path, icarus):
    benches = tmp_path / "benches"
    shutil.copytree(decoder.BENCHES, benches)
    bench = benches / "kd_decoder_tb.sv"
    text = bench.read_text()
    limit = "cycle_limit = 1024 + sine_length + 1 + random_length + 20;"
    assert limit in text
    bench.write_text(text.replace(limit, "cycle_limit = 500;"))
    folder = run_folder(tmp_path)
    with pytest.raises(decoder.BenchError, match="vvp exited with 1"):
        decoder.run_benches(str(folder), benches=str(benches))
    assert "time-out after 501 clock cycles" in (folder / "kd_decoder_tb.log").read_text()


@pytest.mark.parametrize("lines, message", [
    ("233\n2g0\n", "unreadable code at line 2"),
    ("233\n400\n", "unreadable code at line 2"),
    ("233\n\n2db\n", "unreadable code at line 2"),
    ("", "holds 0 codes"),
])
def test_garbled_codes_file_fails(tmp_path, icarus, lines, message):
    folder = run_folder(tmp_path)
    codes = tmp_path / "codes.hex"
    codes.write_text(lines)
    image = decoder.compile_bench(decoder.MODEL_BENCH, decoder.RTL, decoder.BENCHES, str(folder))
    with pytest.raises(decoder.BenchError, match="vvp exited with 1"):
        decoder.simulate([shutil.which("vvp"), "-n", image, f"+codes={codes}"],
                         decoder.MODEL_BENCH, str(folder))
    assert message in (folder / "kd_decoder_tb.log").read_text()
