from awatile import rings
from awatile.layout import snap
from awatile.pairs import unit_geometry

NAME = "switch_bank"
NMOS = "sky130_fd_pr__nfet_g5v0d10v5"
PMOS = "sky130_fd_pr__pfet_g5v0d10v5"
LENGTH = 0.5
MIN_FINGER = 0.42

# bottom-plate nets from the lowest row up, in the order of the array's pins, and the widths in um of
# the input switch, the VCM gate's NMOS and its PMOS on each
ROWS = (
    ("B9", 16.0, 8.0, 16.0),
    ("B8", 8.64, 4.32, 8.64),
    ("B7", 4.6, 2.3, 4.6),
    ("B6", 2.44, 1.22, 2.44),
    ("B5", 1.36, 0.68, 1.36),
    ("B4", 0.68, 0.42, 0.68),
    ("B3", 0.42, 0.42, 0.42),
    ("B2", 0.42, 0.42, 0.42),
    ("B1", 0.42, 0.42, 0.42),
    ("B0", 0.42, 0.42, 0.42),
    ("BP", 1.08, 0.54, 1.08),
    ("BH", 0.42, 0.42, 0.42),
)

# the array's bottom-plate pins, in the array's frame
PIN_X = (-2.0, -1.0)
PIN_Y = -1.84
PIN_PITCH = 0.46
PIN_HEIGHT = 0.32

LEFT = -52.0
BOTTOM = -7.56

TRACK_WIDTH = 0.32
TRACK_PITCH = 0.62
TRACK_CLEARANCE = 0.45
ROW_GAP = 0.3
STUB_WIDTH = 0.23
SPINE_WIDTH = 0.4
LANDING = 1.0
LANDING_SPACE = 1.0

# via pads: via1 on m1 and m2, via2 on m2 and m3
VIA1_PAD = 0.32
VIA2_CUT = 0.2
VIA2_LOWER_PAD = 0.37
VIA2_UPPER_PAD = 0.33

# columns, from the left edge: VIN and G spines, input switches, VCM NMOS, then the VCMN, VCM and VCMP
# spines in the gap between the p-tap ring and the n-well, and the VCM PMOS
VIN_X = -51.8
G_X = -49.8
INPUT_LEFT = -48.9
COLUMN_GAP = 1.0
SPINE_PITCH = 2.0
SPINE_OFFSET = 1.0

# bottom-plate verticals on m3, each dropping to its own pin track; the rightmost keeps 3 um of straight
# track in front of the pin
BUS_RIGHT = -4.3
BUS_PITCH = 0.7
BUS_WIDTH = 0.4

HVI_MARGIN = 0.2


class SwitchBankError(ValueError):
    pass


def pin_y(index):
    """Centre y in um of the array's bottom-plate pin with this index, BOT9 first."""
    return snap(PIN_Y - PIN_PITCH * index)


def fingers(width):
    """Finger count and finger width for a device of this total width in um."""
    count = 2 if width / 2 >= MIN_FINGER - 1e-9 else 1
    finger = round(width / count, 2)
    if abs(finger * count - width) > 1e-9:
        raise SwitchBankError(f"{width} um does not split into {count} fingers on a 0.01 um grid")
    return count, finger


def device_cell(builder, kind, width):
    count, finger = fingers(width)
    cell = builder.device(kind, {"w": finger, "l": LENGTH, "nf": count, "guard": 0, "botc": 0})
    return cell, unit_geometry(builder, cell)


class Tracks:
    """Horizontal m2 segments, each a net on one y from its leftmost to its rightmost contact."""

    def __init__(self):
        self.segments = {}

    def add(self, net, y, x, half):
        key = (net, round(y, 4))
        low, high = self.segments.get(key, (x - half, x + half))
        self.segments[key] = (min(low, x - half), max(high, x + half))

    def check(self):
        placed = sorted((y, low, high, net) for (net, y), (low, high) in self.segments.items())
        for (y1, _, high1, net1), (y2, low2, _, net2) in zip(placed, placed[1:]):
            if y1 == y2 and low2 < high1 + 0.3:
                raise SwitchBankError(f"tracks of {net1} and {net2} meet at y = {y1} um")

    def draw(self, builder):
        self.check()
        for (net, y), (low, high) in self.segments.items():
            builder.box("m2", snap(low), y - TRACK_WIDTH / 2, snap(high), y + TRACK_WIDTH / 2)


def place_device(builder, cell, unit, x, diffusion_bottom, ys, nets, tracks):
    """One device: sources to their track, drains to the bottom-plate track, gate pads to the gate track."""
    y = snap(diffusion_bottom - unit.diffusion[1])
    builder.place(cell, x, y)

    pads = [(x + b[0], y + b[1], x + b[2], y + b[3]) for b in unit.pads]
    builder.box("m1", pads[0][0], pads[0][1], pads[-1][2], pads[0][3])
    stub = snap((pads[0][0] + pads[-1][2]) / 2)
    builder.box("m1", stub - STUB_WIDTH / 2, pads[0][1], stub + STUB_WIDTH / 2, ys["gate"])
    builder.via("via1", stub, ys["gate"])
    tracks.add(nets["gate"], ys["gate"], stub, VIA1_PAD / 2)

    for index, strip in enumerate(unit.strips):
        role = "source" if index % 2 == 0 else "drain"
        centre = snap(x + (strip[0] + strip[2]) / 2)
        builder.box("m1", x + strip[0], ys[role], x + strip[2], y + strip[3])
        builder.via("via1", centre, ys[role])
        tracks.add(nets[role], ys[role], centre, VIA1_PAD / 2)


def spine(builder, x, low, high, ys):
    """A vertical m3 spine from low to high with a via2 onto the m2 track at each of ys."""
    builder.box("m3", x - SPINE_WIDTH / 2, low, x + SPINE_WIDTH / 2, high)
    for y in ys:
        builder.via("via2", x, y)


def landing(x, y, width=LANDING, height=LANDING):
    """A landing box on m3 with its lower left corner at (x, y) in um."""
    return ("m3", snap(x), snap(y), snap(x + width), snap(y + height))


def draw(builder):
    """Draw the switch bank of one side into its own cell and return it with its landing boxes."""
    cell = builder.layout.create_cell(NAME)
    with builder.drawing(cell):
        terminals = draw_bank(builder)
    return cell, terminals


def draw_bank(builder):
    devices = []
    for net, input_width, nmos_width, pmos_width in ROWS:
        devices.append((net,
                        device_cell(builder, NMOS, input_width),
                        device_cell(builder, NMOS, nmos_width),
                        device_cell(builder, PMOS, pmos_width)))

    # column centres from the widest device of each column
    def half(column):
        return max(max(-row[column][1].extent[0], row[column][1].extent[2]) for row in devices)

    input_x = snap(INPUT_LEFT + half(1))
    nmos_x = snap(input_x + half(1) + COLUMN_GAP + half(2))
    nmos_right = nmos_x + half(2)
    vcmn_x = snap(nmos_right + SPINE_OFFSET)
    vcm_x = snap(vcmn_x + SPINE_PITCH)
    vcmp_x = snap(vcm_x + SPINE_PITCH)
    pmos_x = snap(vcmp_x + SPINE_OFFSET + half(3))
    pmos_left, pmos_right = pmos_x - half(3), pmos_x + half(3)
    bus = [snap(BUS_RIGHT - BUS_PITCH * (index - 1)) for index in range(1, len(ROWS))]

    tracks = Tracks()
    rows = []
    bottom_track = pin_y(0)
    for index, (net, input_device, nmos_device, pmos_device) in enumerate(devices):
        ys = {"drain": bottom_track, "source": snap(bottom_track + TRACK_PITCH)}
        diffusion_bottom = ys["source"] + TRACK_PITCH / 2 + TRACK_CLEARANCE
        reach = max(unit.pads[0][3] - unit.diffusion[1] for _, unit in (input_device, nmos_device, pmos_device))
        ys["gate"] = snap(diffusion_bottom + reach + TRACK_CLEARANCE + TRACK_WIDTH / 2)

        for (cell, unit), x, gate, source in ((input_device, input_x, "G", "VIN"),
                                              (nmos_device, nmos_x, "VCMN", "VCM"),
                                              (pmos_device, pmos_x, "VCMP", "VCM")):
            place_device(builder, cell, unit, x, diffusion_bottom, ys,
                         {"gate": gate, "source": source, "drain": net}, tracks)

        # the MSB track runs straight into its pin, the others end on their bus vertical
        end = PIN_X[1] if index == 0 else bus[index - 1] + VIA2_LOWER_PAD / 2
        tracks.add(net, ys["drain"], end, 0.0)
        tracks.add("VIN", ys["source"], VIN_X, VIA2_LOWER_PAD / 2)
        tracks.add("VCM", ys["source"], vcm_x, VIA2_LOWER_PAD / 2)
        tracks.add("G", ys["gate"], G_X, VIA2_LOWER_PAD / 2)
        tracks.add("VCMN", ys["gate"], vcmn_x, VIA2_LOWER_PAD / 2)
        tracks.add("VCMP", ys["gate"], vcmp_x, VIA2_LOWER_PAD / 2)
        rows.append(ys)
        bottom_track = snap(ys["gate"] + TRACK_PITCH + ROW_GAP)
    tracks.draw(builder)

    base = rows[0]["drain"] - TRACK_PITCH / 2
    top = rows[-1]["gate"] + TRACK_PITCH / 2
    sources = [row["source"] for row in rows]
    gates = [row["gate"] for row in rows]

    # bottom-plate verticals and their pin tracks
    for index in range(1, len(ROWS)):
        x, y, row_y = bus[index - 1], pin_y(index), rows[index]["drain"]
        cut = VIA2_CUT / 2
        enclosure = (VIA2_UPPER_PAD - VIA2_CUT) / 2
        builder.box("m3", x - BUS_WIDTH / 2, y - cut - enclosure, x + BUS_WIDTH / 2, row_y)
        builder.via("via2", x, row_y)
        # the pin track itself encloses the lower cut, as a full via2 pad would reach the next track
        builder.box("via2", x - cut, y - cut, x + cut, y + cut)
        builder.box("m2", x - cut - 0.1, y - PIN_HEIGHT / 2, PIN_X[1], y + PIN_HEIGHT / 2)

    # body ties
    substrate = rings.ptap_ring(builder, (INPUT_LEFT, base, nmos_right, top), "VSS")
    well = rings.ntap_ring(builder, (pmos_left, base, pmos_right, top), "VDDA", fill_well=True)
    builder.box("hvi", substrate.outer[0] - HVI_MARGIN, min(substrate.outer[1], well.outer[1]) - HVI_MARGIN,
                well.outer[2] + HVI_MARGIN, max(substrate.outer[3], well.outer[3]) + HVI_MARGIN)

    # control and input spines; VIN and G land on the left edge, G above the end of VIN
    terminals = {}
    spine(builder, VIN_X, sources[0] - VIA2_UPPER_PAD / 2, sources[-1] + VIA2_UPPER_PAD / 2, sources)
    middle = snap((sources[0] + sources[-1]) / 2)
    terminals["VIN"] = landing(LEFT, middle - LANDING / 2)
    builder.box(*terminals["VIN"])

    g_landing = snap(max(gates[-1], sources[-1] + VIA2_UPPER_PAD / 2 + LANDING_SPACE) + LANDING / 2 + 0.2)
    spine(builder, G_X, gates[0] - VIA2_UPPER_PAD / 2, g_landing + LANDING / 2, gates)
    terminals["G"] = landing(LEFT, g_landing - LANDING / 2)
    builder.box(*terminals["G"])
    builder.box("m3", LEFT, g_landing - LANDING / 2, G_X + SPINE_WIDTH / 2, g_landing + LANDING / 2)

    for net, x, ys in (("VCMN", vcmn_x, gates), ("VCM", vcm_x, sources), ("VCMP", vcmp_x, gates)):
        spine(builder, x, BOTTOM, max(ys) + VIA2_UPPER_PAD / 2, ys)
        terminals[net] = landing(x - LANDING / 2, BOTTOM)
        builder.box(*terminals[net])

    for net, ring, x in (("VSS", substrate, input_x), ("VDDA", well, pmos_x)):
        side = ring.metal[0]
        y = snap((side[1] + side[3]) / 2)
        builder.via_stack("m1", "m3", x, y)
        builder.box("m3", x - SPINE_WIDTH / 2, BOTTOM, x + SPINE_WIDTH / 2, y + VIA2_UPPER_PAD / 2)
        terminals[net] = landing(x - LANDING / 2, BOTTOM)
        builder.box(*terminals[net])

    return {net: terminals[net] for net in ("G", "VIN", "VCM", "VCMN", "VCMP", "VDDA", "VSS")}
