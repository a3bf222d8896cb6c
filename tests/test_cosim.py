"""Decoder cosimulation through d_cosim in ngspice."""

import os
import shutil
import subprocess

import numpy as np
import pytest

from kedrin.measure.edges import crossings
from kedrin.measure.io import read_wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "tests", "cases", "cosim_smoke.sp")
LIBRARY = os.path.join(ROOT, "build", "cosim", "kd_decoder_cosim.so")
VDD = 1.2
LINES = [f"t{k}" for k in range(25)]

# Rising clock edges sit at 1.025 ns + k * 5 ns; the vector file changes
# the code between them and asserts reset from 43 ns to 48.5 ns.
EXPECTED = [
    (8.0, 0),       # 1023 captured at 6 ns, not yet out
    (10.9, 0),      # just before its second edge
    (13.0, 1023),
    (15.9, 1023),   # 512 captured at 11 ns, still held
    (18.0, 512),
    (23.0, 511),
    (28.0, 363),
    (33.0, 1),
    (38.0, 136),
    (42.9, 1023),
    (44.5, 0),      # asynchronous reset
    (48.0, 0),      # the edge at 46 ns under reset loads nothing
    (53.0, 0),      # 5 captured at 51 ns
    (58.0, 5),
]


def thermometer(code):
    """Reference decoding of one code into t[0..24]."""
    msb, middle = code >> 7, (code >> 3) & 15
    bits = [int(msb > i) for i in range(7)] + [int(middle > i) for i in range(15)]
    return bits + [(code >> 2) & 1, (code >> 1) & 1, code & 1]


@pytest.fixture(scope="module")
def smoke(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    if shutil.which("make") is None:
        pytest.fail("make is not on PATH")

    print("building the decoder library")
    build = subprocess.run(["make", "-s", "cosim"], cwd=ROOT, capture_output=True, text=True)
    if build.returncode != 0:
        pytest.fail(f"make cosim failed:\n{build.stdout}\n{build.stderr}")
    if not os.path.isfile(LIBRARY):
        pytest.fail(f"{LIBRARY} is missing after make cosim")

    # Resolve $ROOT as the bench runner does
    folder = tmp_path_factory.mktemp("cosim_smoke")
    with open(DECK) as handle:
        deck = handle.read().replace("$ROOT", ROOT)
    (folder / "run.sp").write_text(deck)

    print("running ngspice in", folder)
    run = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    if run.returncode != 0:
        pytest.fail(f"ngspice exited with {run.returncode}:\n{log[-3000:]}")
    for marker in ("failed to load", "Cannot open", "rror"):
        if marker in log:
            pytest.fail(f"ngspice reported '{marker}':\n{log[-3000:]}")
    return read_wrdata(str(folder / "cosim_smoke.dat"), ["clk"] + LINES)


def levels_at(data, time_ns):
    index = np.searchsorted(data["time"], time_ns * 1e-9)
    return np.array([data[name][index] for name in LINES])


@pytest.mark.parametrize("time_ns, code", EXPECTED)
def test_outputs_follow_codes(smoke, time_ns, code):
    levels = levels_at(smoke, time_ns)
    expected = np.array(thermometer(code))
    assert np.all(np.abs(levels - VDD * expected) < 0.05 * VDD), (
        f"at {time_ns} ns: outputs {np.round(levels / VDD).astype(int)} "
        f"expected {expected} for code {code}")


def test_reset_clears_every_output(smoke):
    before = levels_at(smoke, 42.9)
    during = levels_at(smoke, 44.5)
    assert np.all(before > 0.95 * VDD)
    assert np.all(during < 0.05 * VDD)


def test_update_follows_rising_clock(smoke):
    clock = crossings(smoke["time"], smoke["clk"], VDD / 2, "rise")
    delays = []
    for name in LINES:
        for time in crossings(smoke["time"], smoke[name], VDD / 2):
            # Skip the asynchronous clear
            if 43e-9 < time < 48.5e-9:
                continue
            edge = clock[clock < time][-1]
            delays.append(time - edge)
    delays = np.array(delays)
    print(f"{delays.size} output edges, {delays.min() * 1e9:.3f} to "
          f"{delays.max() * 1e9:.3f} ns after the clock")
    assert delays.size > 50
    assert np.all((delays > 0.1e-9) & (delays < 1e-9))
