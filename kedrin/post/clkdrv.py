"""Clock driver bench figures: branch skew, slice lag and clock delay."""

import os

import numpy as np

from kedrin.measure.edges import crossings
from kedrin.measure.io import read_wrdata
from kedrin.post.common import exit_on_error

BRANCH_FILE = "clkdrv_branches.dat"
BRANCH_COLUMNS = ["clk", "vddd", "cks", "cksb", "ckm", "ckmb", "ckl", "cklb"]
SETTLE_NS = 4.5
WINDOW_NS = 2.0
EDGES_EACH = 2

# Branch edges that follow each clock edge: the ck branches follow clk, the ckb branches oppose it
FOLLOWERS = {
    "rise": {"cks": "rise", "ckm": "rise", "ckl": "rise", "cksb": "fall", "ckmb": "fall", "cklb": "fall"},
    "fall": {"cks": "fall", "ckm": "fall", "ckl": "fall", "cksb": "rise", "ckmb": "rise", "cklb": "rise"},
}


def arrival(t, wave, level, direction, edge, name):
    """First crossing of one direction within the window after a clock edge."""
    times = crossings(t, wave, level, direction)
    times = times[(times > edge) & (times < edge + WINDOW_NS * 1e-9)]
    if times.size == 0:
        raise ValueError(f"{name} does not {direction} within {WINDOW_NS:g} ns of the clock "
                         f"edge at {edge * 1e9:.2f} ns")
    return float(times[0])


def branch_figures(record):
    """Skew between the middle and binary branches, the slice's lag and the clock delay."""
    vdd = float(np.median(record["vddd"]))
    half = 0.5 * vdd
    t = record["time"]
    settle = SETTLE_NS * 1e-9

    # Gather the branch arrivals after every clock edge that the record holds whole
    skews = {"ckb_rise": [], "ckb_fall": [], "ck_rise": [], "ck_fall": []}
    lags, delays = [], []
    for clock_edge in ("rise", "fall"):
        edges = crossings(t, record["clk"], half, clock_edge)
        edges = edges[(edges > settle) & (edges < t[-1] - WINDOW_NS * 1e-9)]
        if edges.size < EDGES_EACH:
            raise ValueError(f"{edges.size} {clock_edge} clock edges after settling, "
                             f"expected {EDGES_EACH}")
        for edge in edges:
            times = {name: arrival(t, record[name], half, direction, edge, name)
                     for name, direction in FOLLOWERS[clock_edge].items()}
            ckb_key = "ckb_" + FOLLOWERS[clock_edge]["cksb"]
            ck_key = "ck_" + FOLLOWERS[clock_edge]["cks"]
            skews[ckb_key].append(times["ckmb"] - times["cklb"])
            skews[ck_key].append(times["ckm"] - times["ckl"])
            if clock_edge == "fall":
                lags.append(times["cksb"] - times["ckmb"])
                delays.append(times["cksb"] - edge)
            print(f"clkdrv: clk {clock_edge} at {edge * 1e9:.2f} ns, "
                  + ", ".join(f"{name} {1e12 * (when - edge):.1f}" for name, when in times.items())
                  + " ps")

    # Report the worst of each edge with its sign, and the worst size over all four
    figures = {}
    for key, values in skews.items():
        figures[f"{key}_skew_ps"] = values[int(np.argmax(np.abs(values)))] * 1e12
    figures["branch_skew_ps"] = max(abs(value) for value in figures.values())
    figures["slice_lag_ps"] = float(np.mean(lags)) * 1e12
    figures["clk_to_cksb_ps"] = float(np.mean(delays)) * 1e12
    print(f"clkdrv: {len(lags)} falling and {len(skews['ck_rise'])} rising clock edges, VDD {vdd:.3f} V")
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    with exit_on_error("clkdrv"):
        record = read_wrdata(os.path.join(folder, BRANCH_FILE), BRANCH_COLUMNS)
        figures = branch_figures(record)
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")


if __name__ == "__main__":
    main()
