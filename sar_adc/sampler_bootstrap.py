"""The bootstrapped gate drive of one input switch, drawn as the block bootstrap of sample_dac."""

from dataclasses import dataclass, field

import klayout.db as kdb

from awatile import capacitor_array, rings
from awatile.layout import DBU, LABEL_DATATYPE, PIN_DATATYPE, snap, to_box
from awatile.pairs import unit_geometry

NAME = "bootstrap"
CAPACITOR = "bootstrap_cap"
DEVICES = {"n": "sky130_fd_pr__nfet_g5v0d10v5", "p": "sky130_fd_pr__pfet_g5v0d10v5"}
LENGTH = 0.5
BOOST_UNITS = 25
BOOST_UNIT = (4.5, 4.5)

TRACK_WIDTH = 0.32
TRACK_PITCH = 0.62
TRACK_CLEARANCE = 0.45
SPINE_WIDTH = 0.4
SPINE_PITCH = 0.8
TERMINAL_PITCH = 2.0
TERMINAL = 1.0
IMPLANT_INSET = 0.06
STRAP = 0.5
M4_SPACING = 0.4

# deep n-well: its n-well ring reaches 0.4 um outside and 1.03 um inside (nwell.5a, nwell.6), and every
# other n-well keeps 4.5 um from it (nwell.7)
DNWELL_OUTSIDE = 0.4
DNWELL_RING = 1.43
DNWELL_CLEARANCE = 4.5

# gap from the CB p-tap ring to the VDDA n-tap ring, so that the inner edge of the wide n-well ring stays
# about 1 um clear of the p-tap
ISOLATION_GAP = 1.7

# gaps between the groups and to the outline
GROUP_GAP = 1.5
EDGE = 1.0
HVI_MARGIN = 0.2


class BootstrapError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    finger: float
    fingers: int
    source: str
    gate: str
    drain: str


# finger widths of 2 um where the schematic's width allows; sources on the outer strips
SUBSTRATE = (
    Device("MZ", "n", 1.0, 1, "CB", "TRK", "ZG"),
    Device("MCB", "n", 2.0, 2, "VSS", "TRKB", "CB"),
    Device("MG1", "n", 2.0, 2, "VSS", "TRKB", "X"),
    Device("MG2", "n", 2.0, 2, "X", "VDDA", "G"),
)
ISOLATED = (
    Device("MZC", "n", 1.0, 1, "CB", "G", "ZG"),
    Device("MIN", "n", 2.0, 2, "VIN", "G", "CB"),
)
BOOSTED = (
    Device("MZP", "p", 1.0, 1, "CT", "G", "ZG"),
    Device("MSW", "p", 2.0, 1, "CT", "ZG", "G"),
    Device("MCT", "p", 2.0, 2, "VDDA", "G", "CT"),
)


@dataclass
class Row:
    """A placed row in um: outline with the spines, outline of the devices and their tracks, spine x by net,
    track y by net (contacts, and gates under net/gate) and track ends."""

    extent: tuple
    core: tuple = None
    spines: dict = field(default_factory=dict)
    tracks: dict = field(default_factory=dict)
    spans: dict = field(default_factory=dict)


def draw_row(builder, devices, contacts, gates, left, right, origin, left_pitch=SPINE_PITCH):
    """Devices in one row with contact tracks below and gate tracks above, on metal 2.

    contacts and gates list the track nets from the row outward. left and right are the nets of the metal 3
    spines on either side, which every track of their net reaches; None leaves a spine's place empty.
    """
    x0, y0 = origin
    cells = [builder.device(DEVICES[d.kind], {"w": d.finger, "l": LENGTH, "nf": d.fingers, "guard": 0, "botc": 0})
             for d in devices]
    shapes = [unit_geometry(builder, cell) for cell in cells]

    row = Row(None)
    for index, net in enumerate(left):
        if net is None:
            continue
        row.spines.setdefault(net, []).append(snap(x0 + left_pitch / 2 + index * left_pitch))
    x = x0 + len(left) * left_pitch + TRACK_CLEARANCE
    places = []
    for shape in shapes:
        places.append(snap(x - shape.extent[0]))
        x = places[-1] + shape.extent[2]
    devices_right = x
    for index, net in enumerate(right):
        if net is None:
            continue
        row.spines.setdefault(net, []).append(snap(devices_right + TRACK_CLEARANCE + SPINE_PITCH / 2 + index * SPINE_PITCH))
    x_right = devices_right + TRACK_CLEARANCE + len(right) * SPINE_PITCH

    lowest = min(shape.diffusion[1] for shape in shapes)
    pad_top = max(max(box[3] for box in shape.pads) for shape in shapes)
    row_y = snap(y0 + len(contacts) * TRACK_PITCH + TRACK_CLEARANCE - lowest)
    for index, net in enumerate(contacts):
        row.tracks[net] = snap(y0 + TRACK_PITCH / 2 + (len(contacts) - 1 - index) * TRACK_PITCH)
    first_gate = row_y + pad_top + TRACK_CLEARANCE + TRACK_WIDTH / 2
    for index, net in enumerate(gates):
        row.tracks[net + "/gate"] = snap(first_gate + index * TRACK_PITCH)
    y_top = snap(first_gate + (len(gates) - 1) * TRACK_PITCH + TRACK_PITCH / 2)

    def touch(key, x):
        low, high = row.spans.get(key, (x, x))
        row.spans[key] = (min(low, x), max(high, x))

    for device, cell, shape, place in zip(devices, cells, shapes, places):
        builder.place(cell, place, row_y)

        # gate bar over the pads, a stub up to the gate track
        pads = [(place + b[0], row_y + b[1], place + b[2], row_y + b[3]) for b in shape.pads]
        builder.box("m1", pads[0][0], pads[0][1], pads[-1][2], pads[0][3])
        stub = snap((pads[0][0] + pads[-1][2]) / 2)
        track = row.tracks[device.gate + "/gate"]
        builder.box("m1", stub - 0.115, pads[0][1], stub + 0.115, track)
        builder.via("via1", stub, track)
        touch(device.gate + "/gate", stub)

        # strips down to their tracks, sources on even strips
        for index, strip in enumerate(shape.strips):
            net = device.source if index % 2 == 0 else device.drain
            track = row.tracks[net]
            centre = snap(place + (strip[0] + strip[2]) / 2)
            builder.box("m1", place + strip[0], track, place + strip[2], row_y + strip[3])
            builder.via("via1", centre, track)
            touch(net, centre)

    for key, y in row.tracks.items():
        net = key.split("/")[0]
        for x in row.spines.get(net, []):
            touch(key, x)
            builder.via("via2", x, y)
    for key, y in row.tracks.items():
        low, high = row.spans[key]
        builder.box("m2", low - 0.185, y - TRACK_WIDTH / 2, high + 0.185, y + TRACK_WIDTH / 2)

    # one implant over the row, so the gaps between devices leave no slivers
    implant = "nsdm" if devices[0].kind == "n" else "psdm"
    bottom = min(shape.extent[1] for shape in shapes) + row_y
    top = max(shape.extent[3] for shape in shapes) + row_y
    builder.box(implant, places[0] + shapes[0].extent[0] + IMPLANT_INSET, bottom + IMPLANT_INSET,
                devices_right - IMPLANT_INSET, top - IMPLANT_INSET)

    for net, xs in row.spines.items():
        ys = [y for key, y in row.tracks.items() if key.split("/")[0] == net]
        for x in xs:
            builder.box("m3", x - SPINE_WIDTH / 2, min(ys) - 0.2, x + SPINE_WIDTH / 2, max(ys) + 0.2)
    row.extent = (x0, y0, snap(x_right), y_top)
    row.core = (snap(places[0] + shapes[0].extent[0] - TRACK_CLEARANCE), y0, snap(devices_right + TRACK_CLEARANCE), y_top)
    return row


def spine(builder, x, y1, y2):
    """A metal 3 spine at x between y1 and y2."""
    builder.box("m3", x - SPINE_WIDTH / 2, min(y1, y2), x + SPINE_WIDTH / 2, max(y1, y2))


def side(ring, which):
    """One side of a ring's metal 1 as a box: bottom, top, left or right."""
    return ring.metal[("bottom", "top", "left", "right").index(which)]


def tie_vertical(builder, ring, which, x):
    """Via stack from a horizontal side of a ring up to metal 3 at x, returning its y."""
    box = side(ring, which)
    y = snap((box[1] + box[3]) / 2)
    builder.via_stack("m1", "m3", x, y)
    return y


def tie_track(builder, ring, which, y, reach):
    """A track at y carried on metal 2 from reach to a vertical side of a ring, with a via down to it."""
    box = side(ring, which)
    x = snap((box[0] + box[2]) / 2)
    builder.box("m2", min(x, reach) - 0.185, y - TRACK_WIDTH / 2, max(x, reach) + 0.185, y + TRACK_WIDTH / 2)
    builder.via("via1", x, y)


def copy_capacitor(builder):
    """The boost capacitor as a cell of the builder's layout, without labels or pins, and its connection boxes."""
    source, _ = capacitor_array.build(CAPACITOR, {"CB": BOOST_UNITS}, "CB", top_net="CT", ground_net="VSS",
                                      unit=BOOST_UNIT, cache=builder.cache, kit=builder.kit)
    ports = {}
    layout = source.layout
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != PIN_DATATYPE:
            continue
        labels = layout.layer(info.layer, LABEL_DATATYPE)
        for shape in source.top.shapes(index).each():
            box = shape.bbox()
            for text in source.top.shapes(labels).each():
                if box.contains(text.text_pos):
                    ports[text.text_string] = (info.layer, box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU)
    if sorted(ports) != ["CB", "CT", "VSS"]:
        raise BootstrapError(f"the capacitor array has pins {sorted(ports)}, not CB, CT and VSS")

    cell = builder.layout.create_cell(CAPACITOR)
    cell.copy_tree(source.top)
    marked = [index for index in builder.layout.layer_indexes()
              if builder.layout.get_info(index).datatype in (LABEL_DATATYPE, PIN_DATATYPE)]
    for each in [cell.cell_index()] + sorted(cell.called_cells()):
        for index in marked:
            builder.layout.cell(each).shapes(index).clear()
    m4 = kdb.Region(cell.begin_shapes_rec(builder.layer("m4"))).merged()
    return cell, ports, m4


def ct_drop(m4, port, near, bottom):
    """The x of a metal 4 drop from the top plate's join strap down to bottom, nearest to near (array frame)."""
    pin = kdb.Region(to_box(*port[1:]))
    plate = m4.interacting(pin)
    others = m4.not_interacting(pin)
    spacing = int(round(M4_SPACING / DBU))
    step = 0.05
    for count in range(2000):
        for x in (near - count * step, near + count * step):
            x = snap(x)
            drop = kdb.Region(to_box(x - STRAP / 2, bottom, x + STRAP / 2, port[2] + 0.1))
            landing = kdb.Region(to_box(x - STRAP / 2, port[2], x + STRAP / 2, port[2] + 0.1))
            if (landing - plate).is_empty() and (drop.sized(spacing) & others).is_empty():
                return x
    raise BootstrapError("no column gap of the capacitor array leaves room for the top-plate drop")


def frame(builder, layer, outside, width):
    """A closed frame of width um inside the box outside, on one layer."""
    x1, y1, x2, y2 = outside
    builder.box(layer, x1, y1, x2, y1 + width)
    builder.box(layer, x1, y2 - width, x2, y2)
    builder.box(layer, x1, y1 + width, x1 + width, y2 - width)
    builder.box(layer, x2 - width, y1 + width, x2, y2 - width)


def net_tracks(row, net):
    """The y of every track of a net in a row, contact and gate."""
    return [y for key, y in row.tracks.items() if key.split("/")[0] == net]


def draw_rows(builder, x0):
    """The three rows with their rings and wiring, from x0 along the bottom edge; returns the rows, the
    rings and the landing boxes, all but those on the right edge."""
    placed = {}
    terminals = {}

    # substrate row with its p-tap ring
    reach = rings.PTAP_GAP + rings.TAP_WIDTH + rings.IMPLANT_ENCLOSURE
    sub = draw_row(builder, SUBSTRATE, ["VSS", "CB", "ZG", "X", "G"], ["TRK", "TRKB", "VDDA"],
                   ["TRK", "TRKB", "VSS", "CB"], ["CB", "ZG", None, "G", None, "VDDA"],
                   (snap(x0 + reach), snap(TERMINAL + GROUP_GAP + reach)), TERMINAL_PITCH)
    sub_ring = rings.ptap_ring(builder, sub.extent, "VSS")

    # isolated row, its tracks above those of the substrate row: p-tap ring on CB, n-well ring and deep
    # n-well on VDDA
    iso_y = snap(max(sub.tracks.values()) + TRACK_PITCH / 2 + TRACK_PITCH)
    iso_reach = reach + ISOLATION_GAP + rings.TAP_WIDTH + rings.WELL_ENCLOSURE
    iso = draw_row(builder, ISOLATED, ["CB", "VIN", "ZG"], ["G"], [], [],
                   (snap(sub_ring.outer[2] + GROUP_GAP + iso_reach), iso_y))
    iso_ring = rings.ptap_ring(builder, iso.extent, "CB")
    well_ring = rings.ntap_ring(builder, iso_ring.outer, "VDDA", fill_well=False, gap=ISOLATION_GAP)
    frame(builder, "nwell", well_ring.outer, DNWELL_RING)
    x1, y1, x2, y2 = well_ring.outer
    dnwell = (x1 + DNWELL_OUTSIDE, y1 + DNWELL_OUTSIDE, x2 - DNWELL_OUTSIDE, y2 - DNWELL_OUTSIDE)
    builder.top.shapes(builder.layout.layer(64, 18)).insert(to_box(*dnwell))

    # boosted row with its spines over those of the substrate row, in an n-well on CT that holds the devices
    # and their tracks but not the spines, to keep the well's capacitance to the substrate down
    well_reach = rings.NTAP_FILLED_GAP + rings.TAP_WIDTH + rings.WELL_ENCLOSURE
    boost_y = snap(dnwell[3] + DNWELL_CLEARANCE + 0.5 + well_reach)
    boost = draw_row(builder, BOOSTED, ["CT", "G", "ZG", "VDDA"], ["G", "ZG"], ["ZG", None, "G", None, "VDDA"],
                     [None, "CT"], (snap(sub.spines["ZG"][-1] - SPINE_PITCH / 2), boost_y))
    boost_ring = rings.ntap_ring(builder, boost.core, "CT", fill_well=True)

    # spines from the substrate row up to the boosted row
    for net in ("ZG", "G", "VDDA"):
        x = sub.spines[net][-1]
        if boost.spines[net][0] != x:
            raise BootstrapError(f"the spines of {net} do not line up")
        ys = net_tracks(sub, net) + net_tracks(boost, net)
        spine(builder, x, min(ys), max(ys))

    # isolated tracks across the rings to the spines
    for key in ("CB", "ZG", "G/gate"):
        y = iso.tracks[key]
        x = sub.spines[key.split("/")[0]][-1]
        builder.box("m2", x - 0.185, y - TRACK_WIDTH / 2, iso.spans[key][0], y + TRACK_WIDTH / 2)
        builder.via("via2", x, y)
        spine(builder, x, y, min(net_tracks(sub, key.split("/")[0])))

    # bodies: CB on the isolated p-tap ring, VDDA on its n-well ring, VSS on the substrate ring and CT on the
    # boosted well
    tie_track(builder, iso_ring, "left", iso.tracks["CB"], iso.spans["CB"][0])
    vdda_y = snap(min(iso.tracks.values()) - TRACK_PITCH)
    vdda_x = sub.spines["VDDA"][-1]
    tie_track(builder, well_ring, "left", vdda_y, vdda_x)
    builder.via("via2", vdda_x, vdda_y)
    vss_x = sub.spines["VSS"][0]
    tie_vertical(builder, sub_ring, "bottom", vss_x)
    tie_track(builder, boost_ring, "right", boost.tracks["CT"], boost.spans["CT"][1])

    # landing boxes on the bottom edge
    for net, x in (("TRK", sub.spines["TRK"][0]), ("TRKB", sub.spines["TRKB"][0]), ("VSS", vss_x),
                   ("VDDA", vdda_x)):
        spine(builder, x, 0.0, min(net_tracks(sub, net)))
        terminals[net] = ("m3", x - TERMINAL / 2, 0.0, x + TERMINAL / 2, TERMINAL)

    placed.update(sub=sub, iso=iso, boost=boost, sub_ring=sub_ring, well_ring=well_ring, boost_ring=boost_ring)
    right = max(well_ring.outer[2], boost.extent[2])
    return placed, terminals, snap(right + EDGE + TERMINAL)


def draw(builder):
    """Draw the block into a new cell of the builder and return the cell and its metal 3 landing boxes."""
    builder.layout.layer(64, 18)
    capacitor, ports, m4 = copy_capacitor(builder)
    cap_box = capacitor.dbbox()

    # the rows are measured in a scratch cell first, to sit at the right edge under the array
    scratch = builder.layout.create_cell(NAME + "_scratch")
    with builder.drawing(scratch):
        _, _, rows_width = draw_rows(builder, 0.0)
    scratch.delete()
    width = snap(max(rows_width, cap_box.width()))

    cell = builder.layout.create_cell(NAME)
    with builder.drawing(cell):
        placed, terminals, _ = draw_rows(builder, snap(width - rows_width))
        sub, iso, boost = placed["sub"], placed["iso"], placed["boost"]
        well_ring, boost_ring = placed["well_ring"], placed["boost_ring"]

        # VIN and G on the right edge
        y = iso.tracks["VIN"]
        builder.box("m2", iso.spans["VIN"][1], y - TRACK_WIDTH / 2, width - TERMINAL / 2, y + TRACK_WIDTH / 2)
        builder.via("via2", width - TERMINAL / 2, y)
        terminals["VIN"] = ("m3", width - TERMINAL, y - TERMINAL / 2, width, y + TERMINAL / 2)
        g_y = snap(well_ring.outer[3] + DNWELL_CLEARANCE / 2)
        g_x = sub.spines["G"][-1]
        builder.box("m2", g_x - 0.185, g_y - TRACK_WIDTH / 2, width - TERMINAL / 2, g_y + TRACK_WIDTH / 2)
        builder.via("via2", g_x, g_y)
        builder.via("via2", width - TERMINAL / 2, g_y)
        terminals["G"] = ("m3", width - TERMINAL, g_y - TERMINAL / 2, width, g_y + TERMINAL / 2)

        # the array above the rows, its top plate dropped on metal 4 to the boosted row
        ct_x = boost.spines["CT"][0]
        cap_bottom = snap(boost_ring.outer[3] + 4.0)
        cap_x = snap(width - cap_box.right)
        cap_y = snap(cap_bottom - cap_box.bottom)
        builder.place(capacitor, cap_x, cap_y)
        ct = ports["CT"]
        jog = snap(cap_bottom - 1.5)
        drop = snap(ct_drop(m4, ct, ct_x - cap_x, jog - cap_y) + cap_x)
        builder.box("m4", drop - STRAP / 2, jog - STRAP / 2, drop + STRAP / 2, ct[2] + cap_y + 0.1)
        builder.box("m4", min(drop, ct_x) - STRAP / 2, jog - STRAP / 2, max(drop, ct_x) + STRAP / 2, jog + STRAP / 2)
        builder.via("via3", ct_x, jog)
        spine(builder, ct_x, boost.tracks["CT"], jog)

        # VSS up to the shield plane of the array, CB from its pin down to the substrate row
        vss = ports["VSS"]
        vss_x = sub.spines["VSS"][0]
        if vss_x - SPINE_WIDTH / 2 < vss[1] + cap_x + 0.5:
            raise BootstrapError("the VSS spine misses the shield plane of the array")
        spine(builder, vss_x, sub.tracks["VSS"], vss[4] + cap_y)
        cb = ports["CB"]
        cb_x, cb_y = snap((cb[1] + cb[3]) / 2 + cap_x), snap((cb[2] + cb[4]) / 2 + cap_y)
        builder.via("via2", cb_x, cb_y)
        run_y = snap(jog - 1.0)
        spine(builder, cb_x, cb_y, run_y - 0.2)
        cb_spine = sub.spines["CB"][0]
        builder.box("m2", cb_x - 0.185, run_y - TRACK_WIDTH / 2, cb_spine + 0.185, run_y + TRACK_WIDTH / 2)
        builder.via("via2", cb_x, run_y)
        builder.via("via2", cb_spine, run_y)
        spine(builder, cb_spine, run_y, sub.tracks["CB"])

        # thick-oxide marker over every device and well
        sub_ring = placed["sub_ring"]
        builder.box("hvi", sub_ring.outer[0] - HVI_MARGIN, sub_ring.outer[1] - HVI_MARGIN,
                    max(well_ring.outer[2], boost_ring.outer[2]) + HVI_MARGIN, boost_ring.outer[3] + HVI_MARGIN)
    return cell, terminals
