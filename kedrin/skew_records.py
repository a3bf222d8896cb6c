"""Skew under mismatch records"""

import argparse
import dataclasses
import math
import os
import re
import sys

import numpy as np

from kedrin.measure.edges import crossings
from kedrin.measure.io import read_wrdata
from kedrin.post.skew import CELLS, GATE_COLUMNS, GATE_FILE, NODE_COLUMNS, NODE_FILE, SETTLE_NS

LIMIT_PS = 5.0
# A corner's sigma per edge is budgeted so that its nominal plus 2.7 sigma stays within the limit
BUDGET_SIGMAS = 2.7
EDGES = ("rising", "falling")
POST_LOG = "post.log"

CELL_LINE = re.compile(r"^skew: cell (\d+), ga rising (.*) ps, ga falling (.*) ps$")
WORST_LINE = re.compile(r"^skew_ps = (\S+)$")
NUMBER = re.compile(r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?")


class RecordError(Exception):
    pass


@dataclasses.dataclass
class Sample:
    """Signed skews of one run in ps, a list of each edge's values a cell."""

    name: str
    rising: list
    falling: list
    worst_ps: float

    def worst_edge(self):
        """Cell, edge and signed value of the largest magnitude, the first of equals."""
        found = None
        for cell in range(CELLS):
            for edge in EDGES:
                for value in getattr(self, edge)[cell]:
                    if found is None or abs(value) > abs(found[2]):
                        found = (cell, edge, value)
        return found

    def cell_means(self, edge):
        return [float(np.mean(values)) for values in getattr(self, edge)]


@dataclasses.dataclass
class Corner:
    name: str
    expected: int
    samples: list = dataclasses.field(default_factory=list)
    failures: list = dataclasses.field(default_factory=list)
    nominal: Sample = None
    nominal_failure: str = ""
    present: bool = False


def numbers(text, where):
    words = [word.strip() for word in text.split(",")]
    if not words or not all(NUMBER.fullmatch(word) for word in words):
        raise RecordError(f"{where}: '{text}' is not a list of numbers")
    values = [float(word) for word in words]
    if not all(math.isfinite(value) for value in values):
        raise RecordError(f"{where}: '{text}' holds a value that is not finite")
    return values


def parse_post(text, where):
    """A Sample from the skew post's printed lines, checked against its own skew_ps."""
    rising, falling = {}, {}
    worst = None
    for line in text.splitlines():
        line = line.strip()
        if match := CELL_LINE.match(line):
            cell = int(match.group(1))
            if not 0 <= cell < CELLS:
                raise RecordError(f"{where}: cell {cell} is outside 0 to {CELLS - 1}")
            if cell in rising:
                raise RecordError(f"{where}: cell {cell} is printed twice")
            rising[cell] = numbers(match.group(2), f"{where}, cell {cell}, ga rising")
            falling[cell] = numbers(match.group(3), f"{where}, cell {cell}, ga falling")
        elif match := WORST_LINE.match(line):
            if worst is not None:
                raise RecordError(f"{where}: skew_ps is printed twice")
            worst = numbers(match.group(1), f"{where}, skew_ps")[0]

    # Require every cell and the worst figure
    lost = [cell for cell in range(CELLS) if cell not in rising]
    if lost:
        raise RecordError(f"{where}: no skew line for cell {', '.join(map(str, lost))}")
    if worst is None:
        raise RecordError(f"{where}: no skew_ps line")

    sample = Sample(os.path.basename(where), [rising[k] for k in range(CELLS)],
                    [falling[k] for k in range(CELLS)], worst)

    # Check the cell lines against skew_ps; both are printed to 0.01 ps
    largest = abs(sample.worst_edge()[2])
    if abs(largest - worst) > 0.011:
        raise RecordError(f"{where}: the cell lines reach {largest:.2f} ps but skew_ps is {worst:.2f}")
    return sample


def read_run(folder):
    path = os.path.join(folder, POST_LOG)
    if not os.path.isfile(path):
        raise RecordError(f"{folder}: no {POST_LOG}, so the simulation or its post failed")
    with open(path) as handle:
        return parse_post(handle.read(), folder)


def read_corner(folder, corner, expected):
    """Every sample of one corner, and its nominal run where there is one."""
    record = Corner(corner, expected)
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    found = sorted(int(match.group(1)) for name in os.listdir(folder) if (match := pattern.match(name)))
    record.present = bool(found) or os.path.isdir(os.path.join(folder, corner))
    extra = [seed for seed in found if not 1 <= seed <= expected]
    if extra:
        raise RecordError(f"{corner}: sample {extra[0]} is outside 1 to {expected}, "
                          f"so the folder holds another run")

    if not record.present:
        print(f"skew records: {corner}: no runs")
        return record

    # Read every sample, keeping each failure with its reason
    for seed in range(1, expected + 1):
        name = f"{corner}_sample_{seed}"
        if seed not in found:
            record.failures.append((name, "no run folder"))
            print(f"skew records: {name}: no run folder")
            continue
        try:
            sample = read_run(os.path.join(folder, name))
        except RecordError as error:
            record.failures.append((name, str(error)))
            print(f"skew records: {name}: failed, {error}")
            continue
        record.samples.append(sample)
        print(f"skew records: {name}: worst {sample.worst_ps:.2f} ps")

    # Read the nominal run when the run holds one
    nominal = os.path.join(folder, corner)
    if os.path.isdir(nominal):
        try:
            record.nominal = read_run(nominal)
            print(f"skew records: {corner} nominal: worst {record.nominal.worst_ps:.2f} ps")
        except RecordError as error:
            record.nominal_failure = str(error)
            print(f"skew records: {corner} nominal: failed, {error}")
    return record


def edge_statistics(samples, edge):
    """Mean and sigma in ps of one edge over every cell and sample, each cell's repeats averaged first."""
    values = [value for sample in samples for value in sample.cell_means(edge)]
    if len(values) < 2:
        return float("nan"), float("nan"), len(values)
    return float(np.mean(values)), float(np.std(values, ddof=1)), len(values)


def worst_sample(samples):
    """The sample of the largest worst skew, the first of equals."""
    best = None
    for sample in samples:
        if best is None or sample.worst_ps > best.worst_ps:
            best = sample
    return best


def budget(nominal_ps):
    return (LIMIT_PS - abs(nominal_ps)) / BUDGET_SIGMAS


def summarize(record):
    """Print one corner's figures and return its table row."""
    name = record.name
    within = sum(sample.worst_ps <= LIMIT_PS for sample in record.samples)
    failed = len(record.failures)
    print(f"{name}: {len(record.samples)} of {record.expected} samples read"
          + (f", {failed} failed and counted as misses" if failed else ""))
    print(f"{name}: worst skew within {LIMIT_PS:g} ps in {within} of {record.expected} samples")

    row = {"corner": name, "samples": f"{len(record.samples)}/{record.expected}",
           "within": f"{within}/{record.expected}"}
    sigmas = {}
    for edge in EDGES:
        mean, sigma, count = edge_statistics(record.samples, edge)
        sigmas[edge] = sigma
        row[f"{edge}_mean"], row[f"{edge}_sigma"] = f"{mean:+.2f}", f"{sigma:.2f}"
        print(f"{name}: ga {edge}, mean {mean:+.2f} ps, sigma {sigma:.2f} ps over {count} cell edges")
        cells = np.array([sample.cell_means(edge) for sample in record.samples])
        if cells.size:
            print(f"{name}: ga {edge}, mean of each cell "
                  + " ".join(f"{value:+.2f}" for value in cells.mean(axis=0)) + " ps")

    worsts = np.array([sample.worst_ps for sample in record.samples])
    if worsts.size > 1:
        print(f"{name}: worst skew of a sample, mean {worsts.mean():.2f} ps, sigma {worsts.std(ddof=1):.2f} ps, "
              f"{worsts.min():.2f} to {worsts.max():.2f} ps")

    worst = worst_sample(record.samples)
    if worst is not None:
        cell, edge, value = worst.worst_edge()
        print(f"{name}: worst sample {worst.name}, {worst.worst_ps:.2f} ps (cell {cell}, ga {edge}, {value:+.2f} ps)")
        row["worst"] = f"{worst.worst_ps:.2f} ({worst.name.rsplit('_', 1)[1]})"
    else:
        row["worst"] = "none"

    if record.nominal is not None:
        nominal = record.nominal.worst_ps
        allowed = budget(nominal)
        verdicts = ", ".join(f"ga {edge} {sigmas[edge]:.2f} ps "
                             f"{'within' if sigmas[edge] <= allowed else 'over'}" for edge in EDGES)
        print(f"{name}: nominal {nominal:.2f} ps, sigma budget ({LIMIT_PS:g} - {nominal:.2f})/{BUDGET_SIGMAS:g} "
              f"= {allowed:.2f} ps, measured {verdicts}")
        row["nominal"], row["budget"] = f"{nominal:.2f}", f"{allowed:.2f}"
    elif record.nominal_failure:
        print(f"{name}: nominal run failed, so no sigma budget")
        row["nominal"], row["budget"] = "failed", "none"
    else:
        print(f"{name}: nominal not run, so no sigma budget")
        row["nominal"], row["budget"] = "not run", "none"
    return row


# Each cell's four gate edges: A turns on (ga falls) and B off (gb rises) on the turn to IOUTA,
# A off and B on on the turn to IOUTB
GATE_EDGES = (("to_a", "ga", "fall"), ("to_a", "gb", "rise"), ("to_b", "ga", "rise"), ("to_b", "gb", "fall"))
EDGE_NAMES = [f"{gate}_{direction}_{turn}" for turn, gate, direction in GATE_EDGES]


def gate_times(folder):
    """Each cell's four gate crossings after the launching clock fall, in ps, each the mean over the writes."""
    gates = read_wrdata(os.path.join(folder, GATE_FILE), GATE_COLUMNS)
    nodes = read_wrdata(os.path.join(folder, NODE_FILE), NODE_COLUMNS)
    half = 0.5 * float(np.median(nodes["vddd"]))
    settle = SETTLE_NS * 1e-9
    falls = crossings(nodes["time"], nodes["clk"], half, "fall")
    falls = falls[falls > settle]
    if falls.size == 0:
        raise RecordError(f"{folder}: no falling clock edge after settling")
    times = np.empty((CELLS, len(GATE_EDGES)))
    for cell in range(CELLS):
        for index, (_, gate, direction) in enumerate(GATE_EDGES):
            found = crossings(gates["time"], gates[f"{gate}{cell}"], half, direction)
            found = found[found > settle]
            delays = []
            for when in found:
                launch = falls[falls < when]
                if launch.size:
                    delays.append(when - launch[-1])
            if len(delays) < 2:
                raise RecordError(f"{folder}: cell {cell} {gate} {direction}s {len(delays)} times after settling")
            times[cell, index] = 1e12 * np.mean(delays)
    return times


def timing_record(folder, corner, samples):
    """Covariance of the cells' four gate edges about each sample's mean of the seven cells."""
    deviations = []
    for seed in range(1, samples + 1):
        times = gate_times(os.path.join(folder, f"{corner}_sample_{seed}"))
        deviations.append(times - times.mean(axis=0))
    deviations = np.concatenate(deviations)

    # Deviations from a mean of seven lose a seventh of the variance
    covariance = np.cov(deviations, rowvar=False) * CELLS / (CELLS - 1)
    sigma = np.sqrt(np.diag(covariance))
    print(f"{corner}: {samples} samples, {deviations.shape[0]} cells, gate edge sigma about the cells' mean")
    for name, value in zip(EDGE_NAMES, sigma):
        print(f"{corner}: {name:14s} {value:.3f} ps")
    combinations = {
        "skew to A (ga fall - gb rise)": np.array([1, -1, 0, 0]),
        "skew to B (ga rise - gb fall)": np.array([0, 0, 1, -1]),
        "differential centroid, to A less to B": np.array([0.5, 0.5, -0.5, -0.5]),
    }
    for label, weights in combinations.items():
        print(f"{corner}: {label}: sigma {np.sqrt(weights @ covariance @ weights):.3f} ps")
    print(f"{corner}: covariance (ps^2), rows and columns {', '.join(EDGE_NAMES)}")
    for row in covariance:
        print(f"{corner}:   " + " ".join(f"{value:8.4f}" for value in row))
    return covariance


COLUMNS = (("corner", "corner"), ("samples", "read"), ("within", "<= 5 ps"),
           ("rising_mean", "rise mean"), ("rising_sigma", "rise sigma"),
           ("falling_mean", "fall mean"), ("falling_sigma", "fall sigma"),
           ("worst", "worst (seed)"), ("nominal", "nominal"), ("budget", "budget"))


def print_table(rows):
    widths = [max(len(title), *(len(row[key]) for row in rows)) for key, title in COLUMNS]
    print("  ".join(title.rjust(width) for (_, title), width in zip(COLUMNS, widths)))
    for row in rows:
        print("  ".join(row[key].rjust(width) for (key, _), width in zip(COLUMNS, widths)))


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Skew of the MSB slice over mismatch samples")
    parser.add_argument("folder", help="the skew bench's runs, RUN/spec/skew of signoff sim --out RUN")
    parser.add_argument("--corners", required=True, help="corners, with commas between them")
    parser.add_argument("--samples", type=int, required=True, help="samples expected at each corner")
    parser.add_argument("--timing", action="store_true",
                        help="also the covariance of each cell's four gate edges, from the runs' gate records")
    options = parser.parse_args(arguments)
    if options.samples < 2:
        raise RecordError(f"--samples {options.samples}: a sigma needs two samples at least")
    if not os.path.isdir(options.folder):
        raise RecordError(f"{options.folder} is missing")

    corners = [name for name in options.corners.split(",") if name]
    print(f"skew records: {options.folder}, corners {', '.join(corners)}, {options.samples} samples each")
    rows, problems = [], []
    for corner in corners:
        record = read_corner(options.folder, corner, options.samples)
        if not record.present:
            problems.append(f"{corner}: no run of this corner in {options.folder}")
            continue
        rows.append(summarize(record))
        problems += [f"{name}: {reason}" for name, reason in record.failures]
        if record.nominal_failure:
            problems.append(f"{corner} nominal: {record.nominal_failure}")

    if rows:
        print_table(rows)
    if options.timing and not problems:
        for corner in corners:
            timing_record(options.folder, corner, options.samples)
    if problems:
        print(f"skew records: failed, {len(problems)} missing or unreadable:", file=sys.stderr)
        for problem in problems:
            print(f"  {problem}", file=sys.stderr)
        return 1
    print("skew records: every sample read")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, OSError) as error:
        print(f"skew records: failed: {error}", file=sys.stderr)
        sys.exit(1)
