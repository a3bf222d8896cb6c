# Clock driver layout

import math
import os
import sys

import klayout.db as db

from kd_msb_slice import (ALONG, PAD_OFFSET, SQUARE, TRACK, Sheet, bus, check_instances, dbu, gate_bar,
                          pad_column, read_subcircuit, to_rail)

OWNER = "kd_clkdrv"
CELL_FILE = "kd_clkdrv.sp"

# Half columns, left to right, named after the ck side: (key, pmos, nmos, gate track, gap after)
HALF_COLUMNS = [
    ("s2", "sk2_p", "sk2_n", 1, 0.3),
    ("s1", "sk1_p", "sk1_n", 0, 0.6),
    ("na", "nk_p1", "nk_n1", 2, 0.3),
    ("nb", "nk_p2", "nk_n2", 3, 0.6),
    ("d1", "dk1_p", "dk1_n", 0, 0.3),
    ("d2", "dk2_p", "dk2_n", 1, 0.6),
    ("m1", "mk1_p", "mk1_n", 0, 0.6),
    ("l1", "lk1_p", "lk1_n", 0, 0.3),
    ("l2", "lk2_p", "lk2_n", 3, 0.6),
    ("m2", "mk2_p", "mk2_n", 2, 0.6),
]
TWIN = {"nk": "nb", "dk1": "db1", "dk2": "db2", "sk1": "sb1", "sk2": "sb2",
        "lk1": "lb1", "lk2": "lb2", "mk1": "mb1", "mk2": "mb2"}
HOPS = [("s1", "s2"), ("d1", "d2"), ("l1", "l2"), ("m1", "m2")]
TRUNK = ["s1", "d1", "m1", "l1"]

# Receiver: clk into xr1 and xr2 in the ck rows, xr3 in the ckb rows beyond them
RECEIVER_CK = [("r1", "r1_p", "r1_n", 2, 0.3), ("r2", "r2_p", "r2_n", 1, 0.6)]
RECEIVER_CKB = [("r3", "r3_p", "r3_n", 2, 0.6)]

# Floorplan in the switch row's micrometres
TRUE_SPINE_Y, COMPLEMENT_SPINE_Y = 67.1, 65.3
WINDOWS = {"s": (370.0, 474.0), "l": (480.0, 606.0), "m": (612.0, 680.0)}
FLOOR_Y = 69.5
BOTTOM_Y = 70.5
LSB_OUTPUT_X = 600.0
TM1_WIDTH = 1.64
JOG = 1.7

# Output drops off each stage's drain, and TopMetal1 runs (y, landing x or offset) to the spines.
# The LSB runs are a trim, 12.8 um long, which centres the middle-minus-LSB skew between the
# two slow corners. The slice's drops stand 8 um further left to leave room for them.
DROPS = {"cks": -JOG - 8.0, "cksb": JOG - 8.0, "ckl": JOG, "cklb": -JOG, "ckm": JOG, "ckmb": -JOG}
RUNS = {"cks": (74.6, 396.0), "cksb": (71.1, 400.0)}
TRIMS = {"ckl": (71.1, -12.8), "cklb": (74.6, -12.8)}
RAIL = 0.8
TIE_PITCH = 5.0


def read_cell():
    devices = read_subcircuit(CELL_FILE, "kd_clkdrv", OWNER)
    columns = HALF_COLUMNS + RECEIVER_CK + RECEIVER_CKB
    drawn = [name for column in columns for name in column[1:3]]
    twins = {}
    for name in drawn:
        stem, _, kind = name.rpartition("_")
        twins[name] = f"{TWIN[stem]}_{kind}" if stem in TWIN else None
    check_instances(CELL_FILE, devices, drawn, twins, OWNER)
    for key, pmos, nmos, _, _ in columns:
        if devices[pmos][0] != "pmos" or devices[nmos][0] != "nmos":
            sys.exit(f"{OWNER}: {CELL_FILE}: column {key} needs x{pmos} as a PMOS and x{nmos} as an NMOS")
    return devices


DEVICES = read_cell()


def finger(name):
    return DEVICES[name][1] / DEVICES[name][3]


def tallest(slot):
    columns = HALF_COLUMNS + RECEIVER_CK + RECEIVER_CKB
    return max(finger(column[slot]) for column in columns)


# Rows of one half, from its vssd rail up to the shared vddd rail
N_TOP = RAIL / 2 + 0.45 + tallest(2)
CHANNEL = [N_TOP + 0.55 + k * TRACK for k in range(4)]
P_BOTTOM = CHANNEL[-1] + 0.55
AXIS = P_BOTTOM + tallest(1) + 1.05
N_BUS, P_BUS = N_TOP - 0.15, P_BOTTOM + 0.15
STACK_Y = (CHANNEL[1] + CHANNEL[2]) / 2


def draw_columns(sheet, columns, cursor, spread=None):
    """Inverter columns: PMOS over NMOS, gates joined to a contact on the column's track."""
    points = {}
    for key, pmos, nmos, track, gap in columns:
        pad_x = cursor + 0.15 + (spread or {}).get(key, 0.0)
        x = pad_x + PAD_OFFSET
        p = sheet.place(DEVICES[pmos], x, P_BOTTOM)
        n = sheet.place(DEVICES[nmos], x, N_TOP - finger(nmos))
        gate_bar(sheet, p, "bottom", pad_x)
        gate_bar(sheet, n, "top", pad_x)
        pad_column(sheet, pad_x, N_TOP + 0.33, P_BOTTOM - 0.33, CHANNEL[track])
        points[key] = {"p": p, "n": n, "pad": pad_x, "track": track, "out": p.drains()[0]}
        cursor = max(p.right, n.right) + gap
    return points, cursor


def join_output(sheet, column, p_strips=None, n_strips=None):
    """Drain buses of a column and the Metal3 vertical that joins them."""
    out = column["out"]
    bus(sheet, p_strips or column["p"].drains(), P_BUS)
    bus(sheet, n_strips or column["n"].drains(), N_BUS, [out])
    sheet.vline("m3", out, N_BUS, P_BUS)
    sheet.via(2, out, P_BUS, None, ALONG)
    sheet.via(2, out, N_BUS, None, ALONG)


def hop(sheet, source, target):
    """One stage's output to the next stage's gate along the target's track."""
    y = CHANNEL[target["track"]]
    sheet.via(2, source["out"], y, None, None)
    sheet.via(1, target["pad"], y, SQUARE, None)
    sheet.hline("m2", source["out"], target["pad"], y, 0.3)


def draw_inverters(sheet, points):
    for column in points.values():
        to_rail(sheet, column["p"], AXIS)
        to_rail(sheet, column["n"], 0.0)
        join_output(sheet, column)


def draw_half(sheet, spread=None):
    """One side: non-overlap gate, gap delay and the three branch drivers."""
    points, edge = draw_columns(sheet, HALF_COLUMNS, 0.0, spread)
    na, nb = points.pop("na"), points.pop("nb")
    draw_inverters(sheet, points)

    # Join the NOR: the series PMOS share nk1 near their far edge, and ck0 joins on nb's drain
    to_rail(sheet, na["p"], AXIS)
    to_rail(sheet, na["n"], 0.0)
    to_rail(sheet, nb["n"], 0.0)
    series_y = P_BOTTOM + min(finger(HALF_COLUMNS[2][1]), finger(HALF_COLUMNS[3][1])) - 0.15
    bus(sheet, na["p"].drains() + nb["p"].sources(), series_y)
    join_output(sheet, nb, nb["p"].drains(), na["n"].drains() + nb["n"].drains())

    # Run the trunk on the lowest track, and each hop on its target's track
    trunk = [points[key]["pad"] for key in TRUNK]
    for x in trunk:
        sheet.via(1, x, CHANNEL[0], SQUARE, None)
    sheet.via(2, nb["out"], CHANNEL[0], None, None)
    sheet.hline("m2", min(trunk), max(trunk), CHANNEL[0], 0.3)
    for source, target in HOPS:
        hop(sheet, points[source], points[target])

    # Land the ckb NOR input, and take the branch outputs up to Metal5
    sheet.via(1, na["pad"], CHANNEL[2], SQUARE, None)
    for key in ("s2", "l2", "m2"):
        sheet.via(3, points[key]["out"], STACK_Y, ALONG, SQUARE)
        sheet.via(4, points[key]["out"], STACK_Y)

    points.update(na=na, nb=nb)
    return points, edge


def draw_receiver(sheet, columns, cursor):
    points, edge = draw_columns(sheet, columns, cursor)
    draw_inverters(sheet, points)
    if "r2" in points:
        hop(sheet, points["r1"], points["r2"])
    return points, edge


def half_spread():
    """Room before the middle branch, so that its outputs drop right of the LSB window."""
    scratch = db.Layout()
    scratch.dbu = 0.001
    points, _ = draw_half(Sheet(scratch, scratch.create_cell("scratch")))
    distance = points["m2"]["out"] - points["l2"]["out"]
    wanted = WINDOWS["m"][0] + JOG + TM1_WIDTH / 2 + 0.1 - LSB_OUTPUT_X
    return {"m2": math.ceil(max(0.0, wanted - distance) * 10) / 10}


class Frame:
    """A subcell's place in the top cell: the ck rows as drawn, the ckb rows mirrored above."""

    def __init__(self, x, y):
        self.x, self.y = x, y

    def ck(self, y):
        return self.y + y

    def ckb(self, y):
        return self.y + 2 * AXIS - y

    def place(self, top, cell, sides=("ck", "ckb")):
        if "ck" in sides:
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(dbu(self.x), dbu(self.y))))
        if "ckb" in sides:
            top.insert(db.CellInstArray(cell.cell_index(),
                                        db.Trans(db.Trans.M0, dbu(self.x), dbu(self.y + 2 * AXIS))))


def tm1(sheet, points):
    """A TopMetal1 path through the given corners."""
    half = TM1_WIDTH / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        sheet.rect("tm1", min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def top_via(sheet, x, y):
    sheet.centred("m5", x, y, 1.0, 1.0)
    sheet.centred("topvia1", x, y, 0.42, 0.42)
    sheet.centred("tm1", x, y, TM1_WIDTH, TM1_WIDTH)


def pin(sheet, layer, name, x, y, width, height):
    sheet.centred(f"{layer}.pin", x, y, width, height)
    sheet.text(f"{layer}.pin", name, x, y)


def draw_driver(layout):
    spread = half_spread()
    half_cell = layout.create_cell("kd_clkdrv_half")
    half, half_edge = draw_half(Sheet(layout, half_cell), spread)
    ck_cell = layout.create_cell("kd_clkdrv_receiver_ck")
    receiver_ck, ck_edge = draw_receiver(Sheet(layout, ck_cell), RECEIVER_CK, 1.0)
    ckb_cell = layout.create_cell("kd_clkdrv_receiver_ckb")
    receiver_ckb, ckb_edge = draw_receiver(Sheet(layout, ckb_cell), RECEIVER_CKB, ck_edge)

    # Place the block so that the LSB outputs drop inside their window
    half_x = ckb_edge + 0.6
    left = LSB_OUTPUT_X - half_x - half["l2"]["out"]
    right = left + half_x + half_edge + 0.6
    receiver = Frame(left, BOTTOM_Y)
    driver = Frame(left + half_x, BOTTOM_Y)
    top = layout.create_cell("kd_clkdrv")
    sheet = Sheet(layout, top)
    receiver.place(top, ck_cell, ["ck"])
    receiver.place(top, ckb_cell, ["ckb"])
    driver.place(top, half_cell)

    # Draw rails, well and ties across the block
    vssd_ys = (BOTTOM_Y, BOTTOM_Y + 2 * AXIS)
    vddd_y = BOTTOM_Y + AXIS
    for y in vssd_ys:
        sheet.rect("m1", left, y - RAIL / 2, right, y + RAIL / 2)
    sheet.rect("m1", left, vddd_y - 0.5, right, vddd_y + 0.5)
    sheet.rect("nwell", left, BOTTOM_Y + P_BOTTOM - 0.4, right, BOTTOM_Y + 2 * AXIS - P_BOTTOM + 0.4)
    x = left + 1.5
    while x < right - 1.5:
        for y in vssd_ys:
            sheet.tap("ptap1", x - 0.39, y - 0.39, 0.78, 0.78)
        sheet.tap("ntap1", x - 0.5, vddd_y - 0.5, 1.0, 1.0)
        x += TIE_PITCH

    # Join the two vssd rails at both ends of the block
    for x in (left + 0.4, right - 0.4):
        sheet.vline("m3", x, vssd_ys[0], vssd_ys[1])
        for y in vssd_ys:
            sheet.stack(x, y, 1, 3)

    # Bring the clock in on Metal1 from the left edge
    clk_x, clk_y = receiver.x + receiver_ck["r1"]["pad"], receiver.ck(CHANNEL[2])
    sheet.hline("m1", left + 0.2, clk_x, clk_y, 0.3)
    pin(sheet, "m1", "clk", left + 0.3, clk_y, 0.3, 0.3)

    # Route clkt to xr3 and the ckb NOR, and clkb to the ck NOR
    nor_x = driver.x + half["na"]["pad"]
    x = receiver.x + receiver_ck["r2"]["out"]
    sheet.via(3, x, receiver.ck(CHANNEL[3]), ALONG, SQUARE)
    sheet.vline("m4", x, receiver.ck(CHANNEL[3]), receiver.ckb(CHANNEL[2]))
    sheet.stack(x, receiver.ckb(CHANNEL[2]), 2, 4)
    sheet.hline("m2", x, nor_x, receiver.ckb(CHANNEL[2]), 0.3)
    sheet.via(1, receiver.x + receiver_ckb["r3"]["pad"], receiver.ckb(CHANNEL[2]), SQUARE, None)
    x = receiver.x + receiver_ckb["r3"]["out"]
    sheet.via(3, x, receiver.ckb(CHANNEL[3]), ALONG, SQUARE)
    sheet.vline("m4", x, receiver.ckb(CHANNEL[3]), receiver.ck(CHANNEL[2]))
    sheet.stack(x, receiver.ck(CHANNEL[2]), 2, 4)
    sheet.hline("m2", x, nor_x, receiver.ck(CHANNEL[2]), 0.3)

    # Cross the delayed clocks to the other side's NOR on Metal4. Each path takes one short
    # and one long run, so ckd and ckbd carry nearly the same wire.
    out = driver.x + half["d2"]["out"]
    gate = driver.x + half["nb"]["pad"]
    up_x, down_x = out - 0.7, gate - 0.7
    low3, low2 = driver.ckb(CHANNEL[3]), driver.ckb(CHANNEL[2])
    high3, high2 = driver.ck(CHANNEL[3]), driver.ck(CHANNEL[2])
    sheet.via(3, out, low3, ALONG, SQUARE)
    sheet.hline("m4", out, up_x, low3)
    sheet.vline("m4", up_x, low3, high3)
    sheet.hline("m4", up_x, gate, high3)
    sheet.stack(gate, high3, 1, 4)
    sheet.via(3, out, high2, ALONG, SQUARE)
    sheet.hline("m4", out, down_x, high2)
    sheet.vline("m4", down_x, high2, low2)
    sheet.hline("m4", down_x, gate, low2)
    sheet.vline("m4", gate, low2, low3)
    sheet.stack(gate, low3, 1, 4)

    # Drop each branch output on TopMetal1 to a Metal5 pad on its spine
    landings = {}
    for branch, key in (("s", "s2"), ("l", "l2"), ("m", "m2")):
        x = driver.x + half[key]["out"]
        sides = ((f"ck{branch}", driver.ck, TRUE_SPINE_Y), (f"ck{branch}b", driver.ckb, COMPLEMENT_SPINE_Y))
        for name, frame_y, spine_y in sides:
            y = frame_y(STACK_Y)
            drop = x + DROPS[name]
            sheet.hline("m5", x, drop, y, 0.5)
            top_via(sheet, drop, y)
            run_y, land = spine_y, drop
            if name in RUNS:
                run_y, land = RUNS[name]
            elif name in TRIMS:
                run_y, land = TRIMS[name][0], drop + TRIMS[name][1]
            tm1(sheet, [(drop, y), (drop, run_y), (land, run_y), (land, spine_y)])
            top_via(sheet, land, spine_y)
            pin(sheet, "m5", name, land, spine_y, 1.0, 1.0)
            landings[name] = land

    # Label the supplies at the left end of the rails
    pin(sheet, "m1", "vddd", left + 1.0, vddd_y, 1.0, 0.8)
    pin(sheet, "m1", "vssd", left + 1.0, vssd_ys[0], 1.0, 0.6)
    return top, landings


def check_floorplan(top, landings):
    """Refuse a drawing whose landings leave their windows or whose block reaches the row."""
    for name, x in landings.items():
        low, high = WINDOWS[name[2]]
        if not low <= x - TM1_WIDTH / 2 < x + TM1_WIDTH / 2 <= high:
            sys.exit(f"{OWNER}: the {name} landing at x = {x:.2f} um leaves its window {low:g}..{high:g} um")

    # Only the landing wires and pads (Metal5, TopVia1, TopMetal1) may reach below the floor
    layout = top.layout()
    lowest = min(top.dbbox_per_layer(index).bottom for index in layout.layer_indexes()
                 if layout.get_info(index).layer not in (67, 125, 126) and not top.dbbox_per_layer(index).empty())
    if lowest < FLOOR_Y:
        sys.exit(f"{OWNER}: the block reaches down to y = {lowest:.2f} um, below {FLOOR_Y} um")


def main():
    target = sys.argv[1] if len(sys.argv) > 1 else "build/layout/kd_clkdrv.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    print("kd_clkdrv: drawing the receiver, both sides and the branch landings")
    top, landings = draw_driver(layout)
    check_floorplan(top, landings)
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    layout.write(target)
    box = top.dbbox()
    print(f"kd_clkdrv: {len(DEVICES)} devices, {box.width():.1f} x {box.height():.1f} um from "
          f"({box.left:.1f}, {box.bottom:.1f}) um, written to {target}")


if __name__ == "__main__":
    main()
