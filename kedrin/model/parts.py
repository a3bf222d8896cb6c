"""Distortion of parts"""

import argparse
import copy
import multiprocessing
import os
import sys
import time
import zlib

import numpy as np

from kedrin import sine
from kedrin.measure.spectrum import fourier_bins, hold, ideal_codes, tone_figures
from kedrin.model.bench import TONE_POINTS, load
from kedrin.model.dac import (CELLS, EDGE_ERRORS, SEGMENT_OF_CELL, SEGMENTS, TOP, CellErrors, ModelError,
                              output_spectra, power)
from kedrin.model.blocks import BlockError, differential_centroids
from kedrin.model.records import RecordError, draw_errors, instance_sigmas, source_sizes
from kedrin.skew_records import RecordError as SkewRecordError, timing_record

# Covariance (ps^2) of one cell's four switch edges, a_on, b_off, a_off and b_on, about the mean of
# its segment. MSB cells: the gate crossings of the skew bench's 30 mismatch samples a corner on
# Magic's netlist of the slice (make skew-mismatch). Middle and binary cells: the MSB matrix scaled
# to the variance of their turn delays, the steps bench's lag behind MSB cell 0 over 20 mismatch
# samples less that cell's own variance (make steps-mismatch); the 2 LSB cell takes the mean of its
# neighbours. Printed by python3 -m kedrin.model.parts timing on those runs (doc/model.rst).
TIMING_COVARIANCE_PS2 = {
    "tt": {
        "msb": [[8.4076, 6.1777, 6.1102, 6.1199], [6.1777, 6.4881, 5.5315, 5.6603], [6.1102, 5.5315, 6.4878, 5.5283], [6.1199, 5.6603, 5.5283, 7.3868]],
        "mid": [[60.8067, 44.6791, 44.1911, 44.2609], [44.6791, 46.924, 40.0054, 40.9373], [44.1911, 40.0054, 46.9223, 39.9824], [44.2609, 40.9373, 39.9824, 53.4238]],
        "lsb4": [[250.7095, 184.2146, 182.2026, 182.4902], [184.2146, 193.4707, 164.9447, 168.7869], [182.2026, 164.9447, 193.4636, 164.8498], [182.4902, 168.7869, 164.8498, 220.2695]],
        "lsb2": [[403.2958, 296.3309, 293.0943, 293.5571], [296.3309, 311.2205, 265.333, 271.5137], [293.0943, 265.333, 311.2091, 265.1803], [293.5571, 271.5137, 265.1803, 354.3295]],
        "lsb1": [[555.8822, 408.4473, 403.9861, 404.6239], [408.4473, 428.9702, 365.7213, 374.2404], [403.9861, 365.7213, 428.9545, 365.5109], [404.6239, 374.2404, 365.5109, 488.3896]],
    },
    "ss_hot": {
        "msb": [[27.4637, 21.8381, 21.0335, 21.7914], [21.8381, 22.2664, 19.4078, 20.1893], [21.0335, 19.4078, 21.4548, 19.4267], [21.7914, 20.1893, 19.4267, 24.4032]],
        "mid": [[83.4811, 66.3808, 63.9353, 66.2389], [66.3808, 67.683, 58.9935, 61.3692], [63.9353, 58.9935, 65.2159, 59.051], [66.2389, 61.3692, 59.051, 74.1779]],
        "lsb4": [[246.6427, 196.1205, 188.8951, 195.7011], [196.1205, 199.9676, 174.2949, 181.3136], [188.8951, 174.2949, 192.6788, 174.4646], [195.7011, 181.3136, 174.4646, 219.1568]],
        "lsb2": [[329.3878, 261.9161, 252.2667, 261.356], [261.9161, 267.0539, 232.7683, 242.1417], [252.2667, 232.7683, 257.3198, 232.9949], [261.356, 242.1417, 232.9949, 292.6808]],
        "lsb1": [[412.1329, 327.7117, 315.6383, 327.0109], [327.7117, 334.1402, 291.2417, 302.9698], [315.6383, 291.2417, 321.9608, 291.5253], [327.0109, 302.9698, 291.5253, 366.2047]],
    },
}

SAMPLES = 1000
STEPPED_SEGMENTS = ("mid", "lsb4", "lsb1")
SEED = 1
MOST_JOBS = 4
CHECK_SAMPLES = 4
SHARE = 95

# A term sets a figure only where it moves it from the nominal by this much (dB)
SETTING_MOVE = 1.0

VARIANTS = ("current", "skew", "delay", "all")
VARIANT_NAMES = {"current": "current errors only", "skew": "skew errors only",
                 "delay": "turn delay errors only", "all": "all errors"}

# Figure, label, and whether a higher value is the better part
FIGURES = (("hd2_dbc", "HD2, differential", False),
           ("hd3_dbc", "HD3, differential", False),
           ("sfdr_dbc", "SFDR, differential", True),
           ("hd2_se_dbc", "HD2, IOUTA alone", False))

TWO_TONE_SAMPLES = 128
TWO_TONE_BINS = (8, 9)
TWO_TONE_PHASES = (0.1, 1.3)
THIRD_ORDER_BINS = (2 * TWO_TONE_BINS[0] - TWO_TONE_BINS[1], 2 * TWO_TONE_BINS[1] - TWO_TONE_BINS[0])


class PartsError(Exception):
    pass


def timing_factors(corner, table=TIMING_COVARIANCE_PS2):
    """Each segment's factor L (seconds) of its edge covariance L L^T."""
    if corner not in table:
        raise PartsError(f"the timing table has no corner {corner} (it has {', '.join(table)})")
    rows = table[corner]
    missing = [segment for segment in SEGMENTS if segment not in rows]
    if missing:
        raise PartsError(f"the timing table of {corner} has no {', '.join(missing)}")
    factors = {}
    for segment in SEGMENTS:
        matrix = np.asarray(rows[segment], dtype=float)
        if matrix.shape != (len(EDGE_ERRORS), len(EDGE_ERRORS)) or not np.all(np.isfinite(matrix)) \
                or not np.allclose(matrix, matrix.T):
            raise PartsError(f"the timing table of {corner}, {segment}: expected a symmetric "
                             f"{len(EDGE_ERRORS)} by {len(EDGE_ERRORS)} covariance")
        try:
            factors[segment] = np.linalg.cholesky(matrix) * 1e-12
        except np.linalg.LinAlgError:
            raise PartsError(f"the timing table of {corner}, {segment} is not positive definite") from None
    return factors


def corner_of(path):
    """The corner is the name of the run folder that holds the parameter file."""
    return os.path.basename(os.path.dirname(os.path.abspath(path)))


def draw(sigmas, timing, seed, corner, sample):
    """Errors of one part, from its own generator of seed, corner and sample."""
    generator = np.random.default_rng([seed, zlib.crc32(corner.encode()), sample])
    current = draw_errors(sigmas, generator)
    edges = np.array([timing[SEGMENT_OF_CELL[cell]] @ generator.standard_normal(len(EDGE_ERRORS))
                      for cell in range(CELLS)])
    return {"current": current, "edges": edges}


def variant_errors(drawn, variant):
    """The part's errors that a variant keeps.

    The skew of a turn is the difference of its two edges and the turn's delay
    their mean, so the skew variant keeps each turn's edges about their mean and
    the delay variant moves both edges of a turn by that mean.
    """
    a_on, b_off, a_off, b_on = drawn["edges"].T
    skew = {"a_on": (a_on - b_off) / 2, "b_off": (b_off - a_on) / 2,
            "a_off": (a_off - b_on) / 2, "b_on": (b_on - a_off) / 2}
    delay = {"a_on": (a_on + b_off) / 2, "b_off": (a_on + b_off) / 2,
             "a_off": (a_off + b_on) / 2, "b_on": (a_off + b_on) / 2}
    if variant == "current":
        return CellErrors(current=drawn["current"])
    if variant == "skew":
        return CellErrors(**skew)
    if variant == "delay":
        return CellErrors(**delay)
    return CellErrors(current=drawn["current"], a_on=a_on, b_off=b_off, a_off=a_off, b_on=b_on)


def record_figures(spectra, cycles, half):
    """Differential HD2, HD3 and SFDR, and the HD2 of IOUTA alone, in the order of FIGURES."""
    differential = power(spectra["a"] - spectra["b"], half)
    single = power(spectra["a"], half)
    figures = tone_figures(differential, cycles)
    return np.array([figures["hd2_dbc"], figures["hd3_dbc"], figures["sfdr_dbc"],
                     tone_figures(single, cycles)["hd2_dbc"]])


def statistics(values, higher_is_better):
    """Median, the level that 95 % of parts reach, and the worst part."""
    ordered = np.sort(np.asarray(values, dtype=float))
    if ordered.size == 0 or np.any(np.isnan(ordered)):
        raise PartsError("statistics need one value at least and no value that is not a number")
    reach = -(-SHARE * ordered.size // 100)
    if higher_is_better:
        return float(np.median(ordered)), float(ordered[ordered.size - reach]), float(ordered[0])
    return float(np.median(ordered)), float(ordered[reach - 1]), float(ordered[-1])


class Record:
    """One corner's sine record over mismatch samples.

    Each sample subtracts the current that the nominal record draws through
    the output admittance, because Admittance.drawn takes most of a record's
    time and moves little with the errors. full() draws it from the part's
    own record, to measure that move.
    """

    def __init__(self, parameters, corner, sigmas, timing, seed=SEED, points=TONE_POINTS, noise=False):
        self.parameters = parameters
        self.corner = corner
        self.sigmas = sigmas
        self.timing = timing
        self.seed = seed
        self.points = points
        self.noise = noise
        self.codes = ideal_codes(sine.SAMPLES, sine.CYCLES, sine.BITS)
        self.bare = copy.copy(parameters)
        self.bare.admittance = None
        self.nominal = self.spectra(parameters)
        bare = self.spectra(self.bare)
        self.drawn = {side: bare[side] - self.nominal[side] for side in ("a", "b")}

    def spectra(self, parameters, errors=None):
        return output_spectra(self.codes, sine.PERIOD, parameters, self.points, SEED, self.noise, errors)

    def figures(self, spectra):
        return record_figures(spectra, sine.CYCLES, sine.SAMPLES // 2)

    def sample(self, index):
        """Figures of one part, one row a variant."""
        drawn = draw(self.sigmas, self.timing, self.seed, self.corner, index)
        rows = []
        for variant in VARIANTS:
            spectra = self.spectra(self.bare, variant_errors(drawn, variant))
            rows.append(self.figures({side: spectra[side] - self.drawn[side] for side in ("a", "b")}))
        return np.array(rows)

    def full(self, index):
        """Figures of one part with the admittance drawn from its own record."""
        drawn = draw(self.sigmas, self.timing, self.seed, self.corner, index)
        return np.array([self.figures(self.spectra(self.parameters, variant_errors(drawn, variant)))
                         for variant in VARIANTS])


_record = None


def _start(record):
    global _record
    _record = record


def _sample(index):
    return _record.sample(index)


def _full(index):
    return _record.full(index)


def run(record, indices, jobs, full=False, log=None):
    """Figures of the given samples, an array of samples by variants by figures."""
    if not 1 <= jobs <= MOST_JOBS:
        raise PartsError(f"{jobs} workers asked for, from 1 to {MOST_JOBS} allowed")
    indices = list(indices)
    task = _full if full else _sample
    step = max(1, len(indices) // 10)
    if jobs == 1:
        _start(record)
        return np.array(_collect(map(task, indices), len(indices), step, log))
    context = multiprocessing.get_context("fork")
    with context.Pool(jobs, initializer=_start, initargs=(record,)) as pool:
        return np.array(_collect(pool.imap(task, indices, chunksize=4), len(indices), step, log))


def _collect(outputs, count, step, log):
    results = []
    for done, result in enumerate(outputs, 1):
        results.append(result)
        if log and (done % step == 0 or done == count):
            log(f"{done} of {count} samples")
    return results


def prepare(path, array, seed=SEED, points=TONE_POINTS, noise=False):
    parameters = load(path)
    corner = corner_of(path)
    timing = timing_factors(corner)
    sigmas = instance_sigmas(parameters, source_sizes(array))
    if parameters.admittance is None:
        raise PartsError(f"{path} gives no output admittance")
    return Record(parameters, corner, sigmas, timing, seed, points, noise)


def figure_line(values):
    return ", ".join(f"{label} {value:.2f}" for (_, label, _), value in zip(FIGURES, values))


def mismatch(paths, array="cells/kd_array.sp", samples=SAMPLES, seed=SEED, jobs=MOST_JOBS,
             points=TONE_POINTS, check_samples=CHECK_SAMPLES, noise=False):
    """Print each corner's figures over mismatch samples; return them, corner by corner."""
    if samples < 2:
        raise PartsError(f"{samples} samples, and a spread needs two at least")
    print(f"mismatch: {samples} samples a corner, seed {seed}, {jobs} workers, "
          f"{sine.SAMPLES}-sample {sine.CYCLES}-cycle sine, {points} points a sample, "
          f"noise {'drawn with seed ' + str(SEED) if noise else 'left out'}", flush=True)
    print(f"mismatch: each part draws every cell's current error from the kit's matching ({array}) "
          f"and its four switch edges from the covariance of the timing table", flush=True)
    # Read every corner before the first sample, so that a bad file fails at once
    records = [(path, prepare(path, array, seed, points, noise)) for path in paths]
    results = {}
    for path, record in records:
        start = time.time()
        corner = record.corner

        def log(text):
            print(f"mismatch: {corner}: {text}", flush=True)

        log(path)
        for segment in SEGMENTS:
            cell = SEGMENT_OF_CELL.index(segment)
            sigma = np.sqrt(np.sum(record.sigmas[cell] ** 2)) / record.sigmas[cell].size
            edge_sigmas = np.sqrt(np.sum(record.timing[segment] ** 2, axis=1)) * 1e12
            log(f"{segment:4s} sigma a cell: current {sigma * 100:.4f} %, "
                + ", ".join(f"{edge} {value:.2f} ps" for edge, value in zip(EDGE_ERRORS, edge_sigmas)))
        log(f"nominal, no errors: {figure_line(record.figures(record.nominal))} dBc")
        if not noise:
            noisy = output_spectra(record.codes, sine.PERIOD, record.parameters, points, SEED, True)
            log(f"nominal with the .noise estimate (seed {SEED}): {figure_line(record.figures(noisy))} dBc")

        # Check the reused admittance current against the full computation
        checked = list(range(min(check_samples, samples)))
        if checked:
            fast = run(record, checked, jobs)
            full = run(record, checked, jobs, full=True)
            moves = np.abs(fast - full).max(axis=(0, 1))
            log(f"nominal admittance current reused for every sample; against the full computation "
                f"on samples 0 to {checked[-1]}, every variant, the figures move by at most "
                + ", ".join(f"{label} {move:.3f} dB" for (_, label, _), move in zip(FIGURES, moves)))

        figures = run(record, range(samples), jobs, log=log)
        results[corner] = figures
        report(corner, figures, record.figures(record.nominal))
        log(f"{samples} samples took {time.time() - start:.0f} s")
    return results


def report(corner, figures, nominal):
    samples = figures.shape[0]
    print(f"mismatch: {corner}: 95th percentile: the level that {SHARE} % of parts stay under for HD2 and "
          f"HD3, and that {SHARE} % of parts exceed for SFDR; worst: the highest HD2 or HD3 and the lowest "
          f"SFDR of the {samples} samples")
    print(f"{'corner':>7s} {'errors':>8s} {'figure (dBc)':>19s} {'median':>8s} {'95th':>8s} {'worst':>8s}")
    table = {}
    for column, (name, label, higher) in enumerate(FIGURES):
        for row, variant in enumerate(VARIANTS):
            table[name, variant] = statistics(figures[:, row, column], higher)
            print(f"{corner:>7s} {variant:>8s} {label:>19s} " + " ".join(f"{v:8.2f}" for v in table[name, variant]))

    # Name the single term that sets each figure's median and 95th percentile
    for column, (name, label, higher) in enumerate(FIGURES):
        for index, level in ((0, "median"), (1, "95th percentile")):
            values = {variant: table[name, variant][index] for variant in ("current", "skew", "delay")}
            setter = (min if higher else max)(values, key=values.get)
            others = (", ".join(f"{variant} {value:.2f}" for variant, value in values.items() if variant != setter)
                      + f", all {table[name, 'all'][index]:.2f}")
            if abs(values[setter] - nominal[column]) < SETTING_MOVE:
                print(f"mismatch: {corner}: {label} {level} stays within {SETTING_MOVE:g} dB of the nominal "
                      f"{nominal[column]:.2f} dBc with every term ({setter} {values[setter]:.2f}, {others})")
            else:
                print(f"mismatch: {corner}: {label} {level} is set by {VARIANT_NAMES[setter]} "
                      f"({values[setter]:.2f} dBc; {others})")


def two_tone_codes(samples=TWO_TONE_SAMPLES, bins=TWO_TONE_BINS, phases=TWO_TONE_PHASES):
    """Two tones of a quarter of full scale each around mid-scale, rounded codes."""
    n = np.arange(samples)
    wave = TOP / 2 + TOP / 4 * sum(np.cos(2 * np.pi * k * n / samples + phase) for k, phase in zip(bins, phases))
    codes = np.round(wave).astype(int)
    if codes.min() < 0 or codes.max() > TOP:
        raise PartsError(f"two-tone codes from {codes.min()} to {codes.max()}, outside 0 to {TOP}")
    return codes


def two_tone_figures(level, bins=TWO_TONE_BINS):
    """Third-order products and the largest spur against one tone (dBc), and the spur's bin."""
    tone = np.mean(level[list(bins)])
    low, high = (10 * np.log10(level[k] / tone) for k in (2 * bins[0] - bins[1], 2 * bins[1] - bins[0]))
    spurs = level.copy()
    spurs[0] = 0
    spurs[list(bins)] = 0
    spur = int(np.argmax(spurs))
    return {"im3_low_dbc": float(low), "im3_high_dbc": float(high),
            "spur_dbc": float(10 * np.log10(spurs[spur] / tone)), "spur_bin": spur}


def two_tone_line(figures, samples=TWO_TONE_SAMPLES, period=sine.PERIOD):
    return (f"IM3 at bin {THIRD_ORDER_BINS[0]} {figures['im3_low_dbc']:.2f}, at bin {THIRD_ORDER_BINS[1]} "
            f"{figures['im3_high_dbc']:.2f}, largest spur {figures['spur_dbc']:.2f} dBc at bin "
            f"{figures['spur_bin']} ({figures['spur_bin'] / (samples * period) / 1e6:.2f} MHz)")


def two_tone(paths, points=TONE_POINTS, noise=False):
    codes = two_tone_codes()
    half = TWO_TONE_SAMPLES // 2
    tones = ", ".join(f"bin {k} ({k / (TWO_TONE_SAMPLES * sine.PERIOD) / 1e6:.2f} MHz)" for k in TWO_TONE_BINS)
    print(f"twotone: {TWO_TONE_SAMPLES} samples at {1e-6 / sine.PERIOD:.0f} MS/s, tones at {tones}, each "
          f"{TOP / 4:.2f} codes around mid-scale, phases {TWO_TONE_PHASES[0]} and {TWO_TONE_PHASES[1]} rad, "
          f"codes {codes.min()} to {codes.max()}", flush=True)
    print("twotone: products are against the mean power of one tone, differential output, "
          f"noise {'drawn with seed ' + str(SEED) if noise else 'left out'}", flush=True)

    # Hold the ideal codes for the record's own quantization
    t, x = hold(codes, sine.PERIOD)
    amplitude = fourier_bins(t, x, 0.0, TWO_TONE_SAMPLES * sine.PERIOD, range(half + 1))
    ideal = two_tone_figures(power(amplitude, half))
    print(f"twotone: ideal codes, held: {two_tone_line(ideal)}", flush=True)

    results = {"ideal": ideal}
    for path in paths:
        parameters = load(path)
        corner = corner_of(path)
        spectra = output_spectra(codes, sine.PERIOD, parameters, points, SEED, noise)
        results[corner] = two_tone_figures(power(spectra["a"] - spectra["b"], half))
        print(f"twotone: {corner}: model, nominal: {two_tone_line(results[corner])}", flush=True)
    return results


def steps_lags(folder, corner, samples):
    """Each segment's differential step centroid less MSB cell 0's, in ps, a row a sample."""
    rows = []
    for seed in range(1, samples + 1):
        run = os.path.join(folder, f"{corner}_sample_{seed}")
        try:
            found = differential_centroids(run)
        except (ValueError, BlockError) as error:
            raise PartsError(f"{run}: {error}") from None
        rows.append({(segment, direction): 1e12 * (found[(segment, direction)][0] - found[("msb", direction)][0])
                     for segment in STEPPED_SEGMENTS for direction in ("up", "down")})
    return rows


def timing_table(skew_folder, steps_folder, corner, skew_samples, steps_samples):
    """The timing table's entries of one corner, from the skew and steps benches' mismatch samples."""
    covariance = timing_record(skew_folder, corner, skew_samples)
    turn = np.array([0.5, 0.5, 0.0, 0.0]), np.array([0.0, 0.0, 0.5, 0.5])
    own = [float(weights @ covariance @ weights) for weights in turn]
    print(f"timing: {corner}: MSB cell's own turn delay variance {own[0]:.3f} (to IOUTA) and "
          f"{own[1]:.3f} ps^2 (to IOUTB), from the skew bench")
    lags = steps_lags(steps_folder, corner, steps_samples)
    table = {"msb": covariance}
    for segment in STEPPED_SEGMENTS:
        ratios = []
        for index, direction in enumerate(("up", "down")):
            values = np.array([row[(segment, direction)] for row in lags])
            variance = values.var(ddof=1) - own[index]
            print(f"timing: {corner}: {segment} {direction}: lag behind MSB cell 0 {values.mean():+.2f} ps, "
                  f"sigma {values.std(ddof=1):.2f} ps, own variance {variance:.3f} ps^2")
            ratios.append(max(variance, 0.0) / own[index])
        table[segment] = np.mean(ratios) * covariance
        print(f"timing: {corner}: {segment}: the MSB matrix scaled by {np.mean(ratios):.3f}")
    table["lsb2"] = 0.5 * (table["lsb4"] + table["lsb1"])
    print(f"timing: {corner}: entries of TIMING_COVARIANCE_PS2 (ps^2, a_on, b_off, a_off, b_on):")
    for segment in SEGMENTS:
        print(f'        "{segment}": ' + repr(np.round(table[segment], 4).tolist()) + ",")
    return table


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m kedrin.model.parts")
    commands = parser.add_subparsers(dest="record", required=True)
    mismatch_parser = commands.add_parser("mismatch", help="sine figures over mismatch samples")
    mismatch_parser.add_argument("parameters", nargs="+",
                                 help="model_parameters.json of each corner, in a folder named after it")
    mismatch_parser.add_argument("--array", default="cells/kd_array.sp")
    mismatch_parser.add_argument("--samples", type=int, default=SAMPLES)
    mismatch_parser.add_argument("--seed", type=int, default=SEED)
    mismatch_parser.add_argument("--jobs", type=int, default=MOST_JOBS)
    mismatch_parser.add_argument("--points", type=int, default=TONE_POINTS)
    mismatch_parser.add_argument("--check-samples", type=int, default=CHECK_SAMPLES)
    mismatch_parser.add_argument("--noise", action="store_true", help="add the .noise estimate, seed 1")
    two_tone_parser = commands.add_parser("twotone", help="third-order products of two tones")
    two_tone_parser.add_argument("parameters", nargs="+")
    two_tone_parser.add_argument("--points", type=int, default=TONE_POINTS)
    two_tone_parser.add_argument("--noise", action="store_true", help="add the .noise estimate, seed 1")
    timing_parser = commands.add_parser("timing", help="the timing table from the benches' mismatch samples")
    timing_parser.add_argument("--skew", required=True, help="the skew bench's spec/skew folder")
    timing_parser.add_argument("--steps", required=True, help="the steps bench's spec/steps folder")
    timing_parser.add_argument("--corners", required=True)
    timing_parser.add_argument("--skew-samples", type=int, required=True)
    timing_parser.add_argument("--steps-samples", type=int, required=True)
    options = parser.parse_args(arguments)

    if options.record == "timing":
        for corner in options.corners.split(","):
            timing_table(options.skew, options.steps, corner, options.skew_samples, options.steps_samples)
    elif options.record == "mismatch":
        mismatch(options.parameters, options.array, options.samples, options.seed, options.jobs,
                 options.points, options.check_samples, options.noise)
    else:
        two_tone(options.parameters, options.points, options.noise)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PartsError, RecordError, SkewRecordError, ModelError, BlockError, ValueError, OSError) as error:
        print(f"parts: failed: {error}", file=sys.stderr)
        sys.exit(1)
