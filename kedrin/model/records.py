"""Long model records"""

import argparse
import glob
import os
import re
import sys
import textwrap

import numpy as np

from kedrin import sine
from kedrin.benches.linearity import DNL_LIMIT, INL_LIMIT
from kedrin.measure.io import read_figures
from kedrin.measure.linearity import dnl_inl, worst
from kedrin.measure.spectrum import harmonic_bin, ideal_codes, tone_figures
from kedrin.model.bench import load
from kedrin.model.dac import CELLS, SEGMENT_OF_CELL, ModelError, output_spectra, power, static_levels

# Mismatch of one sg13_lv_pmos instance, from the kit's
# ngspice/models/sg13g2_moslv_mismatch.lib: sg13g2_lv_pmos_delvto_mm = 0.0022,
# sg13g2_lv_pmos_factuo_mm = 0.0033, sg13g2_lv_pmos_dl_mm = 2e-9 and
# sg13g2_lv_pmos_dw_mm = 4e-9. sg13g2_moslv_mod_mismatch.lib divides the first
# two by sqrt(m*l*w*1e12) and adds the last two to the instance's whole l and w.
VT_AREA = 2.2e-3 * 1e-6
BETA_AREA = 0.0033 * 1e-6
LENGTH_SIGMA = 2e-9
WIDTH_SIGMA = 4e-9

MISMATCH_SAMPLES = 1000
SEED = 1
TRANSISTOR_CORNER = "ss_hot"

RECORD_SAMPLES = 1024
# Take the model bench's own 1000 points a sample. 200 points (25 ps) are too coarse for
# the 13 to 42 ps edges and read the third harmonic 2.5 to 3.4 dB low at tt.
RECORD_POINTS = 1000
TONES_MHZ = (1, 2, 5, 10, 15, 20, 30, 40, 50, 60, 70, 80, 90)
PLOT_SIZE = (6.0, 3.5)
PLOT_DPI = 100
GENERATED = "Drawn by kedrin/model/records.py (make model-records); do not edit."

# Least move of each figure that counts as a catch, half an LSB for DNL and INL as the DNL limit
FAULT_MOVES = {"dnl_lsb": 0.5, "inl_lsb": 0.5, "sfdr_dbc": 1.0, "hd2_se_dbc": 1.0}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}


class RecordError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise RecordError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def subcircuit_lines(path, name):
    """Instance lines of one subcircuit, continuations joined, comments dropped."""
    if not os.path.isfile(path):
        raise RecordError(f"{path} is missing")
    lines, inside = [], False
    with open(path) as handle:
        for raw in handle:
            line = raw.split("$")[0].strip().lower()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0] == ".subckt":
                inside = len(words) > 1 and words[1] == name
            elif words[0].startswith(".ends"):
                if inside:
                    return lines
            elif inside and line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif inside:
                lines.append(line)
    raise RecordError(f"no complete {name} subcircuit in {path}")


def source_sizes(path):
    """Width, length and multiplier of every source instance of each array cell.

    A cell's sources are the PMOS on vbp that feed its cascode, the PMOS on vbc
    whose drain is the cell's output c<k>.
    """
    devices = []
    for line in subcircuit_lines(path, "kd_array"):
        words = line.split()
        if not (words[0].startswith("x") and len(words) >= 6 and words[5] == "sg13_lv_pmos"):
            continue
        values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        for key in ("w", "l"):
            if key not in values:
                raise RecordError(f"{words[0]} in {path} gives no {key}")
        devices.append({"name": words[0], "drain": words[1], "gate": words[2], "source": words[3],
                        "w": spice_number(values["w"]), "l": spice_number(values["l"]),
                        "m": spice_number(values.get("m", "1"))})

    cells = []
    for cell in range(CELLS):
        cascodes = [d for d in devices if d["drain"] == f"c{cell}" and d["gate"] == "vbc"]
        if len(cascodes) != 1:
            raise RecordError(f"cell {cell}: expected one cascode on c{cell}, found {len(cascodes)}")
        sources = [d for d in devices if d["drain"] == cascodes[0]["source"] and d["gate"] == "vbp"]
        if not sources:
            raise RecordError(f"cell {cell}: no source under cascode {cascodes[0]['name']}")
        cells.append(sources)
    return cells


def instance_sigma(gm_over_id, width, length, multiplier=1.0):
    """Relative sigma of one source instance's current."""
    area = multiplier * width * length
    return float(np.sqrt((gm_over_id * VT_AREA / np.sqrt(area)) ** 2 + (BETA_AREA / np.sqrt(area)) ** 2
                         + (LENGTH_SIGMA / length) ** 2 + (WIDTH_SIGMA / width) ** 2))


def instance_sigmas(parameters, cells):
    """Sigma of every source instance, one list a cell, with gm/I of the cell's segment."""
    sigmas = []
    for cell, sources in enumerate(cells):
        segment = SEGMENT_OF_CELL[cell]
        if segment not in parameters.gm_over_id:
            raise RecordError(f"the parameter file gives no gm_over_id for {segment}")
        ratio = float(parameters.gm_over_id[segment])
        if not ratio > 0:
            raise RecordError(f"gm_over_id of {segment} is {ratio}, expected a positive number")
        sigmas.append(np.array([instance_sigma(ratio, d["w"], d["l"], d["m"]) for d in sources]))
    return sigmas


def draw_errors(sigmas, generator):
    """Relative current error of every cell, the mean of its instances' own draws."""
    return np.array([np.mean(generator.standard_normal(s.size) * s) for s in sigmas])


def worst_linearity(parameters, errors=None):
    dnl, inl = dnl_inl(static_levels(parameters, errors))
    return abs(worst(dnl)[0]), abs(worst(inl)[0])


def transistor_samples(folder, corner=TRANSISTOR_CORNER):
    """Worst |DNL| and |INL| of each transistor sample, read from its command.log."""
    logs = glob.glob(os.path.join(folder, f"{corner}_sample_*", "command.log"))
    if not logs:
        raise RecordError(f"no {corner}_sample_N/command.log in {folder}")
    figures = []
    for path in sorted(logs, key=lambda p: int(re.search(r"_sample_(\d+)", p).group(1))):
        with open(path) as handle:
            values = dict(re.findall(r"^(dnl_lsb|inl_lsb) = (\S+)$", handle.read(), re.MULTILINE))
        if set(values) != {"dnl_lsb", "inl_lsb"}:
            raise RecordError(f"{path} gives no dnl_lsb or inl_lsb")
        figures.append((float(values["dnl_lsb"]), float(values["inl_lsb"])))
    if len(figures) < 2:
        raise RecordError(f"one transistor sample in {folder}, and a spread needs two at least")
    return np.array(figures)


def summary(label, figures):
    dnl, inl = figures[:, 0], figures[:, 1]
    print(f"{label}: {len(figures)} samples, DNL yield {np.mean(dnl <= DNL_LIMIT) * 100:.1f} %, "
          f"INL yield {np.mean(inl <= INL_LIMIT) * 100:.1f} %")
    for name, values in (("|DNL|", dnl), ("|INL|", inl)):
        print(f"{label}: worst {name} mean {values.mean():.4f}, sigma {values.std(ddof=1):.4f}, "
              f"max {values.max():.4f} LSB")


def mismatch_record(parameter_path, array_path, transistor_folder, samples=MISMATCH_SAMPLES, seed=SEED):
    parameters = load(parameter_path)
    cells = source_sizes(array_path)
    sigmas = instance_sigmas(parameters, cells)
    print(f"mismatch: {array_path}: instances per cell " + " ".join(str(len(c)) for c in cells))
    for cell in (0, 7, 22, 23, 24):
        device = cells[cell][0]
        print(f"mismatch: cell {cell:2d} ({SEGMENT_OF_CELL[cell]}), W {device['w'] * 1e6:g} um, "
              f"L {device['l'] * 1e6:g} um, gm/I {parameters.gm_over_id[SEGMENT_OF_CELL[cell]]:.2f} /V, "
              f"instance sigma {sigmas[cell][0] * 100:.4f} %, "
              f"cell sigma {np.sqrt(np.sum(sigmas[cell] ** 2)) / sigmas[cell].size * 100:.4f} %")
    print("mismatch: cascode mismatch is neglected")

    nominal = worst_linearity(parameters)
    print(f"mismatch: nominal worst |DNL| {nominal[0]:.4f}, |INL| {nominal[1]:.4f} LSB")

    # Draw every sample from one fixed-seed generator
    generator = np.random.default_rng(seed)
    figures = np.empty((samples, 2))
    for sample in range(samples):
        figures[sample] = worst_linearity(parameters, draw_errors(sigmas, generator))
        if (sample + 1) % 100 == 0:
            print(f"mismatch: {sample + 1} of {samples} samples")
    summary("model", figures)

    measured = transistor_samples(transistor_folder)
    summary("transistors", measured)
    for index, name in enumerate(("|DNL|", "|INL|")):
        error = measured[:, index].std(ddof=1) / np.sqrt(len(measured))
        print(f"comparison: mean worst {name} model minus transistors "
              f"{figures[:, index].mean() - measured[:, index].mean():+.4f} LSB, "
              f"{(figures[:, index].mean() - measured[:, index].mean()) / error:+.1f} standard errors "
              f"of the transistor mean")
    return figures, measured


def nearest_odd_bin(frequency, samples=RECORD_SAMPLES, period=sine.PERIOD):
    exact = frequency * samples * period
    return int(2 * np.floor(exact / 2) + 1)


def tone_result(level, tone):
    """SFDR, SNDR, HD2 and HD3 of one tone, harmonics folded back where they pass half the rate."""
    half = level.size - 1
    if tone < half / 2:
        return tone_figures(level, tone)
    others = np.delete(level[1:], tone - 1)
    return {"sfdr_dbc": float(10 * np.log10(level[tone] / others.max())),
            "sndr_db": float(10 * np.log10(level[tone] / others.sum())),
            "hd2_dbc": float(10 * np.log10(level[harmonic_bin(tone, 2, half)] / level[tone])),
            "hd3_dbc": float(10 * np.log10(level[harmonic_bin(tone, 3, half)] / level[tone]))}


def frequency_record(parameter_path, tones=TONES_MHZ, samples=RECORD_SAMPLES, points=RECORD_POINTS):
    parameters = load(parameter_path)
    period = sine.PERIOD
    top = parameters.admittance.frequencies[-1]
    print(f"frequency: {samples} samples at {1e-6 / period:.0f} MS/s, {points} points a sample, "
          f"noise drawn with seed {SEED}")
    print(f"frequency: the admittance table stops at {top / 1e6:.1f} MHz, and above it the "
          f"model holds the table's last values")
    print(f"{'tone MHz':>9s} {'bin':>4s} {'sfdr_dbc':>9s} {'sndr_db':>8s} {'hd2_se_dbc':>11s} "
          f"{'spur MHz':>9s}")
    rows = []
    for target in tones:
        tone = nearest_odd_bin(target * 1e6, samples, period)
        codes = ideal_codes(samples, tone, 10)
        spectra = output_spectra(codes, period, parameters, points, SEED)
        half = samples // 2
        level = power(spectra["a"] - spectra["b"], half)
        differential = tone_result(level, tone)
        single = tone_result(power(spectra["a"], half), tone)
        frequency = tone / (samples * period)
        bins = np.arange(level.size)
        spur = int(np.argmax(np.where((bins == tone) | (bins == 0), 0, level)))
        rows.append((frequency, tone, differential["sfdr_dbc"], differential["sndr_db"], single["hd2_dbc"]))
        print(f"{frequency / 1e6:9.3f} {tone:4d} {differential['sfdr_dbc']:9.2f} "
              f"{differential['sndr_db']:8.2f} {single['hd2_dbc']:11.2f} "
              f"{spur / (samples * period) / 1e6:9.3f}", flush=True)
    return np.array(rows), top


def draw_frequency_plot(rows, top, path, caption):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=PLOT_SIZE, dpi=PLOT_DPI)
    megahertz = rows[:, 0] / 1e6
    axes.plot(megahertz, rows[:, 2], "o-", label="SFDR, differential")
    axes.plot(megahertz, rows[:, 3], "s-", label="SNDR, differential")
    axes.plot(megahertz, -rows[:, 4], "^-", label="-HD2, single-ended")
    if top / 1e6 < megahertz.max():
        axes.axvspan(top / 1e6, megahertz.max() + 5, color="0.9", label="admittance held at its top values")
    axes.set_xlim(0, megahertz.max() + 5)
    axes.set_xlabel("tone (MHz)")
    axes.set_ylabel("dBc, SNDR in dB")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")

    # Put the caption under the plot
    lines = textwrap.wrap(caption, 110)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=7, ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.01 + 0.04 * len(lines), 1, 1))
    figure.savefig(path, dpi=PLOT_DPI, metadata={"Description": GENERATED})
    plt.close(figure)
    size = os.path.getsize(path)
    print(f"frequency: wrote {path} ({size / 1024:.0f} kB)")
    if size > 60 * 1024:
        raise RecordError(f"{path} is {size / 1024:.0f} kB, over 60 kB")


def logged_figures(path):
    """Every 'name = number' line of a bench log, the last where a name repeats."""
    return dict(read_figures(path))


def fault_comparison(clean_path, faulted_path):
    """Faulted model figures beside the clean ones; true if one moves past its least move."""
    clean, faulted = logged_figures(clean_path), logged_figures(faulted_path)
    missing = [f"{name} ({label})" for label, figures in (("clean", clean), ("faulted", faulted))
               for name in FAULT_MOVES if name not in figures]
    if missing:
        raise RecordError(f"the model runs give no {', '.join(missing)}")
    print(f"{'figure':>14s} {'clean':>9s} {'faulted':>9s} {'move':>9s} {'least':>7s}")
    moved = []
    for name in sorted(set(clean) & set(faulted)):
        move = faulted[name] - clean[name]
        least = FAULT_MOVES.get(name)
        print(f"{name:>14s} {clean[name]:9.2f} {faulted[name]:9.2f} {move:+9.2f} "
              f"{'' if least is None else f'{least:7.1f}'}")
        if least is not None and abs(move) > least:
            moved.append(name)
    return moved


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m kedrin.model.records")
    commands = parser.add_subparsers(dest="record", required=True)
    mismatch = commands.add_parser("mismatch", help="linearity over mismatch samples")
    mismatch.add_argument("parameters")
    mismatch.add_argument("--array", default="cells/kd_array.sp")
    mismatch.add_argument("--transistors", required=True,
                          help=f"folder of the transistor run's {TRANSISTOR_CORNER}_sample_N folders")
    mismatch.add_argument("--samples", type=int, default=MISMATCH_SAMPLES)
    frequency = commands.add_parser("frequency", help="SFDR against tone frequency")
    frequency.add_argument("parameters")
    frequency.add_argument("--points", type=int, default=RECORD_POINTS)
    frequency.add_argument("--plot")
    frequency.add_argument("--source", default="", help="run named in the plot's caption")
    fault = commands.add_parser("fault", help="faulted model figures beside the clean ones")
    fault.add_argument("clean")
    fault.add_argument("faulted")
    options = parser.parse_args(arguments)

    if options.record == "mismatch":
        mismatch_record(options.parameters, options.array, options.transistors, options.samples)
    elif options.record == "frequency":
        rows, top = frequency_record(options.parameters, points=options.points)
        if options.plot:
            caption = (f"Kedrin behavioural model at tt: SFDR, SNDR and single-ended HD2 of a full-scale "
                       f"tone, {RECORD_SAMPLES} samples at 200 MS/s, {options.points} points a sample. The output admittance is held at "
                       f"its {top / 1e6:.1f} MHz values above {top / 1e6:.1f} MHz, HD2 of tones above 50 MHz is "
                       f"read where it folds back, and noise is an estimate from .noise. {options.source}")
            draw_frequency_plot(rows, top, options.plot, caption.strip())
    else:
        moved = fault_comparison(options.clean, options.faulted)
        if not moved:
            print("fault: no model figure moved past its least move, the fault is not caught")
            return 1
        print(f"fault: caught, {', '.join(moved)} moved past the least move")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, ModelError, ValueError, OSError) as error:
        print(f"records: failed: {error}", file=sys.stderr)
        sys.exit(1)
