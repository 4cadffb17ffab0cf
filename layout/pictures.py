# Pictures of the drawn core
import os
import sys

import klayout.db as db
import klayout.lay as lay

# layers drawn, lowest first, with fill colour and stipple
STYLE = [
    ((64, 18), 0x8080ff, 1), ((64, 20), 0x9090c0, 1), ((65, 20), 0x00c000, 0), ((65, 44), 0x00a0a0, 0),
    ((66, 20), 0xff0000, 0), ((86, 20), 0xffa0a0, 1), ((67, 20), 0xc080ff, 0), ((68, 20), 0x4060ff, 0),
    ((69, 20), 0xff60ff, 0), ((70, 20), 0x00c0c0, 0), ((89, 44), 0xffc000, 1), ((71, 20), 0xa0a000, 1),
]


def picture(gds, png, width=1400, style=STYLE, margin=2.0):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.clear_layers()
    for (layer, datatype), colour, stipple in style:
        props = lay.LayerPropertiesNode()
        props.source = "%d/%d" % (layer, datatype)
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = view.cellview(0).cell.dbbox().enlarged(margin, margin)
    height = int(width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(png, width, height)


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    for cell in ("rectifier", "limiter"):
        gds = os.path.join(folder, cell + ".gds")
        if not os.path.exists(gds):
            print("pictures: no %s, skipped" % gds)
            continue
        png = os.path.join("doc", "layout_%s.png" % cell)
        picture(gds, png)
        print("pictures: wrote %s (%d kB)" % (png, os.path.getsize(png) // 1024))


if __name__ == "__main__":
    main()
