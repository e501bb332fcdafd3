"""Phase drivers and top-plate switches, drawn in the channel between the two capacitor arrays of sample_dac.

Both cells use the frame of sample_dac: array P lies above the channel and array N below it, and the
channel's centre line is y = CENTRE.
"""

from awatile.layout import bounding, snap

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"

CENTRE = -22.56
CHANNEL = (-36.5, -8.6)

TRACK_WIDTH = 0.3
TRACK_PITCH = 0.7
BUS_WIDTH = 0.3
VERTICAL_WIDTH = 0.4
LANDING = 1.0
CONTACT = 0.17
CONTACT_PITCH = 0.36
WELL_SPACE = 1.5
DEVICE_SPACE = 0.6


class ChannelError(ValueError):
    pass


class Device:
    """One kit transistor in its own tap ring, placed at (x, y) and mirrored about the x axis if asked."""

    def __init__(self, builder, kind, w, l, nf, x, y, mirror=False, top_gate=True, bottom_gate=True):
        self.builder = builder
        self.kind = kind
        self.x, self.y, self.mirror = x, y, mirror
        params = {"w": w, "l": l, "nf": nf, "topc": int(top_gate), "botc": int(bottom_gate)}
        self.cell = builder.device(NFET if kind == "n" else PFET, params)
        builder.place(self.cell, x, y, mirror=mirror)

        diff = builder.shapes_of(self.cell, "diff")[0]
        metal = builder.shapes_of(self.cell, "m1")
        self.strips = sorted((box for box in metal if abs(box[1] - diff[1]) < 1e-6 and abs(box[3] - diff[3]) < 1e-6),
                             key=lambda box: box[0])
        if len(self.strips) != nf + 1:
            raise ChannelError(f"{self.cell.name} has {len(self.strips)} contact strips, not {nf + 1}")
        self.pads = {"top": sorted((box for box in metal if box[1] > diff[3]), key=lambda box: box[0]),
                     "bottom": sorted((box for box in metal if box[3] < diff[1]), key=lambda box: box[0])}
        ring = [box for box in builder.shapes_of(self.cell, "li") if box[2] - box[0] > diff[2] - diff[0] + 1.0]
        self.ring = {"top": max(ring, key=lambda box: box[3]), "bottom": min(ring, key=lambda box: box[1])}
        self.diff = diff
        bbox = self.cell.dbbox()
        self.frame_box = (bbox.left, bbox.bottom, bbox.right, bbox.top)

    def at(self, box):
        """A box of the device cell in the placing cell's frame."""
        if self.mirror:
            return (snap(self.x + box[0]), snap(self.y - box[3]), snap(self.x + box[2]), snap(self.y - box[1]))
        return (snap(self.x + box[0]), snap(self.y + box[1]), snap(self.x + box[2]), snap(self.y + box[3]))

    def side(self, side):
        """The frame side that ends up at the given side (top or bottom) of the placing cell."""
        if not self.mirror:
            return side
        return "bottom" if side == "top" else "top"

    @property
    def extent(self):
        return self.at(self.frame_box)

    @property
    def active(self):
        return self.at(self.diff)

    def strip_x(self, index):
        box = self.strips[index]
        return snap(self.x + (box[0] + box[2]) / 2)

    def strip(self, index):
        return self.at(self.strips[index])

    def gate_bar(self, side, reach=None):
        """Metal 1 over the gate contacts on one side, widened to x range reach if given."""
        pads = [self.at(box) for box in self.pads[self.side(side)]]
        if not pads:
            raise ChannelError(f"{self.cell.name} has no gate contacts on its {side} side")
        x1, y1, x2, y2 = bounding(pads)
        if reach:
            x1, x2 = min(x1, reach[0]), max(x2, reach[1])
        self.builder.box("m1", x1, y1, x2, y2)
        return (x1, y1, x2, y2)

    def ring_strap(self, side):
        """Contacts and metal 1 along one side of the tap ring; returns the metal box."""
        x1, y1, x2, y2 = self.at(self.ring[self.side(side)])
        count = int((x2 - x1 - 0.4 - CONTACT) / CONTACT_PITCH + 1e-9) + 1
        first = snap((x1 + x2) / 2 - ((count - 1) * CONTACT_PITCH + CONTACT) / 2)
        for index in range(count):
            left = snap(first + index * CONTACT_PITCH)
            self.builder.box("mcon", left, y1, left + CONTACT, y2)
        metal = (snap(first - 0.06), snap(y1 - 0.03), snap(first + (count - 1) * CONTACT_PITCH + CONTACT + 0.06),
                 snap(y2 + 0.03))
        self.builder.box("m1", *metal)
        return metal


def fingers(width, finger):
    """The number of fingers of a device, refusing a width that is not a whole number of them."""
    count = int(round(width / finger))
    if count < 1 or abs(count * finger - width) > 1e-9:
        raise ChannelError(f"a width of {width} um is not a whole number of {finger} um fingers")
    return count


def track(builder, y, x1, x2, layer="m2", width=TRACK_WIDTH):
    builder.box(layer, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


def vertical(builder, x, y1, y2, layer="m3", width=VERTICAL_WIDTH):
    builder.box(layer, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def landing(builder, x1, y1, x2, y2, layer="m3"):
    builder.box(layer, x1, y1, x2, y2)
    return (layer, snap(x1), snap(y1), snap(x2), snap(y2))


def check_channel(cell, name, x_range):
    """Refuse a cell with any shape outside its part of the channel."""
    box = cell.dbbox()
    if (box.left < x_range[0] - 1e-6 or box.right > x_range[1] + 1e-6
            or box.bottom < CHANNEL[0] - 1e-6 or box.top > CHANNEL[1] + 1e-6):
        raise ChannelError(f"{name} reaches {box}, outside x {x_range} and y {CHANNEL}")


# phase drivers

DRIVER_X = (-52.0, -3.0)
DRIVER_GAP = 4.6
DRIVER_COLUMN_SPACE = 1.5
DRIVER_FIRST = -46.5

# inverter, input, output, n width, p width
INVERTERS = (
    ("XDT1", "PHT", "TRKB", 2.0, 4.0),
    ("XDT2", "TRKB", "TRK", 2.0, 4.0),
    ("XDV1", "PHV", "VCMP", 2.0, 4.0),
    ("XDV2", "VCMP", "VCMN", 4.0, 8.0),
    ("XDS1", "PHS", "TSP", 2.0, 4.0),
    ("XDS2", "TSP", "TSN", 4.0, 8.0),
)

# signal tracks between the rows, from the bottom up; nets on one track never overlap in x
DRIVER_TRACKS = (("PHS", "TSN"), ("TRKB", "VCMP"), ("TRK",), ("PHV",), ("PHT", "TSP"))
DRIVER_FINGER = 2.0
DRIVER_LENGTH = 0.5


def phase_drivers(builder):
    """The three phase drivers, each two inverters: returns (cell, terminals)."""
    cell = builder.layout.create_cell("phase_drivers")
    with builder.drawing(cell):
        terminals = draw_drivers(builder)
    check_channel(cell, "phase_drivers", DRIVER_X)
    return cell, terminals


def draw_drivers(builder):
    n_top = snap(CENTRE - DRIVER_GAP / 2)
    p_bottom = snap(CENTRE + DRIVER_GAP / 2)

    # devices, one column per inverter
    columns = []
    x = DRIVER_FIRST
    for name, source, output, n_width, p_width in INVERTERS:
        n_fingers = fingers(n_width, DRIVER_FINGER)
        p_fingers = fingers(p_width, DRIVER_FINGER)
        n_cell_box = probe(builder, "n", n_fingers, DRIVER_LENGTH, top_gate=True, bottom_gate=False)
        p_cell_box = probe(builder, "p", p_fingers, DRIVER_LENGTH, top_gate=False, bottom_gate=True)
        width = max(n_cell_box[2] - n_cell_box[0], p_cell_box[2] - p_cell_box[0])
        centre = snap(x + width / 2)
        n = Device(builder, "n", DRIVER_FINGER, DRIVER_LENGTH, n_fingers, centre, snap(n_top - n_cell_box[3]),
                   top_gate=True, bottom_gate=False)
        p = Device(builder, "p", DRIVER_FINGER, DRIVER_LENGTH, p_fingers, centre, snap(p_bottom - p_cell_box[1]),
                   top_gate=False, bottom_gate=True)
        columns.append((name, source, output, centre, n, p))
        x = snap(x + width + DRIVER_COLUMN_SPACE)

    track_y = {}
    for row, nets in enumerate(DRIVER_TRACKS):
        for net in nets:
            track_y[net] = snap(CENTRE + (row - (len(DRIVER_TRACKS) - 1) / 2) * TRACK_PITCH)
    spans = {}

    def reach(net, x_value):
        low, high = spans.get(net, (x_value, x_value))
        spans[net] = (min(low, x_value), max(high, x_value))

    rails = {"n": [], "p": []}
    outputs = {}
    for name, source, output, centre, n, p in columns:
        # gates: bars facing the channel joined by a metal 1 vertical, with a via to the input track
        n_bar = n.gate_bar("top")
        p_bar = p.gate_bar("bottom")
        builder.box("m1", centre - 0.115, n_bar[1], centre + 0.115, p_bar[3])
        builder.via("via1", centre, track_y[source])
        reach(source, centre)

        # sources to the ring straps, drains to a metal 2 strap and a metal 3 vertical between the rows
        for device, side in ((n, "bottom"), (p, "top")):
            strap = device.ring_strap(side)
            rails[device.kind].append(strap)
            active = device.active
            drain_y = snap((active[1] + active[3]) / 2)
            drains = []
            for index in range(len(device.strips)):
                box = device.strip(index)
                if index % 2 == 0:
                    if side == "bottom":
                        builder.box("m1", box[0], strap[1], box[2], box[3])
                    else:
                        builder.box("m1", box[0], box[1], box[2], strap[3])
                else:
                    x_value = device.strip_x(index)
                    builder.via("via1", x_value, drain_y)
                    drains.append(x_value)
            low, high = min(drains + [centre]), max(drains + [centre])
            track(builder, drain_y, low - 0.16, high + 0.16, width=0.32)
            builder.via("via2", centre, drain_y)
            outputs.setdefault(output, []).append(drain_y)

        ys = outputs[output]
        if output in track_y:
            builder.via("via2", centre, track_y[output])
            reach(output, centre)
            ys = ys + [track_y[output]]
        if output in ("VCMP", "VCMN"):
            ys = ys + [CHANNEL[0], CHANNEL[1]]
        vertical(builder, centre, max(min(ys) - 0.1, CHANNEL[0]), min(max(ys) + 0.1, CHANNEL[1]))
        outputs[output] = centre

    # rails on metal 1 over the ring straps, wells and thick-oxide cover
    n_rail = bounding(rails["n"])
    p_rail = bounding(rails["p"])
    left = DRIVER_X[0] + LANDING / 2
    builder.box("m1", left - 0.2, n_rail[1] - 0.3, n_rail[2], n_rail[3])
    builder.box("m1", left - 0.2, p_rail[1], p_rail[2], p_rail[3] + 0.3)
    p_boxes = [p.extent for *_, p in columns]
    n_boxes = [n.extent for *_, n, _ in columns]
    builder.box("nwell", *bounding(p_boxes))
    builder.box("hvi", *bounding(p_boxes + n_boxes))

    terminals = {}
    vss_y = snap((n_rail[1] - 0.3 + n_rail[3]) / 2)
    vdda_y = snap((p_rail[1] + p_rail[3] + 0.3) / 2)
    for net, y in (("VSS", vss_y), ("VDDA", vdda_y)):
        builder.via_stack("m1", "m3", left, y)
        terminals[net] = landing(builder, DRIVER_X[0], y - LANDING / 2, DRIVER_X[0] + LANDING, y + LANDING / 2)

    # inputs and the track outputs on the left edge: boxes two pitches apart, the middle one on its track,
    # the others reaching their tracks through metal 2 verticals, outer nets further in
    order = [net for nets in DRIVER_TRACKS for net in nets if net in ("PHS", "TRKB", "TRK", "PHV", "PHT")]
    middle = (len(order) - 1) / 2
    for index, net in enumerate(order):
        box_y = snap(CENTRE + (index - middle) * 2.0)
        if abs(box_y - vss_y) < 2.0 - 1e-6 or abs(box_y - vdda_y) < 2.0 - 1e-6:
            raise ChannelError(f"the landing box of {net} comes too close to a rail box")
        rank = abs(index - middle)
        x_value = snap(left + 1.1 + rank * 0.8)
        terminals[net] = landing(builder, DRIVER_X[0], box_y - LANDING / 2, DRIVER_X[0] + LANDING, box_y + LANDING / 2)
        builder.box("m3", DRIVER_X[0], box_y - 0.2, x_value + 0.2, box_y + 0.2)
        builder.via("via2", x_value, box_y)
        if rank:
            vertical(builder, x_value, box_y, track_y[net], layer="m2", width=TRACK_WIDTH)
        reach(net, x_value)

    # outputs to the right edge
    right = DRIVER_X[1] - LANDING / 2
    for net in ("TSN", "TSP"):
        reach(net, right)
        builder.via("via2", right, track_y[net])
        terminals[net] = landing(builder, DRIVER_X[1] - LANDING, track_y[net] - LANDING / 2, DRIVER_X[1],
                                 track_y[net] + LANDING / 2)

    for net, (low, high) in sorted(spans.items()):
        track(builder, track_y[net], low - 0.185, high + 0.185)

    for net in ("VCMP", "VCMN"):
        x_value = outputs[net]
        terminals[f"{net}_top"] = landing(builder, x_value - LANDING / 2, CHANNEL[1] - LANDING, x_value + LANDING / 2,
                                          CHANNEL[1])
        terminals[f"{net}_bottom"] = landing(builder, x_value - LANDING / 2, CHANNEL[0], x_value + LANDING / 2,
                                             CHANNEL[0] + LANDING)
    return dict(sorted(terminals.items()))


def probe(builder, kind, fingers, length, top_gate, bottom_gate):
    """The bounding box of a device cell in its own frame."""
    params = {"w": DRIVER_FINGER, "l": length, "nf": fingers, "topc": int(top_gate), "botc": int(bottom_gate)}
    cell = builder.device(NFET if kind == "n" else PFET, params)
    box = cell.dbbox()
    return (box.left, box.bottom, box.right, box.top)


# top-plate switches

SWITCH_X = (2.0, 80.0)
SWITCH_FINGER = 2.0
SWITCH_LENGTH = 1.0
TOP_STRAP_X = 13.17
TOP_STRAP_WIDTH = 0.6
ROW_GAP = 2.0
COLUMN_LEFT = 7.8
TSN_BUS = 7.3
LEFT_VERTICALS = {"TSP": 3.9, "VCM": 4.7, "VSS": 5.5, "VDDA": 6.3}

# device, kind, total width; the switch between the plates is drawn as two halves with their terminals
# swapped, so that TOPP and TOPN see the same number of contact strips
BETWEEN = (("XMTN", "n", 16.0), ("XMTP", "p", 32.0))
TO_VCM = {"n": 8.0, "p": 16.0}


def top_switches(builder):
    """The switches between the top plates and from each top plate to VCM: returns (cell, terminals)."""
    cell = builder.layout.create_cell("top_switches")
    with builder.drawing(cell):
        terminals = draw_switches(builder)
    check_channel(cell, "top_switches", SWITCH_X)
    return cell, terminals




def draw_switches(builder):
    def switch_box(kind, count, top_gate, bottom_gate):
        params = {"w": SWITCH_FINGER, "l": SWITCH_LENGTH, "nf": count, "topc": int(top_gate), "botc": int(bottom_gate)}
        cell = builder.device(NFET if kind == "n" else PFET, params)
        box = cell.dbbox()
        diff = builder.shapes_of(cell, "diff")[0]
        return (box.left, box.bottom, box.right, box.top), diff

    # middle row, centred on the channel
    middle = {}
    x = COLUMN_LEFT
    columns = {}
    for name, kind, width in BETWEEN:
        count = fingers(width / 2, SWITCH_FINGER)
        box, _ = switch_box(kind, count, True, True)
        left = x if kind == "n" else snap(x - DEVICE_SPACE + WELL_SPACE)
        columns[kind] = left
        halves = []
        for half in range(2):
            centre = snap(left - box[0] + half * (box[2] - box[0] + DEVICE_SPACE))
            halves.append(Device(builder, kind, SWITCH_FINGER, SWITCH_LENGTH, count, centre, CENTRE))
        middle[kind] = halves
        x = snap(halves[-1].extent[2] + DEVICE_SPACE)

    # outer rows: one switch to VCM of each kind per side, its gate contacts on the outer side
    boxes = {kind: switch_box(kind, fingers(TO_VCM[kind], SWITCH_FINGER), True, False) for kind in ("n", "p")}
    diff_bottom = max(middle[kind][0].extent[3] + ROW_GAP - boxes[kind][0][1] + boxes[kind][1][1] for kind in ("n", "p"))
    outer = {}
    for sign in (1, -1):
        for kind in ("n", "p"):
            box, diff = boxes[kind]
            offset = snap(diff_bottom - diff[1] - CENTRE)
            centre = snap(columns[kind] - box[0])
            count = fingers(TO_VCM[kind], SWITCH_FINGER)
            outer[(sign, kind)] = Device(builder, kind, SWITCH_FINGER, SWITCH_LENGTH, count, centre,
                                         snap(CENTRE + sign * offset), mirror=sign < 0, top_gate=True, bottom_gate=False)

    def mirrored(y, sign):
        return snap(CENTRE + sign * (y - CENTRE))

    everything = [device for halves in middle.values() for device in halves] + list(outer.values())
    p_devices = middle["p"] + [outer[(1, "p")], outer[(-1, "p")]]
    p_right = max(device.extent[2] for device in p_devices)
    tsp_bus = snap(p_right + 0.6)
    top = max(device.extent[3] for device in everything)
    tsp_route = snap(top + 0.45)
    if tsp_route + 0.3 > CHANNEL[1]:
        raise ChannelError("the switches leave no room for the TSP route above them")

    # plates: contact strips to metal 2 straps, TOPP and TOPN over the same length
    middle_devices = middle["n"] + middle["p"]
    strips = [device.strip_x(index) for device in middle_devices for index in range(len(device.strips))]
    low, high = min(strips) - 0.16, max(strips) + 0.16
    plate_y = {"TOPP": snap(CENTRE + 0.5), "TOPN": snap(CENTRE - 0.5)}
    for net in ("TOPP", "TOPN"):
        track(builder, plate_y[net], low, high, width=0.32)
    for device in middle_devices:
        first = "TOPP" if device in (middle["n"][0], middle["p"][0]) else "TOPN"
        second = "TOPN" if first == "TOPP" else "TOPP"
        for index in range(len(device.strips)):
            builder.via("via1", device.strip_x(index), plate_y[first if index % 2 == 0 else second])

    # switches to VCM: VCM on the even strips, the plate on the odd ones, the plate nearer the centre
    vcm_y = {}
    for sign, plate in ((1, "TOPP"), (-1, "TOPN")):
        devices = [outer[(sign, "n")], outer[(sign, "p")]]
        active = devices[0].active
        centre_y = (active[1] + active[3]) / 2
        inner_y, outer_y = snap(centre_y - sign * 0.5), snap(centre_y + sign * 0.5)
        vcm_y[sign] = outer_y
        strips = [device.strip_x(index) for device in devices for index in range(len(device.strips))]
        track(builder, inner_y, min(strips) - 0.16, max(strips) + 0.16, width=0.32)
        start = SWITCH_X[0] + LANDING / 2 if sign > 0 else LEFT_VERTICALS["VCM"] - 0.185
        track(builder, outer_y, start, max(strips) + 0.16, width=0.32)
        for device in devices:
            for index in range(len(device.strips)):
                builder.via("via1", device.strip_x(index), outer_y if index % 2 == 0 else inner_y)

        # the plate's strap to the landing box on metal 4
        for y in (inner_y, plate_y[plate]):
            builder.via_stack("m2", "m4", TOP_STRAP_X, y)
            builder.box("m3", TOP_STRAP_X - 0.2, y - 0.35, TOP_STRAP_X + 0.2, y + 0.35)
        edge = CHANNEL[1] if sign > 0 else CHANNEL[0]
        builder.box("m4", TOP_STRAP_X - TOP_STRAP_WIDTH / 2, min(edge, plate_y[plate]),
                    TOP_STRAP_X + TOP_STRAP_WIDTH / 2, max(edge, plate_y[plate]))

    # gates: TSN bars to a bus left of the switches, TSP bars to a bus on their right
    n_devices = middle["n"] + [outer[(1, "n")], outer[(-1, "n")]]
    bars = {"n": [], "p": []}
    for device in middle["n"]:
        for side in ("top", "bottom"):
            bars["n"].append(device.gate_bar(side, reach=(TSN_BUS - BUS_WIDTH / 2, TSN_BUS)))
    for device in middle["p"]:
        for side in ("top", "bottom"):
            bars["p"].append(device.gate_bar(side, reach=(tsp_bus, tsp_bus + BUS_WIDTH / 2)))
    for sign in (1, -1):
        side = "top" if sign > 0 else "bottom"
        bars["n"].append(outer[(sign, "n")].gate_bar(side, reach=(TSN_BUS - BUS_WIDTH / 2, TSN_BUS)))
        bars["p"].append(outer[(sign, "p")].gate_bar(side, reach=(tsp_bus, tsp_bus + BUS_WIDTH / 2)))
    n_bars = bounding(bars["n"])
    vertical(builder, TSN_BUS, n_bars[1], n_bars[3], layer="m1", width=BUS_WIDTH)
    vertical(builder, tsp_bus, mirrored(tsp_route, -1) - 0.16, tsp_route + 0.16, layer="m1", width=BUS_WIDTH)
    for sign in (1, -1):
        y = mirrored(tsp_route, sign)
        start = SWITCH_X[0] + LANDING / 2 if sign > 0 else LEFT_VERTICALS["TSP"]
        track(builder, y, start - 0.185, tsp_bus + 0.16)
        builder.via("via1", tsp_bus, y)
        builder.via("via2", LEFT_VERTICALS["TSP"], y)
    vertical(builder, LEFT_VERTICALS["TSP"], mirrored(tsp_route, -1), tsp_route)

    # bodies: ring straps joined by metal 1 plates between the rows, then a VSS and a VDDA track per gap
    supply_y = {}
    for sign in (1, -1):
        side = "top" if sign > 0 else "bottom"
        inner = "bottom" if sign > 0 else "top"
        supply_y[(sign, "VSS")] = mirrored(max(device.extent[3] for device in middle_devices) + 0.4, sign)
        supply_y[(sign, "VDDA")] = mirrored(min(outer[(1, kind)].extent[1] for kind in ("n", "p")) - 0.4, sign)
        if abs(supply_y[(sign, "VSS")] - supply_y[(sign, "VDDA")]) < TRACK_PITCH - 1e-6:
            raise ChannelError("the gap between the rows is too low for two supply tracks")
        for kind, net in (("n", "VSS"), ("p", "VDDA")):
            straps = [device.ring_strap(side) for device in middle[kind]]
            straps.append(outer[(sign, kind)].ring_strap(inner))
            plate = bounding(straps)
            builder.box("m1", *plate)
            y = supply_y[(sign, net)]
            for step in range(4):
                builder.via("via1", snap(plate[0] + 0.5 + step * (plate[2] - plate[0] - 1.0) / 3), y)
            reaches_edge = (net == "VSS" and sign > 0) or (net == "VDDA" and sign < 0)
            start = SWITCH_X[0] + LANDING / 2 if reaches_edge else LEFT_VERTICALS[net]
            track(builder, y, start - 0.185, plate[2] - 0.3)
            builder.via("via2", LEFT_VERTICALS[net], y)
    for net in ("VSS", "VDDA"):
        vertical(builder, LEFT_VERTICALS[net], supply_y[(-1, net)], supply_y[(1, net)])

    # VCM straps of both sides
    for sign in (1, -1):
        builder.via("via2", LEFT_VERTICALS["VCM"], vcm_y[sign])
    vertical(builder, LEFT_VERTICALS["VCM"], vcm_y[-1], vcm_y[1])

    # wells and thick-oxide cover
    builder.box("nwell", *bounding([device.extent for device in p_devices]))
    builder.box("hvi", *bounding([device.extent for device in everything]))

    # landing boxes
    terminals = {}
    left = SWITCH_X[0] + LANDING / 2
    track(builder, CENTRE, left - 0.185, TSN_BUS + 0.16)
    builder.via("via1", TSN_BUS, CENTRE)
    for net, y in (("TSP", tsp_route), ("VCM", vcm_y[1]), ("VSS", supply_y[(1, "VSS")]), ("TSN", CENTRE),
                   ("VDDA", supply_y[(-1, "VDDA")])):
        builder.via("via2", left, y)
        terminals[net] = landing(builder, SWITCH_X[0], y - LANDING / 2, SWITCH_X[0] + LANDING, y + LANDING / 2)
    ys = sorted(box[2] for box in terminals.values())
    if any(b - a < 2 * LANDING - 1e-6 for a, b in zip(ys, ys[1:])):
        raise ChannelError("landing boxes of the switches less than 1 um apart")
    for net, edge in (("TOPP", CHANNEL[1]), ("TOPN", CHANNEL[0])):
        y1, y2 = (edge - LANDING, edge) if net == "TOPP" else (edge, edge + LANDING)
        terminals[net] = landing(builder, TOP_STRAP_X - TOP_STRAP_WIDTH / 2, y1, TOP_STRAP_X + TOP_STRAP_WIDTH / 2, y2,
                                 layer="m4")
    return dict(sorted(terminals.items()))


def draw(builder):
    """Both cells of the channel, by name: {name: (cell, terminals)}."""
    return {"phase_drivers": phase_drivers(builder), "top_switches": top_switches(builder)}
