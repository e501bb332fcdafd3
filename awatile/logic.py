"""3.3 V logic cells in 5 V devices: inverter, NAND2, transmission-gate and clock-gated flip-flops.

A cell is a row of columns, each with at most one n-channel device below and one p-channel device above a
routing channel. Device terminals reach horizontal metal 2 tracks in the channel on metal 1, rails are
metal 1 on the cell's bottom (VSS) and top (VDD) edges with their taps beneath, and every cell has the
same height, so cells abut in rows.
"""

import math
from dataclasses import dataclass, field

from awatile.layout import CellBuilder, snap

DEVICES = {"n": "sky130_fd_pr__nfet_g5v0d10v5", "p": "sky130_fd_pr__pfet_g5v0d10v5"}
WIDTH = {"n": 0.42, "p": 0.84}
LENGTH = 0.5
RAILS = {"n": "VSS", "p": "VDD"}

PITCH = 1.45
SLOT = 0.395
TRACKS = 6
TRACK_PITCH = 0.48
TRACK_WIDTH = 0.26
FIRST_TRACK = 1.45
RAIL_WIDTH = 0.48
BAR_WIDTH = 0.23
PIN_LENGTH = 0.9
PIN_REACH = 2.0
STEP = 0.05
SEGMENT_SPACE = 0.2
EDGE_MARGIN = 0.1

# device origins and the channel-side reach of each device, in the cell's frame
N_ORIGIN = 0.9
P_ABOVE_TRACKS = 0.6
TAP_ABOVE_P = 1.15

# tap strips under the rails
TAP_WIDTH = 0.29
CONTACT = 0.17
LICON_OFFSETS = (0.3, 0.64, 0.98)
MCON_OFFSETS = (0.3, 0.66, 1.02)
IMPLANT_ENCLOSURE = 0.125
WELL_ENCLOSURE = 0.33
CONTACT_MARGIN = 0.1
COVER_MARGIN = 0.5

# the n-well reaches this far past the cell's sides, and both taps stop this far inside them, so that the
# well encloses the outer p-diffusion and the n-tap's ends, and each tap implant, which spans the cell,
# encloses its tap's ends by more than the kit's 0.125 um; abutted cells overlap their wells
TAP_INSET = 0.165

# bottom of the n-well below the p-channel origin: the kit's own well of the device, which also keeps
# 0.33 um around the p-diffusion
WELL_BOTTOM = -0.74


class LogicError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    """One transistor of a column: left terminal, gate, right terminal."""

    left: str
    gate: str
    right: str


@dataclass(frozen=True)
class Column:
    n: Device = None
    p: Device = None


@dataclass
class Plan:
    """A cell: its columns from left to right, and the nets of each channel track from the bottom up."""

    name: str
    ports: tuple
    columns: tuple
    rows: tuple


@dataclass
class Cell:
    name: str
    width: float
    height: float
    pins: dict = field(default_factory=dict)
    segments: list = field(default_factory=list)


def height():
    """Height of every cell in um, from the VSS rail centre to the VDD rail centre."""
    return snap(p_origin() + TAP_ABOVE_P)


def track_y(row):
    """Centre y in um of a channel track row, counted from the bottom."""
    return snap(FIRST_TRACK + row * TRACK_PITCH)


def p_origin():
    """The y in um at which the p-channel devices are placed."""
    return snap(track_y(TRACKS - 1) + P_ABOVE_TRACKS)


def inv_plan():
    """The plan of the inverter."""
    return Plan("inv", ("A", "Y", "VDD", "VSS"),
                (Column(Device("VSS", "A", "Y"), Device("VDD", "A", "Y")),),
                (("A",), ("Y",)))


def nand2_plan():
    """The plan of the NAND2."""
    return Plan("nand2", ("A", "B", "Y", "VDD", "VSS"),
                (Column(Device("VSS", "A", "X"), Device("VDD", "A", "Y")),
                 Column(Device("X", "B", "Y"), Device("VDD", "B", "Y"))),
                (("X",), ("A", "B"), ("Y",)))


def latch_columns():
    """The master and slave latches of the transmission-gate flip-flop, clocked by ckb and cki."""
    return (
        Column(Device("D", "ckb", "m"), Device("D", "cki", "m")),
        Column(Device("VSS", "m", "mb"), Device("VDD", "m", "mb")),
        Column(Device("VSS", "mb", "mf"), Device("VDD", "mb", "mf")),
        Column(Device("mf", "cki", "m"), Device("mf", "ckb", "m")),
        Column(Device("mb", "cki", "s"), Device("mb", "ckb", "s")),
        Column(Device("VSS", "s", "Q"), Device("VDD", "s", "Q")),
        Column(Device("VSS", "Q", "sf"), Device("VDD", "Q", "sf")),
        Column(Device("sf", "ckb", "s"), Device("sf", "cki", "s")),
    )


def dff_plan():
    """The plan of the transmission-gate flip-flop, rising edge."""
    clock = (
        Column(Device("VSS", "CK", "ckb"), Device("VDD", "CK", "ckb")),
        Column(Device("VSS", "ckb", "cki"), Device("VDD", "ckb", "cki")),
    )
    # ckb has two tracks: n-channel gates reach the lower one and p-channel gates the upper one, with cki
    # between, because the two transmission gates of each latch take the clocks in opposite order
    return Plan("dff", ("D", "CK", "Q", "VDD", "VSS"), clock + latch_columns(),
                (("ckb",), ("cki",), ("ckb", "Q"), ("CK", "D", "m", "s"), ("mb", "sf"), ("mf",)))


def cgff_plan():
    """The plan of the clock-gated flip-flop."""
    # the NAND2 of CK and EN is also the flip-flop's first clock inverter
    clock = (
        Column(Device("VSS", "EN", "x"), Device("VDD", "EN", "ckb")),
        Column(Device("x", "CK", "ckb"), Device("VDD", "CK", "ckb")),
        Column(Device("VSS", "ckb", "cki"), Device("VDD", "ckb", "cki")),
    )
    return Plan("cgff", ("D", "CK", "EN", "Q", "VDD", "VSS"), clock + latch_columns(),
                (("x", "ckb"), ("cki",), ("ckb", "Q"), ("EN", "CK", "D", "m", "s"), ("mb", "sf"), ("mf",)))


PLANS = {"inv": inv_plan, "nand2": nand2_plan, "dff": dff_plan, "cgff": cgff_plan}


def plan(name):
    """The plan of a library cell by name; refuses a name that the library does not have."""
    if name not in PLANS:
        raise LogicError(f"no logic cell named {name!r}; the library has {', '.join(PLANS)}")
    return PLANS[name]()


def cell(name, **options):
    """A logic cell of the library (inv, nand2, dff or cgff) with its pins, as a CellBuilder ready to write.

    options (kit, cache) go to the CellBuilder.
    """
    chosen = plan(name)
    builder = CellBuilder(name, **options)
    pins(builder, draw(builder, chosen))
    return builder


def column_x(index):
    """Centre x in um of a column."""
    return snap(PITCH / 2 + index * PITCH)


def slots(column):
    """Per slot (left, gate, right): the n-channel and the p-channel net, None where absent."""
    result = []
    for slot in ("left", "gate", "right"):
        n = getattr(column.n, slot) if column.n else None
        p = getattr(column.p, slot) if column.p else None
        result.append((slot, n, p))
    return result


def validate(plan):
    """Refuse a plan with too many track rows, no column, an empty column or a device on the wrong rail."""
    if len(plan.rows) > TRACKS:
        raise LogicError(f"{plan.name}: {len(plan.rows)} track rows, the library has {TRACKS}")
    if not plan.columns:
        raise LogicError(f"{plan.name}: a cell needs at least one column")
    for index, column in enumerate(plan.columns):
        if column.n is None and column.p is None:
            raise LogicError(f"{plan.name}: column {index} holds no device")
        for device, kind in ((column.n, "n"), (column.p, "p")):
            if device is None:
                continue
            if device.gate in RAILS.values():
                raise LogicError(f"{plan.name}: column {index} has its {kind}-channel gate on a rail")
            wrong = RAILS["p" if kind == "n" else "n"]
            if wrong in (device.left, device.right):
                raise LogicError(f"{plan.name}: column {index} ties its {kind}-channel device to {wrong}")


def tracks_of(plan):
    """Rows of every net, from the bottom up."""
    rows = {}
    for row, nets in enumerate(plan.rows):
        for net in nets:
            rows.setdefault(net, []).append(row)
    return rows


def verticals(plan):
    """Every vertical wire of the channel: (column, slot, net, side, rows it connects)."""
    rows = tracks_of(plan)
    wires = []
    for index, column in enumerate(plan.columns):
        for slot, n, p in slots(column):
            n_net = n if n not in (None, "VSS") else None
            p_net = p if p not in (None, "VDD") else None
            for net in (n_net, p_net):
                if net is not None and net not in rows:
                    raise LogicError(f"{plan.name}: net {net} of column {index} has no track")
            if n_net is not None and n_net == p_net:
                wires.append((index, slot, n_net, "both", tuple(rows[n_net])))
                continue
            if n_net is not None:
                wires.append((index, slot, n_net, "n", (min(rows[n_net]),)))
            if p_net is not None:
                wires.append((index, slot, p_net, "p", (max(rows[p_net]),)))
            if n_net is not None and p_net is not None and min(rows[n_net]) >= max(rows[p_net]):
                raise LogicError(f"{plan.name}: column {index} {slot}: the track of {n_net} must lie below "
                                 f"that of {p_net}")

    # via pads clear the bar of the next slot but not its pad, so a gate and a terminal of one column never
    # take a via on the same row, even on one net (a diode, for example)
    vias = {}
    for index, slot, net, _, connected in wires:
        vias.setdefault((index, slot), set()).update((net, row) for row in connected)
    for (index, slot), taken in vias.items():
        if slot != "gate":
            continue
        for side in ("left", "right"):
            shared = taken & vias.get((index, side), set())
            if shared:
                net, row = min(shared)
                raise LogicError(f"{plan.name}: column {index} has vias of {net} on its gate and its {side} "
                                 f"terminal on track row {row}, closer than metal 1 allows")
    return wires


def slot_x(index, slot):
    """The x in um of the left terminal, gate or right terminal slot of a column."""
    return snap(column_x(index) + {"left": -SLOT, "gate": 0.0, "right": SLOT}[slot])


def segments(plan, wires, width):
    """Track segments (net, row, x1, x2), each from its first to its last via, pins lengthened."""
    spans = {}
    for index, slot, net, _, connected in wires:
        x = slot_x(index, slot)
        for row in connected:
            low, high = spans.get((net, row), (x, x))
            spans[(net, row)] = (min(low, x), max(high, x))

    rows = tracks_of(plan)
    for net, owned in rows.items():
        for row in owned:
            if (net, row) not in spans:
                raise LogicError(f"{plan.name}: track row {row} of {net} connects to nothing")

    # track ends at the via pads
    result = {key: (low - 0.16, high + 0.16) for key, (low, high) in spans.items()}

    # ports get a track long enough for a via from above, grown into free space on their row: first every
    # port to the least length, then each as far as PIN_REACH
    ports = [net for net in plan.ports if net not in RAILS.values()]
    for net in ports:
        if net not in rows:
            raise LogicError(f"{plan.name}: port {net} has no track")
    for target in (PIN_LENGTH, PIN_REACH):
        for net in ports:
            row = max(rows[net], key=lambda r: result[(net, r)][1] - result[(net, r)][0])
            result[(net, row)] = lengthen(result, net, row, target, width)
    for net in ports:
        if max(high - low for (other, _), (low, high) in result.items() if other == net) < PIN_LENGTH - 1e-9:
            raise LogicError(f"{plan.name}: no room to lengthen the track of port {net}")

    by_row = {}
    for (net, row), (low, high) in result.items():
        by_row.setdefault(row, []).append((low, high, net))
    for row, pieces in by_row.items():
        pieces.sort()
        for (low, high, net), (next_low, _, other) in zip(pieces, pieces[1:]):
            if next_low - high < SEGMENT_SPACE - 1e-9:
                raise LogicError(f"{plan.name}: tracks of {net} and {other} meet on row {row}")
        for low, high, net in pieces:
            if low < EDGE_MARGIN - 1e-9 or high > width - EDGE_MARGIN + 1e-9:
                raise LogicError(f"{plan.name}: the track of {net} on row {row} reaches the cell edge")
    return [(net, row, low, high) for (net, row), (low, high) in sorted(result.items(), key=lambda item: (item[0][1], item[1][0]))]


def lengthen(result, net, row, target, width):
    """The track of net on row, grown on both sides towards target length as far as its neighbours allow."""
    low, high = result[(net, row)]
    others = [span for (other, r), span in result.items() if r == row and other != net]
    left_limit = max([EDGE_MARGIN] + [b + SEGMENT_SPACE for a, b in others if b <= low + 1e-9])
    right_limit = min([width - EDGE_MARGIN] + [a - SEGMENT_SPACE for a, b in others if a >= high - 1e-9])
    while high - low < target - 1e-9:
        grown = False
        if low - STEP >= left_limit - 1e-9:
            low -= STEP
            grown = True
        if high - low < target - 1e-9 and high + STEP <= right_limit + 1e-9:
            high += STEP
            grown = True
        if not grown:
            break
    return (snap(low), snap(high))


def check_connected(plan, wires):
    """Every net's tracks are joined by its own wires."""
    rows = tracks_of(plan)
    for net, owned in rows.items():
        if len(owned) < 2:
            continue
        joined = {owned[0]}
        changed = True
        while changed:
            changed = False
            for _, _, wire_net, _, connected in wires:
                if wire_net == net and joined & set(connected) and not set(connected) <= joined:
                    joined |= set(connected)
                    changed = True
        if joined != set(owned):
            raise LogicError(f"{plan.name}: the tracks of {net} are not joined by any column of the net")


def draw(builder, plan):
    """Draw the cell into builder's current cell with its lower left corner at the origin."""
    validate(plan)
    wires = verticals(plan)
    check_connected(plan, wires)
    width = snap(len(plan.columns) * PITCH)
    top = height()
    pieces = segments(plan, wires, width)

    n_cell = builder.device(DEVICES["n"], {"w": WIDTH["n"], "l": LENGTH, "nf": 1, "guard": 0, "botc": 0, "viagate": 0})
    p_cell = builder.device(DEVICES["p"], {"w": WIDTH["p"], "l": LENGTH, "nf": 1, "guard": 0, "topc": 0, "viagate": 0})
    n_geometry = device_geometry(builder, n_cell)
    p_geometry = device_geometry(builder, p_cell)
    p_y = p_origin()
    if p_geometry["well"] is None or p_geometry["well"][1] < WELL_BOTTOM - 1e-6:
        raise LogicError(f"the n-well of {p_cell.name} reaches below the row's well")

    # devices
    for index, column in enumerate(plan.columns):
        x = column_x(index)
        if column.n:
            builder.place(n_cell, x, N_ORIGIN)
        if column.p:
            builder.place(p_cell, x, p_y)

    # terminals to rails and tracks
    for index, column in enumerate(plan.columns):
        x = column_x(index)
        for device, kind, origin, geometry in ((column.n, "n", N_ORIGIN, n_geometry), (column.p, "p", p_y, p_geometry)):
            if device is None:
                continue
            for slot in ("left", "right"):
                net = getattr(device, slot)
                strip = geometry["strips"][slot]
                if net == RAILS[kind]:
                    x1, x2 = x + strip[0], x + strip[2]
                    if kind == "n":
                        builder.box("m1", x1, 0.0, x2, origin + strip[3])
                    else:
                        builder.box("m1", x1, origin + strip[1], x2, top)
            gate = geometry["gate"]
            builder.box("mcon", x - CONTACT / 2, origin + gate[1], x + CONTACT / 2, origin + gate[3])
            builder.box("m1", x - BAR_WIDTH / 2, origin + gate[1] - 0.06, x + BAR_WIDTH / 2, origin + gate[3] + 0.06)

    for index, slot, net, side, connected in wires:
        x = slot_x(index, slot)
        ys = [track_y(row) for row in connected]
        if slot == "gate":
            half = BAR_WIDTH / 2
            n_end = N_ORIGIN + n_geometry["gate"][1] - 0.06
            p_end = p_y + p_geometry["gate"][3] + 0.06
        else:
            half = (n_geometry["strips"][slot][2] - n_geometry["strips"][slot][0]) / 2
            n_end = N_ORIGIN + n_geometry["strips"][slot][1]
            p_end = p_y + p_geometry["strips"][slot][3]
        if side == "both":
            low, high = n_end, p_end
        elif side == "n":
            low, high = n_end, max(ys) + 0.16
        else:
            low, high = min(ys) - 0.16, p_end
        builder.box("m1", x - half, low, x + half, high)
        for y in ys:
            via1(builder, x, y)

    for net, row, low, high in pieces:
        y = track_y(row)
        builder.box("m2", low, y - TRACK_WIDTH / 2, high, y + TRACK_WIDTH / 2)

    frame(builder, width)
    n_diff = (N_ORIGIN + n_geometry["diff"][1], N_ORIGIN + n_geometry["diff"][3])
    p_diff = (p_y + p_geometry["diff"][1], p_y + p_geometry["diff"][3])
    builder.box("nsdm", 0.0, n_diff[0] - IMPLANT_ENCLOSURE, width, n_diff[1] + IMPLANT_ENCLOSURE)
    builder.box("psdm", 0.0, p_diff[0] - IMPLANT_ENCLOSURE, width, p_diff[1] + IMPLANT_ENCLOSURE)

    cell = Cell(plan.name, width, top, segments=pieces)
    for net, row, low, high in pieces:
        if net in plan.ports:
            current = cell.pins.get(net)
            if current is None or high - low > current[2] - current[1]:
                cell.pins[net] = (track_y(row), low, high)
    return cell


def frame(builder, width):
    """Rails, taps, n-well and thick-oxide cover of a cell or a gap in a row, width in um."""
    top = height()
    builder.box("m1", 0.0, -RAIL_WIDTH / 2, width, RAIL_WIDTH / 2)
    builder.box("m1", 0.0, top - RAIL_WIDTH / 2, width, top + RAIL_WIDTH / 2)
    tap_strip(builder, TAP_INSET, width - TAP_INSET, 0.0, "psdm", width)
    tap_strip(builder, TAP_INSET, width - TAP_INSET, top, "nsdm", width)
    builder.box("nwell", -TAP_INSET, WELL_BOTTOM + p_origin(), width + TAP_INSET, top + TAP_WIDTH / 2 + WELL_ENCLOSURE)
    builder.box("hvi", -COVER_MARGIN / 2, -COVER_MARGIN, width + COVER_MARGIN / 2, top + COVER_MARGIN)


def pins(builder, cell):
    """Labels of the ports: signals on their metal 2 track, rails on metal 1 at the left end."""
    for net, (y, low, high) in cell.pins.items():
        builder.pin("m2", net, low, y - TRACK_WIDTH / 2, high, y + TRACK_WIDTH / 2)
    builder.pin("m1", "VSS", 0.0, -RAIL_WIDTH / 2, min(1.0, cell.width), RAIL_WIDTH / 2)
    builder.pin("m1", "VDD", 0.0, cell.height - RAIL_WIDTH / 2, min(1.0, cell.width), cell.height + RAIL_WIDTH / 2)


def via1(builder, x, y):
    """A via1 at (x, y) in um with the narrow metal pads of the channel."""
    # 0.055 um of metal beside the cut and 0.085 um along the track, so pads clear the bars of the next slot
    builder.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    builder.box("m1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    builder.box("m2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def device_geometry(builder, cell):
    """Diffusion, contact strips, gate contact and n-well of a logic device cell, in um."""
    diffusion = builder.shapes_of(cell, "diff")[0]
    strips = sorted((box for box in builder.shapes_of(cell, "m1")), key=lambda box: box[0])
    gates = [box for box in builder.shapes_of(cell, "li") if box[0] < 0 < box[2]]
    if len(strips) != 2 or len(gates) != 1:
        raise LogicError(f"device cell {cell.name} does not have the contacts that a logic cell expects")
    wells = builder.shapes_of(cell, "nwell")
    return {"diff": diffusion, "strips": {"left": strips[0], "right": strips[1]}, "gate": gates[0],
            "well": wells[0] if wells else None}


def tap_strip(builder, x1, x2, y, implant, width):
    """A contacted tap from x1 to x2 under a rail centred on y, its implant across the whole width (all in um).

    Contacts sit at the same places in every column, so two rows that share a rail put theirs on top of
    each other whatever cells they hold.
    """
    half = TAP_WIDTH / 2
    builder.box("tap", x1, y - half, x2, y + half)
    builder.box(implant, 0.0, y - half - IMPLANT_ENCLOSURE, width, y + half + IMPLANT_ENCLOSURE)
    builder.box("li", x1, y - CONTACT / 2, x2, y + CONTACT / 2)
    for layer, offsets in (("licon", LICON_OFFSETS), ("mcon", MCON_OFFSETS)):
        for column in range(int(round(width / PITCH))):
            for offset in offsets:
                left = snap(column * PITCH + offset)
                if left >= x1 + CONTACT_MARGIN - 1e-9 and left + CONTACT <= x2 - CONTACT_MARGIN + 1e-9:
                    builder.box(layer, left, y - CONTACT / 2, left + CONTACT, y + CONTACT / 2)


# rows of placed cells and the wiring between them: metal 3 verticals from each pin's track up or down to
# a metal 4 trunk of the net

VIA2_REACH = 0.185
# as wide as the via 3 pad, so that no pad leaves a notch in a vertical
VERTICAL_WIDTH = 0.38
VERTICAL_LENGTH = 0.7
VERTICAL_PITCH = 0.7
VERTICAL_CLEARANCE = 0.35
TRUNK_WIDTH = 0.3
TRUNK_SPACE = 0.4
PORT_LENGTH = 1.0


@dataclass
class Placed:
    instance: str
    cell: str
    x: float
    row: int
    nets: dict


def library(builder, names):
    """One layout cell for each logic cell named, without labels, for placing in rows."""
    cells = {}
    for name in names:
        layout_cell = builder.layout.create_cell(name)
        with builder.drawing(layout_cell):
            cells[name] = (layout_cell, draw(builder, plan(name)))
    return cells


def filler(builder, columns, cache):
    """A gap of whole columns in a row: rails, taps and wells only."""
    if columns not in cache:
        layout_cell = builder.layout.create_cell(f"fill_{columns}")
        with builder.drawing(layout_cell):
            frame(builder, snap(columns * PITCH))
        cache[columns] = layout_cell
    return cache[columns]


def row_y(row, y):
    """A y in um of a cell's frame in row, rows alternately mirrored so that they share rails."""
    if row % 2 == 0:
        return snap(row * height() + y)
    return snap((row + 1) * height() - y)


def place_rows(builder, cells, rows):
    """Place rows of entries, each (instance, cell, nets) or an int for a gap of that many columns.

    Returns the placed instances and the width of the longest row.
    """
    placed, cache, longest = [], {}, 0.0
    for row, entries in enumerate(rows):
        x = 0.0
        for entry in entries:
            if isinstance(entry, int):
                if entry < 1:
                    raise LogicError(f"a gap holds at least one column, not {entry}")
                layout_cell = filler(builder, entry, cache)
                width = snap(entry * PITCH)
            else:
                instance, name, nets = entry
                if name not in cells:
                    raise LogicError(f"instance {instance} names cell {name}, which is not in the library")
                layout_cell, geometry = cells[name]
                missing = [port for port in geometry.pins if port not in nets]
                if missing:
                    raise LogicError(f"instance {instance} leaves port {', '.join(missing)} unconnected")
                unknown = [port for port in nets if port not in geometry.pins]
                if unknown:
                    raise LogicError(f"instance {instance} connects {', '.join(unknown)}, which cell {name} has "
                                     f"no signal port for")
                width = geometry.width
                placed.append(Placed(instance, name, x, row, dict(nets)))
            builder.place(layout_cell, x, row_y(row, 0.0), mirror=row % 2 == 1)
            x = snap(x + width)
        longest = max(longest, x)
    return placed, longest


def terminals(cells, placed):
    """Per net, the pin tracks of its instances: (y, x1, x2) in the placing cell's frame."""
    result = {}
    for item in placed:
        geometry = cells[item.cell][1]
        for port, (y, low, high) in geometry.pins.items():
            net = item.nets[port]
            result.setdefault(net, []).append((row_y(item.row, y), snap(item.x + low), snap(item.x + high)))
    return result


def route(builder, nets, lanes, ports=()):
    """Wire every net's pin tracks together through metal 3 verticals and one metal 4 trunk.

    nets maps a net to its pin tracks (y, x1, x2) on metal 2; lanes are the y of the trunks, all in um. A port
    gets a trunk of at least PORT_LENGTH with its label on it.
    """
    windows = {}
    for net, pieces in nets.items():
        windows[net] = []
        for y, low, high in pieces:
            if high - low < 2 * VIA2_REACH:
                raise LogicError(f"a pin track of {net} is too short for a via")
            windows[net].append((y, snap(low + VIA2_REACH), snap(high - VIA2_REACH)))
    missing = [net for net in ports if net not in windows]
    if missing:
        raise LogicError(f"port {', '.join(missing)} reaches no pin")

    # trunks, the longest first, each on the free lane nearest its pins
    spans = {}
    for net, pieces in windows.items():
        low = min(piece[1] for piece in pieces)
        high = max(piece[2] for piece in pieces)
        if net in ports and high - low < PORT_LENGTH:
            middle = (low + high) / 2
            low, high = snap(middle - PORT_LENGTH / 2), snap(middle + PORT_LENGTH / 2)
        spans[net] = (low, high)
    taken = {lane: [] for lane in lanes}
    trunk = {}
    for net in sorted(spans, key=lambda name: (spans[name][0] - spans[name][1], name)):
        low, high = spans[net]
        centre = sum(piece[0] for piece in windows[net]) / len(windows[net])
        free = [lane for lane in lanes
                if all(high + TRUNK_SPACE + TRUNK_WIDTH <= a or low - TRUNK_SPACE - TRUNK_WIDTH >= b for a, b in taken[lane])]
        if not free:
            raise LogicError(f"no free trunk lane for net {net}")
        lane = min(free, key=lambda y: (abs(y - centre), y))
        taken[lane].append((low, high))
        trunk[net] = lane

    # verticals from left to right, each as far left as its window and the verticals before it allow
    verticals = []
    jobs = [(net, piece) for net, pieces in windows.items() for piece in pieces]
    jobs.sort(key=lambda job: (job[1][1], job[1][2], job[0], job[1][0]))
    for net, (y, low, high) in jobs:
        lane = trunk[net]
        bottom, top = min(y, lane) - VERTICAL_WIDTH / 2, max(y, lane) + VERTICAL_WIDTH / 2
        if top - bottom < VERTICAL_LENGTH:
            middle = (top + bottom) / 2
            bottom, top = middle - VERTICAL_LENGTH / 2, middle + VERTICAL_LENGTH / 2
        reach = (bottom - VERTICAL_CLEARANCE + VERTICAL_WIDTH / 2, top + VERTICAL_CLEARANCE - VERTICAL_WIDTH / 2)
        # whole steps only, so that no via lands past the end of its window
        count = int(math.floor((high - low) / STEP + 1e-9))
        for x in (snap(low + index * STEP) for index in range(count + 1)):
            clash = any(abs(x - other_x) < VERTICAL_PITCH and reach[0] < other_reach[1] and other_reach[0] < reach[1]
                        for _, other_x, other_reach, _, _ in verticals)
            if not clash:
                verticals.append((net, x, reach, y, (snap(bottom), snap(top))))
                break
        else:
            raise LogicError(f"no room for a vertical to the pin of {net} at y {y}")

    for net, x, _, pin_y, (bottom, top) in verticals:
        builder.box("m3", x - VERTICAL_WIDTH / 2, bottom, x + VERTICAL_WIDTH / 2, top)
        builder.via("via2", x, pin_y)
        builder.via("via3", x, trunk[net])

    for net, lane in trunk.items():
        xs = [x for other, x, _, _, _ in verticals if other == net]
        low, high = min(xs) - 0.165, max(xs) + 0.165
        if net in ports:
            low, high = min(low, spans[net][0]), max(high, spans[net][1])
        builder.box("m4", low, lane - TRUNK_WIDTH / 2, high, lane + TRUNK_WIDTH / 2)
        if net in ports:
            builder.pin("m4", net, low, lane - TRUNK_WIDTH / 2, high, lane + TRUNK_WIDTH / 2)
    return trunk
