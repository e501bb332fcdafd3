"""Placement, wiring, pins and labels on klayout.db for one composite cell."""

from contextlib import contextmanager
from pathlib import Path

import klayout.db as kdb

from awatile import magic

DBU = 0.001

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvi": (75, 20),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "m1": (68, 20),
    "via1": (68, 44),
    "m2": (69, 20),
    "via2": (69, 44),
    "m3": (70, 20),
    "via3": (70, 44),
    "m4": (71, 20),
    "via4": (71, 44),
    "m5": (72, 20),
    "capm": (89, 44),
    "boundary": (235, 4),
    "marker": (246, 0),
}

LABEL_DATATYPE = 5
PIN_DATATYPE = 16

# via sizes and the metal pads drawn around them (enclosure 0.085 um on every side of via1 and via2,
# which meets the larger one-sided enclosure rules too)
VIAS = {
    "via1": {"size": 0.15, "below": ("m1", 0.085), "above": ("m2", 0.085)},
    "via2": {"size": 0.20, "below": ("m2", 0.085), "above": ("m3", 0.065)},
    "via3": {"size": 0.20, "below": ("m3", 0.09), "above": ("m4", 0.065)},
}

METAL_ORDER = ["m1", "m2", "m3", "m4", "m5"]
VIA_BETWEEN = {("m1", "m2"): "via1", ("m2", "m3"): "via2", ("m3", "m4"): "via3"}


def units(value):
    """A length in um as whole database units (nm)."""
    return int(round(value / DBU))


def snap(value, grid=0.005):
    """A length in um rounded to the nearest multiple of grid, 5 nm by default."""
    return round(round(value / grid) * grid, 6)


def bounding(boxes):
    """The bounding box of boxes given as (x1, y1, x2, y2)."""
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def to_box(x1, y1, x2, y2):
    """A klayout box from two corners in um, given in any order."""
    return kdb.Box(units(min(x1, x2)), units(min(y1, y2)), units(max(x1, x2)), units(max(y1, y2)))


class CellBuilder:
    """One composite cell and the kit device cells that it instantiates."""

    def __init__(self, name, kit=magic.DEFAULT_KIT, cache=None):
        self.layout = kdb.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(name)
        self.kit = kit
        self.cache = cache
        self.devices = {}

    @contextmanager
    def drawing(self, cell):
        """Draw into another cell of the same layout for the length of a with block."""
        saved = self.top
        self.top = cell
        try:
            yield cell
        finally:
            self.top = saved

    def layer(self, name, datatype=None):
        """The layer index of a drawing layer by name, on another datatype when one is given."""
        number, default = LAYERS[name]
        return self.layout.layer(number, default if datatype is None else datatype)

    def box(self, name, x1, y1, x2, y2):
        """A rectangle on a drawing layer, its corners in um."""
        self.top.shapes(self.layer(name)).insert(to_box(x1, y1, x2, y2))

    def pin(self, name, net, x1, y1, x2, y2):
        """A port of the cell: metal, the pin shape and the label at its centre, corners in um."""
        self.box(name, x1, y1, x2, y2)
        self.top.shapes(self.layer(name, PIN_DATATYPE)).insert(to_box(x1, y1, x2, y2))
        centre = kdb.Trans(units((x1 + x2) / 2), units((y1 + y2) / 2))
        self.top.shapes(self.layer(name, LABEL_DATATYPE)).insert(kdb.Text(net, centre))

    def via(self, kind, x, y):
        """A via of the kit's size centred on (x, y) in um, with its metal pads below and above."""
        rule = VIAS[kind]
        half = rule["size"] / 2
        self.box(kind, x - half, y - half, x + half, y + half)
        for layer, enclosure in (rule["below"], rule["above"]):
            self.box(layer, x - half - enclosure, y - half - enclosure, x + half + enclosure, y + half + enclosure)

    def via_stack(self, lower, upper, x, y):
        """Vias from metal lower up to metal upper, all centred on (x, y) in um."""
        start, stop = METAL_ORDER.index(lower), METAL_ORDER.index(upper)
        for index in range(start, stop):
            self.via(VIA_BETWEEN[(METAL_ORDER[index], METAL_ORDER[index + 1])], x, y)

    def device(self, device, params):
        """The kit device cell for these parameters (sizes in um), drawn by Magic and read once."""
        key = (device, tuple(sorted(params.items())))
        if key not in self.devices:
            path, name = magic.device_gds(device, params, kit=self.kit, cache=self.cache)
            source = kdb.Layout()
            source.read(str(path))
            source_cell = source.cell(name)
            if source_cell is None:
                raise magic.MagicError(f"{path} holds no cell named {name}")
            cell = self.layout.create_cell(name)
            cell.copy_tree(source_cell)
            self.devices[key] = cell
        return self.devices[key]

    def place(self, cell, x, y, rotation=0, mirror=False):
        """An instance of cell at (x, y) in um, mirrored about the x axis if asked, then turned by rotation degrees."""
        trans = kdb.Trans(rotation // 90, mirror, units(x), units(y))
        self.top.insert(kdb.CellInstArray(cell.cell_index(), trans))

    def shapes_of(self, cell, name):
        """Boxes of one layer in a device cell, in um."""
        boxes = []
        for shape in cell.shapes(self.layer(name)).each():
            box = shape.bbox()
            boxes.append((box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU))
        return boxes

    def write(self, path):
        """Write the cell as GDS without time stamps and return the path; the file is replaced only when complete."""
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        options = kdb.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        options.gds2_libname = self.top.name
        temporary = path.with_suffix(path.suffix + ".part")
        self.layout.write(str(temporary), options)
        temporary.replace(path)
        return path
