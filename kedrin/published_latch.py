"""Published latch against the product latch"""

import argparse
import math
import os
import re
import sys

from kedrin.measure.io import read_figures

SAMPLE_CORNERS = ("ss_cold", "ss_hot")
NOMINAL_CORNERS = ("sf_cold", "sf_hot")
SKEW_CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
LATCH_FIGURES = ("failed_writes", "rise_margin_mv")
SKEW_FIGURES = ("skew_ps", "skew_signed_ps")
LOG_FILE = "post.log"


class SummaryError(ValueError):
    pass


def logged_figures(path, names):
    """The named figures of one post log, each printed exactly once."""
    figures = {}
    for name, value in read_figures(path):
        if name not in names:
            continue
        if name in figures:
            raise SummaryError(f"{path} prints {name} twice")
        if not math.isfinite(value):
            raise SummaryError(f"{path}: {name} = {value} is not a finite number")
        figures[name] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise SummaryError(f"{path} gives no {', '.join(missing)}")
    return figures


def latch_run(folder):
    """Failed writes and rising-node margin of one latch run folder."""
    figures = logged_figures(os.path.join(folder, LOG_FILE), LATCH_FIGURES)
    failed = figures["failed_writes"]
    if failed < 0 or failed != int(failed):
        raise SummaryError(f"{folder}: failed_writes = {failed} is not a count")
    return int(failed), figures["rise_margin_mv"]


def sampled_latch(bench_folder, corner, samples):
    """Latch figures over the samples CORNER_sample_1 to CORNER_sample_N of one run."""
    # Check that the run left every sample and no other
    if not os.path.isdir(bench_folder):
        raise SummaryError(f"{bench_folder} is missing")
    pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)")
    matches = [pattern.fullmatch(name) for name in os.listdir(bench_folder)]
    found = sorted(int(match.group(1)) for match in matches if match)
    if found != list(range(1, samples + 1)):
        raise SummaryError(f"{bench_folder} holds {len(found)} {corner} samples, expected 1 to {samples}")

    # Count the samples that failed a write, and find the smallest margin
    runs = [latch_run(os.path.join(bench_folder, f"{corner}_sample_{number}")) for number in found]
    margins = [margin for _, margin in runs]
    smallest = min(range(len(runs)), key=lambda index: margins[index])
    return {
        "samples": samples,
        "failing": sum(1 for failed, _ in runs if failed > 0),
        "failed": sum(failed for failed, _ in runs),
        "margin": margins[smallest],
        "where": f"sample {found[smallest]}",
    }


def nominal_latch(bench_folder, corner):
    failed, margin = latch_run(os.path.join(bench_folder, corner))
    return {"samples": 1, "failing": int(failed > 0), "failed": failed, "margin": margin,
            "where": "nominal"}


def skew(bench_folder, corner):
    figures = logged_figures(os.path.join(bench_folder, corner, LOG_FILE), SKEW_FIGURES)
    return figures["skew_ps"], figures["skew_signed_ps"]


def cell_figures(run_folder, samples):
    """Every figure of one cell's runs: latch/ (sampled, optional), crossings/ and skew/."""
    latch = {}
    sampled = os.path.join(run_folder, "latch", "spec", "latch")
    if samples:
        for corner in SAMPLE_CORNERS:
            latch[corner] = sampled_latch(sampled, corner, samples)
    for corner in NOMINAL_CORNERS:
        latch[corner] = nominal_latch(os.path.join(run_folder, "crossings", "spec", "latch"), corner)
    skews = {corner: skew(os.path.join(run_folder, "skew", "spec", "skew"), corner)
             for corner in SKEW_CORNERS}
    return latch, skews


def print_cell(label, latch, skews):
    print(f"{label}: latch bench, schematic")
    print(f"  {'corner':<8s} {'failing samples':>16s} {'failed writes':>14s} {'smallest margin (mV)':>21s}")
    for corner in SAMPLE_CORNERS + NOMINAL_CORNERS:
        if corner not in latch:
            print(f"  {corner:<8s} {'not run':>16s}")
            continue
        row = latch[corner]
        failing = f"{row['failing']} of {row['samples']}"
        print(f"  {corner:<8s} {failing:>16s} {row['failed']:>14d} {row['margin']:>21.1f}  {row['where']}")
    print(f"{label}: skew bench, schematic")
    print(f"  {'corner':<8s} {'skew (ps)':>16s} {'signed (ps)':>14s}")
    for corner in SKEW_CORNERS:
        magnitude, signed = skews[corner]
        print(f"  {corner:<8s} {magnitude:>16.2f} {signed:>+14.2f}")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m kedrin.published_latch")
    parser.add_argument("published", help="run folder of the NMOS pass-gate copy")
    parser.add_argument("product", help="run folder of the transmission-gate cell")
    parser.add_argument("--samples", type=int, required=True,
                        help="mismatch samples of the published cell at each slow corner")
    parser.add_argument("--commit", default="unknown")
    options = parser.parse_args(arguments)
    if options.samples < 1:
        raise SummaryError(f"--samples {options.samples}: the published cell needs one sample at least")

    # Read both cells before printing, so a missing figure stops the summary whole
    print(f"published-latch: reading {options.published} and {options.product}")
    published = cell_figures(options.published, options.samples)
    product = cell_figures(options.product, 0)

    print(f"published-latch: commit {options.commit}")
    print_cell("NMOS pass gates (published cell)", *published)
    print_cell("CMOS transmission gates (product cell)", *product)
    writes = {corner: published[0][corner] for corner in SAMPLE_CORNERS}
    failing = sum(row["failing"] for row in writes.values())
    print(f"published-latch: NMOS pass gates failed to write in {failing} of "
          f"{options.samples * len(writes)} samples at ss_cold and ss_hot")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, OSError) as error:
        print(f"published-latch: failed: {error}", file=sys.stderr)
        sys.exit(1)
