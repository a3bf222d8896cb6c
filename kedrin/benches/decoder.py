"""Decoder testbenches in Icarus Verilog."""

import os
import re
import shutil
import subprocess
import sys

from kedrin.benches.linearity import BenchError, environment
from kedrin.measure.spectrum import ideal_codes

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
RTL = os.path.join(ROOT, "rtl")
BENCHES = os.path.join(ROOT, "benches", "decoder")
MODEL = "kd_decoder_model"
MODEL_BENCH = "kd_decoder_tb"
RESET_BENCH = "kd_decoder_reset_tb"
RANDOM_CODES = 20000
MODEL_SEED = 7919
RESET_SEGMENT = 300
RESET_SEED = 104729
RESET_CHECKS_UNDER_RESET = 13
CODES_FILE = "sine_codes.hex"


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def write_codes(path):
    codes = ideal_codes()
    with open(path, "w") as handle:
        handle.write("".join(f"{code:03x}\n" for code in codes))
    return len(codes)


def model_checks(sine_length, random_codes=RANDOM_CODES):
    """Checks of the model bench: two idle, every code, the record and its wrap, random codes."""
    return 2 + 1024 + sine_length + 1 + random_codes


def read_count(log, name, source):
    """The one non-negative whole number printed as 'name = N' in a log."""
    values = re.findall(rf"^{re.escape(name)}\s*=(.*)$", log, re.MULTILINE)
    if not values:
        raise BenchError(f"no '{name} = N' line in {source}")
    if len(values) > 1:
        raise BenchError(f"{len(values)} '{name} = N' lines in {source}, expected one")
    text = values[0].strip()
    if not re.fullmatch(r"\d+", text):
        raise BenchError(f"garbled '{name} = {text}' in {source}")
    return int(text)


def run_logged(command, log_path, cwd):
    """Run a tool into its log; any exit code but 0 or a fatal line fails the bench."""
    with open(log_path, "w") as log_file:
        result = subprocess.run(command, cwd=cwd, stdout=log_file, stderr=subprocess.STDOUT)
    with open(log_path) as handle:
        log = handle.read()
    name = os.path.basename(command[0])
    if result.returncode != 0:
        tail = "\n".join(log.splitlines()[-10:])
        raise BenchError(f"{name} exited with {result.returncode}, see {log_path}:\n{tail}")
    if re.search(r"^(FATAL|ERROR)", log, re.MULTILINE):
        raise BenchError(f"{name} reported a fatal error, see {log_path}")
    return log


def compile_bench(top, rtl, benches, folder):
    image = os.path.join(folder, f"{top}.vvp")
    sources = [os.path.join(benches, f"{name}.sv") for name in (MODEL, top)]
    sources.append(os.path.join(rtl, "kd_decoder.sv"))
    for source in sources:
        if not os.path.isfile(source):
            raise BenchError(f"{source} is missing")
    command = [tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-I", benches,
               "-s", top, "-o", image] + sources
    run_logged(command, os.path.join(folder, f"{top}.compile.log"), folder)
    if not os.path.isfile(image):
        raise BenchError(f"iverilog made no {image}")
    print(f"decoder: compiled {top}")
    return image


def simulate(command, top, folder):
    log_path = os.path.join(folder, f"{top}.log")
    log = run_logged(command, log_path, folder)
    print(f"decoder: ran {top}, log in {log_path}")
    return log


def run_benches(folder, rtl=RTL, benches=BENCHES):
    """Compile and run both testbenches in folder; the figures for sign-off."""
    vvp = tool("vvp")
    codes_path = os.path.join(folder, CODES_FILE)
    sine_length = write_codes(codes_path)
    print(f"decoder: {sine_length} sine codes written to {codes_path}")

    # Model bench
    image = compile_bench(MODEL_BENCH, rtl, benches, folder)
    log = simulate([vvp, "-n", image, f"+codes={codes_path}", f"+seed={MODEL_SEED}",
                    f"+random={RANDOM_CODES}"], MODEL_BENCH, folder)
    checks = read_count(log, "checks", f"the {MODEL_BENCH} log")
    expected = model_checks(sine_length)
    if checks != expected:
        raise BenchError(f"{MODEL_BENCH} made {checks} checks, expected {expected}")
    failures = read_count(log, "failures", f"the {MODEL_BENCH} log")
    print(f"decoder: {MODEL_BENCH}, {checks} checks, {failures} failures")

    # Reset bench
    image = compile_bench(RESET_BENCH, rtl, benches, folder)
    log = simulate([vvp, "-n", image, f"+seed={RESET_SEED}", f"+segment={RESET_SEGMENT}"],
                   RESET_BENCH, folder)
    reset_checks = read_count(log, "checks", f"the {RESET_BENCH} log")
    under_reset = read_count(log, "reset_checks", f"the {RESET_BENCH} log")
    expected = (3 * RESET_SEGMENT + RESET_CHECKS_UNDER_RESET, RESET_CHECKS_UNDER_RESET)
    if (reset_checks, under_reset) != expected:
        raise BenchError(f"{RESET_BENCH} made {reset_checks} checks, {under_reset} under reset, "
                         f"expected {expected[0]} and {expected[1]}")
    mismatches = read_count(log, "reset_mismatches", f"the {RESET_BENCH} log")
    unknowns = read_count(log, "reset_unknowns", f"the {RESET_BENCH} log")
    print(f"decoder: {RESET_BENCH}, {reset_checks} checks ({under_reset} under reset), "
          f"{mismatches} mismatches, {unknowns} unknown bits")

    return {"failures": failures + mismatches, "reset_unknowns": unknowns}


def main():
    folder = environment("SIGNOFF_DIR")
    figures = run_benches(folder)

    # The reset bench's model mismatches count as failures too
    print(f"failures = {figures['failures']}")
    print(f"reset_unknowns = {figures['reset_unknowns']}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError) as error:
        print(f"decoder: failed: {error}", file=sys.stderr)
        sys.exit(1)
