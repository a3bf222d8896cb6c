"""Datasheet plots from a sign-off run."""

import argparse
import contextlib
import csv
import io
import os
import re
import sys
import textwrap
import tomllib

import numpy as np

# Import the project's own measurements from the checkout that holds this script
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from kedrin import sine
from kedrin.benches import linearity as linearity_bench
from kedrin.measure.io import read_wrdata
from kedrin.measure.linearity import dnl_inl
from kedrin.measure.loopgain import tian_loop_gain
from kedrin.measure.settling import ramp_end
from kedrin.post import sine as sine_post
from kedrin.post import stability, startup

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
SPECTRUM_CORNER = "tt"
LINEARITY_CORNER = "ss_hot"
LIMITS_FILE = os.path.join(ROOT, "signoff", "kedrin.limits.toml")
SIZE = (6.0, 3.5)
DPI = 100
CAPTION_WIDTH = 115
GENERATED = "Drawn by doc/plots/datasheet_plots.py (make plots) from a sign-off run; do not edit."
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_cold": "tab:green"}


class PlotError(Exception):
    pass


def netlist_kind(folder):
    """Netlist of a bench run as the caption names it, read from the run's cells.spice."""
    path = os.path.join(folder, "cells.spice")
    with open(path) as handle:
        extracted = re.findall(r"^\* (\S+), extracted", handle.read(), re.MULTILINE)
    if "kd_msb_slice" in extracted:
        return "transistors, MSB slice extracted"
    if extracted:
        return f"transistors, {', '.join(extracted)} extracted"
    return "transistors, schematic"


def common_kind(folders):
    kinds = {netlist_kind(folder) for folder in folders}
    if len(kinds) != 1:
        raise PlotError(f"the runs in {', '.join(folders)} differ in netlist: {sorted(kinds)}")
    return kinds.pop()


def read_values(spec):
    """values.csv as {(row, where): (value, text)}."""
    path = os.path.join(spec, "values.csv")
    values = {}
    with open(path, newline="") as handle:
        for number, record in enumerate(csv.DictReader(handle), 2):
            try:
                text = record["value"].strip()
                values[(record["row"], record["where"])] = (float(text), text)
            except (KeyError, TypeError, AttributeError, ValueError):
                raise PlotError(f"{path} line {number} is not a row, where and value") from None
    return values


def value(values, row, where):
    if (row, where) not in values:
        raise PlotError(f"values.csv holds no {row} row at {where}")
    return values[(row, where)][0]


def agree(values, row, where, figure):
    """Stop when a figure read again from the records differs from the run's own value."""
    if (row, where) not in values:
        raise PlotError(f"values.csv holds no {row} row at {where}")
    number, text = values[(row, where)]
    decimals = len(text.split(".")[1]) if "." in text else 0
    if not abs(figure - number) <= 0.5 * 10.0 ** -decimals + 1e-9:
        raise PlotError(f"{row} at {where}: the records give {figure:.4f}, values.csv {text}")


def read_limits():
    with open(LIMITS_FILE, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return {row["name"]: row for row in rows}


def linearity_samples(spec, values):
    """Sample folders of the linearity run, as many as values.csv says were judged."""
    where = [where for row, where in values if row == "dnl_yield"]
    if len(where) != 1:
        raise PlotError(f"values.csv holds {len(where)} dnl_yield rows, expected one")
    match = re.fullmatch(rf"{LINEARITY_CORNER}, mean of (\d+) samples", where[0])
    if not match:
        raise PlotError(f"dnl_yield row at '{where[0]}', expected {LINEARITY_CORNER}, mean of N samples")
    count = int(match.group(1))
    return where[0], [os.path.join(spec, "linearity", f"{LINEARITY_CORNER}_sample_{k}")
                      for k in range(1, count + 1)]


def needed_files(spec, samples):
    files = [os.path.join(spec, "values.csv"), LIMITS_FILE]
    for corner in CORNERS:
        files += [os.path.join(spec, "sine", corner, "cells.spice"),
                  os.path.join(spec, "skew", corner, "cells.spice"),
                  os.path.join(spec, "stability", corner, stability.DATA_FILE),
                  os.path.join(spec, "stability", corner, "cells.spice"),
                  os.path.join(spec, "startup", corner, startup.DATA_FILE),
                  os.path.join(spec, "startup", corner, "cells.spice")]
    files.append(os.path.join(spec, "sine", SPECTRUM_CORNER, sine_post.OUTPUT_FILE))
    for folder in samples:
        files += [os.path.join(folder, name) for name in ("cells_on.dat", "cells_off.dat", "cells.spice")]
    return files


def new_figure(rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, **options)


def finish(figure, caption, path):
    """Put the caption under the plot and write it."""
    lines = textwrap.wrap(caption, CAPTION_WIDTH)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=7, ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.01 + 0.04 * len(lines), 1, 1))
    figure.savefig(path, dpi=DPI, metadata={"Description": GENERATED})
    plt.close(figure)
    print(f"datasheet plots: wrote {path} ({os.path.getsize(path) / 1024:.0f} kB)")


def dbc(result):
    power = result["spectrum"][1:]
    return 10 * np.log10(np.maximum(power / power[result["fundamental_bin"] - 1], 1e-15))


def quietly(function, *arguments):
    """Call a bench's own function and keep its printed lines for the log."""
    with contextlib.redirect_stdout(io.StringIO()) as printed:
        result = function(*arguments)
    return result, printed.getvalue().splitlines()


def spectrum_plot(spec, values, output, source):
    folder = os.path.join(spec, "sine", SPECTRUM_CORNER)
    print(f"datasheet plots: spectrum of {folder}")
    data = read_wrdata(os.path.join(folder, sine_post.OUTPUT_FILE), sine_post.OUTPUT_COLUMNS)
    differential, single, ideal = sine_post.spectrum_figures(data)
    agree(values, "sfdr", SPECTRUM_CORNER, differential["sfdr_dbc"])
    agree(values, "hd2_diff", SPECTRUM_CORNER, differential["hd2_dbc"])
    agree(values, "hd2_se_transistors", SPECTRUM_CORNER, single["hd2_dbc"])
    print(f"datasheet plots: {SPECTRUM_CORNER} SFDR {differential['sfdr_dbc']:.2f} dBc, "
          f"HD2 {differential['hd2_dbc']:.2f} dBc, SNDR {differential['sndr_db']:.2f} dB; "
          f"IOUTA alone SFDR {single['sfdr_dbc']:.2f} dBc, HD2 {single['hd2_dbc']:.2f} dBc; "
          f"ideal codes SFDR {ideal['sfdr_dbc']:.2f} dBc")

    bins = np.arange(1, sine.SAMPLES // 2 + 1)
    frequency = bins / (sine.SAMPLES * sine.PERIOD) / 1e6
    hd2 = 2 * differential["fundamental_bin"] - 1
    figure, axis = new_figure()
    axis.plot(frequency, dbc(ideal), "x", color="0.6", markersize=4, label="ideal codes")
    axis.plot(frequency, dbc(single), "s-", color="tab:orange", markersize=2.5, linewidth=0.7,
              label="IOUTA alone")
    axis.plot(frequency, dbc(differential), "o-", color="tab:blue", markersize=3, linewidth=0.8,
              label="IOUTA - IOUTB")

    # Mark SFDR and HD2 of the differential output
    sfdr = differential["sfdr_dbc"]
    axis.axhline(-sfdr, color="tab:blue", linestyle="--", linewidth=0.7)
    axis.text(frequency[-1], -sfdr + 2, f"SFDR {sfdr:.1f} dBc", color="tab:blue", fontsize=7, ha="right")
    for result, colour in ((differential, "tab:blue"), (single, "tab:orange")):
        axis.plot([frequency[hd2]], [dbc(result)[hd2]], "o", markersize=7, markerfacecolor="none",
                  markeredgecolor=colour)
    axis.text(frequency[hd2] + 3, -30, f"HD2 (circled)\nIOUTA - IOUTB {differential['hd2_dbc']:.1f} dBc"
              f"\nIOUTA alone {single['hd2_dbc']:.1f} dBc", fontsize=7, va="top")

    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dBc)")
    axis.set_xlim(0, frequency[-1] + 1)
    axis.set_ylim(-125, 5)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="upper right", bbox_to_anchor=(1.0, 0.93))
    caption = (f"Output spectrum of the {sine.SAMPLES}-sample full-scale sine at "
               f"{1e-6 / sine.PERIOD:.0f} MS/s; {netlist_kind(folder)}; {SPECTRUM_CORNER}{source}")
    finish(figure, caption, os.path.join(output, f"spectrum_{SPECTRUM_CORNER}.png"))


def corners_plot(spec, values, limits, output, source):
    print("datasheet plots: SFDR and skew over the corners from values.csv")
    sfdr = [value(values, "sfdr", corner) for corner in CORNERS]
    skew = [value(values, "skew", corner) for corner in CORNERS]
    kind = common_kind([os.path.join(spec, bench, corner)
                        for bench in ("sine", "skew") for corner in CORNERS])
    for corner, decibels, picoseconds in zip(CORNERS, sfdr, skew):
        print(f"datasheet plots: {corner} SFDR {decibels:.2f} dBc, skew {picoseconds:.2f} ps")

    figure, (left, right) = new_figure(1, 2)
    place = np.arange(len(CORNERS))
    for axis, figures, row, label, unit in ((left, sfdr, "sfdr", "SFDR", "dBc"),
                                            (right, skew, "skew", "skew", "ps")):
        bound = limits[row].get("min", limits[row].get("max"))
        word = "min" if "min" in limits[row] else "max"
        axis.bar(place, figures, width=0.55, color=[COLOURS[corner] for corner in CORNERS])
        axis.axhline(bound, color="black", linestyle="--", linewidth=0.8,
                     label=f"limit, {word} {bound:g} {unit}")
        for x, figure_value in zip(place, figures):
            axis.text(x, figure_value, f"{figure_value:.2f}", fontsize=7, ha="center", va="bottom")
        axis.set_xticks(place, CORNERS, fontsize=8)
        axis.set_xlabel("corner")
        axis.set_ylabel(f"{label} ({unit})")
        axis.grid(True, axis="y", linewidth=0.3)
        axis.legend(fontsize=7, loc="upper left")
    left.set_ylim(0, max(max(sfdr), limits["sfdr"]["min"]) * 1.3)
    right.set_ylim(0, max(max(skew), limits["skew"]["max"]) * 1.3)
    caption = f"Differential SFDR and switch-gate skew over the corners; {kind}{source}"
    finish(figure, caption, os.path.join(output, "corners.png"))


def linearity_plot(spec, values, where, samples, output, source):
    print(f"datasheet plots: DNL and INL of {len(samples)} samples at {LINEARITY_CORNER}")
    dnl_rows, inl_rows = [], []
    for folder in samples:
        try:
            (levels, _, _), _ = quietly(linearity_bench.code_linearity, folder)
        except ValueError as error:
            raise PlotError(f"{folder}: {error}") from None
        dnl, inl = dnl_inl(levels)
        dnl_rows.append(dnl)
        inl_rows.append(inl)
    dnl_rows, inl_rows = np.array(dnl_rows), np.array(inl_rows)
    dnl_limit, inl_limit = linearity_bench.DNL_LIMIT, linearity_bench.INL_LIMIT
    dnl_worst = np.max(np.abs(dnl_rows), axis=1)
    inl_worst = np.max(np.abs(inl_rows), axis=1)
    agree(values, "dnl_yield", where, float(np.mean(dnl_worst <= dnl_limit)))
    agree(values, "inl_yield", where, float(np.mean(inl_worst <= inl_limit)))
    dnl_sample, inl_sample = int(np.argmax(dnl_worst)), int(np.argmax(inl_worst))
    print(f"datasheet plots: worst DNL {dnl_worst[dnl_sample]:.4f} LSB (sample {dnl_sample + 1}), "
          f"worst INL {inl_worst[inl_sample]:.4f} LSB (sample {inl_sample + 1}); "
          f"{np.sum(dnl_worst <= dnl_limit)} of {len(samples)} within {dnl_limit} LSB DNL, "
          f"{np.sum(inl_worst <= inl_limit)} within {inl_limit} LSB INL")

    figure, (top, bottom) = new_figure(2, 1, sharex=True)
    codes = np.arange(inl_rows.shape[1])
    for axis, rows, limit, label, worst_sample in ((top, dnl_rows, dnl_limit, "DNL", dnl_sample),
                                                   (bottom, inl_rows, inl_limit, "INL", inl_sample)):
        x = codes[1:] if label == "DNL" else codes
        axis.fill_between(x, rows.min(axis=0), rows.max(axis=0), color="tab:blue", alpha=0.3,
                          linewidth=0, label=f"range of {len(samples)} samples")
        axis.plot(x, rows[worst_sample], color="tab:blue", linewidth=0.5,
                  label=f"worst, sample {worst_sample + 1}")
        for sign in (1, -1):
            axis.axhline(sign * limit, color="black", linestyle="--", linewidth=0.8)
        axis.set_ylim(-1.3 * limit, 1.3 * limit)
        axis.set_ylabel(f"{label} (LSB)")
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=6, loc="lower left", ncol=2)
    bottom.set_xlabel("code")
    bottom.set_xlim(0, codes[-1])
    kind = common_kind(samples)
    caption = (f"Untrimmed DNL and INL, endpoint fit, limits {dnl_limit:g} and {inl_limit:g} LSB; "
               f"{kind}; {LINEARITY_CORNER}, {len(samples)} mismatch samples{source}")
    finish(figure, caption, os.path.join(output, f"linearity_{LINEARITY_CORNER}.png"))


def corner_runs(spec, values, bench, module, figures_of, key):
    """Records of a bench at every corner, with the figures that its post script gives."""
    runs = []
    for corner in CORNERS:
        folder = os.path.join(spec, bench, corner)
        print(f"datasheet plots: reading {bench} at {corner}")
        wave = read_wrdata(os.path.join(folder, module.DATA_FILE), module.COLUMNS)
        figures, _ = quietly(figures_of, wave)
        agree(values, bench, corner, figures[key])
        runs.append((corner, folder, wave, figures))
    return runs


def loop_gain_plot(spec, values, limits, output, source):
    figure, (top, bottom) = new_figure(2, 1, sharex=True)
    runs = corner_runs(spec, values, "stability", stability, stability.stability_figures, "pm_deg")
    for corner, _, wave, margins in runs:
        gain = tian_loop_gain(wave["driver_re"] + 1j * wave["driver_im"],
                              wave["receiver_re"] + 1j * wave["receiver_im"],
                              wave["probe_re"] + 1j * wave["probe_im"])
        frequency = wave["time"]
        magnitude = 20 * np.log10(np.abs(gain))
        phase = np.degrees(np.unwrap(np.angle(gain)))
        crossover, margin = margins["crossover_hz"], margins["pm_deg"]
        print(f"datasheet plots: {corner} phase margin {margin:.2f} deg at {crossover / 1e6:.3f} MHz, "
              f"low-frequency gain {margins['low_gain_db']:.1f} dB")

        colour = COLOURS[corner]
        top.semilogx(frequency, magnitude, color=colour, linewidth=0.9,
                     label=f"{corner}: PM {margin:.1f} deg at {crossover / 1e6:.2f} MHz")
        bottom.semilogx(frequency, phase, color=colour, linewidth=0.9)
        top.plot([crossover], [0.0], "o", color=colour, markersize=3)
        bottom.plot([crossover, crossover], [-180.0, margin - 180.0], color=colour, linewidth=1.5)
        bottom.plot([crossover], [margin - 180.0], "o", color=colour, markersize=3)

    top.axhline(0.0, color="black", linewidth=0.6)
    bottom.axhline(-180.0, color="black", linewidth=0.6)
    top.set_ylabel("gain (dB)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_ylim(-360, 45)
    bottom.set_yticks([-360, -270, -180, -90, 0])
    for axis in (top, bottom):
        axis.grid(True, which="major", linewidth=0.3)
    top.legend(fontsize=6, loc="lower left")
    caption = (f"Reference loop gain, marks at unity gain (phase margin, min "
               f"{limits['stability']['min']:g} deg); {common_kind([run[1] for run in runs])}; every corner{source}")
    finish(figure, caption, os.path.join(output, "loop_gain.png"))


def startup_plot(spec, values, limits, output, source):
    figure, (left, right) = new_figure(1, 2)
    runs = corner_runs(spec, values, "startup", startup, startup.startup_figures, "settle_us")
    for corner, folder, wave, figures in runs:
        if figures["settle_us"] >= startup.FAILED_US:
            raise PlotError(f"{folder}: the current does not settle, so there is no start-up to draw")
        t = wave["time"]
        start = ramp_end(t, wave["vdda"])
        settled = start + 1e-6 * figures["settle_us"]
        final = 1e-3 * figures["ifs_final_ma"]
        print(f"datasheet plots: {corner} settles {figures['settle_us']:.3f} us after the ramp ends "
              f"at {start * 1e6:.3f} us, {figures['ifs_final_ma']:.4f} mA at "
              f"{startup.STOP * 1e6:.0f} us")

        colour = COLOURS[corner]
        left.plot(1e6 * t, 1e3 * wave["iouta"], color=colour, linewidth=0.9, label=corner)
        error = 100 * (wave["iouta"] / final - 1)
        right.plot(1e6 * (t - start), error, color=colour, linewidth=0.9,
                   label=f"{corner}: {figures['settle_us']:.2f} us")
        right.plot([1e6 * (settled - start)], [np.interp(settled, t, error)], "o", color=colour,
                   markersize=3)

    band = 100 * startup.BAND
    left.set_xlabel("time from the supply ramp's start (us)")
    left.set_ylabel("IOUTA (mA)")
    left.set_xlim(0, 1e6 * startup.STOP)
    left.legend(fontsize=6, loc="lower right")
    right.axhspan(-band, band, color="0.85", linewidth=0)
    right.set_xlabel("time from the ramp's end (us)")
    right.set_ylabel("error to final value (%)")
    right.set_xlim(0, 2 * limits["startup"]["max"])
    right.set_ylim(-4 * band, 4 * band)
    right.legend(fontsize=6, loc="lower right", title=f"within {band:g} % after", title_fontsize=6)
    for axis in (left, right):
        axis.grid(True, linewidth=0.3)
    caption = (f"Full-scale current after a supply ramp, {band:g} % band shaded; "
               f"{common_kind([run[1] for run in runs])}; every corner{source}")
    finish(figure, caption, os.path.join(output, "startup.png"))


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from a sign-off run.")
    parser.add_argument("spec", help="the run's spec folder, for example build/signoff/kedrin/spec")
    parser.add_argument("output", help="folder for the PNG files")
    parser.add_argument("--source", default="", help="run named in every caption")
    options = parser.parse_args(arguments)
    spec = options.spec
    source = f"; {options.source}" if options.source else ""
    try:
        print(f"datasheet plots: reading the run in {spec}")
        if not os.path.isfile(os.path.join(spec, "values.csv")):
            raise PlotError(f"{os.path.join(spec, 'values.csv')} is missing")
        values = read_values(spec)
        where, samples = linearity_samples(spec, values)
        missing = [path for path in needed_files(spec, samples) if not os.path.isfile(path)]
        if missing:
            shown = ", ".join(missing[:5]) + (f" and {len(missing) - 5} more" if len(missing) > 5 else "")
            raise PlotError(f"missing from the run: {shown}")
        limits = read_limits()
        os.makedirs(options.output, exist_ok=True)

        spectrum_plot(spec, values, options.output, source)
        corners_plot(spec, values, limits, options.output, source)
        linearity_plot(spec, values, where, samples, options.output, source)
        loop_gain_plot(spec, values, limits, options.output, source)
        startup_plot(spec, values, limits, options.output, source)
    except (PlotError, ValueError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet plots: failed: {error}", file=sys.stderr)
        return 1
    print("datasheet plots: done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
