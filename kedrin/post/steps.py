"""Steps bench figures: output step time of each segment against the MSB cells."""

import os

import numpy as np

from kedrin.measure.edges import crossings
from kedrin.measure.io import read_wrdata
from kedrin.post.common import exit_on_error

OUT_FILE = "steps_out.dat"
OUT_COLUMNS = ["iouta", "ioutb", "clk", "vddd"]
NODE_FILE = "steps_nodes.dat"
SEGMENTS = ("msb", "mid", "lsb4", "lsb1")
WEIGHTS = {"msb": 128, "mid": 8, "lsb4": 4, "lsb1": 1}
NODE_COLUMNS = ([f"{side}_{segment}" for segment in SEGMENTS for side in ("ga", "gb")]
                + [f"c_{segment}" for segment in SEGMENTS] + ["cksb", "ckmb", "cklb"])
SLOTS = [("reference", None)] + [(segment, direction) for segment in SEGMENTS
                                 for direction in ("up", "down")]
FIRST_EDGE = 17.5e-9
SLOT = 10e-9
EDGE_TOLERANCE = 0.5e-9
WINDOW = 7.5e-9
LEVEL_SPAN = 1e-9
GRID_STEP = 1e-12
WEIGHT_TOLERANCE = 1.5


def launch_edges(t, clk, half):
    """Falling clock edge that launches each slot, in the order of SLOTS."""
    falls = crossings(t, clk, half, "fall")
    edges = []
    for index, (segment, direction) in enumerate(SLOTS):
        nominal = FIRST_EDGE + index * SLOT
        if falls.size == 0:
            raise ValueError("the clock never falls")
        nearest = falls[np.argmin(np.abs(falls - nominal))]
        if abs(nearest - nominal) > EDGE_TOLERANCE:
            raise ValueError(f"no falling clock edge near {nominal * 1e9:.1f} ns "
                             f"for the {segment} slot")
        if nearest + WINDOW > t[-1]:
            raise ValueError(f"record ends before the {segment} slot's window closes")
        edges.append(nearest)
    return edges


def slot_wave(t, signal, edge):
    """Signal on a uniform grid from LEVEL_SPAN before the edge to WINDOW after it."""
    grid = np.arange(-LEVEL_SPAN, WINDOW + GRID_STEP / 2, GRID_STEP)
    return grid, np.interp(edge + grid, t, signal)


def centroid(grid, wave, label):
    """Centroid delay of a step: the area above the normalized step over the window."""
    before = wave[grid < 0].mean()
    after = wave[grid > WINDOW - LEVEL_SPAN].mean()
    height = after - before
    if height == 0:
        raise ValueError(f"{label}: the output does not step")
    normalized = (wave - before) / height
    inside = grid >= 0
    delay = np.trapezoid(1.0 - normalized[inside], grid[inside])
    return delay, height


def gate_crossing(t, ga, gb, half, edge, label):
    """Mid-time of the two switch-gate crossings after the edge."""
    times = []
    for name, gate in (("ga", ga), ("gb", gb)):
        later = crossings(t, gate, half)
        later = later[(later > edge) & (later < edge + WINDOW)]
        if later.size != 1:
            raise ValueError(f"{label}: {name} crosses {later.size} times after the clock edge")
        times.append(later[0])
    return 0.5 * (times[0] + times[1]) - edge


def step_figures(out, nodes):
    """Step time of every slot and the lag of each segment against the MSB cell."""
    vdd = float(np.median(out["vddd"]))
    half = 0.5 * vdd
    t = out["time"]
    differential = out["iouta"] - out["ioutb"]
    edges = launch_edges(t, out["clk"], half)
    grid, reference = slot_wave(t, differential, edges[0])
    disturbance = np.abs(reference - reference[grid < 0].mean()).max()
    print(f"steps: reference slot, the differential current moves by up to "
          f"{disturbance * 1e6:.3f} uA with no step")

    # Time each step with the reference slot's clock disturbance taken out
    steps = {}
    heights = {}
    for (segment, direction), edge in zip(SLOTS[1:], edges[1:]):
        label = f"{segment} {direction}"
        grid, wave = slot_wave(t, differential, edge)
        delay, height = centroid(grid, wave - reference, label)
        raw, _ = centroid(grid, wave, label)
        if (height > 0) != (direction == "up"):
            raise ValueError(f"{label}: the output steps the wrong way ({height * 1e6:+.2f} uA)")
        crossing = gate_crossing(nodes["time"], nodes[f"ga_{segment}"], nodes[f"gb_{segment}"],
                                 half, edge, label)
        window = (nodes["time"] >= edge) & (nodes["time"] <= edge + WINDOW)
        common = nodes[f"c_{segment}"]
        excursion = common[window].max() - np.interp(edge, nodes["time"], common)
        steps[(segment, direction)] = delay
        heights[(segment, direction)] = abs(height)
        print(f"steps: {label:9s} step {height * 1e6:+9.3f} uA, centroid {delay * 1e12:7.1f} ps "
              f"({raw * 1e12:7.1f} ps without the reference), gates cross at "
              f"{crossing * 1e12:6.1f} ps, common node +{excursion * 1e3:.1f} mV")

    # Check every step against its weight, so a lost or doubled step cannot pass
    for (segment, direction), height in heights.items():
        expected = heights[("msb", direction)] * WEIGHTS[segment] / WEIGHTS["msb"]
        if not expected / WEIGHT_TOLERANCE < height < expected * WEIGHT_TOLERANCE:
            raise ValueError(f"{segment} {direction}: step of {height * 1e6:.3f} uA against "
                             f"{expected * 1e6:.3f} uA expected from its weight")

    # Print the clock branch arrival of each step's own launching edge
    for name in ("cksb", "ckmb", "cklb"):
        rises = crossings(nodes["time"], nodes[name], half, "rise")
        arrivals = [rises[(rises > edge) & (rises < edge + SLOT / 2)] for edge in edges]
        if any(arrival.size != 1 for arrival in arrivals):
            raise ValueError(f"{name} does not rise once after every launching edge")
        delay = np.mean([arrival[0] - edge for arrival, edge in zip(arrivals, edges)])
        print(f"steps: {name} rises {delay * 1e12:.1f} ps after the falling clock edge")

    figures = {
        "msb_step_up_ps": steps[("msb", "up")] * 1e12,
        "msb_step_down_ps": steps[("msb", "down")] * 1e12,
        "msb_step_ps": 0.5e12 * (steps[("msb", "up")] + steps[("msb", "down")]),
    }
    worst = 0.0
    for segment in SEGMENTS[1:]:
        lags = [steps[(segment, direction)] - steps[("msb", direction)]
                for direction in ("up", "down")]
        figures[f"{segment}_lag_up_ps"] = lags[0] * 1e12
        figures[f"{segment}_lag_down_ps"] = lags[1] * 1e12
        figures[f"{segment}_lag_ps"] = max(abs(lag) for lag in lags) * 1e12
        worst = max(worst, figures[f"{segment}_lag_ps"])
    figures["segment_lag_ps"] = worst
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    with exit_on_error("steps"):
        out = read_wrdata(os.path.join(folder, OUT_FILE), OUT_COLUMNS)
        nodes = read_wrdata(os.path.join(folder, NODE_FILE), NODE_COLUMNS)
        figures = step_figures(out, nodes)
    for name, value in figures.items():
        print(f"{name} = {value:.1f}")


if __name__ == "__main__":
    main()
