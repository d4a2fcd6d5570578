#!/usr/bin/env python3
"""Render the sa_core GDS to a small PNG (docs/sa_core_layout.png). Generated image; the GDS
comes from layout/sa_core_layout.py. Usage: sa_core_png.py IN.gds OUT.png [WIDTH]"""
import sys

import klayout.lay as lay

COLORS = {  # layer/datatype: (fill colour, dither pattern)
    (64, 20): (0xc8c8ff, 1), (65, 20): (0x00c000, 0), (65, 44): (0x006000, 0),
    (66, 20): (0xff0000, 0), (67, 20): (0xffa0ff, 5), (68, 20): (0x4040ff, 5),
    (69, 20): (0xff8000, 9), (70, 20): (0x00c0c0, 13), (71, 20): (0x808000, 17),
    (89, 44): (0x404040, 2), (66, 44): (0x000000, 0), (67, 44): (0x000000, 0),
    (68, 44): (0x000000, 0), (69, 44): (0x000000, 0), (70, 44): (0x000000, 0),
}


def main(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config('background-color', '#ffffff')
    view.set_config('grid-visible', 'false')
    view.load_layout(gds, True)
    ly = view.cellview(0).layout()
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        key = (info.layer, info.datatype)
        if key not in COLORS:
            continue
        col, dither = COLORS[key]
        p = lay.LayerProperties()
        p.source = '%d/%d@1' % key
        p.fill_color = col
        p.frame_color = col
        p.dither_pattern = dither
        view.insert_layer(view.end_layers(), p)
    view.max_hier()
    view.zoom_fit()
    bb = view.cellview(0).cell.dbbox()
    height = int(width * bb.height() / bb.width())
    view.save_image(png, width, height)


if __name__ == '__main__':
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 500)
