"""Skew bench figures: switch-gate skew, common-node excursion and clock timing."""

import os

import numpy as np

from kedrin.measure.edges import crossings, pair_skew, worst
from kedrin.measure.io import read_wrdata
from kedrin.post.common import exit_on_error

CELLS = 7
GATE_FILE = "skew_gates.dat"
GATE_COLUMNS = [f"{side}{k}" for k in range(CELLS) for side in ("ga", "gb")]
NODE_FILE = "skew_nodes.dat"
NODE_COLUMNS = ["clk", "cksb", "ckmb", "cklb", "vddd"] + [f"c{k}" for k in range(CELLS)]
SETTLE_NS = 12.0
EDGES_EACH = 4


def first_after(times, start, what):
    later = times[times > start]
    if later.size == 0:
        raise ValueError(f"no {what} after {start * 1e9:.2f} ns")
    return later[0]


def skew_figures(gates, nodes, cells=range(CELLS)):
    """Gate skew, cell spread, common-node excursion and clock timing of a skew record."""
    cells = list(cells)
    vdd = float(np.median(nodes["vddd"]))
    half = 0.5 * vdd
    settle = SETTLE_NS * 1e-9

    # Pair the gate crossings of every cell after the bias has settled
    t = gates["time"]
    skews = []
    crossing_times = {}
    for k in cells:
        try:
            pairs = pair_skew(t, gates[f"ga{k}"], gates[f"gb{k}"], half)
        except ValueError as error:
            raise ValueError(f"cell {k}: {error}") from None
        pairs = [(when, skew) for when, skew in pairs if when > settle]
        if len(pairs) < EDGES_EACH:
            raise ValueError(
                f"cell {k}: {len(pairs)} data edges after settling, expected {EDGES_EACH}")
        for when, skew in pairs:
            skews.append(skew)
            # Mid-time of the pair, so cells switching in opposite directions compare fairly
            crossing_times.setdefault(round(when * 2e8), []).append(when - 0.5 * skew)
        rising = [skew for when, skew in pairs if np.interp(when + 0.3e-9, t, gates[f"ga{k}"]) > half]
        falling = [skew for when, skew in pairs if np.interp(when + 0.3e-9, t, gates[f"ga{k}"]) < half]
        print(f"skew: cell {k}, ga rising {', '.join(f'{1e12 * s:.2f}' for s in rising)} ps, "
              f"ga falling {', '.join(f'{1e12 * s:.2f}' for s in falling)} ps")
    signed = worst(skews)

    # Spread of the switching times between the cells at each write
    spread = max(max(group) - min(group) for group in crossing_times.values())

    # Clock timing: branch arrival of ckb and the delay from the clk input to the gates
    tn = nodes["time"]
    clk_falls = crossings(tn, nodes["clk"], half, "fall")
    clk_falls = clk_falls[clk_falls > settle]
    if clk_falls.size == 0:
        raise ValueError("no falling clock edge after settling")
    branch_skew = 0.0
    delays = []
    excursion = 0.0
    for edge in clk_falls:
        if edge > tn[-1] - 2.5e-9:
            break
        arrivals = [first_after(crossings(tn, nodes[name], half, "rise"), edge, name)
                    for name in ("cksb", "ckmb", "cklb")]
        branch_skew = max(branch_skew, max(arrivals) - min(arrivals))
        group = [when for whens in crossing_times.values() for when in whens
                 if edge < when < edge + 2.5e-9]
        if group:
            delays.append(np.mean(group) - edge)

        # Common node: rise over its value at the clock edge, until the next rising edge
        window = (tn >= edge) & (tn <= edge + 2.4e-9)
        for k in cells:
            node = nodes[f"c{k}"]
            excursion = max(excursion, float(node[window].max() - np.interp(edge, tn, node)))
    if not delays:
        raise ValueError("no gate crossing follows a falling clock edge")

    print(f"skew: {len(skews)} data edges over {len(cells)} cells, VDD {vdd:.3f} V")
    return {
        "skew_ps": abs(signed) * 1e12,
        "skew_signed_ps": signed * 1e12,
        "cell_spread_ps": spread * 1e12,
        "cn_excursion_mv": excursion * 1e3,
        "branch_skew_ps": branch_skew * 1e12,
        "clk_to_gate_ps": np.mean(delays) * 1e12,
    }


def main(cells=range(CELLS)):
    cells = list(cells)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    gate_columns = [f"{side}{k}" for k in cells for side in ("ga", "gb")]
    node_columns = ["clk", "cksb", "ckmb", "cklb", "vddd"] + [f"c{k}" for k in cells]
    with exit_on_error("skew"):
        gates = read_wrdata(os.path.join(folder, GATE_FILE), gate_columns)
        nodes = read_wrdata(os.path.join(folder, NODE_FILE), node_columns)
        figures = skew_figures(gates, nodes, cells)
    print(f"skew_ps = {figures['skew_ps']:.2f}")
    print(f"skew_signed_ps = {figures['skew_signed_ps']:.2f}")
    print(f"cell_spread_ps = {figures['cell_spread_ps']:.2f}")
    print(f"cn_excursion_mv = {figures['cn_excursion_mv']:.1f}")
    print(f"branch_skew_ps = {figures['branch_skew_ps']:.2f}")
    print(f"clk_to_gate_ps = {figures['clk_to_gate_ps']:.1f}")


if __name__ == "__main__":
    main()
