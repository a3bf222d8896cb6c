# Layout picture

import os
import sys

import klayout.db as db
import klayout.lay as lay

PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
HIDDEN = {"TEXT", "HeatTrans", "Substrate", "nBuLay"}


def main():
    if len(sys.argv) not in (5, 9):
        sys.exit("usage: picture.py LAYOUT.gds PICTURE.png WIDTH HEIGHT [LEFT BOTTOM RIGHT TOP]")
    source, target = sys.argv[1], sys.argv[2]
    width, height = int(sys.argv[3]), int(sys.argv[4])
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source, True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()

    # Hide marker layers that only clutter the picture
    for layer in view.each_layer():
        if layer.source_name in HIDDEN or layer.name.split(".")[0] in HIDDEN:
            layer.visible = False
    if len(sys.argv) == 9:
        view.zoom_box(db.DBox(*(float(value) for value in sys.argv[5:9])))
    else:
        view.zoom_fit()

    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    view.save_image(target, width, height)
    print(f"picture: {source} drawn to {target}, {os.path.getsize(target) // 1024} kB")


if __name__ == "__main__":
    main()
