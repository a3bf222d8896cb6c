"""Block simulations that give the model its parameters."""

import os
import re

import numpy as np

from kedrin import spice
from kedrin.benches.linearity import CELLS, switch_kind
from kedrin.measure.edges import crossings
from kedrin.measure.io import read_wrdata
from kedrin.measure.linearity import steering
from kedrin.model.dac import Admittance, Parameters, state_spectra
from kedrin.post import steps as steps_bench

TONE = 10.9375e6
HARMONICS = (1, 2, 3)
# Multiples of 6 tones cover the harmonics of tones up to 90 MHz, where they fold back
BAND_MULTIPLES = (6, 12, 18, 24)
ADMITTANCE_CODES = (0, 128, 256, 384, 512, 640, 768, 896, 1023)
ADMITTANCE_VOLTS = (0.0, 0.05, 0.1, 0.15, 0.2, 0.25)
NOISE_CODE = 512
NOISE_START = 1e3
NOISE_STOP = 100e6
LOAD = 100.0
LOAD_CAPACITANCE = 2e-12
STEP_CODE = 450
STEPPED_CELLS = (0, 7, 22, 24)
# Cells that the steps deck holds at IOUTA: its own code 450, and a low and a high code
# around it for the charge transfer, each with the stepped cells at IOUTB
HELD_CELLS = {
    2: (23,),
    450: (1, 2, 3) + tuple(range(8, 16)) + (23,),
    882: tuple(range(1, 7)) + tuple(range(8, 22)) + (23,),
}
TRANSFER_CODES = (2, 882)
MODEL_STEP_SAMPLES = 16
MODEL_STEP_UP = 6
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


def slice_lines(code, vdd):
    """The slices as the whole DAC has them, data and clocks held and every switch gate forced.

    The admittance is read on the same switch netlist as the transistor runs,
    drawn and extracted where the configuration gives the slices' layouts,
    because the drawn switches' drains and output wiring add capacitance that
    the schematic switches lack. A source on each gate net overrides the final
    buffer stage.
    """
    on = cells_on(code)
    msb, low = range(0, 7), range(7, CELLS)
    lines = ["", "* slices with data and clocks held, every switch gate forced to one code",
             "vdigital vddd 0 {vdd}",
             "xmsb " + " ".join("0" for _ in msb) + " 0 vddd " + " ".join(f"c{k}" for k in msb)
             + " outa outb vddd 0 vdda kd_msb_slice",
             "xlow " + " ".join("0" for _ in low) + " 0 vddd 0 vddd " + " ".join(f"c{k}" for k in low)
             + " outa outb vddd 0 vdda kd_low_slice"]
    for cell in range(CELLS):
        low_level, high_level = (0, vdd) if cell in on else (vdd, 0)
        instance = "xmsb" if cell in msb else "xlow"
        lines.append(f"vga{cell} {instance}.ga{cell} 0 {low_level:g}")
        lines.append(f"vgb{cell} {instance}.gb{cell} 0 {high_level:g}")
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
    """IOUTA admittance over code and output voltage, near DC, at the tone's harmonics and up to 262.5 MHz."""
    body = array_lines(header, netlist)
    body += slice_lines(0, vdd)
    body += ["", "* IOUTA on a source that sets its voltage and carries the test signal",
             "vout outa 0 dc 0 ac 1", "rloadb outb 0 100", "cloadb outb 0 2p"]
    # Keep each point's plots only until they are written: the drawn slices hold thousands
    # of nodes, and 54 points of plots filled 12 GB
    control = ["set wr_singlescale", "set appendwrite"]
    for code in ADMITTANCE_CODES:
        control += gate_alters(code, vdd)
        for volts in ADMITTANCE_VOLTS:
            control += [f"alter vout dc={volts:g}", "ac lin 1 1 1", "wrdata model_admittance.dat i(vout)",
                        f"ac lin {len(HARMONICS)} {TONE * HARMONICS[0]:g} {TONE * HARMONICS[-1]:g}",
                        "wrdata model_admittance.dat i(vout)",
                        f"ac lin {len(BAND_MULTIPLES)} {TONE * BAND_MULTIPLES[0]:g} {TONE * BAND_MULTIPLES[-1]:g}",
                        "wrdata model_admittance.dat i(vout)", "destroy all"]
    data_path = os.path.join(folder, "model_admittance.dat")
    if os.path.exists(data_path):
        os.remove(data_path)
    write(os.path.join(folder, "model_admittance.sp"), "Kedrin model: output admittance", body, control)
    spice.run("model_admittance.sp", folder, "model_admittance.log")

    frequencies = [1.0] + [TONE * multiple for multiple in HARMONICS + BAND_MULTIPLES]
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


def held_deck(text, code):
    """The steps deck with its held cells set to another held code."""
    held = set(HELD_CELLS[code])

    # Rewrite the held data sources
    def source(match):
        level = "{vdd}" if int(match.group(1)) in held else "0"
        return f"vdata{match.group(1)} data_source{match.group(1)} 0 {level}"
    text, count = re.subn(r"^vdata(\d+) data_source\d+ 0 (?:\{vdd\}|0)$", source, text, flags=re.M)
    if count != CELLS - len(STEPPED_CELLS):
        raise BlockError(f"benches/steps.sp: {count} held data sources, expected {CELLS - len(STEPPED_CELLS)}")

    # Start the held low-slice latches in their new state
    def latch(match):
        cell = int(match.group(1))
        if cell in STEPPED_CELLS:
            return match.group(0)
        one, other = ("{vdd}", "0") if cell in held else ("0", "{vdd}")
        return (f"v(xdac.xlow.xl{cell}_m)={one} v(xdac.xlow.xl{cell}_mb)={other} "
                f"v(xdac.xlow.xl{cell}_qa)={other} v(xdac.xlow.xl{cell}_qb)={one}")
    text, count = re.subn(r"v\(xdac\.xlow\.xl(\d+)_m\)=\S+ v\(xdac\.xlow\.xl\d+_mb\)=\S+ "
                          r"v\(xdac\.xlow\.xl\d+_qa\)=\S+ v\(xdac\.xlow\.xl\d+_qb\)=\S+", latch, text)
    if count != 18:
        raise BlockError(f"benches/steps.sp: {count} low-slice latch states, expected 18")
    return text


def step_deck(folder, header, netlist, code=STEP_CODE):
    """The steps bench's deck on the whole DAC, with this run's models and cells, at a held code.

    Each held code runs in a folder of its own, because the deck writes fixed file names.
    """
    with open(os.path.join(ROOT, "benches", "steps.sp")) as handle:
        text = handle.read()
    include = ".include $ROOT/cells/kd_dac.sp"
    if include not in text:
        raise BlockError(f"benches/steps.sp no longer holds '{include}'")
    text = text.replace(include, f".include {header}\n.include {netlist}\n"
                                 f".include {os.path.join(ROOT, 'cells', 'kd_dac.sp')}")
    if code != STEP_CODE:
        text = held_deck(text, code)
        folder = os.path.join(folder, f"steps_{code}")
        os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "model_steps.sp"), "w") as handle:
        handle.write(text)
    spice.run("model_steps.sp", folder, "model_steps.log")
    return folder


def differential_centroids(folder):
    """Each step's differential centroid, as the ammeters read it, and the load voltages before it."""
    out = read_wrdata(os.path.join(folder, steps_bench.OUT_FILE), steps_bench.OUT_COLUMNS)
    t = out["time"]
    edges = steps_bench.launch_edges(t, out["clk"], float(np.median(out["vddd"])) / 2)
    metered = {"a": out["iouta"], "b": out["ioutb"]}
    reference = {side: steps_bench.slot_wave(t, wave, edges[0])[1] for side, wave in metered.items()}
    found = {}
    for (segment, direction), edge in zip(steps_bench.SLOTS[1:], edges[1:]):
        centroids = []
        for side in ("a", "b"):
            grid, wave = steps_bench.slot_wave(t, metered[side], edge)
            centroids.append(steps_bench.centroid(grid, wave - reference[side], f"{segment} {direction}")[0])
        before = {side: LOAD * float(np.interp(edge - 0.1e-9, t, metered[side])) for side in ("a", "b")}
        found[(segment, direction)] = (float(np.mean(centroids)), before)
    return found


def model_centroids(parameters, code, period=5e-9, points=1000):
    """The same differential centroids of the model, playing the deck's cell states."""
    found = {}
    for segment, cell in SEGMENT_CELLS.items():
        states = np.zeros((CELLS, MODEL_STEP_SAMPLES))
        states[list(HELD_CELLS[code])] = 1.0
        states[cell, MODEL_STEP_UP:MODEL_STEP_UP + 2] = 1.0
        spectra = state_spectra(states, period, parameters, points, noise=False)
        size = MODEL_STEP_SAMPLES * points
        t = np.arange(size) * (period / points)
        waves = {side: np.fft.irfft(spectrum * size, n=size) for side, spectrum in spectra.items()}
        for direction, sample in (("up", MODEL_STEP_UP), ("down", MODEL_STEP_UP + 2)):
            centroids = []
            for side in ("a", "b"):
                grid, wave = steps_bench.slot_wave(t, waves[side], sample * period)
                centroids.append(steps_bench.centroid(grid, wave, f"model {segment} {direction}")[0])
            found[(segment, direction)] = float(np.mean(centroids))
    return found


def transfer_slopes(folders, parameters):
    """g of each segment: the transistors' differential centroid less the model's, against v_T - v_F.

    A turn moves both its steps earlier by g (v_F - v_mid), and v_F - v_mid is
    half of v_F - v_T, so the residual rises with v_T - v_F at g / 2.
    """
    plain = Parameters(parameters.cell_currents, parameters.transitions, parameters.admittance,
                       parameters.noise, parameters.gm_over_id)
    residuals = {}
    for code, folder in folders.items():
        measured = differential_centroids(folder)
        model = model_centroids(plain, code)
        for (segment, direction), (centroid, before) in measured.items():
            joined, left = ("a", "b") if direction == "up" else ("b", "a")
            residuals.setdefault((segment, direction), []).append(
                (before[joined] - before[left], centroid - model[(segment, direction)]))
    slopes = {}
    for segment in SEGMENT_CELLS:
        fitted = []
        for direction in ("up", "down"):
            volts, residual = np.array(residuals[(segment, direction)]).T
            if np.ptp(volts) < 0.05:
                raise BlockError(f"steps: the held codes move v_T - v_F of {segment} {direction} by "
                                 f"{np.ptp(volts) * 1e3:.1f} mV only")
            fitted.append(np.polyfit(volts, residual, 1)[0])
        slopes[segment] = float(2 * np.mean(fitted))
    return slopes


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

    # Fit the charge transfer from the steps at three held codes against the model
    folders = {STEP_CODE: folder}
    for code in TRANSFER_CODES:
        log(f"model: the steps at held code {code}, for the charge transfer")
        folders[code] = step_deck(folder, header, netlist, code)
    plain = Parameters.from_dict({**parameters, "transfer": {segment: 0.0 for segment in SEGMENT_CELLS}})
    parameters["transfer"] = transfer_slopes(folders, plain)
    return parameters
