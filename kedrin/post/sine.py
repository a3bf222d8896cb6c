"""Sine bench figures."""

import os

import numpy as np

from kedrin import sine
from kedrin.measure.edges import crossings
from kedrin.measure.io import read_wrdata
from kedrin.measure.spectrum import coherent, fourier_bins, hold, ideal_codes, own_spur
from kedrin.post.common import exit_on_error

OUTPUT_FILE = "sine_out.dat"
OUTPUT_COLUMNS = ["ia", "ib", "idda", "iddd", "vdda", "vddd"]
TIMING_FILE = "sine_timing.dat"
CLOCKS = {"cks": range(0, 7), "ckm": range(7, 22), "ckl": range(22, 25)}
TIMING_COLUMNS = list(CLOCKS) + [f"t{k}" for k in range(25)]
MARGIN_FILE = "sine_margins.dat"
SETTLED_BEFORE = 0.3e-9
MARGIN_DEVICES = ["msb_source", "msb_cascode", "mid_source", "mid_cascode"]
MARGIN_COLUMNS = [f"{device}_{quantity}" for device in MARGIN_DEVICES for quantity in ("vds", "vdss")]


def window_mean(t, x):
    """Mean of x over the record window: the DC bin of the piecewise-linear waveform."""
    length = sine.WINDOW_STOP - sine.WINDOW_START
    return float(fourier_bins(t, x, sine.WINDOW_START, length, [0])[0].real)


def spectrum_figures(data):
    """Differential and single-ended spectra of the output currents, and the ideal codes' spectrum."""
    t = data["time"]
    differential = coherent(t, data["ia"] - data["ib"], sine.WINDOW_START, sine.PERIOD,
                            samples=sine.SAMPLES, cycles=sine.CYCLES)
    single = coherent(t, data["ia"], sine.WINDOW_START, sine.PERIOD,
                      samples=sine.SAMPLES, cycles=sine.CYCLES)
    held_t, held_x = hold(ideal_codes(sine.SAMPLES, sine.CYCLES, sine.BITS), sine.PERIOD)
    ideal = coherent(held_t, held_x, 0.0, sine.PERIOD, samples=sine.SAMPLES, cycles=sine.CYCLES)

    # Subtract the ideal record, whose fitted delay absorbs the window offset and the switches' delay
    differential.update(own_spur(differential["amplitude"], ideal["amplitude"], sine.CYCLES))
    return differential, single, ideal


def master_margins(timing, vdd):
    """Smallest setup and hold time of the data at the masters, in ns.

    A master closes on the falling edge of its branch clock. Setup runs from a
    data edge to the next falling edge, hold from the falling edge before it.
    """
    t = timing["time"]
    setup, hold_time = [], []
    for clock, cells in CLOCKS.items():
        falls = crossings(t, timing[clock], vdd / 2, "fall")
        if falls.size < 2:
            raise ValueError(f"clock {clock} falls {falls.size} times, expected many")
        for cell in cells:
            for edge in crossings(t, timing[f"t{cell}"], vdd / 2, "both"):
                later = falls[falls > edge]
                earlier = falls[falls <= edge]
                if later.size:
                    setup.append(later[0] - edge)
                if earlier.size:
                    hold_time.append(edge - earlier[-1])
    if not setup or not hold_time:
        raise ValueError("no data edge reached the masters")
    return 1e9 * min(setup), 1e9 * min(hold_time)


def saturation_margins(margins):
    """Smallest V_DS less V_DSAT (the model's vdss) of each device over the record, in mV.

    Each sample is read 0.3 ns before the falling clock edge that ends it, where
    the cell has settled, so the switching glitch (the skew bench's common-node
    excursion) does not count as lost headroom.
    """
    t = margins["time"]
    instants = sine.WINDOW_START + sine.PERIOD * np.arange(1, sine.SAMPLES + 1) - SETTLED_BEFORE
    if instants[-1] > t[-1] or instants[0] < t[0]:
        raise ValueError("the margin record does not cover the sine record")
    return {device: 1e3 * float(np.min(np.interp(instants, t, margins[f"{device}_vds"])
                                      - np.interp(instants, t, margins[f"{device}_vdss"])))
            for device in MARGIN_DEVICES}


def plot(differential, single, ideal, path):
    """Write the spectrum plot beside the run."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    bins = np.arange(1, sine.SAMPLES // 2 + 1)
    frequency = bins / (sine.SAMPLES * sine.PERIOD) / 1e6
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for result, label, style in ((differential, "differential", "o-"),
                                 (single, "IOUTA alone", "s-"),
                                 (ideal, "ideal codes", "x:")):
        power = result["spectrum"][1:]
        level = 10 * np.log10(np.maximum(power / power[sine.CYCLES - 1], 1e-15))
        axis.plot(frequency, level, style, markersize=3, linewidth=0.8, label=label)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dBc)")
    axis.set_ylim(-110, 5)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"reading the sine run in {folder}")
    data = read_wrdata(os.path.join(folder, OUTPUT_FILE), OUTPUT_COLUMNS)
    timing = read_wrdata(os.path.join(folder, TIMING_FILE), TIMING_COLUMNS)
    margins = read_wrdata(os.path.join(folder, MARGIN_FILE), MARGIN_COLUMNS)
    if data["time"][-1] < sine.WINDOW_STOP:
        raise ValueError(f"the run stops at {data['time'][-1]:.4g} s, before the window ends")

    # Spectra
    differential, single, ideal = spectrum_figures(data)
    print(f"sfdr_dbc = {differential['sfdr_dbc']:.2f}")
    print(f"sndr_db = {differential['sndr_db']:.2f}")
    print(f"hd2_dbc = {differential['hd2_dbc']:.2f}")
    print(f"hd2_se_dbc = {single['hd2_dbc']:.2f}")
    print(f"sfdr_se_dbc = {single['sfdr_dbc']:.2f}")
    print(f"sfdr_ideal_dbc = {ideal['sfdr_dbc']:.2f}")
    print(f"hd3_dbc = {differential['hd3_dbc']:.2f}")
    print(f"hd3_ideal_dbc = {ideal['hd3_dbc']:.2f}")
    print(f"own_spur_dbc = {differential['own_spur_dbc']:.2f}")
    print(f"own_spur_bin = {differential['own_spur_bin']}")

    # Full scale and power
    t = data["time"]
    full_scale = window_mean(t, data["ia"] + data["ib"])
    power = -window_mean(t, data["idda"] * data["vdda"] + data["iddd"] * data["vddd"])
    print(f"ifs_ma = {1e3 * full_scale:.4f}")
    print(f"power_mw = {1e3 * power:.4f}")

    # Master timing
    vdd = float(np.median(data["vddd"]))
    setup, hold_time = master_margins(timing, vdd)
    print(f"setup_margin_ns = {setup:.3f}")
    print(f"hold_margin_ns = {hold_time:.3f}")

    # Source and cascode saturation
    print("margins are V_DS less the model's V_DSAT of MSB cell 0 and middle cell 7, settled at every sample")
    for device, margin in saturation_margins(margins).items():
        print(f"{device}_margin_mv = {margin:.1f}")

    plot(differential, single, ideal, os.path.join(folder, "spectrum.png"))
    print("wrote spectrum.png")


if __name__ == "__main__":
    with exit_on_error("sine"):
        main()
