"""Static linearity of the source array over every code."""

import os
import re
import subprocess
import sys

import numpy as np

from kedrin.measure.io import read_wrdata
from kedrin.measure.linearity import dnl_inl

CODES = 1024
MSB_CELLS = range(0, 7)
MIDDLE_CELLS = range(7, 22)
DNL_LIMIT = 0.5
INL_LIMIT = 1.0
GATE_RESISTANCE = 1000.0
SUBSTEPS = 2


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
    return "kd_sw_lsb"


def steering_level(cell, code):
    """Expression, 1 while the cell steers to IOUTA at an integer code, else 0."""
    if cell in MSB_CELLS:
        return f"(floor(({code})/128) > {cell + 0.5})"
    if cell in MIDDLE_CELLS:
        return f"(floor((({code}) - 128*floor(({code})/128))/8) > {cell - 6.5})"
    weight = {22: 4, 23: 2, 24: 1}[cell]
    return f"(floor(({code})/{weight}) - 2*floor(({code})/{2 * weight}) > 0.5)"


def gate_expressions(cell):
    """Gate voltages of the cell's switch pair along the swept code.

    Between two integer codes the switch that turns on moves in the first
    half step and the one that turns off in the second, so the common node
    never sees both switches off. Newton then settles each point in a few
    iterations, where a direct swap of both gates took about twenty.
    """
    low = "floor(v(code)+1e-6)"
    fraction = f"(v(code)-{low})"
    first = f"min(1, 2*{fraction})"
    second = f"max(0, 2*{fraction}-1)"
    start = steering_level(cell, low)
    end = steering_level(cell, f"({low}+1)")
    change = f"({end} - {start})"
    on_a = f"({start} + max({change}, 0)*{first} + min({change}, 0)*{second})"
    on_b = f"(1 - {start} + max(-{change}, 0)*{first} + min(-{change}, 0)*{second})"
    return f"{{vdd}}*(1 - {on_a})", f"{{vdd}}*(1 - {on_b})"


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


def write_deck(path, header, netlist, cells, replica, internal_nodes):
    text = []
    text.append("Kedrin linearity code sweep")
    text.append(f".include {header}")
    text.append(f".include {netlist}")
    text.append("")
    text.append("* supply and reference")
    text.append("vsupply vdda 0 {vdd}")
    text.append("vreference vrefs 0 0.3")
    text.append("rreference vrefs vref 50")
    text.append("")
    text.append("* blocks")
    text.append("xarr vdda vrg vbp vbc rep " + " ".join(f"c{k}" for k in range(25)) + " kd_array")
    text.append("xamp vdda 0 vref vrg vbp rep kd_refamp")
    text.append("xcas vdda 0 vbp vbc kd_casbias")
    text.append("")
    text.append("* code decoding on the bench, each gate through its own resistor")
    text.append("vcode code 0 0")
    for cell in range(25):
        gate_a, gate_b = gate_expressions(cell)
        text.append(f"bga{cell} gas{cell} 0 v = {gate_a}")
        text.append(f"bgb{cell} gbs{cell} 0 v = {gate_b}")
        text.append(f"rga{cell} gas{cell} ga{cell} {GATE_RESISTANCE:g}")
        text.append(f"rgb{cell} gbs{cell} gb{cell} {GATE_RESISTANCE:g}")
        text.append(f"xsw{cell} c{cell} ga{cell} gb{cell} outa outb vdda {switch_kind(cell)}")
    text.append("")
    text.append("* output loads")
    text.append("rloada outa sensea 100")
    text.append("vsensea sensea 0 0")
    text.append("cloada outa 0 2p")
    text.append("rloadb outb 0 100")
    text.append("cloadb outb 0 2p")
    text.append("")
    text.append("* Start Newton near the operating point: without these guesses the first")
    text.append("* point needs several hundred gmin-stepping iterations.")
    guesses = ["v(vrg)={vdd-0.52}", "v(vbp)={vdd-0.52}", "v(vbc)={vdd-0.72}", "v(rep)=0.3"]
    guesses += [f"v(c{k})=0.62" for k in range(25)]
    guesses += [f"v(xarr.{node})={{vdd-0.22}}" for node in internal_nodes]
    text.append(".nodeset " + " ".join(guesses))
    text.append("")
    text.append(".control")
    text.append("set wr_singlescale")
    text.append("set wr_vecnames")
    text.append("save i(vsensea) v(rep) v(vbp) v(vbc)")
    text.append(f"dc vcode 0 {CODES - 1} {1 / SUBSTEPS:g}")
    text.append("wrdata levels.dat i(vsensea)")
    text.append("alter vcode dc=1023")
    text.append("op")
    for vector in ["v(rep)", "v(vbp)", "v(vbc)"]:
        text.append(f"print {vector}")
    text.append(f"let replica_current = {device_vector(replica, 'ids')}")
    text.append("print replica_current")
    for cell, devices in cells.items():
        for role, instance in [("cascode", devices["cascode"])] + [("source", s) for s in devices["sources"]]:
            name = f"margin_{cell}_{role}_{instance}"
            text.append(f"let {name} = {device_vector(instance, 'vds')} - {device_vector(instance, 'vdss')}")
            text.append(f"print {name}")
    text.append(".endc")
    text.append(".end")
    with open(path, "w") as handle:
        handle.write("\n".join(text) + "\n")


def printed_values(log):
    values = {}
    for name, number in re.findall(r"^(\S+)\s+=\s+(\S+)\s*$", log, re.MULTILINE):
        try:
            values[name.lower()] = float(number)
        except ValueError:
            pass
    return values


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
    write_deck(deck, header, netlist, cells, replica, internal_nodes)
    print(f"linearity: deck written to {deck}")

    log_path = os.path.join(folder, "linearity.log")
    with open(log_path, "w") as log_file:
        result = subprocess.run(["ngspice", "-b", "linearity.sp"], cwd=folder,
                                stdout=log_file, stderr=subprocess.STDOUT)
    with open(log_path) as handle:
        log = handle.read()
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {log_path}")
    for pattern in (r"^\s*error", r"aborted", r"failed!"):
        if re.search(pattern, log, re.IGNORECASE | re.MULTILINE):
            raise BenchError(f"ngspice reported a failure, see {log_path}")

    # Read the IOUTA level at each code
    data = read_wrdata(os.path.join(folder, "levels.dat"), ["iouta"])
    expected = (CODES - 1) * SUBSTEPS + 1
    if data["time"].size != expected:
        raise BenchError(f"the sweep gave {data['time'].size} points, expected {expected}")
    codes = data["time"][::SUBSTEPS]
    levels = data["iouta"][::SUBSTEPS]
    if not np.allclose(codes, np.arange(CODES), atol=1e-6):
        raise BenchError("the sweep points do not fall on the integer codes")
    print(f"linearity: IOUTA from {levels[0] * 1e6:.3f} uA to {levels[-1] * 1e3:.4f} mA")

    dnl, inl = dnl_inl(levels)
    dnl_worst = float(np.max(np.abs(dnl)))
    inl_worst = float(np.max(np.abs(inl)))

    # Collect the full-scale operating point
    values = printed_values(log)
    for name in ["replica_current", "v(vbp)", "v(vbc)"]:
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

    print("linearity: V_DSAT is the model's own saturation voltage (PSP vdss) of each device")
    print("linearity: margins are V_DS less V_DSAT at code 1023, worst device of the segment")
    print(f"dnl_pass = {int(dnl_worst <= DNL_LIMIT)}")
    print(f"inl_pass = {int(inl_worst <= INL_LIMIT)}")
    print(f"dnl_lsb = {dnl_worst:.4f}")
    print(f"inl_lsb = {inl_worst:.4f}")
    print(f"full_scale_ma = {levels[-1] * 1e3:.4f}")
    print(f"replica_ua = {values['replica_current'] * 1e6:.3f}")
    print(f"vbp_v = {values['v(vbp)']:.4f}")
    print(f"vbc_v = {values['v(vbc)']:.4f}")
    print(f"msb_source_margin_mv = {margins[('msb', 'source')] * 1e3:.1f}")
    print(f"msb_cascode_margin_mv = {margins[('msb', 'cascode')] * 1e3:.1f}")
    print(f"mid_source_margin_mv = {margins[('mid', 'source')] * 1e3:.1f}")
    print(f"mid_cascode_margin_mv = {margins[('mid', 'cascode')] * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, OSError) as error:
        print(f"linearity: failed: {error}", file=sys.stderr)
        sys.exit(1)
