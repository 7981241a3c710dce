from dataclasses import dataclass, field

# WIRING CAPACITANCE
# Per layer, to the substrate, from the kit's Magic technology file (defaultareacap in aF/um2 and
# defaultperimeter in aF/um). A wire of width w and length l over the substrate carries
#
#     C = l (w c_area + 2 c_fringe)
#
# and its coupling to a neighbour is left out, since every route here keeps a track of space.
AREA_AF_PER_UM2 = {"met2": 17.5, "met3": 12.37, "met4": 8.42}
FRINGE_AF_PER_UM = {"met2": 37.76, "met3": 40.99, "met4": 36.68}
WIDTH_UM = {"met2": 0.3, "met3": 0.3, "met4": 0.3}

# PLACEMENT, um
ARRAY_TO_DRIVERS = 10.0   # bit buses and the trim and sample lines of the array
ARRAY_TO_FRONT = 4.0      # the front end sits on the array's top edge, above its top-plate sheets
CELL_SPACE = 4.0
CHANNEL = 3.0             # route channel around the core, on the p side and along the top
TRACK = 1.0


class FloorplanError(ValueError):
    pass


def wire_capacitance_ff(layer, length_um):
    """C = l (w c_area + 2 c_fringe), in fF."""
    if layer not in AREA_AF_PER_UM2:
        raise FloorplanError(f"no wiring capacitance for {layer}")
    if length_um < 0:
        raise FloorplanError(f"a wire of {length_um} um")
    per_um = WIDTH_UM[layer] * AREA_AF_PER_UM2[layer] + 2 * FRINGE_AF_PER_UM[layer]
    return length_um * per_um * 1e-3


@dataclass
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def mirrored(self):
        return Box(-self.x1, self.y0, -self.x0, self.y1)


@dataclass
class Leaf:
    """A drawn cell as read from its GDS: its outline and the points of its labelled pins, in its own um."""
    outline: Box
    pins: dict
    sheets: dict = field(default_factory=dict)  # top-plate sheets of the array by net


@dataclass
class Placement:
    """Where a leaf lands in the core: shifted by (dx, dy), after a mirror about x = 0 when mirrored."""
    leaf: Leaf
    dx: float
    dy: float
    mirrored: bool = False

    def point(self, x, y):
        return (-x if self.mirrored else x) + self.dx, y + self.dy

    def pin(self, name):
        if name not in self.leaf.pins:
            raise FloorplanError(f"the drawn cell has no pin {name}")
        return self.point(*self.leaf.pins[name])

    @property
    def outline(self):
        outline = self.leaf.outline.mirrored() if self.mirrored else self.leaf.outline
        return outline.moved(self.dx, self.dy)


def place(array, drivers, switch, comparator):
    """The four leaves around the array's axis (x = 0).

    The drivers sit centred below the array. The comparator sits on the axis above it, and the switch to its
    right over the n half, with its mirror image over the p half, so topp and topn see the same wiring.
    """
    placed = {"cdac_array": Placement(array, 0.0, 0.0)}
    top = array.outline.y1 + ARRAY_TO_FRONT
    below = array.outline.y0 - ARRAY_TO_DRIVERS
    outline = drivers.outline
    placed["dac_drivers"] = Placement(drivers, -(outline.x0 + outline.x1) / 2, below - outline.y1)
    outline = comparator.outline
    placed["comparator"] = Placement(comparator, -(outline.x0 + outline.x1) / 2, top - outline.y0)
    right = placed["comparator"].outline.x1 + CELL_SPACE
    placed["switch_n"] = Placement(switch, right - switch.outline.x0, top - switch.outline.y0)
    placed["switch_p"] = Placement(switch, -(right - switch.outline.x0), top - switch.outline.y0, mirrored=True)
    return placed


def drop_to_sheet(point, sheet):
    """Manhattan length from a pin above the array down onto a top-plate sheet."""
    x, y = point
    across = max(sheet.x0 - x, 0.0, x - sheet.x1)
    return across + max(y - sheet.y1, 0.0)


def routes(placed):
    """Length in um and layer of each core wire between the leaves.

    topp and topn drop from the switch and the comparator onto the array's top-plate sheet on met4. The
    control's lines enter at the core's lower edge beside the drivers' inputs, so comp_clk, dec and sample rise in
    a channel on the p side and run along a channel above the front end.
    """
    array = placed["cdac_array"]
    outlines = [placement.outline for placement in placed.values()]
    left = min(outline.x0 for outline in outlines) - CHANNEL
    over = max(outline.y1 for outline in outlines) + CHANNEL
    bottom = min(outline.y0 for outline in outlines)

    lengths = {}
    for net, switch, pin in (("topp", "switch_p", "inp"), ("topn", "switch_n", "inn")):
        if net not in array.leaf.sheets:
            raise FloorplanError(f"the array has no top-plate sheet for {net}")
        sheet = array.leaf.sheets[net]
        lengths[net] = ("met4", drop_to_sheet(placed[switch].pin("top"), sheet)
                        + drop_to_sheet(placed["comparator"].pin(pin), sheet))

    def rise(point, track):
        x, y = point
        up = over + track * TRACK - y
        return up + (x - (left - track * TRACK)) + (over + track * TRACK - bottom)

    lengths["comp_clk"] = ("met3", rise(placed["comparator"].pin("clk"), 0))
    lengths["dec"] = ("met3", rise(placed["comparator"].pin("dec"), 1))

    sample_track = over + 2 * TRACK
    riser = sample_track - bottom
    (p_x, p_y), (n_x, n_y) = placed["switch_p"].pin("sample"), placed["switch_n"].pin("sample")
    along = n_x - (left - 2 * TRACK)
    drops = (sample_track - p_y) + (sample_track - n_y)
    array_x, array_y = array.pin("sample")
    lengths["sample"] = ("met3", riser + along + drops + (array_x - (left - 2 * TRACK)))
    return {net: (layer, length, wire_capacitance_ff(layer, length)) for net, (layer, length) in lengths.items()}


def core_outline(placed):
    """The core's outline: every leaf and the route channels."""
    outlines = [placement.outline for placement in placed.values()]
    margin = CHANNEL + 3 * TRACK
    return Box(min(box.x0 for box in outlines) - margin, min(box.y0 for box in outlines),
               max(box.x1 for box in outlines), max(box.y1 for box in outlines) + margin)
