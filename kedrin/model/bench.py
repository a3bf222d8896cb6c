"""Model bench: block simulations at the corner, then the model's figures."""

import json
import os
import sys

import numpy as np

from kedrin import sine, spice
from kedrin.benches.linearity import BenchError, environment
from kedrin.measure.linearity import dnl_inl, worst
from kedrin.measure.spectrum import ideal_codes
from kedrin.model import blocks
from kedrin.model.dac import ModelError, Parameters, multitone_codes, multitone_sfdr, static_levels, tone_record

PARAMETER_FILE = "model_parameters.json"
TONE_POINTS = 1000
MULTITONE_SAMPLES = 2000
MULTITONE_BINS = [30 + 9 * tone for tone in range(20)]
MULTITONE_POINTS = 500
SEED = 1


def load(path):
    """Model parameters from a block simulations' record."""
    if not os.path.isfile(path):
        raise ModelError(f"{path} is missing: run the model bench's block simulations first")
    try:
        with open(path) as handle:
            data = json.load(handle)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path} is not a parameter record ({error})") from None
    return Parameters.from_dict(data)


def figures(parameters, log=print):
    """The model's figures: the sine record, the 20-tone record and static linearity."""
    log("model: 128-sample sine, 7 cycles")
    differential, single = tone_record(ideal_codes(sine.SAMPLES, sine.CYCLES, sine.BITS), sine.CYCLES,
                                       sine.PERIOD, parameters, TONE_POINTS, SEED)
    log("model: 20 tones from 3.0 MHz at 0.9 MHz spacing, 2000 samples")
    codes = multitone_codes(MULTITONE_BINS, MULTITONE_SAMPLES, SEED)
    multitone = multitone_sfdr(codes, MULTITONE_BINS, sine.PERIOD, parameters, MULTITONE_POINTS, SEED)
    dnl, inl = dnl_inl(static_levels(parameters))
    return {
        "hd2_se_dbc": single["hd2_dbc"],
        "sfdr_se_dbc": single["sfdr_dbc"],
        "sfdr_dbc": differential["sfdr_dbc"],
        "sndr_db": differential["sndr_db"],
        "hd2_dbc": differential["hd2_dbc"],
        "sfdr_20tone_db": multitone,
        "dnl_lsb": abs(worst(dnl)[0]),
        "inl_lsb": abs(worst(inl)[0]),
    }


def report(parameters):
    """Print the parameters that the block simulations gave."""
    currents = parameters.cell_currents
    print(f"model: full scale {currents.sum() * 1e3:.4f} mA, MSB cells {currents[0] * 1e6:.2f} to "
          f"{currents[:7].max() * 1e6:.2f} uA, 1 LSB cell {currents[24] * 1e6:.3f} uA")
    for segment, transition in parameters.transitions.items():
        print(f"model: {segment:4s} on {transition.on_delay * 1e12:7.1f} ps, off "
              f"{transition.off_delay * 1e12:7.1f} ps, skew {transition.skew * 1e12:+6.2f} ps, edge "
              f"{transition.edge * 1e12:5.1f} ps, return {transition.return_time * 1e12:6.1f} ps")
    table = parameters.admittance
    for index, frequency in enumerate(table.frequencies):
        low = table.values[index, 0, 0].imag / (2 * np.pi * frequency)
        high = table.values[index, -1, -1].imag / (2 * np.pi * frequency)
        print(f"model: output capacitance at {frequency / 1e6:8.4f} MHz, code 0 at 0 V "
              f"{low * 1e12:.4f} pF, code 1023 at {table.volts[-1]:.2f} V {high * 1e12:.4f} pF")
    frequencies, density = parameters.noise
    band = frequencies <= 1e8
    total = np.sqrt(np.trapezoid(density[band] ** 2, frequencies[band]))
    print(f"model: output noise current {total * 1e9:.1f} nA rms from {frequencies[0]:.0f} Hz to "
          f"100 MHz (.noise estimate; ngspice has no periodic noise)")


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = environment("SIGNOFF_DIR")
    vdd = float(environment("SIGNOFF_VDD"))
    print(f"model: corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}, supply {vdd} V")

    data = blocks.simulate(folder, header, netlist, vdd)
    path = os.path.join(folder, PARAMETER_FILE)
    with open(path, "w") as handle:
        json.dump(data, handle, indent=1)
    print(f"model: parameters written to {path}")

    parameters = load(path)
    report(parameters)
    results = figures(parameters)
    print("model: noise in sndr_db and sfdr_20tone_db is an estimate from .noise")
    for name, value in results.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, blocks.BlockError, ModelError, spice.SimulationError, ValueError, OSError) as error:
        print(f"model: failed: {error}", file=sys.stderr)
        sys.exit(1)
