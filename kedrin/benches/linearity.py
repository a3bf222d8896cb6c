"""Static linearity of the source array over every code, by superposition."""

import os
import sys

import numpy as np

from kedrin import spice
from kedrin.measure.io import read_wrdata
from kedrin.measure.linearity import CODES, code_levels, dnl_inl, steering, worst

CELLS = 25
MSB_CELLS = range(0, 7)
MIDDLE_CELLS = range(7, 22)
BINARY_SWITCHES = {22: "kd_sw_lsb", 23: "kd_sw_lsb2", 24: "kd_sw_lsb1"}
DNL_LIMIT = 0.5
INL_LIMIT = 1.0
GATE_RESISTANCE = 1000.0
LOAD = 100.0
SWEEP_STEP = 0.005
ON_SHIFTS = (-0.27, 0.02)
OFF_SHIFTS = (-0.02, 0.27)
FULL_SCALE_TOLERANCE_LSB = 0.1


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def switch_kind(cell):
    if cell in MSB_CELLS:
        return "kd_sw_msb"
    if cell in MIDDLE_CELLS:
        return "kd_sw_mid"
    return BINARY_SWITCHES[cell]


def array_devices(netlist_path):
    """Source and cascode instances of every cell, read from the kd_array subcircuit."""
    lines = []
    inside = False
    with open(netlist_path) as handle:
        for raw in handle:
            line = raw.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines and inside:
                lines[-1] += " " + line[1:]
                continue
            words = line.lower().split()
            if words[0] == ".subckt" and len(words) > 1 and words[1] == "kd_array":
                inside = True
                continue
            if words[0].startswith(".ends") and inside:
                break
            if inside:
                lines.append(line.lower())
    if not lines:
        raise BenchError(f"no kd_array subcircuit in {netlist_path}")

    transistors = []
    for line in lines:
        words = line.split()
        if len(words) >= 6 and words[0].startswith("x") and words[5] == "sg13_lv_pmos":
            transistors.append((words[0], words[1], words[2], words[3]))

    cells = {}
    for cell in list(MSB_CELLS) + list(MIDDLE_CELLS):
        cascodes = [t for t in transistors if t[1] == f"c{cell}" and t[2] == "vbc"]
        if len(cascodes) != 1:
            raise BenchError(f"cell {cell}: expected one cascode on c{cell}, found {len(cascodes)}")
        internal = cascodes[0][3]
        sources = [t[0] for t in transistors if t[1] == internal and t[2] == "vbp"]
        if not sources:
            raise BenchError(f"cell {cell}: no source on node {internal}")
        cells[cell] = {"cascode": cascodes[0][0], "sources": sources}
    replicas = [t for t in transistors if t[1] == "rep" and t[2] == "vbc"]
    if len(replicas) != 1:
        raise BenchError(f"expected one replica cascode on rep, found {len(replicas)}")
    internal_nodes = sorted({t[3] for t in transistors if t[2] == "vbc"})
    return cells, replicas[0][0], internal_nodes


def device_vector(instance, parameter):
    return f"@n.xarr.{instance}.nsg13_lv_pmos[{parameter}]"


def sweep_command(shifts):
    first, last = shifts
    return f"dc vshifta {first:g} {last:g} {SWEEP_STEP:g}"


def write_deck(path, header, netlist, vdd, cells, replica, internal_nodes):
    currents = " ".join(f"i(vcell{k})" for k in range(CELLS))
    text = []
    text.append("Kedrin linearity cell currents")
    text.append(f".include {header}")
    text.append(f".include {netlist}")
    text.append("")
    text.append("* supply and reference")
    text.append("vsupply vdda 0 {vdd}")
    text.append("vreference vrefs 0 0.3")
    text.append("rreference vrefs vref 50")
    text.append("")
    text.append("* blocks")
    text.append("xarr vdda vrg vbp vbc rep " + " ".join(f"c{k}" for k in range(CELLS)) + " kd_array")
    text.append("xamp vdda 0 vref vrg vbp rep kd_refamp")
    text.append("xcas vdda 0 vbp vbc kd_casbias")
    text.append("")
    text.append("* switches, gates set from the bench")
    text.append("* Each cell reaches IOUTA through its own 0 V source, which reads its current.")
    text.append("vgatea gatea 0 0")
    text.append("vgateb gateb 0 {vdd}")
    for cell in range(CELLS):
        text.append(f"rga{cell} gatea ga{cell} {GATE_RESISTANCE:g}")
        text.append(f"rgb{cell} gateb gb{cell} {GATE_RESISTANCE:g}")
        text.append(f"xsw{cell} c{cell} ga{cell} gb{cell} outa{cell} outb vdda {switch_kind(cell)}")
        text.append(f"vcell{cell} outa{cell} outa 0")
    text.append("")
    text.append("* Load IOUTA through a source that shifts its voltage in the sweeps. It is 0 V")
    text.append("* at the operating point, where the load is the real one.")
    text.append(f"rloada outa shifta {LOAD:g}")
    text.append("vshifta shifta 0 0")
    text.append("cloada outa 0 2p")
    text.append(f"rloadb outb 0 {LOAD:g}")
    text.append("cloadb outb 0 2p")
    text.append("")
    text.append("* Start Newton near the operating point: without these guesses the first")
    text.append("* point needs several hundred gmin-stepping iterations.")
    guesses = ["v(vrg)={vdd-0.52}", "v(vbp)={vdd-0.52}", "v(vbc)={vdd-0.72}", "v(rep)=0.3"]
    guesses += [f"v(c{k})=0.62" for k in range(CELLS)]
    guesses += [f"v(xarr.{node})={{vdd-0.22}}" for node in internal_nodes]
    text.append(".nodeset " + " ".join(guesses))
    text.append("")
    text.append(".control")
    text.append("set wr_singlescale")
    text.append("set wr_vecnames")
    text.append(f"save v(outa) i(vshifta) v(rep) v(vbp) v(vbc) {currents}")
    text.append("")
    text.append("* full scale on the real load")
    text.append("op")
    text.append("let full_scale_current = i(vshifta)")
    text.append("print full_scale_current")
    for vector in ["v(rep)", "v(vbp)", "v(vbc)"]:
        text.append(f"print {vector}")
    text.append(f"let replica_current = {device_vector(replica, 'ids')}")
    text.append("print replica_current")
    for cell, devices in cells.items():
        for role, instance in [("cascode", devices["cascode"])] + [("source", s) for s in devices["sources"]]:
            name = f"margin_{cell}_{role}_{instance}"
            text.append(f"let {name} = {device_vector(instance, 'vds')} - {device_vector(instance, 'vdss')}")
            text.append(f"print {name}")
    switch = "@n.xsw0.xma.nsg13_lv_pmos"
    text.append(f"let switch_margin = {switch}[vds] - {switch}[vdss]")
    text.append("print switch_margin")
    text.append(f"let switch_threshold = abs({switch}[vth])")
    text.append("print switch_threshold")
    text.append("")
    text.append("* every cell to IOUTA, then every cell to IOUTB")
    text.append(sweep_command(ON_SHIFTS))
    text.append(f"wrdata cells_on.dat v(outa) {currents}")
    text.append(f"alter vgatea dc={vdd:g}")
    text.append("alter vgateb dc=0")
    text.append(sweep_command(OFF_SHIFTS))
    text.append(f"wrdata cells_off.dat v(outa) {currents}")
    text.append(".endc")
    text.append(".end")
    with open(path, "w") as handle:
        handle.write("\n".join(text) + "\n")


def read_sweep(path):
    """Output voltages and cell currents of one sweep, in rising voltage."""
    names = ["outa"] + [f"cell{k}" for k in range(CELLS)]
    data = read_wrdata(path, names)
    voltages = data["outa"]
    currents = np.column_stack([data[f"cell{k}"] for k in range(CELLS)])
    return voltages, currents


def code_linearity(folder):
    """IOUTA level at every code, and the worst DNL and INL, from the two cell sweeps."""
    on_table = read_sweep(os.path.join(folder, "cells_on.dat"))
    off_table = read_sweep(os.path.join(folder, "cells_off.dat"))
    for name, (voltages, _) in [("on", on_table), ("off", off_table)]:
        print(f"linearity: {name} sweep, {voltages.size} points, IOUTA at "
              f"{voltages[0]:.4f} to {voltages[-1]:.4f} V")
    levels = code_levels(on_table, off_table, LOAD, steering())
    print(f"linearity: IOUTA from {levels[0] * 1e6:.3f} uA to {levels[-1] * 1e3:.4f} mA")

    dnl, inl = dnl_inl(levels)
    dnl_worst, dnl_step = worst(dnl)
    inl_worst, inl_code = worst(inl)
    print(f"linearity: worst DNL {dnl_worst:+.4f} LSB from code {dnl_step} to {dnl_step + 1}, "
          f"worst INL {inl_worst:+.4f} LSB at code {inl_code}")
    return levels, dnl_worst, inl_worst


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = environment("SIGNOFF_DIR")
    vdd = float(environment("SIGNOFF_VDD"))
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    seed = os.environ.get("SIGNOFF_SEED", "none")
    print(f"linearity: corner {corner}, seed {seed}, supply {vdd} V")

    cells, replica, internal_nodes = array_devices(netlist)
    deck = os.path.join(folder, "linearity.sp")
    write_deck(deck, header, netlist, vdd, cells, replica, internal_nodes)
    print(f"linearity: deck written to {deck}")

    log = spice.run("linearity.sp", folder, "linearity.log")

    # Solve the IOUTA level at each code from the cells' currents
    levels, dnl_worst, inl_worst = code_linearity(folder)

    # Collect the full-scale operating point
    values = spice.printed_values(log)
    for name in ["full_scale_current", "replica_current", "v(vbp)", "v(vbc)",
                 "switch_margin", "switch_threshold"]:
        if name not in values:
            raise BenchError(f"{name} missing from the full-scale operating point")
    margins = {}
    for cell, devices in cells.items():
        for role, instance in [("cascode", devices["cascode"])] + [("source", s) for s in devices["sources"]]:
            name = f"margin_{cell}_{role}_{instance}"
            if name not in values:
                raise BenchError(f"{name} missing from the full-scale operating point")
            key = ("msb" if cell in MSB_CELLS else "mid", role)
            margins[key] = min(margins.get(key, np.inf), values[name])

    # Check the superposition against full scale on the real load
    lsb = (levels[-1] - levels[0]) / (CODES - 1)
    error = (levels[-1] - values["full_scale_current"]) / lsb
    print(f"linearity: full scale {values['full_scale_current'] * 1e3:.5f} mA on the load, "
          f"{error:+.5f} LSB from the cells' sum")
    if abs(error) > FULL_SCALE_TOLERANCE_LSB:
        raise BenchError(f"the cells' sum misses full scale on the load by {error:.4f} LSB")

    print("linearity: V_DSAT is the model's own saturation voltage (PSP vdss) of each device")
    print("linearity: margins are V_DS less V_DSAT at code 1023, worst device of the segment")
    print(f"dnl_pass = {int(abs(dnl_worst) <= DNL_LIMIT)}")
    print(f"inl_pass = {int(abs(inl_worst) <= INL_LIMIT)}")
    print(f"dnl_lsb = {abs(dnl_worst):.4f}")
    print(f"inl_lsb = {abs(inl_worst):.4f}")
    print(f"full_scale_ma = {levels[-1] * 1e3:.4f}")
    print(f"replica_ua = {values['replica_current'] * 1e6:.3f}")
    print(f"vbp_v = {values['v(vbp)']:.4f}")
    print(f"vbc_v = {values['v(vbc)']:.4f}")
    print(f"msb_source_margin_mv = {margins[('msb', 'source')] * 1e3:.1f}")
    print(f"msb_cascode_margin_mv = {margins[('msb', 'cascode')] * 1e3:.1f}")
    print(f"mid_source_margin_mv = {margins[('mid', 'source')] * 1e3:.1f}")
    print(f"mid_cascode_margin_mv = {margins[('mid', 'cascode')] * 1e3:.1f}")
    print(f"msb_switch_margin_mv = {values['switch_margin'] * 1e3:.1f}")
    print(f"msb_switch_vth_mv = {values['switch_threshold'] * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, spice.SimulationError, ValueError, OSError) as error:
        print(f"linearity: failed: {error}", file=sys.stderr)
        sys.exit(1)
