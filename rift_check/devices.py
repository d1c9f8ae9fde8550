import klayout.db as db

HBT = "npn13G2"
RESISTORS = ("rppd", "rsil")
KINDS = (HBT,) + RESISTORS

# directions of a device, as quarter turns from "up" (+y)
UP, LEFT, DOWN, RIGHT = range(4)
DIRECTIONS = {UP: db.Vector(0, 1), LEFT: db.Vector(-1, 0), DOWN: db.Vector(0, -1), RIGHT: db.Vector(1, 0)}

# device geometry travels with each device as parameters that the comparison
# ignores; so do the sizes, which are secondary parameters, so that devices
# pair on topology alone and the decks see every size difference themselves
GEOMETRY = ("LEFT", "BOTTOM", "RIGHT", "TOP", "DIRECTION")


def _geometry_parameters(device_class):
    for name in GEOMETRY:
        device_class.add_parameter(db.DeviceParameterDefinition(name, f"{name.lower()} (nm)", 0.0, False))


def hbt_class():
    device_class = db.DeviceClass()
    device_class.name = HBT
    device_class.description = "SiGe HBT, kit pre-defined layout"
    for name, description in (("C", "collector"), ("B", "base"), ("E", "emitter")):
        device_class.add_terminal(db.DeviceTerminalDefinition(name, description))
    device_class.add_parameter(db.DeviceParameterDefinition("NX", "emitter count", 1.0, False))
    _geometry_parameters(device_class)
    return device_class


def resistor_class(name):
    device_class = db.DeviceClass()
    device_class.name = name
    device_class.description = f"{name} poly resistor"
    device_class.add_terminal(db.DeviceTerminalDefinition("A", "first head"))
    device_class.add_terminal(db.DeviceTerminalDefinition("B", "second head"))
    device_class.equivalent_terminal_id(1, 0)
    device_class.add_parameter(db.DeviceParameterDefinition("W", "body width (nm)", 0.0, False))
    device_class.add_parameter(db.DeviceParameterDefinition("L", "body length (nm)", 0.0, False))
    _geometry_parameters(device_class)
    return device_class


def device_classes():
    return {HBT: hbt_class(), **{name: resistor_class(name) for name in RESISTORS}}


def outline(device, dbu=0.001):
    """Outline of a device in the cell, in database units.

    The extractor sees each device in coordinates of its own, which the
    device's transformation carries back into the cell.
    """
    box = db.Box(*(round(device.parameter(name)) for name in GEOMETRY[:4]))
    return box.transformed(device.trans.to_itrans(dbu))


def direction(device):
    """Direction of a device in the cell, from the one found in the device's own frame."""
    own = DIRECTIONS[round(device.parameter("DIRECTION"))]
    placed = device.trans * db.DVector(own.x, own.y)
    return _facing(placed)


def _set_geometry(device, box, facing):
    for name, value in zip(GEOMETRY, (box.left, box.bottom, box.right, box.top, facing)):
        device.set_parameter(name, value)


def _facing(vector):
    """Quarter turns of the axis direction nearest to vector."""
    if abs(vector.x) > abs(vector.y):
        return RIGHT if vector.x > 0 else LEFT
    return UP if vector.y > 0 else DOWN


class HbtExtractor(db.GenericDeviceExtractor):
    """npn13G2 in the kit's pre-defined layout: one TRANS box with Nx emitter windows.

    Collector terminal is the collector Activ inside TRANS, base terminal the
    nSD block inside TRANS (under the base contact bar), and emitter terminal
    the emitter windows, which Metal1 contacts directly. The direction of a
    device is the one from its base to its collector, the axis about which the
    pre-defined layout is symmetric.
    """

    def __init__(self, emitter):
        self.emitter = sorted(emitter)
        self.name = HBT

    def setup(self):
        self.define_layer("TRANS", "device area")
        self.define_layer("C", "collector Activ")
        self.define_layer("B", "base under nSD block")
        self.define_layer("E", "emitter windows")
        self.register_device_class(hbt_class())

    def get_connectivity(self, layout, layer_indexes):
        connectivity = db.Connectivity()
        marker = layer_indexes[0]
        for index in layer_indexes[1:]:
            connectivity.connect(marker, index)
        return connectivity

    def extract_devices(self, geometry):
        trans, collector, base, emitter = geometry
        for polygon in trans.merged().each():
            area = db.Region(polygon)
            windows = emitter.interacting(area).merged()
            collectors = collector.interacting(area).merged()
            bases = base.interacting(area).merged()
            if not polygon.is_box():
                self.error("TRANS of an npn13G2 must be one rectangle", polygon)
                continue
            if windows.is_empty() or collectors.is_empty() or bases.is_empty():
                self.error("TRANS without emitter windows, collector Activ and base", polygon)
                continue
            sizes = {tuple(sorted((window.bbox().width(), window.bbox().height()))) for window in windows.each()}
            if sizes != {tuple(self.emitter)}:
                self.error(f"emitter windows of {sorted(sizes)} nm are not the npn13G2 emitter", polygon)
                continue

            device = self.create_device()
            device.set_parameter("NX", windows.count())
            facing = _facing(collectors.bbox().center() - bases.bbox().center())
            _set_geometry(device, polygon.bbox(), facing)
            for name, region, index in (("C", collectors, 1), ("B", bases, 2), ("E", windows, 3)):
                for shape in region.each():
                    self.define_terminal(device, self.device_class().terminal_id(name), index, shape)


class ResistorExtractor(db.GenericDeviceExtractor):
    """A straight poly resistor: a rectangular body with a GatPoly head on two opposite edges.

    W is the body's extent across the current and L its extent along it; the
    direction is that of the current, and the outline is the bbox of the
    EXTBlock shape over the body.
    """

    def __init__(self, name):
        self.name = name

    def setup(self):
        self.define_layer("R", "resistor body")
        self.define_layer("H", "GatPoly heads")
        self.define_layer("X", "EXTBlock")
        self.register_device_class(resistor_class(self.name))

    def get_connectivity(self, layout, layer_indexes):
        connectivity = db.Connectivity()
        body, heads, block = layer_indexes
        connectivity.connect(body, heads)
        connectivity.connect(body, block)
        return connectivity

    def extract_devices(self, geometry):
        body, heads, block = geometry
        for polygon in body.merged().each():
            area = db.Region(polygon)
            ends = heads.interacting(area).merged()
            if not polygon.is_box() or ends.count() != 2:
                self.error(f"{self.name} body must be one rectangle between two heads", polygon)
                continue
            box = polygon.bbox()
            first, second = sorted((end.bbox() for end in ends.each()), key=lambda end: (end.left, end.bottom))
            along_y = first.top <= box.bottom and second.bottom >= box.top
            along_x = first.right <= box.left and second.left >= box.right
            if along_y == along_x:
                self.error(f"{self.name} heads are not on opposite ends of the body", polygon)
                continue
            cover = block.interacting(area)
            if cover.is_empty():
                self.error(f"{self.name} body has no EXTBlock", polygon)
                continue

            device = self.create_device()
            width, length = (box.width(), box.height()) if along_y else (box.height(), box.width())
            device.set_parameter("W", width)
            device.set_parameter("L", length)
            _set_geometry(device, cover.bbox(), UP if along_y else RIGHT)
            for name, end in zip("AB", ends.each()):
                self.define_terminal(device, self.device_class().terminal_id(name), 1, end)
