"""Start-up bench figures: settling of the full-scale current after the supply ramp."""

import os

from kedrin.measure.io import read_wrdata
from kedrin.measure.settling import ramp_end, settling_time
from kedrin.post.common import exit_on_error

DATA_FILE = "startup.dat"
COLUMNS = ["vdda", "iouta", "ioutb", "rep", "vrg", "vbp", "vbc"]
STOP = 20e-6
QUIET = 2e-6
BAND = 0.01
LOW_MA = 1.7
HIGH_MA = 2.3
FAILED_US = 1000.0


def startup_figures(wave):
    """Settling time (us) and final currents (mA) of a start-up record."""
    t = wave["time"]
    start = ramp_end(t, wave["vdda"])
    print(f"startup: supply ramp ends at {start * 1e6:.3f} us, record ends at {t[-1] * 1e6:.3f} us")

    # Current into IOUTA; the ammeter's branch current flows out of the DAC
    current = wave["iouta"]
    settle, final, movement = settling_time(t, current, start, STOP, BAND, QUIET)
    final_ma = 1e3 * final
    print(f"startup: IOUTA {final_ma:.4f} mA at {STOP * 1e6:.0f} us, span over the last "
          f"{QUIET * 1e6:.0f} us {100 * movement:.3f} %")

    # Judge the final state before the settling time
    figures = {"ifs_final_ma": final_ma, "ioutb_final_ua": 1e6 * float(wave["ioutb"][-1])}
    if not LOW_MA <= final_ma <= HIGH_MA:
        print(f"startup: final current outside {LOW_MA} to {HIGH_MA} mA, no start-up")
        figures["settle_us"] = FAILED_US
    elif settle is None:
        print(f"startup: the current still moves over the last {QUIET * 1e6:.0f} us")
        figures["settle_us"] = FAILED_US
    else:
        figures["settle_us"] = 1e6 * settle
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    with exit_on_error("startup"):
        figures = startup_figures(read_wrdata(os.path.join(folder, DATA_FILE), COLUMNS))
    print(f"settle_us = {figures['settle_us']:.3f}")
    print(f"ifs_final_ma = {figures['ifs_final_ma']:.4f}")
    print(f"ioutb_final_ua = {figures['ioutb_final_ua']:.4f}")


if __name__ == "__main__":
    main()
