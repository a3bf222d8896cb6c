# Low slice layout

import os
import sys

import kd_msb_slice as msb
from kd_msb_slice import db, dbu, Sheet

# Cells left to right: the binary cells on the LSB clock branch next to the MSB slice,
# then the middle cells on their own branch
ORDER = [(22, "kd_sw_lsb"), (23, "kd_sw_lsb2"), (24, "kd_sw_lsb1")] + [(k, "kd_sw_mid") for k in range(7, 22)]
BINARY = 3
SPINE_GAP = 0.3
LATCH = msb.read_latch("kd_lds_light")


def read_switch(subcircuit):
    """Switch pair, reservoir, and any feedthrough trim and gate-load dummy of one switch cell."""
    file_name = f"{subcircuit}.sp"
    devices = msb.read_subcircuit(file_name, subcircuit)
    drawn, mirrors = ["ma", "cn"], {"ma": "mb"}
    for device, twin in (("fa", "fb"), ("da", "db")):
        if device in devices:
            drawn, mirrors = drawn + [device], {**mirrors, device: twin}
    msb.check_instances(file_name, devices, drawn, mirrors)
    if any(devices[name][0] != "pmos" for name in mirrors) or devices["cn"][0] != "cmim":
        sys.exit(f"kd_low_slice: {file_name}: {', '.join('x' + name for name in mirrors)} must be PMOS "
                 f"and xcn a MIM capacitor")
    return devices["ma"], devices["cn"][1:3], devices.get("fa"), devices.get("da")


def draw_slice(layout):
    cells = {}
    for subcircuit in dict.fromkeys(name for _, name in ORDER):
        cell, pitch, half, master = msb.draw_cell(layout, subcircuit, read_switch(subcircuit), spine=False,
                                                  latch=LATCH)
        cells[subcircuit] = (cell, pitch, half, master)
    pitches = {pitch for _, pitch, _, _ in cells.values()}
    if len(pitches) != 1:
        sys.exit(f"kd_low_slice: the switch cells come out at different pitches {sorted(pitches)}")
    pitch = pitches.pop()

    # Place the cells
    top = layout.create_cell("kd_low_slice")
    sheet = Sheet(layout, top)
    for slot, (_, subcircuit) in enumerate(ORDER):
        top.insert(db.CellInstArray(cells[subcircuit][0].cell_index(), db.Trans(dbu((slot + 0.5) * pitch), 0)))

    # Draw the two clock spines, apart at the segment boundary and clear of both slice ends
    split = BINARY * pitch
    width = len(ORDER) * pitch
    spines = {"ckl": (SPINE_GAP, split - SPINE_GAP), "ckm": (split + SPINE_GAP, width - SPINE_GAP)}
    for left, right in spines.values():
        sheet.rect("m5", left, msb.CKB_Y - 0.5, right, msb.CKB_Y + 0.5)
        sheet.rect("m5", left, msb.CK_Y - 0.5, right, msb.CK_Y + 0.5)

    # Port and probe labels
    for slot, (k, subcircuit) in enumerate(ORDER):
        _, _, half, master = cells[subcircuit]
        msb.label_cell(sheet, k, (slot + 0.5) * pitch, half, master)
    for name, (left, right) in spines.items():
        centre = (left + right) / 2
        msb.pin(sheet, "m5", name, centre, msb.CK_Y, 1.0, 0.9)
        msb.pin(sheet, "m5", f"{name}b", centre, msb.CKB_Y, 1.0, 0.9)
    msb.label_rails(sheet)
    return top, pitch


def main():
    target = sys.argv[1] if len(sys.argv) > 1 else "build/layout/kd_low_slice.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    print("kd_low_slice: drawing the middle and binary cells")
    top, pitch = draw_slice(layout)
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    layout.write(target)
    box = top.dbbox()
    print(f"kd_low_slice: {len(ORDER)} cells at {pitch:.1f} um pitch, {box.width():.1f} x {box.height():.1f} um, "
          f"written to {target}")


if __name__ == "__main__":
    main()
