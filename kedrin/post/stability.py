"""Stability bench figures: phase margin, crossover and gain margin of the reference loop."""

import os

from kedrin.measure.io import read_wrdata
from kedrin.measure.loopgain import stability_margins, tian_loop_gain
from kedrin.post.common import exit_on_error

DATA_FILE = "stability.dat"
COLUMNS = ["driver_re", "driver_im", "receiver_re", "receiver_im", "probe_re", "probe_im"]


def stability_figures(wave):
    """Margins of the loop gain held in a stability record."""
    frequency = wave["time"]
    print(f"stability: {frequency.size} points from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")

    # Combine the voltage and current injection runs
    gain = tian_loop_gain(wave["driver_re"] + 1j * wave["driver_im"],
                          wave["receiver_re"] + 1j * wave["receiver_im"],
                          wave["probe_re"] + 1j * wave["probe_im"])
    margins = stability_margins(frequency, gain)
    print(f"stability: loop gain {margins['low_gain_db']:.1f} dB at {frequency[0]:.3g} Hz, "
          f"{margins['crossings']} unity-gain crossing(s)")
    if margins["gain_margin_db"] is None:
        print(f"stability: the phase stays above -180 deg up to {frequency[-1]:.3g} Hz, "
              f"where the loop gain is {margins['sweep_top_db']:.1f} dB")
    return margins


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    with exit_on_error("stability"):
        margins = stability_figures(read_wrdata(os.path.join(folder, DATA_FILE), COLUMNS))
    print(f"pm_deg = {margins['pm_deg']:.2f}")
    print(f"crossover_mhz = {margins['crossover_hz'] * 1e-6:.3f}")
    if margins["gain_margin_db"] is None:
        print(f"gain_margin_bound_db = {-margins['sweep_top_db']:.2f}")
    else:
        print(f"gain_margin_db = {margins['gain_margin_db']:.2f}")
        print(f"phase_crossover_mhz = {margins['phase_crossover_hz'] * 1e-6:.3f}")


if __name__ == "__main__":
    main()
