import os

import pya

gds = "build/gds/dial_inpair.gds"
png = "doc/dial_inpair.png"

if not os.path.isfile(gds):
    raise SystemExit(f"{gds} is missing; run make layout first")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()

# kit layers worth seeing, colour by purpose
layers = {
    (64, 20): ("nwell", 0x9090FF, 1),
    (65, 20): ("diffusion", 0x00C000, 0),
    (66, 20): ("poly", 0xFF0000, 0),
    (67, 20): ("li1", 0xA0A0A0, 0),
    (68, 20): ("met1", 0x4060FF, 0),
    (69, 20): ("met2", 0xFF60FF, 0),
    (70, 20): ("met3", 0x00C0C0, 0),
    (89, 44): ("capm", 0xFFA000, 0),
    (71, 20): ("met4", 0x8040C0, 1),
}
view.clear_layers()
for (layer, datatype), (name, colour, hollow) in layers.items():
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 1 if hollow else 5
    view.insert_layer(view.end_layers(), props)

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image_with_options(png, 400, 1100, 0, 0, 0, pya.DBox(), False)
print(f"generated {png} from {gds}")
