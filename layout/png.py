import math
import os
import sys

# renders doc/CELL.png from build/gds/CELL.gds; klayout -zz -rd cell=CELL -r layout/png.py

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


def scale_length(width_um):
    """The longest of 1, 2 and 5 times a power of ten that fits in a quarter of the width."""
    if not width_um > 0:
        raise ValueError(f"width {width_um!r} um, expected a positive width")
    quarter = width_um / 4
    decade = 10 ** math.floor(math.log10(quarter))
    return max(step * decade for step in (1, 2, 5) if step * decade <= quarter)


def main(cell):
    import pya

    if not cell:
        print("give the cell: klayout -zz -rd cell=CELL -r layout/png.py", file=sys.stderr)
        sys.exit(1)
    gds = f"build/gds/{cell}.gds"
    png = f"doc/{cell}.png"

    # klayout ends with status 0 and prints nothing for SystemExit with a message
    if not os.path.isfile(gds):
        print(f"{gds} is missing, run make layout first", file=sys.stderr)
        sys.exit(1)

    view = pya.LayoutView()
    view.load_layout(gds, 0)
    view.max_hier()

    view.clear_layers()
    for (layer, datatype), (name, colour, hollow) in layers.items():
        props = pya.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1 if hollow else 5
        view.insert_layer(view.end_layers(), props)

    # scale bar under the cell, with room kept for it below the drawing
    box = view.cellview(0).cell.dbbox()
    length = scale_length(box.width())
    gap = 0.04 * box.height()
    bar = pya.Annotation()
    bar.p1 = pya.DPoint(box.left, box.bottom - gap)
    bar.p2 = pya.DPoint(box.left + length, box.bottom - gap)
    bar.fmt = f"{length:g} um"
    bar.style = pya.Annotation.StyleRuler
    view.insert_annotation(bar)

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("ruler-color", "#000000")
    frame = pya.DBox(box.left, box.bottom - 3 * gap, box.right, box.top).enlarged(0.02 * box.width(), 0)
    view.zoom_box(frame)
    # the longer side 1100 pixels, the shorter one at least 300
    scale = 1100 / max(frame.width(), frame.height())
    width, height = (max(300, round(side * scale)) for side in (frame.width(), frame.height()))
    view.save_image_with_options(png, width, height, 0, 0, 0, pya.DBox(), False)
    print(f"generated {png} from {gds} with a {length:g} um scale bar")


if __name__ == "__main__":
    # klayout's -rd cell=CELL defines the global cell
    main(globals().get("cell", ""))
