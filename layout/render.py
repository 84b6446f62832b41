"""Sampler layout picture."""

import sys

import klayout.lay as lay

LAYERS = {
    "Activ": (1, 0, "#00ff00"),
    "GatPoly": (5, 0, "#bf4026"),
    "NWell": (31, 0, "#268c6b"),
    "Metal1": (8, 0, "#39bfff"),
    "Metal2": (10, 0, "#ccccd9"),
    "Metal3": (30, 0, "#d80000"),
    "Metal4": (50, 0, "#93e837"),
    "Metal5": (67, 0, "#dcd146"),
    "MIM": (36, 0, "#268c6b"),
    "TopMetal1": (126, 0, "#ffe6bf"),
}


def main():
    gds, png = sys.argv[1], sys.argv[2]
    size = int(sys.argv[3]) if len(sys.argv) > 3 else 900
    print(f"rendering {gds} to {png}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for name, (layer, datatype, color) in LAYERS.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}"
        props.name = name
        props.fill_color = int(color[1:], 16)
        props.frame_color = int(color[1:], 16)
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    view.save_image(png, size, size)
    return 0


if __name__ == "__main__":
    sys.exit(main())
