# MSB slice layout

import math
import os
import re
import sys

KIT_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[0:0] = [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "m1.pin": (8, 2),
    "m2": (10, 0), "nwell": (31, 0), "via1": (19, 0), "via2": (29, 0), "m3": (30, 0),
    "m3.pin": (30, 2), "via3": (49, 0), "m4": (50, 0), "m4.pin": (50, 2), "via4": (66, 0),
    "m5": (67, 0), "m5.pin": (67, 2), "topvia1": (125, 0), "tm1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5"]

CELLS = 7
WIRE = 0.22           # Metal2 to Metal5 lines
CUT = 0.19            # Via1 to Via4
PAD = 0.39            # via landing, above the Metal2 to Metal5 minimum area
SQUARE = (PAD, PAD)
ALONG = (WIRE, PAD)   # landing on a vertical line
TRACK = 0.6           # channel track pitch
PAD_OFFSET = 0.45     # gate contact, left of a device's active

CELL_FOLDER = os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, "cells")
MODELS = {"sg13_lv_pmos": "pmos", "sg13_lv_nmos": "nmos", "cap_cmim": "cmim"}
SCALE = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}

# Instances drawn once for both sides, named after the true side, and their mirrors
MASTER = ["ckn_p", "ckn_n", "mi_p", "mi_n", "m1_p", "m1_n", "m2_p", "m2_n", "mf_p", "mf_n",
          "ckbn_p", "ckbn_n", "ckbd_p", "ckbd_n"]
HALF = ["la_p", "la_n", "pa_p", "pa_n", "ta_p", "ta_n", "a1_p", "a1_n", "a2_p", "a2_n",
        "a3_p", "a3_n", "a4_p", "a4_n", "a5_p", "a5_n"]
MIRROR = {"la": "lb", "pa": "pb", "ta": "tb", "a1": "b1", "a2": "b2", "a3": "b3", "a4": "b4", "a5": "b5"}


def read_subcircuit(file_name, subcircuit, owner="kd_msb_slice"):
    """Devices of one subcircuit by instance name, without the leading x: (model, w, l, ng)."""
    path = os.path.join(CELL_FOLDER, file_name)
    lines, inside, found = [], False, False
    with open(path) as deck:
        for raw in deck:
            line = raw.split("$")[0].strip()
            words = line.lower().split()
            if not words or line.startswith("*"):
                continue
            if words[0] == ".subckt":
                inside = found = words[1] == subcircuit
            elif words[0] == ".ends":
                inside = False
            elif inside and line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif inside:
                lines.append(line)
    if not found:
        sys.exit(f"{owner}: {file_name} has no subcircuit {subcircuit}")

    devices = {}
    for line in lines:
        words = line.lower().split()
        where = f"{file_name}, {words[0]}"
        name = words[0][1:]
        if not words[0].startswith("x"):
            sys.exit(f"{owner}: {where}: only kit devices called as x instances are drawn")
        if name in devices:
            sys.exit(f"{owner}: {where}: instance named twice")
        model = [word for word in words[1:] if "=" not in word][-1]
        if model not in MODELS:
            sys.exit(f"{owner}: {where}: model {model} has no PCell here")
        values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if set(values) - {"w", "l", "ng"} or not {"w", "l"} <= set(values):
            sys.exit(f"{owner}: {where}: the drawing takes w, l and ng only, not {' '.join(sorted(values))}")
        devices[name] = (MODELS[model], micrometres(values["w"], where, owner),
                         micrometres(values["l"], where, owner), count(values.get("ng", "1"), where, owner))
    return devices


def micrometres(text, where, owner="kd_msb_slice"):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)(m|u|n|p)?", text)
    if not match:
        sys.exit(f"{owner}: {where}: cannot read the size {text}")
    return round(float(match[1]) * SCALE[match[2] or ""], 6)


def count(text, where, owner="kd_msb_slice"):
    if not text.isdigit() or int(text) < 1:
        sys.exit(f"{owner}: {where}: cannot read ng={text}")
    return int(text)


def mirrored(name):
    stem, _, kind = name.rpartition("_")
    return f"{MIRROR[stem]}_{kind}" if stem in MIRROR else None


def check_instances(file_name, devices, drawn, mirrors, owner="kd_msb_slice"):
    """Refuse a cell whose instances differ from those drawn, or whose two sides differ."""
    expected = set(drawn) | {mirror for mirror in mirrors.values() if mirror}
    missing = sorted(expected - set(devices))
    unknown = sorted(set(devices) - expected)
    if missing or unknown:
        problems = [f"x{name} is missing" for name in missing]
        problems += [f"x{name} has no place in the drawing" for name in unknown]
        sys.exit(f"{owner}: {file_name}: {', '.join(problems)}")
    for name, mirror in mirrors.items():
        if mirror and devices[name] != devices[mirror]:
            sys.exit(f"{owner}: {file_name}: x{mirror} ({size(devices[mirror])}) differs from x{name} "
                     f"({size(devices[name])}), but one half is drawn for both sides")
    for name in drawn:
        model, w, _, ng = devices[name]
        kind = {"p": "pmos", "n": "nmos"}.get(name.rpartition("_")[2])
        if kind and model != kind:
            sys.exit(f"{owner}: {file_name}: x{name} is drawn as {kind}, not {model}")

        # Refuse fingers off the 10 nm grid, which the kit's PCells draw without contacts
        if model != "cmim" and round(w / ng * 1000, 6) % 10:
            sys.exit(f"{owner}: {file_name}: x{name} has fingers of {w / ng:g} um, "
                     f"not a multiple of 10 nm")


def size(device):
    return f"{device[0]} w={device[1]:g}u l={device[2]:g}u ng={device[3]}"


def read_latch(subcircuit):
    latch = read_subcircuit(f"{subcircuit}.sp", subcircuit)
    check_instances(f"{subcircuit}.sp", latch, MASTER + HALF, {name: mirrored(name) for name in HALF})
    return latch


def read_cells():
    latch = read_latch("kd_lds")
    switch = read_subcircuit("kd_sw_msb.sp", "kd_sw_msb")
    check_instances("kd_sw_msb.sp", switch, ["ma", "cn"], {"ma": "mb"})
    if switch["ma"][0] != "pmos" or switch["cn"][0] != "cmim":
        sys.exit("kd_msb_slice: kd_sw_msb.sp: xma must be a PMOS and xcn a MIM capacitor")
    return latch, switch["ma"], switch["cn"][1:3]


LATCH, SWITCH, RESERVOIR = read_cells()


def dbu(value):
    return int(round(value * 1000))


def finger(name):
    return LATCH[name][1] / LATCH[name][3]


def tallest(names, model):
    return max(finger(name) for name in names if LATCH[name][0] == model)


# Rows, bottom up, in the cell's micrometres
RAIL = 0.8
OUTA_Y, OUTB_Y, OUT_RAIL = 1.0, 2.8, 1.2
RESERVOIR_Y = 0.9
VDDA_Y = 6.1
SWITCH_Y = 7.6
SWITCH_TOP = SWITCH_Y + SWITCH[1] / SWITCH[3]
LATCH_VSSD_Y = SWITCH_TOP + 1.3

# The tallest NMOS keeps its gate 0.3 um from the substrate ties' pSD, the latch channel
# stays clear of the reservoir's bottom plate, and the well ties under vddd keep 0.18 um
# from the PMOS pSD on both sides.
LATCH_N_TOP = max(LATCH_VSSD_Y + RAIL / 2 + 0.45 + tallest(HALF, "nmos"),
                  RESERVOIR_Y + RESERVOIR[1] + 0.6 + 0.25)

# The reservoir lifts the latch NMOS row more than 20 um above the ties of the vssd rail,
# past the latch-up reach of a substrate tie (LU.b). A second vssd rail with its own ties
# runs under that row, as far below the tallest NMOS as the first rail would sit.
LATCH_TIE_Y = LATCH_N_TOP - tallest(HALF, "nmos") - 0.45 - RAIL / 2
CHANNEL = [LATCH_N_TOP + 0.55 + k * TRACK for k in range(4)]
LATCH_P_BOTTOM = CHANNEL[-1] + 0.55
VDDD_Y = LATCH_P_BOTTOM + tallest(HALF, "pmos") + 1.05
MASTER_P_TOP = VDDD_Y + 1.1 + tallest(MASTER, "pmos")
MASTER_CHANNEL = [MASTER_P_TOP + 0.75 + k * TRACK for k in range(4)]
MASTER_N_BOTTOM = MASTER_CHANNEL[-1] + 0.75
MASTER_VSSD_Y = MASTER_N_BOTTOM + tallest(MASTER, "nmos") + 0.8
VSSD_RAILS = (LATCH_VSSD_Y, LATCH_TIE_Y, MASTER_VSSD_Y)
CKB_Y = MASTER_VSSD_Y + 1.7
CK_Y = CKB_Y + 1.8
HEIGHT = CK_Y + 1.2

# Latch half, columns outward from the axis: (name, pmos, nmos, pmos gate track, nmos gate track)
HALF_INNER = 1.55
HALF_COLUMNS = [
    ("l", "la_p", "la_n", 0, 0),
    ("p", "pa_p", "pa_n", 3, 1),
    ("t", "ta_p", "ta_n", 1, 1),
    ("1", "a1_p", "a1_n", 0, 0),
    ("2", "a2_p", "a2_n", 0, 0),
    ("3", "a3_p", "a3_n", 0, 0),
    ("4", "a4_p", "a4_n", 0, 0),
    ("5", "a5_p", "a5_n", 0, 0),
]
SWITCH_X = 0.4

TIES = [6.0 * k + 2.6 for k in range(-3, 3)]

# Master band, left to right: (name, pmos, nmos, gap after). The slave clock inverters
# sit in the middle, so their outputs drop straight down beside the axis.
MASTER_COLUMNS = [
    ("ckn", "ckn_p", "ckn_n", 0.3),
    ("mi", "mi_p", "mi_n", 0.3),
    ("mf", "mf_p", "mf_n", 0.9),
    ("ckbn", "ckbn_p", "ckbn_n", 0.3),
    ("ckbd", "ckbd_p", "ckbd_n", 0.3),
    ("m1", "m1_p", "m1_n", 0.3),
    ("m2", "m2_p", "m2_n", 0.3),
]


def on_grid(value):
    """Nearest point of the 5 nm drawing grid."""
    return round(value * 200) / 200


def reservoir_y(width):
    """Bottom of a reservoir, low enough that its plate covers the vdda rail."""
    return max(RESERVOIR_Y, VDDA_Y + 0.9 - width)


def small_reservoir(width):
    """A reservoir too narrow to reach the common node beside its own plate."""
    return width <= 18.0


class Sheet:
    """Drawing helpers on one cell, in micrometres."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def rect(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(
            db.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2))))

    def centred(self, layer, x, y, width, height):
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    # Lines run 0.16 um past their end points, so a cut there keeps its end enclosure
    def hline(self, layer, x1, x2, y, width=WIRE):
        self.rect(layer, min(x1, x2) - 0.16, y - width / 2, max(x1, x2) + 0.16, y + width / 2)

    def vline(self, layer, x, y1, y2, width=WIRE):
        self.rect(layer, x - width / 2, min(y1, y2) - 0.16, x + width / 2, max(y1, y2) + 0.16)

    def text(self, layer, name, x, y):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.Text(name, db.Trans(dbu(x), dbu(y))))

    def via(self, level, x, y, low=SQUARE, high=SQUARE):
        """One cut between metal level and level + 1, with landing pads where no line covers it."""
        self.centred(f"via{level}", x, y, CUT, CUT)
        for metal, pad in ((METALS[level - 1], low), (METALS[level], high)):
            if pad is None:
                continue
            if metal == "m1":
                pad = (max(pad[0], 0.31), max(pad[1], 0.31))
            self.centred(metal, x, y, *pad)

    def stack(self, x, y, low, high):
        for level in range(low, high):
            self.via(level, x, y)

    def contact(self, x, y):
        self.centred("poly", x, y, 0.3, 0.3)
        self.centred("cont", x, y, 0.16, 0.16)
        self.centred("m1", x, y, 0.31, 0.31)

    def strip_via(self, x, y):
        """Via1 on a 0.16 um source or drain strip, widened to enclose the cut."""
        self.centred("m1", x, y, 0.21, 0.45)
        self.centred("via1", x, y, CUT, CUT)

    def place(self, device, x, y):
        model, w, l, ng = LATCH[device] if device in LATCH else device
        pcell = self.layout.create_cell(model, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng})
        self.cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(dbu(x), dbu(y))))
        return Device(pcell, self.layout, x, y, w / ng)

    def tap(self, model, x, y, width, length):
        pcell = self.layout.create_cell(model, "SG13_dev", {"w": f"{width:g}u", "l": f"{length:g}u"})
        self.cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(dbu(x), dbu(y))))


class Device:
    """A placed transistor: its strips, gate fingers and active, in the parent's micrometres."""

    def __init__(self, pcell, layout, x, y, finger_width):
        def spans(layer):
            index = layout.find_layer(*LAYERS[layer])
            return sorted({(s.box.left / 1000, s.box.right / 1000) for s in pcell.shapes(index).each() if s.is_box()})

        self.y = y
        self.top = y + finger_width
        self.strips = [x + (left + right) / 2 for left, right in spans("m1")]
        self.gates = [(x + left, x + right) for left, right in spans("poly")]
        self.right = x + pcell.bbox_per_layer(layout.find_layer(*LAYERS["activ"])).right / 1000

    def drains(self):
        return self.strips[1::2]

    def sources(self):
        return self.strips[0::2]


def gate_bar(sheet, device, side, pad_x):
    """Poly bar joining the fingers on the channel side, out to a contact column."""
    if side == "top":
        y1, y2 = device.top + 0.18, device.top + 0.48
    else:
        y1, y2 = device.y - 0.48, device.y - 0.18
    left = min(device.gates[0][0], pad_x - 0.15)
    right = max(device.gates[-1][1], pad_x + 0.15)
    sheet.rect("poly", left, y1, right, y2)


def pad_column(sheet, pad_x, y_from, y_to, contact_y):
    sheet.rect("poly", pad_x - 0.15, min(y_from, y_to) - 0.15, pad_x + 0.15, max(y_from, y_to) + 0.15)
    sheet.contact(pad_x, contact_y)


def to_rail(sheet, device, rail_y):
    for x in device.sources():
        sheet.rect("m1", x - 0.08, rail_y, x + 0.08, device.y if rail_y < device.y else device.top)


def bus(sheet, strips, y, reach=()):
    """Via1 on each strip and one Metal2 bar across them, out to any points in reach."""
    for x in strips:
        sheet.strip_via(x, y)
    ends = list(strips) + list(reach)
    left, right = min(ends) - 0.145, max(ends) + 0.145
    half_height = 0.15 if (right - left) * 0.3 >= 0.144 else 0.25
    sheet.rect("m2", left, y - half_height, right, y + half_height)


def draw_half(sheet, switch_cell):
    """One side of the latch cell and its switch, drawn outward along +x."""
    n_bus = LATCH_N_TOP - 0.15
    p_bus = LATCH_P_BOTTOM + 0.15
    p_bar, n_bar = LATCH_P_BOTTOM - 0.33, LATCH_N_TOP + 0.33
    points = {}
    cursor = HALF_INNER

    # Place the columns and join their gates
    for name, pmos, nmos, p_track, n_track in HALF_COLUMNS:
        pad_x = cursor + 0.15
        x = pad_x + PAD_OFFSET
        p = sheet.place(pmos, x, LATCH_P_BOTTOM)
        n = sheet.place(nmos, x, LATCH_N_TOP - finger(nmos))
        gate_bar(sheet, p, "bottom", pad_x)
        gate_bar(sheet, n, "top", pad_x)
        if p_track == n_track:
            pad_column(sheet, pad_x, n_bar, p_bar, CHANNEL[n_track])
        else:
            pad_column(sheet, pad_x, n_bar, CHANNEL[n_track], CHANNEL[n_track])
            pad_column(sheet, pad_x, CHANNEL[p_track], p_bar, CHANNEL[p_track])
        points[name] = {"p": p, "n": n, "pad": pad_x, "out": p.drains()[0]}
        cursor = max(p.right, n.right) + 0.3

    # Sources of the inverters to the rails
    for name, column in points.items():
        if name != "p":
            to_rail(sheet, column["p"], VDDD_Y)
            to_rail(sheet, column["n"], LATCH_VSSD_Y)

    # Inverter outputs: drain buses joined across the channel
    for name in ("l", "t", "1", "2", "3", "4", "5"):
        column = points[name]
        out = column["out"]
        bus(sheet, column["p"].drains(), p_bus)
        if name not in ("l", "t"):
            bus(sheet, column["n"].drains(), n_bus, [out])
        sheet.vline("m3", out, n_bus, p_bus)
        sheet.via(2, out, p_bus, None, ALONG)
        sheet.via(2, out, n_bus, None, ALONG)

    # Transmission gate between the latch node and the true inverter
    for row, y in (("n", n_bus), ("p", p_bus)):
        passing = points["p"][row]
        bus(sheet, points["l"][row].drains() + [passing.strips[0]], y, [points["l"]["out"]])
        bus(sheet, [passing.strips[1]] + points["t"][row].drains(), y, [points["t"]["out"]])

    # Buffer input from the other latch node, which the weak latch inverter's gate carries
    sheet.via(1, points["1"]["pad"], CHANNEL[0], None, None)
    sheet.hline("m2", points["l"]["pad"], points["1"]["pad"], CHANNEL[0], 0.3)

    # Buffer chain, one hop on the lowest track per stage
    for source, target in (("1", "2"), ("2", "3"), ("3", "4"), ("4", "5")):
        start, end = points[source]["out"], points[target]["pad"]
        sheet.via(2, start, CHANNEL[0], None, None)
        sheet.via(1, end, CHANNEL[0], None, None)
        sheet.hline("m2", start, end, CHANNEL[0], 0.3)

    # Landings from the centre: slave clocks, the other latch node, the master output
    sheet.via(1, points["p"]["pad"], CHANNEL[1])
    sheet.via(1, points["p"]["pad"], CHANNEL[3])
    sheet.stack(points["l"]["pad"], CHANNEL[0], 1, 3)
    sheet.vline("m3", points["l"]["pad"], CHANNEL[0], CHANNEL[2])
    sheet.stack(points["t"]["pad"], CHANNEL[1], 1, 3)

    # Switch, its gate strap and its buses. A switch shorter than the MSB's keeps its top,
    # so the gate strap and the latch rows stay where the MSB cell has them.
    device, (width, _), trim, dummy = switch_cell
    switch = sheet.place(device, SWITCH_X, SWITCH_TOP - device[1] / device[3])
    strap_y = switch.top + 0.4
    sheet.rect("poly", switch.gates[0][0], switch.top + 0.18, switch.gates[-1][1], switch.top + 0.58)
    for left, right in switch.gates:
        sheet.centred("cont", (left + right) / 2, strap_y, 0.16, 0.16)

    # Gate-load dummy beside the switch, every strip on the common node
    common_strips, right_end = switch.sources(), switch.right
    if dummy:
        filler = sheet.place(dummy, switch.right + 0.8, SWITCH_TOP - dummy[1] / dummy[3])
        sheet.rect("poly", filler.gates[0][0], filler.top + 0.18, filler.gates[-1][1], filler.top + 0.58)
        for left, right in filler.gates:
            sheet.centred("cont", (left + right) / 2, strap_y, 0.16, 0.16)
        common_strips, right_end = common_strips + filler.strips, filler.right
    gate = points["5"]["out"]
    sheet.rect("m1", switch.gates[0][0], strap_y - 0.1, max(switch.gates[-1][1], gate), strap_y + 0.1)
    sheet.vline("m3", gate, strap_y, n_bus)
    sheet.stack(gate, strap_y, 1, 3)
    common_y = on_grid(switch.y + 0.7 * (switch.top - switch.y))
    drain_y = on_grid(switch.y + 0.3 * (switch.top - switch.y))
    island = width / 2 + 1.4
    bus(sheet, common_strips, common_y, [0, island])
    bus(sheet, switch.drains(), drain_y)
    out_tap = switch.drains()[-1]
    sheet.stack(out_tap, drain_y, 2, 4)

    # Well tie beside the switch, because the vdda rail alone is too far from its top end.
    # It keeps the nBuLay space of 1.5 um from the rail's last tie and from the next cell's tie.
    trim_tap = trim_y = None
    tie_x = max(right_end + 1.0, TIES[-1] + 3.0)

    # Feedthrough trim beyond the reservoir island, its gate on the strap and both of its
    # strips on one bus, which the cell takes to the opposite output
    if trim:
        # A trim narrower than a strip via's pad stands lower, so the pad keeps its space to
        # the strap. Its gate rises as drawn to a poly pad under the strap.
        finger_width = trim[1] / trim[3]
        top = SWITCH_TOP - max(0.0, 0.45 - finger_width)
        trimmer = sheet.place(trim, max(island + 1.2, right_end + 0.8), top - finger_width)
        for left, right in trimmer.gates:
            centre = (left + right) / 2
            sheet.rect("poly", left, trimmer.top, right, strap_y)
            sheet.centred("poly", centre, strap_y, 0.3, 0.3)
            sheet.centred("cont", centre, strap_y, 0.16, 0.16)
        trim_y = (trimmer.y + trimmer.top) / 2
        bus(sheet, trimmer.strips, trim_y)
        trim_tap = trimmer.strips[-1]
        sheet.stack(trim_tap, trim_y, 2, 4)
        tie_x = max(tie_x, trimmer.right + 1.0)
    sheet.tap("ntap1", tie_x, VDDA_Y - 0.5, 1.0, SWITCH_TOP - 0.3 - (VDDA_Y - 0.5))

    # Common node up to the reservoir's top plate, through an island of Metal5 beside the bottom plate
    sheet.stack(island, common_y, 2, 5)
    sheet.centred("m5", island, common_y, 1.0, 1.0)
    sheet.centred("topvia1", island, common_y, 0.42, 0.42)
    # A small reservoir sits below the common node, so the cell joins the two halves'
    # Metal5 islands to it with one sheet of TopMetal1 instead
    if not small_reservoir(width):
        sheet.rect("tm1", width / 2 - 1.5, common_y - 0.82, island + 0.82, common_y + 0.82)

    return {"gate": gate, "clock": points["p"]["pad"], "node": points["l"]["out"],
            "node_gate": points["l"]["pad"], "master": points["t"]["pad"],
            "out_tap": out_tap, "out_y": drain_y, "common_y": common_y,
            "trim_tap": trim_tap, "trim_y": trim_y,
            "edge": max(cursor + 0.6, tie_x + 2.0, island + 1.7)}


def master_positions(layout):
    """Device x of each master column, with the slave clock outputs either side of the axis."""
    x, positions = 0.0, {}
    for name, pmos, nmos, gap in MASTER_COLUMNS:
        positions[name] = x
        widths = []
        for device in (pmos, nmos):
            model, w, l, ng = LATCH[device]
            pcell = layout.create_cell(model, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng})
            widths.append(pcell.bbox_per_layer(layout.find_layer(*LAYERS["activ"])).right / 1000)
        x += max(widths) + gap + 0.6 + PAD_OFFSET
    shift = -(positions["ckbn"] + positions["ckbd"]) / 2 - 0.66
    return {name: x + shift for name, x in positions.items()}


def draw_master(sheet, true_pad, complement_pad):
    """Master latch and slave clock inverters, P row at the bottom against the shared vddd rail."""
    ta, tb, tc, td = MASTER_CHANNEL
    p_bus = MASTER_P_TOP - 0.15
    n_bus = MASTER_N_BOTTOM + 0.15
    p_bar = MASTER_P_TOP + 0.33
    n_bar = MASTER_N_BOTTOM - 0.33
    columns = {}

    # Place the devices, gate contacts to the left
    for name, x in master_positions(sheet.layout).items():
        _, pmos, nmos, _ = next(column for column in MASTER_COLUMNS if column[0] == name)
        p = sheet.place(pmos, x, MASTER_P_TOP - finger(pmos))
        n = sheet.place(nmos, x, MASTER_N_BOTTOM)
        columns[name] = {"p": p, "n": n, "pad": x - PAD_OFFSET}
    ckn, mi, mf, m1, m2 = (columns[k] for k in ("ckn", "mi", "mf", "m1", "m2"))
    ckbn, ckbd = columns["ckbn"], columns["ckbd"]

    # Gates: inverters on one contact, transmission gates on two
    for column, track in ((ckn, td), (m1, tb), (m2, tb), (ckbn, td), (ckbd, ta)):
        gate_bar(sheet, column["p"], "top", column["pad"])
        gate_bar(sheet, column["n"], "bottom", column["pad"])
        pad_column(sheet, column["pad"], p_bar, n_bar, track)
    gate_bar(sheet, mi["p"], "top", mi["pad"])
    pad_column(sheet, mi["pad"], p_bar, ta, ta)
    gate_bar(sheet, mi["n"], "bottom", mi["pad"])
    pad_column(sheet, mi["pad"], td, n_bar, td)
    gate_bar(sheet, mf["p"], "top", mf["pad"])
    pad_column(sheet, mf["pad"], p_bar, td, td)
    mf_right = max(mf["p"].right, mf["n"].right) + PAD_OFFSET
    gate_bar(sheet, mf["n"], "bottom", mf_right)
    pad_column(sheet, mf_right, ta, n_bar, ta)

    # Inverter sources to the rails
    for column in (ckn, m1, m2, ckbn, ckbd):
        to_rail(sheet, column["p"], VDDD_Y)
        to_rail(sheet, column["n"], MASTER_VSSD_Y)

    # Drain buses and the verticals that join them
    verticals = {
        "ckn": ckn["p"].drains()[0], "d": mi["p"].strips[0], "m": mi["p"].strips[1],
        "mf": mf["p"].strips[1], "mb": m1["p"].drains()[0], "m2": m2["p"].drains()[0],
        "ckbn": ckbn["p"].drains()[0], "ckbd": ckbd["p"].drains()[0],
    }
    for row, y in (("p", p_bus), ("n", n_bus)):
        for column in (ckn, m1, m2, ckbn, ckbd):
            bus(sheet, column[row].drains(), y)
        bus(sheet, [mi[row].strips[0]], y)
        bus(sheet, [mi[row].strips[1], mf[row].strips[0]], y)
        bus(sheet, [mf[row].strips[1]], y)
    for x in verticals.values():
        sheet.vline("m3", x, p_bus, n_bus)
        sheet.via(2, x, p_bus, None, ALONG)
        sheet.via(2, x, n_bus, None, ALONG)

    # ckn to the transmission gates
    sheet.via(2, verticals["ckn"], ta, None, None)
    sheet.via(1, mi["pad"], ta, SQUARE, None)
    sheet.via(1, mf_right, ta, SQUARE, None)
    sheet.hline("m2", verticals["ckn"], mf_right, ta, 0.3)

    # ck to the inverter and the transmission gates
    for x in (ckn["pad"], mi["pad"], mf["pad"]):
        sheet.via(1, x, td, SQUARE, None)
    sheet.hline("m2", ckn["pad"], mf["pad"], td, 0.3)

    # m to the feedback inverter, mb to the keeper, mf back to the gate
    sheet.via(2, verticals["m"], tb, None, None)
    sheet.via(1, m1["pad"], tb, SQUARE, None)
    sheet.hline("m2", verticals["m"], m1["pad"], tb, 0.3)
    sheet.via(2, verticals["mb"], tb, None, None)
    sheet.via(1, m2["pad"], tb, SQUARE, None)
    sheet.hline("m2", verticals["mb"], m2["pad"], tb, 0.3)
    sheet.via(2, verticals["m2"], tc, None, None)
    sheet.via(2, verticals["mf"], tc, None, None)
    sheet.hline("m2", verticals["mf"], verticals["m2"], tc, 0.3)

    # ckbn into the ckbd inverter, on Metal3 because the master hops cross this column
    sheet.stack(ckbd["pad"], ta, 1, 3)
    sheet.hline("m3", verticals["ckbn"], ckbd["pad"], ta)

    # m and mb down to the true and complement inverters, on Metal3 below the master
    turn = VDDD_Y + 0.9
    for name, track, pad in (("m", ta, true_pad), ("mb", tc, complement_pad)):
        sheet.via(3, verticals[name], track, ALONG, SQUARE)
        sheet.hline("m4", verticals[name], pad, track, PAD)
        sheet.vline("m4", pad, track, turn)
        sheet.via(3, pad, turn)
        sheet.vline("m3", pad, turn, CHANNEL[1])

    return {"d": verticals["d"], "ck": ckn["pad"], "ckb": ckbn["pad"],
            "ckbn": verticals["ckbn"], "ckbd": verticals["ckbd"],
            "m": verticals["m"], "mb": verticals["mb"]}


def draw_cell(layout, name="kd_msb", switch_cell=None, spine=True, latch=None):
    """Latch and switch cell: two mirrored halves, the master, the reservoir and the rails.

    A latch other than kd_lds is drawn in kd_lds's rows, so its devices must fit them.
    """
    global LATCH
    msb_latch = LATCH
    if latch:
        for device in HALF + MASTER:
            if finger(device) < latch[device][1] / latch[device][3]:
                sys.exit(f"kd_msb_slice: x{device} of {name} has wider fingers than kd_lds's, "
                         f"which set the rows")
        LATCH = latch
    try:
        return draw_latch_cell(layout, name, switch_cell or (SWITCH, RESERVOIR, None, None), spine)
    finally:
        LATCH = msb_latch


def draw_latch_cell(layout, name, switch_cell, spine):
    half_cell = layout.create_cell(f"{name}_half")
    half = draw_half(Sheet(layout, half_cell), switch_cell)
    cell = layout.create_cell(f"{name}_cell")
    sheet = Sheet(layout, cell)
    cell.insert(db.CellInstArray(half_cell.cell_index(), db.Trans(0, 0)))
    cell.insert(db.CellInstArray(half_cell.cell_index(), db.Trans(db.Trans.M90, 0, 0)))
    pitch = math.ceil(half["edge"] * 10 - 1e-6) / 5
    edge = pitch / 2

    # Wells, rails and the clock spine across the whole pitch, so that neighbours abut
    sheet.rect("nwell", -edge, 5.2, edge, SWITCH_TOP + 0.35)
    sheet.rect("nwell", -edge, LATCH_P_BOTTOM - 0.4, edge, MASTER_P_TOP + 0.35)
    sheet.rect("m1", -edge, VDDA_Y - 0.5, edge, VDDA_Y + 0.5)
    sheet.rect("m1", -edge, VDDD_Y - 0.5, edge, VDDD_Y + 0.5)
    for y in VSSD_RAILS:
        sheet.rect("m1", -edge, y - RAIL / 2, edge, y + RAIL / 2)
    sheet.rect("m3", -edge, OUTA_Y - OUT_RAIL / 2, edge, OUTA_Y + OUT_RAIL / 2)
    sheet.rect("m3", -edge, OUTB_Y - OUT_RAIL / 2, edge, OUTB_Y + OUT_RAIL / 2)
    if spine:
        sheet.rect("m5", -edge, CKB_Y - 0.5, edge, CKB_Y + 0.5)
        sheet.rect("m5", -edge, CK_Y - 0.5, edge, CK_Y + 0.5)

    # Join the three vssd rails at both sides of the cell
    for x in (-edge + 0.4, edge - 0.4):
        sheet.vline("m2", x, LATCH_VSSD_Y, MASTER_VSSD_Y, 0.3)
        for y in VSSD_RAILS:
            sheet.via(1, x, y)

    # Substrate and well ties under the rails
    for x in TIES:
        for y in VSSD_RAILS:
            sheet.tap("ptap1", x, y - 0.39, 0.78, 0.78)
        sheet.tap("ntap1", x, VDDD_Y - 0.5, 1.0, 1.0)
        sheet.tap("ntap1", x, VDDA_Y - 0.5, 1.0, 1.0)

    # Master latch, data input and clocks from the spine
    master = draw_master(sheet, -half["master"], half["master"])
    sheet.vline("m3", master["d"], MASTER_N_BOTTOM + 0.15, HEIGHT)
    sheet.via(4, master["ck"], CK_Y)
    sheet.vline("m4", master["ck"], CK_Y, MASTER_CHANNEL[3])
    sheet.stack(master["ck"], MASTER_CHANNEL[3], 2, 4)
    sheet.via(4, master["ckb"], CKB_Y)
    sheet.vline("m4", master["ckb"], CKB_Y, MASTER_CHANNEL[3])
    sheet.stack(master["ckb"], MASTER_CHANNEL[3], 1, 4)

    # Slave clocks straight down to the transmission gates of both halves
    sheet.vline("m3", master["ckbn"], MASTER_P_TOP, CHANNEL[3])
    sheet.via(2, master["ckbn"], CHANNEL[3], None, None)
    sheet.hline("m2", -half["clock"], half["clock"], CHANNEL[3], 0.3)
    sheet.vline("m3", master["ckbd"], MASTER_P_TOP, CHANNEL[1])
    sheet.via(2, master["ckbd"], CHANNEL[1], None, None)
    sheet.hline("m2", -half["clock"], half["clock"], CHANNEL[1], 0.3)

    # Cross-coupling: each latch node to the other side's keeper gate. The two Metal4
    # lines take the outer tracks, because coupling between qa and qb skews the gates.
    sheet.via(3, -half["node"], CHANNEL[0])
    sheet.hline("m4", -half["node"], half["node_gate"], CHANNEL[0])
    sheet.via(3, half["node_gate"], CHANNEL[0])
    sheet.via(3, half["node"], CHANNEL[2])
    sheet.hline("m4", half["node"], -half["node_gate"], CHANNEL[2])
    sheet.via(3, -half["node_gate"], CHANNEL[2])

    # Switch drains to the output rails
    sheet.vline("m4", -half["out_tap"], half["out_y"], OUTA_Y)
    sheet.via(3, -half["out_tap"], OUTA_Y)
    sheet.vline("m4", half["out_tap"], half["out_y"], OUTB_Y)
    sheet.via(3, half["out_tap"], OUTB_Y)

    # Feedthrough trims to the opposite outputs
    if half["trim_tap"] is not None:
        sheet.vline("m4", -half["trim_tap"], half["trim_y"], OUTB_Y)
        sheet.via(3, -half["trim_tap"], OUTB_Y)
        sheet.vline("m4", half["trim_tap"], half["trim_y"], OUTA_Y)
        sheet.via(3, half["trim_tap"], OUTA_Y)

    # Common node down to its pin, and the reservoir with its bottom plate on vdda
    sheet.stack(0, half["common_y"], 2, 4)
    sheet.vline("m4", 0, half["common_y"], 0)
    width, length = switch_cell[1]
    reservoir = layout.create_cell("cmim", "SG13_dev", {"w": f"{width:g}u", "l": f"{length:g}u"})
    cell.insert(db.CellInstArray(reservoir.cell_index(), db.Trans(dbu(-width / 2), dbu(reservoir_y(width)))))

    # Bottom plate to vdda. A small plate takes one stack a side, between the common
    # node's Metal4 on the axis and the drain taps.
    plate_taps = (-0.75, 0.75) if small_reservoir(width) else (-8.5, -5.0, 5.0, 8.5)
    for x in plate_taps:
        sheet.stack(x, VDDA_Y, 1, 5)
    if small_reservoir(width):
        reach = width / 2 + 1.4 + 0.82
        sheet.rect("tm1", -reach, reservoir_y(width) + width - 1.64, reach, half["common_y"] + 0.82)

    return cell, pitch, half, master


def pin(sheet, layer, name, x, y, width, height):
    sheet.centred(f"{layer}.pin", x, y, width, height)
    sheet.text(f"{layer}.pin", name, x, y)


def label_cell(sheet, k, axis, half, master):
    """Data and common-node pins, switch gates and latch nodes of cell k."""
    pin(sheet, "m3", f"d{k}", axis + master["d"], HEIGHT - 0.3, WIRE, 0.5)
    pin(sheet, "m4", f"c{k}", axis, 0.3, WIRE, 0.5)
    sheet.text("m3", f"ga{k}", axis - half["gate"], LATCH_VSSD_Y + 0.8)
    sheet.text("m3", f"gb{k}", axis + half["gate"], LATCH_VSSD_Y + 0.8)

    # Name the latch nodes that the skew bench starts from, so that they keep their
    # names when a planted fault leaves the layout without its schematic match
    sheet.text("m3", f"xl{k}_m", axis + master["m"], MASTER_CHANNEL[1])
    sheet.text("m3", f"xl{k}_mb", axis + master["mb"], MASTER_CHANNEL[1])
    sheet.text("m3", f"xl{k}_qa", axis - half["node"], CHANNEL[1])
    sheet.text("m3", f"xl{k}_qb", axis + half["node"], CHANNEL[1])


def label_rails(sheet):
    pin(sheet, "m3", "outa", 1.0, OUTA_Y, 1.0, 1.0)
    pin(sheet, "m3", "outb", 1.0, OUTB_Y, 1.0, 1.0)
    pin(sheet, "m1", "vdda", 1.0, VDDA_Y, 1.0, 0.8)
    pin(sheet, "m1", "vddd", 1.0, VDDD_Y, 1.0, 0.8)
    pin(sheet, "m1", "vssd", 1.0, LATCH_VSSD_Y, 1.0, 0.6)


def draw_slice(layout):
    cell, pitch, half, master = draw_cell(layout)
    top = layout.create_cell("kd_msb_slice")
    sheet = Sheet(layout, top)
    for k in range(CELLS):
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(dbu((k + 0.5) * pitch), 0)))

    # Port and probe labels; the spine is fed at the middle of cell 3
    for k in range(CELLS):
        label_cell(sheet, k, (k + 0.5) * pitch, half, master)
    centre = CELLS * pitch / 2
    pin(sheet, "m5", "ck", centre, CK_Y, 1.0, 0.9)
    pin(sheet, "m5", "ckb", centre, CKB_Y, 1.0, 0.9)
    label_rails(sheet)
    return top, pitch


def main():
    target = sys.argv[1] if len(sys.argv) > 1 else "build/layout/kd_msb_slice.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    print("kd_msb_slice: drawing the latch and switch cell")
    top, pitch = draw_slice(layout)
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    layout.write(target)
    box = top.dbbox()
    print(f"kd_msb_slice: {CELLS} cells at {pitch:.1f} um pitch, {box.width():.1f} x {box.height():.1f} um, "
          f"written to {target}")


if __name__ == "__main__":
    main()
