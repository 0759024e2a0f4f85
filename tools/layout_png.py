# Picture of the drawn core for the documents
#
#   klayout -zz -r tools/layout_png.py -rd gds=build/layout/filter_core.gds -rd png=doc/plots/filter_core_layout.png

import klayout.lay as lay

# layers shown, with their colours: active, poly, metals 1 to 5, MIM, top metals
SHOWN = {
    (1, 0): 0x00cc00, (5, 0): 0xcc0000, (8, 0): 0x0000cc, (10, 0): 0xcc00cc, (30, 0): 0x00aaaa,
    (50, 0): 0xaaaa00, (67, 0): 0x888888, (36, 0): 0x884400, (126, 0): 0xffaa00, (134, 0): 0x444444,
    (31, 0): 0x99ccff,
}

view = lay.LayoutView()
view.load_layout(gds, False)
view.max_hier()
for (layer, datatype), colour in SHOWN.items():
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 1
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image(png, 1200, 700)
