# ============================================================================
# snapshot.py  PNG picture of a drawn GDS for the docs
# ============================================================================

import sys

import klayout.lay as lay

SHOWN = {
    (1, 0): "#40a040",     # Activ
    (5, 0): "#d04040",     # GatPoly
    (31, 0): "#c0c0ff",    # NWell
    (8, 0): "#4060ff",     # Metal1
    (10, 0): "#d0a000",    # Metal2
    (30, 0): "#00a0a0",    # Metal3
    (50, 0): "#80c000",    # Metal4
    (67, 0): "#a000a0",    # Metal5
    (36, 0): "#ff8000",    # MIM
    (126, 0): "#606060",   # TopMetal1
}


def snapshot(gds, png, width=900, height=700):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.clear_layers()
    for (layer, datatype), color in SHOWN.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = int(color[1:], 16)
        props.frame_color = int(color[1:], 16)
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: snapshot.py CELL.gds OUT.png")
    snapshot(sys.argv[1], sys.argv[2])
