# MSB slice layout picture

import os
import sys

import klayout.lay as lay

PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
HIDDEN = {"TEXT", "HeatTrans", "Substrate", "nBuLay"}


def save_picture(source, target, width, height, owner):
    """Picture of a GDS with the kit's layer colours, marker layers hidden."""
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
    view.zoom_fit()

    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    view.save_image(target, width, height)
    print(f"{owner}: picture written to {target}, {os.path.getsize(target) // 1024} kB")


def main():
    save_picture(sys.argv[1], sys.argv[2], 1400, 300, "kd_msb_slice")


if __name__ == "__main__":
    main()
