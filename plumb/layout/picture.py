# Placement picture of the array

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

from .checks import InputError, read_array

# one colour for each bottom-plate net, top bit first
COLOURS = ["#1f4e79", "#2e75b6", "#9dc3e6", "#548235", "#a9d18e", "#bf9000", "#ffd966", "#c55a11",
           "#f4b183", "#7030a0", "#ff0000", "#000000"]
DUMMY = "#d9d9d9"


def picture(gds, cell, output, pixels=640):
    """A PNG of the units coloured by the net of their bottom plate, dummies in grey."""
    array = read_array(gds, cell)
    nets = sorted({unit.bottom for unit in array.units if unit.top == "TOP"},
                  key=lambda net: (net == "VSS", -int(net[1:]) if net[1:].isdigit() else 0))
    layout = db.Layout()
    layout.dbu = array.dbu
    top = layout.create_cell(cell)

    # draw each unit on the layer of its net
    layers = {net: layout.layer(index + 1, 0) for index, net in enumerate(nets)}
    layers["dummy"] = layout.layer(100, 0)
    for unit in array.units:
        key = unit.bottom if unit.top == "TOP" else "dummy"
        top.shapes(layers[key]).insert(unit.box)

    # colour the layers and save the view
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.create_layout(False)
    view.active_cellview().layout().assign(layout)
    view.active_cellview().cell_name = cell
    for number, (net, layer) in enumerate(layers.items()):
        properties = lay.LayerProperties()
        properties.source = f"{layout.get_info(layer).layer}/0@{index + 1}"
        colour = DUMMY if net == "dummy" else COLOURS[number % len(COLOURS)]
        properties.fill_color = properties.frame_color = int(colour[1:], 16)
        properties.dither_pattern = 0
        properties.name = "dummy" if net == "dummy" else ("terminating unit" if net == "VSS" else net)
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(output, pixels, pixels)
    return [(layer_name, COLOURS[number % len(COLOURS)] if layer_name != "dummy" else DUMMY)
            for number, layer_name in enumerate(layers)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plumb.layout.picture",
                                     description="PNG of the array's units coloured by bit")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        legend = picture(args.gds, args.cell, args.output)
    except InputError as error:
        print(f"picture: {error}", file=sys.stderr)
        return 2
    for net, colour in legend:
        print(f"picture: {net} in {colour}")
    print(f"picture: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
