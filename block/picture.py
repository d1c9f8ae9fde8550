"""Picture of a routed block through KLayout's layout view."""

import argparse
import sys
from pathlib import Path

import klayout.lay as lay

# layer, colour and fill of each drawn layer, from the bottom up
LAYERS = (
    ("Activ", "1/0", 0x00C000, 5),
    ("Metal1", "8/0", 0x2060FF, 5),
    ("Metal2", "10/0", 0xD02020, 5),
    ("Metal3", "30/0", 0x10A010, 5),
    ("Metal4", "50/0", 0xA020C0, 5),
    ("Metal5", "67/0", 0xB09000, 5),
    ("TopMetal1", "126/0", 0x00A0A0, 9),
    ("TopMetal2", "134/0", 0xFF8000, 9),
    ("cell outlines", "189/4", 0x000000, 1),
)
WIDTH = 1600
HEIGHT = 1000


def render(gds, output):
    view = lay.LayoutView()
    view.load_layout(str(gds), False)
    view.max_hier()
    view.clear_layers()
    for name, source, colour, pattern in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.name = name
        properties.source = f"{source}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = pattern
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(str(output), WIDTH, HEIGHT)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args(argv)
    if not Path(arguments.gds).is_file():
        print(f"picture: {arguments.gds}: no such GDS", file=sys.stderr)
        return 1
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    render(arguments.gds, arguments.output)
    print(f"picture: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
