from pathlib import Path

import klayout.db as db

from layout import kit, layers


def new_layout():
    layout = db.Layout()
    layout.dbu = kit.DBU
    for info in layers.ALL:
        layout.layer(info)
    return layout


def check_grid(box, what="shape"):
    for value in (box.left, box.bottom, box.right, box.top):
        if value % kit.GRID:
            raise ValueError(f"{what} {box} is off the {kit.GRID} nm grid")


def rectangle(cell, info, box):
    """Draw box (nm) on a layer and return it."""
    box = db.Box(box)
    check_grid(box, f"{info.name} rectangle")
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise ValueError(f"{info.name} rectangle {box} has no area")
    cell.shapes(cell.layout().layer(info)).insert(box)
    return box


def fit(low, high, size, space):
    """Lower edges of the most cuts of a size that fit in [low, high], centred on the grid."""
    if high - low < size:
        return []
    count = (high - low + space) // (size + space)
    used = count * size + (count - 1) * space
    start = low + kit.snap_down((high - low - used) // 2)
    return [start + index * (size + space) for index in range(count)]


def cut_grid(cut, box):
    """Column and row lower edges of the array that cut puts in box."""
    margin = max(cut.below_enclosure, cut.above_enclosure)
    inner = (box.left + margin, box.bottom + margin, box.right - margin, box.top - margin)
    columns = fit(inner[0], inner[2], cut.size, cut.space)
    rows = fit(inner[1], inner[3], cut.size, cut.space)
    if len(columns) > cut.array_limit and len(rows) > cut.array_limit and cut.array_space > cut.space:
        # a large array needs the wider space in one direction; take the one that keeps more cuts
        wide_rows = fit(inner[1], inner[3], cut.size, cut.array_space)
        wide_columns = fit(inner[0], inner[2], cut.size, cut.array_space)
        if len(columns) * len(wide_rows) >= len(wide_columns) * len(rows):
            rows = wide_rows
        else:
            columns = wide_columns
    return columns, rows


def via_array(cell, cut_name, box, metals=True):
    """Fill box (nm) with cuts of one kind and return the cut boxes.

    box is the area that both conductors share. With metals set, the metal
    below (except for Cont, whose Activ or GatPoly is the caller's) and the
    metal above are drawn over box too.
    """
    cut = kit.CUTS[cut_name]
    box = db.Box(box)
    check_grid(box, f"{cut_name} array area")
    columns, rows = cut_grid(cut, box)
    if not columns or not rows:
        raise ValueError(f"{box} is too small for one {cut_name}")
    cuts = [db.Box(x, y, x + cut.size, y + cut.size) for y in rows for x in columns]
    index = cell.layout().layer(cut.cut)
    for item in cuts:
        cell.shapes(index).insert(item)
    if metals:
        if cut.below is not None:
            rectangle(cell, cut.below, box)
        rectangle(cell, cut.above, box)
    return cuts


def via_stack(cell, box, top, bottom="Metal1"):
    """Metal and via arrays on box from the bottom metal up to the top one; returns cuts per via layer."""
    if bottom not in kit.STACK or top not in kit.STACK:
        raise ValueError(f"unknown metal in stack {bottom} to {top}")
    low, high = kit.STACK.index(bottom), kit.STACK.index(top)
    if high <= low:
        raise ValueError(f"{top} is not above {bottom}")
    result = {}
    for lower, upper in zip(kit.STACK[low:high], kit.STACK[low + 1 : high + 1]):
        cut = kit.cut_between(lower, upper)
        result[cut.name] = via_array(cell, cut.name, box)
    return result


def label(cell, metal, box, net):
    """Mark box on a metal as port net: a pin shape and the net name on the metal's text layer."""
    _, pin_layer, text_layer = layers.METALS[metal]
    rectangle(cell, pin_layer, box)
    centre = db.Box(box).center()
    centre = db.Point(kit.snap_down(centre.x), kit.snap_down(centre.y))
    cell.shapes(cell.layout().layer(text_layer)).insert(db.Text(net, db.Trans(centre)))
    return db.Box(box)


def pin(cell, metal, box, net):
    """A port net on a metal: the metal on box, its pin shape and its label."""
    rectangle(cell, layers.METALS[metal][0], box)
    return label(cell, metal, box, net)


def region(cell, info):
    """Merged shapes of a layer in cell and below it."""
    result = db.Region(cell.begin_shapes_rec(cell.layout().layer(info)))
    result.merge()
    return result


def write_gds(layout, path, cell=None):
    """Write GDS without timestamps or context records, so that equal layouts give equal files."""
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.gds2_libname = "rift"
    options.write_context_info = False
    if cell is not None:
        options.select_cell(cell.cell_index())
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path), options)
    return Path(path)
