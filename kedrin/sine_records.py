"""Sine records on transistors beside the model"""

import argparse
import os
import re
import sys
import textwrap

import numpy as np

from kedrin import sine
from kedrin.measure.io import read_wrdata
from kedrin.measure.linearity import steering
from kedrin.measure.spectrum import coherent, fourier_bins, hold, ideal_codes, own_spur, tone_figures
from kedrin.model.bench import load
from kedrin.model.dac import CELLS, ModelError, Parameters, output_spectra, power
from kedrin.model.records import tone_result
from kedrin.post.sine import OUTPUT_COLUMNS, OUTPUT_FILE, SETTLED_BEFORE

# The model plays the records without its noise estimate, because the transistor runs have no noise
MODEL_POINTS = 1000
MODEL_SEED = 1
# Differential SFDR of the published 12-bit DAC at 125 MS/s against tone frequency (MHz, dBc), from
# Table 1 of D. Mercer and L. Singer, "12-b 125 MSPS CMOS D/A Designed For Spectral Performance"
PUBLISHED_SFDR = ((1, 72), (5, 70), (10, 65), (25, 60), (39, 54))
LINE_CYCLES = tuple(range(1, 58, 2))
PLOT_SIZE = (6.0, 3.8)
PLOT_DPI = 100
GENERATED = "Drawn by kedrin/sine_records.py (make sine-sweep); do not edit."
FIGURES = ("sfdr_dbc", "sndr_db", "hd2_dbc", "hd3_dbc", "own_spur_dbc", "own_spur_bin", "hd2_se_dbc")


class RecordError(Exception):
    pass


def read_run(folder):
    """Output currents of one sine run."""
    path = os.path.join(folder, OUTPUT_FILE)
    if not os.path.isfile(path):
        raise RecordError(f"{path} is missing")
    data = read_wrdata(path, OUTPUT_COLUMNS)
    if data["time"][-1] < sine.WINDOW_STOP:
        raise RecordError(f"{path} stops at {data['time'][-1]:.4g} s, before the record ends")
    return data


def ideal_spectrum(cycles):
    """Coefficients of the ideal codes' held record, and its figures."""
    codes = ideal_codes(sine.SAMPLES, cycles, sine.BITS)
    held_t, held_x = hold(codes, sine.PERIOD)
    return coherent(held_t, held_x, 0.0, sine.PERIOD, samples=sine.SAMPLES, cycles=cycles)


def figures_of(differential, single, ideal, cycles):
    """The record's figures from its differential and single-ended results."""
    spur = own_spur(differential["amplitude"], ideal["amplitude"], cycles)
    return {
        "sfdr_dbc": differential["sfdr_dbc"],
        "sndr_db": differential["sndr_db"],
        "hd2_dbc": differential["hd2_dbc"],
        "hd3_dbc": differential["hd3_dbc"],
        "own_spur_dbc": spur["own_spur_dbc"],
        "own_spur_bin": spur["own_spur_bin"],
        "hd2_se_dbc": single["hd2_dbc"],
    }


def transistor_figures(folder, cycles):
    data = read_run(folder)
    t = data["time"]
    differential = coherent(t, data["ia"] - data["ib"], sine.WINDOW_START, sine.PERIOD,
                            samples=sine.SAMPLES, cycles=cycles)
    single = coherent(t, data["ia"], sine.WINDOW_START, sine.PERIOD, samples=sine.SAMPLES, cycles=cycles)
    return figures_of(differential, single, ideal_spectrum(cycles), cycles)


def model_figures(parameters, cycles, points=MODEL_POINTS):
    """The same figures of the model playing the same record."""
    codes = ideal_codes(sine.SAMPLES, cycles, sine.BITS)
    spectra = output_spectra(codes, sine.PERIOD, parameters, points, MODEL_SEED, noise=False)
    half = sine.SAMPLES // 2
    results = {}
    for name, coefficients in (("differential", spectra["a"] - spectra["b"]), ("single", spectra["a"])):
        result = tone_figures(power(coefficients, half), cycles)
        result["amplitude"] = coefficients[: half + 1]
        results[name] = result
    return figures_of(results["differential"], results["single"], ideal_spectrum(cycles), cycles)


def print_table(rows, header):
    print(header)
    for label, values in rows:
        print(f"{label:>22s} " + " ".join(f"{values[name]:9.2f}" if name != "own_spur_bin"
                                          else f"{values[name]:9d}" for name in FIGURES))


def figure_header(first):
    return f"{first:>22s} " + " ".join(f"{name[:9]:>9s}" for name in FIGURES)


def model_line(parameters, cycles_list=LINE_CYCLES, points=MODEL_POINTS):
    """The model's differential figures over the band, one 128-sample record a tone."""
    rows = []
    half = sine.SAMPLES // 2
    for cycles in cycles_list:
        codes = ideal_codes(sine.SAMPLES, cycles, sine.BITS)
        spectra = output_spectra(codes, sine.PERIOD, parameters, points, MODEL_SEED, noise=False)
        model = tone_result(power(spectra["a"] - spectra["b"], half), cycles)
        held_t, held_x = hold(codes, sine.PERIOD)
        bins = fourier_bins(held_t, held_x, 0.0, sine.SAMPLES * sine.PERIOD, range(half + 1))
        ideal = tone_result(power(bins, half), cycles)
        rows.append((cycles / (sine.SAMPLES * sine.PERIOD), model, ideal))
    return rows


def band_plot(line, points, path, caption):
    """Differential SFDR and HD2 against tone: model line, transistor points, published figures."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=PLOT_SIZE, dpi=PLOT_DPI)
    megahertz = np.array([row[0] for row in line]) / 1e6
    axes.plot(megahertz, [row[1]["sfdr_dbc"] for row in line], "-", color="tab:blue", label="SFDR, model")
    axes.plot(megahertz, [-row[1]["hd2_dbc"] for row in line], "-", color="tab:orange", label="-HD2, model")
    axes.plot(megahertz, [row[2]["sfdr_dbc"] for row in line], ":", color="0.5", label="SFDR, ideal codes")
    tones = np.array([frequency for frequency, _ in points]) / 1e6
    axes.plot(tones, [figures["sfdr_dbc"] for _, figures in points], "o", color="tab:blue",
              label="SFDR, transistors")
    axes.plot(tones, [-figures["hd2_dbc"] for _, figures in points], "s", color="tab:orange",
              label="-HD2, transistors")
    published = np.array(PUBLISHED_SFDR, dtype=float)
    axes.plot(published[:, 0], published[:, 1], "^--", color="tab:green", label="SFDR, published DAC, 125 MS/s")
    axes.set_xlim(0, 92)
    axes.set_xlabel("tone (MHz)")
    axes.set_ylabel("dBc below the tone")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=6.5, loc="upper right", ncol=2)

    lines = textwrap.wrap(caption, 110)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=7, ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.01 + 0.04 * len(lines), 1, 1))
    figure.savefig(path, dpi=PLOT_DPI, metadata={"Description": GENERATED})
    plt.close(figure)
    print(f"sweep: wrote {path} ({os.path.getsize(path) / 1024:.0f} kB)")


def sweep_record(folder, cycles_list, parameter_path, seven=None, plot=None, source=""):
    """Transistor figures of each record of the tone sweep beside the model's."""
    parameters = load(parameter_path)
    rows = []
    runs = [(cycles, os.path.join(folder, f"cycles-{cycles}", "spec", "sine", "tt")) for cycles in cycles_list]
    if seven:
        runs.append((sine.CYCLES, seven))
    for cycles, run in sorted(runs):
        print(f"sweep: {cycles} cycles from {run}", flush=True)
        transistors = transistor_figures(run, cycles)
        model = model_figures(parameters, cycles)
        ideal = ideal_spectrum(cycles)
        rows.append((cycles, transistors, model, ideal))

    print(f"sweep: {sine.SAMPLES} samples at {1e-6 / sine.PERIOD:.0f} MS/s; transistors at tt on the drawn "
          f"array with fingers joined, model from {parameter_path}")
    print(figure_header("record"))
    for cycles, transistors, model, ideal in rows:
        frequency = cycles / (sine.SAMPLES * sine.PERIOD) / 1e6
        print_table([(f"{frequency:.2f} MHz transistors", transistors), (f"{frequency:.2f} MHz model", model)], "")
        print(f"{'':>22s} ideal codes: sfdr_dbc {ideal['sfdr_dbc']:.2f}, hd3_dbc {ideal['hd3_dbc']:.2f}")
    print("sweep: model less transistors (dB), positive where the model reads the spur stronger")
    for cycles, transistors, model, _ in rows:
        frequency = cycles / (sine.SAMPLES * sine.PERIOD) / 1e6
        print(f"sweep: {frequency:6.2f} MHz  hd2 {model['hd2_dbc'] - transistors['hd2_dbc']:+6.2f}  "
              f"hd3 {model['hd3_dbc'] - transistors['hd3_dbc']:+6.2f}  "
              f"own spur {model['own_spur_dbc'] - transistors['own_spur_dbc']:+6.2f}  "
              f"hd2_se {model['hd2_se_dbc'] - transistors['hd2_se_dbc']:+6.2f}")

    # Draw the model over the band with the transistor records on it
    if plot:
        print(f"sweep: the model over {len(LINE_CYCLES)} tones for the plot", flush=True)
        line = model_line(parameters)
        points = [(cycles / (sine.SAMPLES * sine.PERIOD), transistors) for cycles, transistors, _, _ in rows]
        caption = (f"Kedrin at tt: differential SFDR and HD2 of a full-scale {sine.SAMPLES}-sample coherent tone at "
                   f"200 MS/s. Lines: behavioural model, one record at each odd number of cycles, harmonics "
                   f"folded back below 100 MHz. Points: transistors, whole DAC with the switch array and clock "
                   f"driver extracted (fingers joined). Triangles: the published 12-bit DAC's differential SFDR at "
                   f"125 MS/s (Mercer and Singer, Table 1). {source}")
        band_plot(line, points, plot, caption.strip())
    return rows


def settled_levels(data):
    """Each output's current at the end of every sample of the record, settled."""
    instants = sine.WINDOW_START + sine.PERIOD * np.arange(1, sine.SAMPLES + 1) - SETTLED_BEFORE
    return np.interp(instants, data["time"], data["ia"]), np.interp(instants, data["time"], data["ib"])


def fit_cells(levels_a, levels_b, codes):
    """Least-squares cell currents from both outputs' settled levels at the record's codes.

    Output A carries the cells steered to it and output B the others, so the
    two outputs give 2 x 128 equations in 25 currents.
    """
    states = steering()[np.asarray(codes)].astype(float)
    matrix = np.vstack([states, 1.0 - states])
    if np.linalg.matrix_rank(matrix) != CELLS:
        raise RecordError("the record's codes do not set every cell apart")
    levels = np.concatenate([levels_a, levels_b])
    currents, *_ = np.linalg.lstsq(matrix, levels, rcond=None)
    residual = levels - matrix @ currents
    return currents, residual


def sample_folders(folder, samples):
    nominal = os.path.join(folder, "tt")
    found = [os.path.join(folder, f"tt_sample_{index}") for index in range(1, samples + 1)]
    missing = [path for path in [nominal] + found if not os.path.isfile(os.path.join(path, OUTPUT_FILE))]
    if missing:
        raise RecordError(f"no {OUTPUT_FILE} in {', '.join(missing)}")
    return nominal, found


def seed_of(folder):
    """The mismatch seed of a sample's run, from the deck that signoff wrote."""
    path = os.path.join(folder, "run.sp")
    if os.path.isfile(path):
        with open(path) as handle:
            match = re.search(r"^\.option\b.*\bseed=(\d+)", handle.read(), re.IGNORECASE | re.MULTILINE)
        if match:
            return match.group(1)
    return "none"


def mismatch_record(folder, samples, parameter_path):
    """Transistor mismatch samples, each paired with the model given its fitted cell currents."""
    parameters = load(parameter_path)
    codes = ideal_codes(sine.SAMPLES, sine.CYCLES, sine.BITS)
    nominal_folder, sample_list = sample_folders(folder, samples)
    lsb = parameters.cell_currents.sum() / 1023

    # Fit the nominal run first, and compare it with the model's cell currents
    nominal_data = read_run(nominal_folder)
    nominal_cells, residual = fit_cells(*settled_levels(nominal_data), codes)
    print(f"mismatch: nominal fit, residual {np.sqrt(np.mean(residual ** 2)) / lsb:.4f} LSB rms, "
          f"{np.max(np.abs(residual)) / lsb:.4f} LSB worst")
    difference = nominal_cells / parameters.cell_currents - 1
    print(f"mismatch: nominal fitted cells against the model bench's cell currents: MSB "
          f"{100 * difference[:7].mean():+.3f} % mean, middle {100 * difference[7:22].mean():+.3f} %, "
          f"binary {', '.join(f'{100 * value:+.2f}' for value in difference[22:])} %")

    rows = []
    for run in [nominal_folder] + sample_list:
        data = nominal_data if run == nominal_folder else read_run(run)
        cells, residual = fit_cells(*settled_levels(data), codes)
        errors = cells / nominal_cells - 1
        transistors = transistor_figures(run, sine.CYCLES)
        paired = Parameters(parameters.cell_currents * (1 + errors), parameters.transitions,
                            parameters.admittance, parameters.noise, parameters.gm_over_id, parameters.transfer)
        model = model_figures(paired, sine.CYCLES)
        rows.append((os.path.basename(run), errors, residual, transistors, model))
        drawn = "no mismatch" if run == nominal_folder else f"seed {seed_of(run)}"
        print(f"mismatch: {os.path.basename(run)} ({drawn}): fit residual "
              f"{np.sqrt(np.mean(residual ** 2)) / lsb:.4f} LSB rms; MSB cell errors "
              f"{' '.join(f'{100 * value:+.3f}' for value in errors[:7])} %", flush=True)

    print(figure_header("run"))
    for name, _, _, transistors, model in rows:
        print_table([(f"{name} transistors", transistors), (f"{name} model", model)], "")
    print("mismatch: differential HD2, model with the fitted currents less transistors (dB)")
    for name, _, _, transistors, model in rows:
        print(f"mismatch: {name:12s} {model['hd2_dbc'] - transistors['hd2_dbc']:+7.2f}")
    return rows


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m kedrin.sine_records")
    commands = parser.add_subparsers(dest="record", required=True)
    sweep = commands.add_parser("sweep", help="the tone sweep on transistors beside the model")
    sweep.add_argument("folder", help="folder of the cycles-N runs")
    sweep.add_argument("--cycles", type=int, nargs="+", required=True)
    sweep.add_argument("--parameters", required=True, help="the model bench's tt model_parameters.json")
    sweep.add_argument("--seven", help="a nominal run of the sign-off record (7 cycles) to add")
    sweep.add_argument("--plot", help="PNG of the band curve to write")
    sweep.add_argument("--source", default="", help="run named in the plot's caption")
    mismatch = commands.add_parser("mismatch", help="transistor mismatch samples paired with the model")
    mismatch.add_argument("folder", help="the sine's spec folder with tt and tt_sample_N runs")
    mismatch.add_argument("--samples", type=int, required=True)
    mismatch.add_argument("--parameters", required=True, help="the model bench's tt model_parameters.json")
    options = parser.parse_args(arguments)

    if options.record == "sweep":
        sweep_record(options.folder, options.cycles, options.parameters, options.seven, options.plot,
                     options.source)
    else:
        mismatch_record(options.folder, options.samples, options.parameters)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, ModelError, ValueError, OSError) as error:
        print(f"sine records: failed: {error}", file=sys.stderr)
        sys.exit(1)
