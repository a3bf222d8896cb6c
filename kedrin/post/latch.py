"""Latch bench figures: failed writes and the rising-node margin."""

import os

import numpy as np

from kedrin.measure.edges import crossings
from kedrin.measure.io import read_wrdata
from kedrin.post.common import exit_on_error

DATA_FILE = "latch.dat"
LOG_FILE = "run.log"
COLUMNS = ["clk", "d", "qa", "qb", "vddd"]
WRITES_EACH = 2
FIRST_WRITE_NS = 2.0
STEPPING_NOTES = ("gmin stepping", "source stepping", "transient op started")
MISSING_NODE_NOTES = ("nodeset on non-existent node", "ic on non-existent node")


def value_at(t, v, when):
    return float(np.interp(when, t, v))


def check_operating_point(log):
    """Raise unless the deck's initial state was found and Newton reached it directly."""
    lines = [line.strip() for line in log.lower().splitlines()]
    if "initial transient solution" not in lines:
        raise ValueError("the simulator log has no initial transient solution")
    for line in lines:
        if any(note in line for note in MISSING_NODE_NOTES):
            raise ValueError(f"the deck sets a node that is missing: {line}")
        if any(note in line for note in STEPPING_NOTES):
            raise ValueError(f"the operating point was not reached directly: {line}")
    print("latch: operating point reached directly")


def write_margin(t, rising, falling, start, stop, vdd):
    """Rising-node voltage over the crossing level when the falling node reaches 10 %."""
    window = (t >= start) & (t <= stop)
    difference = rising[window] - falling[window]
    meet = crossings(t[window], difference, 0.0, "rise")
    done = crossings(t[window], falling[window], 0.1 * vdd, "fall")
    if meet.size == 0 or done.size == 0:
        return None
    level = value_at(t, rising, meet[0])
    return value_at(t, rising, done[0]) - level


def latch_figures(wave):
    """Failed writes and the smallest rising-node margin (mV) of a latch record."""
    t = wave["time"]
    vdd = float(np.median(wave["vddd"]))
    half = 0.5 * vdd

    # Find the write phases: each opens at a falling clock edge and ends at the next rising one
    falls = crossings(t, wave["clk"], half, "fall")
    rises = crossings(t, wave["clk"], half, "rise")
    falls = falls[falls > FIRST_WRITE_NS * 1e-9]
    print(f"latch: {falls.size} write phases, VDD {vdd:.3f} V")

    failed = 0
    margins = []
    written = {0: 0, 1: 0}
    for start in falls:
        later = rises[rises > start]
        if later.size == 0:
            break
        stop = later[0]
        bit = int(value_at(t, wave["d"], start) > half)
        written[bit] += 1

        # Check the latch nodes at the end of the write phase; d = 1 writes qa low
        low, high = ("qa", "qb") if bit else ("qb", "qa")
        v_low = value_at(t, wave[low], stop)
        v_high = value_at(t, wave[high], stop)
        good = v_low < 0.1 * vdd and v_high > 0.9 * vdd
        if not good:
            failed += 1
        print(f"latch: write {bit} at {start * 1e9:6.2f} ns, {low} {v_low:.3f} V, "
              f"{high} {v_high:.3f} V, {'ok' if good else 'FAILED'}")

        # The margin exists only where the latch flips
        previous_high = value_at(t, wave[high], start)
        if previous_high < half:
            margin = write_margin(t, wave[high], wave[low], start, stop, vdd)
            if margin is None:
                margins.append(-vdd)
            else:
                margins.append(margin)

    if written[0] < WRITES_EACH or written[1] < WRITES_EACH:
        raise ValueError(f"expected {WRITES_EACH} writes of each value, found {written}")
    if not margins:
        raise ValueError("no write flipped the latch, so no rising-node margin")
    return {"failed_writes": failed, "rise_margin_mv": 1e3 * min(margins)}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    with exit_on_error("latch"):
        log_path = os.path.join(folder, LOG_FILE)
        if not os.path.isfile(log_path):
            raise ValueError(f"{log_path} is missing")
        with open(log_path) as handle:
            check_operating_point(handle.read())
        figures = latch_figures(read_wrdata(os.path.join(folder, DATA_FILE), COLUMNS))
    print(f"failed_writes = {figures['failed_writes']}")
    print(f"rise_margin_mv = {figures['rise_margin_mv']:.1f}")


if __name__ == "__main__":
    main()
