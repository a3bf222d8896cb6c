"""Block simulations that give the model its parameters."""

import os
import re

import numpy as np

from kedrin import spice
from kedrin.benches.linearity import CELLS, switch_kind
from kedrin.measure.edges import crossings
from kedrin.measure.io import read_wrdata
from kedrin.measure.linearity import steering
from kedrin.model.dac import Admittance
from kedrin.post import steps as steps_bench

TONE = 10.9375e6
HARMONICS = (1, 2, 3)
ADMITTANCE_CODES = (0, 128, 256, 384, 512, 640, 768, 896, 1023)
ADMITTANCE_VOLTS = (0.0, 0.05, 0.1, 0.15, 0.2, 0.25)
NOISE_CODE = 512
NOISE_START = 1e3
NOISE_STOP = 100e6
LOAD = 100.0
LOAD_CAPACITANCE = 2e-12
STEP_CODE = 450
SEGMENT_CELLS = {"msb": 0, "mid": 7, "lsb4": 22, "lsb1": 24}
SOURCE_UNITS = {"msb": "xs0_0", "mid": "xs7", "lsb4": "xs22", "lsb2": "xs23", "lsb1": "xs24"}
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


class BlockError(Exception):
    pass


def cells_on(code):
    """Cells steered to IOUTA at a code, as the decoder sets them."""
    return set(np.nonzero(steering()[code])[0].tolist())


def array_lines(header, netlist, reference_ac=0):
    """Supply, reference, bias and array, shared by the array decks."""
    return [
        f".include {header}",
        f".include {netlist}",
        "",
        "* supply and reference",
        "vsupply vdda 0 {vdd}",
        f"vreference vrefs 0 dc 0.3 ac {reference_ac:g}",
        "rreference vrefs vref 1k noisy=0",
        "",
        "* bias and sources",
        "xarr vdda vrg vbp vbc rep " + " ".join(f"c{k}" for k in range(CELLS)) + " kd_array",
        "xamp vdda 0 vref vrg vbp rep kd_refamp",
        "xcas vdda 0 vbp vbc kd_casbias",
    ]


def switch_lines(code, vdd, outputs):
    """Switches with their gates held by the bench at one code.

    The gates sit on ideal sources because the final buffer stage of kd_lds
    (50 um PMOS, 22 um NMOS) holds them within a few ohms at these frequencies.
    """
    on = cells_on(code)
    lines = ["", "* switches, gates held at one code"]
    for cell in range(CELLS):
        low, high = (0, vdd) if cell in on else (vdd, 0)
        lines.append(f"vga{cell} ga{cell} 0 {low:g}")
        lines.append(f"vgb{cell} gb{cell} 0 {high:g}")
        lines.append(f"xsw{cell} c{cell} ga{cell} gb{cell} {outputs(cell)} outb vdda "
                     f"{switch_kind(cell)}")
    return lines


def gate_alters(code, vdd):
    on = cells_on(code)
    lines = []
    for cell in range(CELLS):
        low, high = (0, vdd) if cell in on else (vdd, 0)
        lines.append(f"alter vga{cell} dc={low:g}")
        lines.append(f"alter vgb{cell} dc={high:g}")
    return lines


def write(path, title, body, control):
    with open(path, "w") as handle:
        handle.write("\n".join([title] + body + ["", ".control"] + control + [".endc", ".end"]) + "\n")


def unit_vector(instance, parameter):
    return f"@n.xarr.{instance}.nsg13_lv_pmos[{parameter}]"


def cell_currents(folder, header, netlist, vdd):
    """Every cell's current into IOUTA held at 0 V, and gm/I of each source unit."""
    body = array_lines(header, netlist)
    body += switch_lines(1023, vdd, lambda cell: f"out{cell}")
    body += ["", "* each cell into IOUTA through its own ammeter, IOUTA held at 0 V"]
    body += [f"vcell{cell} out{cell} outa 0" for cell in range(CELLS)]
    body += ["vhold outa 0 0", "rloadb outb 0 100"]
    control = ["op"]
    control += [f"print i(vcell{cell})" for cell in range(CELLS)]
    for segment, unit in SOURCE_UNITS.items():
        control += [f"let {segment}_gm = {unit_vector(unit, 'gm')}",
                    f"let {segment}_ids = {unit_vector(unit, 'ids')}",
                    f"print {segment}_gm {segment}_ids"]
    write(os.path.join(folder, "model_cells.sp"), "Kedrin model: cell currents", body, control)
    log = spice.run("model_cells.sp", folder, "model_cells.log")
    values = spice.printed_values(log)

    currents = []
    for cell in range(CELLS):
        name = f"i(vcell{cell})"
        if name not in values:
            raise BlockError(f"cell currents: {name} missing from model_cells.log")
        currents.append(values[name])
    units = {}
    for segment in SOURCE_UNITS:
        for quantity in ("gm", "ids"):
            if f"{segment}_{quantity}" not in values:
                raise BlockError(f"cell currents: {segment}_{quantity} missing from model_cells.log")
        units[segment] = abs(values[f"{segment}_gm"] / values[f"{segment}_ids"])
    return {"cell_currents": currents, "gm_over_id": units}


def admittance(folder, header, netlist, vdd):
    """IOUTA admittance over code and output voltage, near DC and at the tone's harmonics."""
    body = array_lines(header, netlist)
    body += switch_lines(0, vdd, lambda cell: "outa")
    body += ["", "* IOUTA on a source that sets its voltage and carries the test signal",
             "vout outa 0 dc 0 ac 1", "rloadb outb 0 100", "cloadb outb 0 2p"]
    control = ["set wr_singlescale", "set appendwrite"]
    for code in ADMITTANCE_CODES:
        control += gate_alters(code, vdd)
        for volts in ADMITTANCE_VOLTS:
            control += [f"alter vout dc={volts:g}", "ac lin 1 1 1", "wrdata model_admittance.dat i(vout)",
                        f"ac lin {len(HARMONICS)} {TONE * HARMONICS[0]:g} {TONE * HARMONICS[-1]:g}",
                        "wrdata model_admittance.dat i(vout)"]
    data_path = os.path.join(folder, "model_admittance.dat")
    if os.path.exists(data_path):
        os.remove(data_path)
    write(os.path.join(folder, "model_admittance.sp"), "Kedrin model: output admittance", body, control)
    spice.run("model_admittance.sp", folder, "model_admittance.log")

    frequencies = [1.0] + [TONE * harmonic for harmonic in HARMONICS]
    rows = read_rows(data_path, 3)
    expected = len(ADMITTANCE_CODES) * len(ADMITTANCE_VOLTS) * len(frequencies)
    if len(rows) != expected:
        raise BlockError(f"admittance: {len(rows)} rows in model_admittance.dat, expected {expected}")
    rows = np.array(rows).reshape(len(ADMITTANCE_CODES), len(ADMITTANCE_VOLTS), len(frequencies), 3)
    if not np.allclose(rows[..., 0], frequencies, rtol=1e-6):
        raise BlockError("admittance: the analysis frequencies are not the expected ones")

    # The source's current flows out of IOUTA, so the DAC draws its negative
    values = -(rows[..., 1] + 1j * rows[..., 2])
    return {"admittance": {
        "codes": list(ADMITTANCE_CODES), "volts": list(ADMITTANCE_VOLTS),
        "frequencies": frequencies,
        "real": np.moveaxis(values.real, 2, 0).tolist(),
        "imag": np.moveaxis(values.imag, 2, 0).tolist()}}


def read_rows(path, columns):
    if not os.path.isfile(path):
        raise BlockError(f"{os.path.basename(path)} is missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                continue
            if len(values) != columns:
                raise BlockError(f"{os.path.basename(path)} line {number}: {len(values)} columns, "
                                 f"expected {columns}")
            rows.append(values)
    return rows


def noise(folder, header, netlist, vdd):
    """Output noise current density of bias and array at mid-scale, and the rppd check.

    KLU is left off, because it breaks .noise. The reference source carries
    the AC input that .noise asks for.
    """
    body = array_lines(header, netlist, reference_ac=1)
    body += switch_lines(NOISE_CODE, vdd, lambda cell: "outa")
    body += ["", "* noiseless loads, so that only the DAC's own noise is read",
             "rloada outa 0 100 noisy=0", "cloada outa 0 2p",
             "rloadb outb 0 100 noisy=0", "cloadb outb 0 2p"]
    control = ["set wr_singlescale", "set sqrnoise", "op",
               f"noise v(outa) vreference dec 10 {NOISE_START:g} {NOISE_STOP:g} 1",
               "setplot noise1", "wrdata model_noise.dat onoise_spectrum",
               "setplot noise2", "print all"]
    write(os.path.join(folder, "model_noise.sp"), "Kedrin model: noise", body, control)
    log = spice.run("model_noise.sp", folder, "model_noise.log")

    # Every rppd resistor must add noise, or the kit's resistors are silent here
    resistors = {}
    for name, value in re.findall(r"^onoise_total_(n\.\S+\.nr1)\s+=\s+(\S+)\s*$", log, re.MULTILINE):
        resistors[name] = float(value)
    if not resistors:
        raise BlockError("noise: no rppd resistor appears in the noise summary")
    silent = [name for name, value in resistors.items() if not value > 0]
    if silent:
        raise BlockError(f"noise: rppd resistors without noise: {', '.join(silent)}")

    rows = np.array(read_rows(os.path.join(folder, "model_noise.dat"), 2))
    if rows.shape[0] < 10:
        raise BlockError("noise: fewer than ten points in model_noise.dat")
    return {"noise": {"frequencies": rows[:, 0].tolist(), "voltage_density_v2": rows[:, 1].tolist(),
                      "rppd_output_v2": resistors}}


def step_deck(folder, header, netlist):
    """The steps bench's deck on the whole DAC, with this run's models and cells."""
    with open(os.path.join(ROOT, "benches", "steps.sp")) as handle:
        text = handle.read()
    include = ".include $ROOT/cells/kd_dac.sp"
    if include not in text:
        raise BlockError(f"benches/steps.sp no longer holds '{include}'")
    text = text.replace(include, f".include {header}\n.include {netlist}\n"
                                 f".include {os.path.join(ROOT, 'cells', 'kd_dac.sp')}")
    with open(os.path.join(folder, "model_steps.sp"), "w") as handle:
        handle.write(text)
    spice.run("model_steps.sp", folder, "model_steps.log")


def level_time(grid, normalized, level, label):
    """First time after the clock edge that a normalized step passes a level."""
    above = np.nonzero((normalized >= level) & (grid > 0))[0]
    if above.size == 0 or grid[above[0] - 1] <= 0:
        raise BlockError(f"steps: {label} never passes {level:g} after the clock edge")
    i = above[0]
    return grid[i - 1] + (level - normalized[i - 1]) * (grid[i] - grid[i - 1]) / (normalized[i] - normalized[i - 1])


def normalize(grid, wave):
    before = wave[grid < 0].mean()
    after = wave[grid > steps_bench.WINDOW - steps_bench.LEVEL_SPAN].mean()
    if after == before:
        raise ValueError("the output does not step")
    return (wave - before) / (after - before)


def cell_current(t, metered, capacitance):
    """Switched current of the cells, with the DAC's own output capacitance put back.

    The ammeter reads what reaches the load, which is the cells' current less
    what charges the DAC's own capacitance as the output moves.
    """
    voltage = load_voltage(t, metered)
    return metered + capacitance * np.gradient(voltage, t)


def load_voltage(t, current):
    """Voltage of 100 ohm parallel 2 pF driven by the current, by the exact step response."""
    tau = LOAD * LOAD_CAPACITANCE
    voltage = np.empty_like(current)
    voltage[0] = LOAD * current[0]
    for i in range(1, t.size):
        decay = np.exp(-(t[i] - t[i - 1]) / tau)
        voltage[i] = LOAD * (current[i] + (current[i - 1] - current[i]) * decay) + (voltage[i - 1] - LOAD * current[i - 1]) * decay
    return voltage


def transitions(folder, capacitance):
    """On and off delays, skew, edge and return time of each segment's stepped cell."""
    out = read_wrdata(os.path.join(folder, steps_bench.OUT_FILE), steps_bench.OUT_COLUMNS)
    nodes = read_wrdata(os.path.join(folder, steps_bench.NODE_FILE), steps_bench.NODE_COLUMNS)
    vdd = float(np.median(out["vddd"]))
    t = out["time"]
    edges = steps_bench.launch_edges(t, out["clk"], vdd / 2)
    sides = {"a": cell_current(t, out["iouta"], capacitance["a"]),
             "b": cell_current(t, out["ioutb"], capacitance["b"])}
    reference = {side: steps_bench.slot_wave(t, wave, edges[0])[1] for side, wave in sides.items()}

    times = {}
    for (segment, direction), edge in zip(steps_bench.SLOTS[1:], edges[1:]):
        on, off = ("a", "b") if direction == "up" else ("b", "a")
        label = f"{segment} {direction}"
        for side, role in ((on, "on"), (off, "off")):
            grid, wave = steps_bench.slot_wave(t, sides[side], edge)
            normalized = normalize(grid, wave - reference[side])
            times[(segment, direction, role)] = level_time(grid, normalized, 0.5, f"{label} {role}")
            times[(segment, direction, role, "centroid")] = steps_bench.centroid(
                grid, wave - reference[side], f"{label} {role}")[0]

            # Take the full ramp width from the off side's last 20 % to its 80 %, after
            # the gate feedthrough, which swings the output several steps the wrong way
            if role == "off":
                middle = times[(segment, direction, role)]
                low = np.nonzero((normalized <= 0.2) & (grid < middle))[0]
                high = np.nonzero((normalized >= 0.8) & (grid > middle))[0]
                if low.size == 0 or high.size == 0:
                    raise BlockError(f"steps: {label} {role} has no 20 to 80 % edge")
                times[(segment, direction, "edge")] = (grid[high[0]] - grid[low[-1]]) / 0.6

        # Common node return: time from its peak down to 1/e of the excursion
        window = (nodes["time"] >= edge) & (nodes["time"] <= edge + steps_bench.WINDOW)
        node_t, node_v = nodes["time"][window], nodes[f"c_{segment}"][window]
        base = np.interp(edge, nodes["time"], nodes[f"c_{segment}"])
        peak = int(np.argmax(node_v))
        excursion = node_v[peak] - base
        below = np.nonzero(node_v[peak:] - base <= excursion / np.e)[0]
        if excursion <= 0 or below.size == 0:
            raise BlockError(f"steps: the {label} common node does not rise and return")
        times[(segment, direction, "return")] = node_t[peak + below[0]] - node_t[peak]

        # True-to-complement skew at the switch gates
        gate = {}
        for side in ("a", "b"):
            found = crossings(nodes["time"], nodes[f"g{side}_{segment}"], vdd / 2)
            found = found[(found > edge) & (found < edge + steps_bench.WINDOW)]
            if found.size != 1:
                raise BlockError(f"steps: g{side} of {label} crosses {found.size} times")
            gate[side] = found[0]
        times[(segment, direction, "gate_skew")] = gate["a"] - gate["b"]

    # Each side keeps the centroid of the off side, which carries the spectrum's low
    # bins, and the on side follows after the gap that the 50 % times show, which
    # sets the charge held back
    segments = {}
    for segment in SEGMENT_CELLS:
        turns = {}
        for direction, on, off in (("up", "a", "b"), ("down", "b", "a")):
            off_time = times[(segment, direction, "off", "centroid")]
            gap = times[(segment, direction, "on")] - times[(segment, direction, "off")]
            turns[on + "_on"], turns[off + "_off"] = off_time + gap, off_time
        segments[segment] = {
            "on_delay": 0.5 * (turns["a_on"] + turns["b_on"]),
            "off_delay": 0.5 * (turns["a_off"] + turns["b_off"]),
            "skew": 0.5 * ((turns["a_on"] - turns["b_on"]) + (turns["a_off"] - turns["b_off"])),
            "skew_residual": 0.5 * ((turns["a_on"] - turns["b_on"]) - (turns["a_off"] - turns["b_off"])),
            "edge": 0.5 * (times[(segment, "up", "edge")] + times[(segment, "down", "edge")]),
            "return_time": 0.5 * (times[(segment, "up", "return")] + times[(segment, "down", "return")]),
            "gate_skew_up": times[(segment, "up", "gate_skew")],
            "gate_skew_down": times[(segment, "down", "gate_skew")],
            "on_centroid_up": times[(segment, "up", "on", "centroid")],
            "on_centroid_down": times[(segment, "down", "on", "centroid")],
        }
    return {"transitions": segments}


def simulate(folder, header, netlist, vdd, log=print):
    """Every block simulation of the model, as one parameter set."""
    parameters = {}
    log("model: cell currents and source units")
    parameters.update(cell_currents(folder, header, netlist, vdd))
    log("model: output admittance over code and voltage")
    parameters.update(admittance(folder, header, netlist, vdd))
    log("model: noise of bias and array")
    parameters.update(noise(folder, header, netlist, vdd))
    log("model: one cell of each segment steps on the whole DAC")
    step_deck(folder, header, netlist)

    # Put back the DAC's own output capacitance at the held code of the steps deck
    table = Admittance.from_parameters(parameters["admittance"])
    level = sum(parameters["cell_currents"][cell] for cell in cells_on(STEP_CODE))
    total = sum(parameters["cell_currents"])
    capacitance = {"a": table.capacitance(STEP_CODE / 1023, LOAD * level),
                   "b": table.capacitance(1 - STEP_CODE / 1023, LOAD * (total - level))}
    parameters.update(transitions(folder, capacitance))

    # Refer the noise to the output current through the load and the DAC's own capacitance
    spectrum = parameters["noise"]
    frequencies = np.asarray(spectrum["frequencies"])
    level = sum(parameters["cell_currents"][cell] for cell in cells_on(NOISE_CODE))
    shunt = LOAD_CAPACITANCE + table.capacitance(NOISE_CODE / 1023, LOAD * level)
    impedance = LOAD / (1 + 2j * np.pi * frequencies * LOAD * shunt)
    spectrum["current_density"] = (np.sqrt(spectrum["voltage_density_v2"]) / np.abs(impedance)).tolist()
    return parameters
