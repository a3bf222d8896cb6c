# Substrate tie reach

import math
import sys

import klayout.db as db

REACH = 20.0          # LU.b, um from any part of N+ active outside the NWell to a substrate tie
SIDES = 64            # polygon inside the reach's circle, short of it by 0.12 % at most

ACTIV, PSD, NSD_BLOCK, NWELL = (1, 0), (14, 0), (7, 21), (31, 0)


def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def far_parts(layout, top):
    """N+ active outside the NWell, and its parts beyond REACH of every substrate tie, in um."""
    activ = flat(layout, top, ACTIV)
    psd = flat(layout, top, PSD)
    nwell = flat(layout, top, NWELL)
    n_active = activ - psd - flat(layout, top, NSD_BLOCK) - nwell
    ties = (activ & psd) - nwell

    # Grow the ties by the reach, which must cover every part of N+ active
    radius = REACH / layout.dbu
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / SIDES)),
                                  round(radius * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)])
    reach = ties.minkowski_sum(circle).merged()
    far = [polygon.bbox().to_dtype(layout.dbu) for polygon in (n_active - reach).merged().each()]
    return n_active.merged().count(), far


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: latchup.py LAYOUT.gds")
    layout = db.Layout()
    layout.read(sys.argv[1])
    top = layout.top_cell()
    found, parts = far_parts(layout, top)
    if not found:
        sys.exit(f"latchup: {top.name}: no N+ active outside the NWell, so nothing was measured")
    if parts:
        places = ", ".join(f"({box.center().x:.3f}, {box.center().y:.3f})" for box in parts[:3])
        more = f" and {len(parts) - 3} more" if len(parts) > 3 else ""
        counted = "1 part" if len(parts) == 1 else f"{len(parts)} parts"
        sys.exit(f"latchup: {top.name}: {counted} of N+ active outside the NWell beyond {REACH:g} um "
                 f"of a substrate tie, at {places}{more}")
    print(f"latchup: {top.name}: every part of {found} N+ active areas outside the NWell lies within "
          f"{REACH:g} um of a substrate tie")


if __name__ == "__main__":
    main()
