"""Write a routed block's GDS from its DEF and the GDS of its cells."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

from block.views import ViewError, read_gds



class StreamError(Exception):
    pass


def platform():
    """The ihp-sg13g2 platform of OpenROAD-flow-scripts, which holds the kit's DEF layer map."""
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise StreamError("FLOW_HOME is not set, so the ihp-sg13g2 platform of OpenROAD-flow-scripts can't be found")
    folder = Path(home) / "platforms" / "ihp-sg13g2"
    for name in ("sg13g2.lyt", "sg13g2.map", "lef/sg13g2_tech.lef"):
        if not (folder / name).is_file():
            raise StreamError(f"{folder / name}: missing from the platform")
    return folder


def read_options(lefs):
    """The DEF reader set up as the kit's KLayout technology of OpenROAD-flow-scripts sets it up."""
    folder = platform()
    technology = db.Technology()
    technology.load(str(folder / "sg13g2.lyt"))
    options = technology.load_layout_options
    options.lefdef_config.map_file = str(folder / "sg13g2.map")
    options.lefdef_config.lef_files = [str(folder / "lef" / "sg13g2_tech.lef")] + [str(Path(lef).resolve()) for lef in lefs]
    options.lefdef_config.read_lef_with_def = False
    return options


def read_cells(paths):
    """Each cell's layout, refusing two cells whose subcells share a name but not their shapes."""
    layouts = {}
    for path in paths:
        try:
            layout, top = read_gds(path)
        except ViewError as error:
            raise StreamError(str(error)) from None
        layouts[top.name] = (path, layout)

    seen = {}
    for name, (path, layout) in layouts.items():
        for cell in layout.each_cell():
            if cell.name == name:
                continue
            if cell.name in seen:
                first_path, first_layout = seen[cell.name]
                if not db.LayoutDiff().compare(first_layout.cell(cell.name), cell):
                    raise StreamError(f"{first_path} and {path} both hold a subcell {cell.name}, with different shapes")
            else:
                seen[cell.name] = (path, layout)
    return layouts


def merge(definition, lefs, cells, top):
    if not Path(definition).is_file():
        raise StreamError(f"{definition}: no such DEF")
    layout = db.Layout()
    try:
        layout.read(str(definition), read_options(lefs))
    except RuntimeError as error:
        raise StreamError(f"{definition}: not a readable DEF ({error})") from None
    if not layout.has_cell(top):
        raise StreamError(f"{definition}: defines no design {top}")

    # the abstracts that the DEF reader made from the LEF give way to the cells' layouts
    libraries = read_cells(cells)
    used = {layout.cell(index).name for index in layout.cell(top).called_cells()}
    missing = sorted(name for name in used if not name.startswith("VIA") and name not in libraries)
    if missing:
        raise StreamError(f"{definition}: instances of {', '.join(missing)}, whose GDS was not given")

    # shared subcells are read once; read_cells has proved them equal
    merged = db.Layout()
    merged.dbu = layout.dbu
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.OverwriteCell
    for name, (path, _library) in libraries.items():
        if name in used:
            merged.read(str(path), options)
    block = merged.create_cell(top)

    # the block's own shapes and vias, and its instances of the cells
    source = layout.cell(top)
    for layer in layout.layer_indexes():
        block.shapes(merged.layer(layout.get_info(layer))).insert(source.shapes(layer))
    vias = {}
    for instance in source.each_inst():
        name = layout.cell(instance.cell_index).name
        array = instance.cell_inst.dup()
        if name in libraries:
            array.cell_index = merged.cell(name).cell_index()
        else:
            if name not in vias:
                via = merged.create_cell(name)
                via.copy_tree(layout.cell(instance.cell_index))
                vias[name] = via.cell_index()
            array.cell_index = vias[name]
        block.insert(array)
    return merged


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("definition", help="the routed block's DEF")
    parser.add_argument("--top", required=True)
    parser.add_argument("--lef", nargs="+", required=True, help="the cells' and the site's LEF")
    parser.add_argument("--cells", nargs="+", required=True, help="the cells' GDS")
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args(argv)
    try:
        layout = merge(arguments.definition, arguments.lef, arguments.cells, arguments.top)
    except StreamError as error:
        print(f"stream: {error}", file=sys.stderr)
        return 1
    layout.write(arguments.output)
    print(f"stream: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
