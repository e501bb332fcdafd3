"""Common-centroid arrays of cap_mim_m3_1 units with a dummy ring."""

import math
from dataclasses import dataclass, field

from awatile import routes
from awatile.layout import CellBuilder, bounding, snap
from awatile.tables import TableError, check_table, read_table

DEVICE = "sky130_fd_pr__cap_mim_m3_1"
SPARE = None

CAPM_CLEARANCE = 1.34
LARGE_M3_SPACING = 0.4
TRACK_PITCH = 0.37
TRACK_WIDTH = 0.14
PAD = 0.32
TRUNK_PITCH = 0.46
M2_SPACING = routes.METALS["m2"]["spacing"] / 1000
M4_SPACING = routes.METALS["m4"]["spacing"] / 1000

# tracks in a column gap keep their via pads one spacing from the side wires; trunks are as wide as their pads
TRACKS = routes.shield("m2", "m3", width=TRACK_WIDTH, pitch=TRACK_PITCH, gap=(PAD - TRACK_WIDTH) / 2 + M2_SPACING)
TRUNKS = routes.shield("m1", "m3", width=PAD, pitch=TRUNK_PITCH)
TOP_STRAP = 0.6
JOIN = 0.3
TIE = 0.6
PIN_LENGTH = 1.0


class PlacementError(TableError):
    pass


@dataclass
class Placement:
    rows: int
    columns: int
    centre_net: str
    cells: dict = field(default_factory=dict)

    def offsets(self, net):
        return [offset for offset, owner in self.cells.items() if owner == net]

    def centroid(self, net):
        offsets = self.offsets(net)
        return (sum(x for x, _ in offsets) / len(offsets), sum(y for _, y in offsets) / len(offsets))

    def counts(self):
        result = {}
        for owner in self.cells.values():
            result[owner] = result.get(owner, 0) + 1
        return result


def grid_size(total):
    """The smallest odd-by-odd grid that holds every unit, as near square as it can be."""
    best = None
    side = max(1, math.isqrt(total))
    for rows in range(1, 2 * side + 3, 2):
        columns = max(rows, math.ceil(total / rows))
        if columns % 2 == 0:
            columns += 1
        if columns > 2 * rows + 1:
            continue
        key = (rows * columns, columns - rows)
        if best is None or key < best[0]:
            best = (key, rows, columns)
    return best[1], best[2]


def place(table, centre_net):
    """Assign every unit of the table to a grid position, offsets counted from the centre."""
    check_table(table, centre_net)
    total = sum(table.values())
    rows, columns = grid_size(total)
    half_x, half_y = columns // 2, rows // 2
    placement = Placement(rows, columns, centre_net)
    free = {(x, y) for x in range(-half_x, half_x + 1) for y in range(-half_y, half_y + 1)}

    def take(offset, owner):
        free.remove(offset)
        placement.cells[offset] = owner

    take((0, 0), centre_net)
    remaining = dict(table)
    remaining[centre_net] -= 1
    spare = rows * columns - total
    if spare:
        remaining[SPARE] = spare
    order = [net for net in table] + ([SPARE] if spare else [])

    # odd counts go in pairs: single units at mirrored edge positions, larger ones as mirrored triples
    odd = [net for net in order if remaining[net] % 2]
    odd.sort(key=lambda net: (remaining[net] != 1, net is not SPARE, order.index(net)))
    edge = sorted(
        (offset for offset in free if offset[1] == half_y),
        key=lambda offset: (abs(offset[0]), -offset[0]),
    )
    scale = 1
    for first, second in zip(odd[0::2], odd[1::2]):
        if remaining[first] == 1 or remaining[second] == 1:
            while True:
                if not edge:
                    raise PlacementError("no edge positions left for single units")
                top = edge.pop(0)
                bottom = (-top[0], -top[1])
                if top in free and bottom in free and not (first is SPARE and second is SPARE and top[0] == 0):
                    break
            # a spare unit always goes to the bottom edge, so a column strap never has to cross it
            upper, lower = (second, first) if first is SPARE else (first, second)
            take(top, upper)
            take(bottom, lower)
        else:
            while True:
                triple = [(scale, 0), (-scale, scale), (0, -scale)]
                mirrored = [(-x, -y) for x, y in triple]
                scale += 1
                if all(offset in free for offset in triple + mirrored):
                    break
                if scale > max(half_x, half_y):
                    raise PlacementError("the grid has no room for a mirrored triple")
            for offset in triple:
                take(offset, first)
            for offset in mirrored:
                take(offset, second)
        remaining[first] -= 1 if remaining[first] == 1 else 3
        remaining[second] -= 1 if remaining[second] == 1 else 3

    # spare pairs sit on the top and bottom edges
    if spare and remaining[SPARE]:
        edge_pairs = sorted(
            (offset for offset in free if offset[1] == half_y and (-offset[0], -offset[1]) in free),
            key=lambda offset: (-abs(offset[0]), -offset[0]),
        )
        while remaining[SPARE]:
            if not edge_pairs:
                raise PlacementError("too many spare units for the edge rows")
            top = edge_pairs.pop(0)
            take(top, SPARE)
            take((-top[0], -top[1]), SPARE)
            remaining[SPARE] -= 2

    # the rest are point-symmetric pairs, dealt out by radius so every net spreads over the array
    pairs = sorted(
        (offset for offset in free if offset[1] > 0 or (offset[1] == 0 and offset[0] > 0)),
        key=lambda offset: (offset[0] ** 2 + offset[1] ** 2, math.atan2(offset[1], offset[0])),
    )
    nets = [net for net in order if net is not SPARE and remaining[net]]
    targets = {net: remaining[net] // 2 for net in nets}
    dealt = {net: 0 for net in nets}
    if sum(targets.values()) != len(pairs):
        raise PlacementError("internal count mismatch while dealing pairs")
    for index, offset in enumerate(pairs):
        share = len(pairs)
        net = max(nets, key=lambda n: (targets[n] * (index + 1) / share - dealt[n], targets[n], -order.index(n)))
        dealt[net] += 1
        take(offset, net)
        take((-offset[0], -offset[1]), net)
    return placement


@dataclass
class UnitGeometry:
    m3: tuple
    capm: tuple
    top_m4: tuple
    bottom_m4: tuple
    bottom_via3_left: float


def unit_geometry(builder, cell):
    m3 = bounding(builder.shapes_of(cell, "m3"))
    capm = bounding(builder.shapes_of(cell, "capm"))
    top, bottom = [], []
    for box in builder.shapes_of(cell, "m4"):
        (top if overlaps(box, capm) else bottom).append(box)
    via3 = [box for box in builder.shapes_of(cell, "via3") if not overlaps(box, capm)]
    if not top or not bottom or not via3:
        raise PlacementError("the unit capacitor does not have the plate contacts that the array expects")
    return UnitGeometry(m3, capm, bounding(top), bounding(bottom), min(box[0] for box in via3))


def overlaps(first, second):
    return first[0] < second[2] and second[0] < first[2] and first[1] < second[3] and second[1] < first[3]


def build(name, table, centre_net, top_net="TOP", ground_net="VSS", unit=(2.0, 2.0), placement=None, **options):
    """Draw the array and return the builder and its placement."""
    placement = placement or place(table, centre_net)
    builder = CellBuilder(name, **options)
    cell = builder.device(DEVICE, {"w": unit[0], "l": unit[1]})
    geometry = unit_geometry(builder, cell)
    nets = list(table)

    # plate clearances: any other metal 3 keeps CAPM_CLEARANCE from a MIM, and LARGE_M3_SPACING from a plate
    plate_width = geometry.m3[2] - geometry.m3[0]
    plate_height = geometry.m3[3] - geometry.m3[1]
    left_clear = max(LARGE_M3_SPACING, CAPM_CLEARANCE - (geometry.capm[0] - geometry.m3[0]))
    right_clear = max(LARGE_M3_SPACING, CAPM_CLEARANCE - (geometry.m3[2] - geometry.capm[2]))
    row_gap = max(LARGE_M3_SPACING, CAPM_CLEARANCE - min(geometry.capm[1] - geometry.m3[1], geometry.m3[3] - geometry.capm[3]))
    shield_width = snap(TRACKS.span(len(nets)) + 2 * TRACKS.plane_margin)
    pitch_x = snap(left_clear + plate_width + right_clear + shield_width)
    pitch_y = snap(plate_height + row_gap)
    slots_x, slots_y = placement.columns + 2, placement.rows + 2
    half_x, half_y = placement.columns // 2, placement.rows // 2

    def plate_origin(column, row):
        """Where the unit cell origin goes so its plate sits in this slot."""
        return (column * pitch_x + left_clear - geometry.m3[0], row * pitch_y + row_gap / 2 - geometry.m3[1])

    def at(column, row, x, y):
        origin = plate_origin(column, row)
        return origin[0] + x, origin[1] + y

    def shield_span(column):
        start = at(column, 0, geometry.m3[2], 0)[0] + right_clear
        return start, snap(start + shield_width)

    owner = {(column, row): SPARE for column in range(slots_x) for row in range(slots_y)}
    for (x, y), net in placement.cells.items():
        owner[(x + half_x + 1, y + half_y + 1)] = net

    # units
    for column, row in owner:
        builder.place(cell, *plate_origin(column, row))

    # shield strips over the column gaps of the dummy ring; the routes draw the others
    array_bottom = at(0, 0, 0, geometry.m3[1])[1] - row_gap / 2
    array_top = at(0, slots_y - 1, 0, geometry.m3[3])[1]
    trunk_y = {net: array_bottom - CAPM_CLEARANCE - 0.5 - index * TRUNK_PITCH for index, net in enumerate(nets)}
    plane_top = array_bottom - CAPM_CLEARANCE + row_gap / 2
    plane_bottom = min(trunk_y.values()) - PAD / 2 - 0.5
    for column in (0, slots_x - 1):
        x1, x2 = shield_span(column)
        builder.box("m3", x1, plane_bottom, x2, array_top)

    # dummy units: both plates on the shield
    for (column, row), net in owner.items():
        if net is SPARE:
            y = at(column, row, 0, 0)[1]
            x1 = at(column, row, geometry.m3[2], 0)[0]
            builder.box("m3", x1 - 0.1, y - TIE / 2, shield_span(column)[0] + 0.1, y + TIE / 2)
            left, _ = at(column, row, geometry.top_m4[0], 0)
            right, _ = at(column, row, geometry.bottom_m4[2], 0)
            builder.box("m4", left, y - TIE / 2, right, y + TIE / 2)

    # bottom plates: vias beside the MIM, an m1 stub to an m2 track of a shielded route up the column gap
    via_x = snap((geometry.capm[2] + geometry.bottom_via3_left) / 2)
    tracks = {}
    crossings = []
    for column in range(1, slots_x - 1):
        present = [net for net in nets if any(owner[(column, row)] == net for row in range(slots_y))]
        x1, x2 = shield_span(column)
        if not present:
            builder.box("m3", x1, plane_bottom, x2, array_top)
            continue
        half = TRACKS.span(len(present)) / 2
        centre = snap(x1 + TRACKS.plane_margin + half)
        highest = {net: max(at(column, row, 0, 0)[1] for row in range(slots_y) if owner[(column, row)] == net)
                   for net in present}
        top = max(highest.values()) + PAD / 2
        lengths = {net: snap(y + PAD / 2 - plane_top) for net, y in highest.items()}
        route = routes.vertical(builder, centre, plane_top, top, present, ground_net, TRACKS,
                                margins=(snap(centre - half - x1), snap(x2 - centre - half)), lengths=lengths)
        builder.box("m3", x1, top, x2, array_top)
        for net in present:
            tx = route.tracks[net][0][0]
            tracks[(column, net)] = tx
            builder.box("m2", tx - TRACK_WIDTH / 2, trunk_y[net], tx + TRACK_WIDTH / 2, plane_top)
            builder.via("via1", tx, trunk_y[net])
            crossings.append(("m2", (tx - PAD / 2, trunk_y[net] - PAD / 2, tx + PAD / 2, plane_top)))
    for (column, row), net in owner.items():
        if net is SPARE:
            continue
        vx, vy = at(column, row, via_x, 0)
        tx = tracks[(column, net)]
        builder.via_stack("m1", "m3", vx, vy)
        builder.box("m1", vx, vy - PAD / 2, tx, vy + PAD / 2)
        builder.via("via1", tx, vy)

    # trunks in a shielded route below the array, whose plane joins the strips; m2 pins at the left end
    right_end = shield_span(slots_x - 1)[1]
    centre = snap(sum(trunk_y.values()) / len(nets))
    half = TRUNKS.span(len(nets)) / 2
    reach = {net: snap(max(tx for (_, each), tx in tracks.items() if each == net) + PAD / 2) for net in nets}
    routes.horizontal(builder, 0, right_end, centre, nets[::-1], ground_net, TRUNKS,
                      margins=(snap(plane_top - centre - half), snap(centre - half - plane_bottom)),
                      avoid=crossings, lengths=reach)
    pin_left = -PIN_LENGTH - 1.0
    for net in nets:
        y = trunk_y[net]
        builder.box("m1", pin_left, y - PAD / 2, 0, y + PAD / 2)
        builder.via("via1", pin_left + PIN_LENGTH / 2, y)
        builder.pin("m2", net, pin_left, y - PAD / 2, pin_left + PIN_LENGTH, y + PAD / 2)
    builder.pin("m3", ground_net, 0, plane_bottom, 2.0, plane_bottom + 1.0)

    # top plates: a strap down every column, a short strap along every row gap beside every unit and a vertical
    # strap by each bottom-plate contact, so every unit sees the same top-plate metal around it. Columns are
    # joined below the first active row, and the track bundles are crossed nowhere else, because Magic counts
    # some coupling from a track to the top plate through the shield wherever the two cross.
    # The vertical strap keeps one m4 spacing from the contact, so it lies mostly over the gap beside the plate
    # and not over the grounded strip, to keep the top plate's capacitance to ground down.
    strap_x = snap((geometry.capm[0] + geometry.capm[2]) / 2)
    strap_offset = snap(geometry.bottom_m4[2] + M4_SPACING - geometry.m3[2] - right_clear)
    gaps = [at(0, row, 0, geometry.m3[1])[1] - row_gap / 2 for row in range(1, slots_y)]
    straps = {}
    for column in range(1, slots_x - 1):
        active = [row for row in range(1, slots_y - 1) if owner[(column, row)] is not SPARE]
        if not active:
            continue
        low, high = min(active), max(active)
        if high - low + 1 != len(active):
            raise PlacementError(f"column {column} has a spare unit between active ones")
        x = at(column, 0, strap_x, 0)[0]
        straps[column] = (x, low == 1)
        builder.box("m4", x - TOP_STRAP / 2, gaps[low - 1] - JOIN / 2, x + TOP_STRAP / 2, gaps[high] + JOIN / 2)
        start, _ = shield_span(column)
        builder.box("m4", start + strap_offset, gaps[low - 1], start + strap_offset + JOIN, gaps[high])
        for row in range(low - 1, high + 1):
            builder.box("m4", column * pitch_x, gaps[row] - JOIN / 2, start + strap_offset + JOIN, gaps[row] + JOIN / 2)
    joined = [x for x, reaches in straps.values() if reaches]
    if not joined:
        raise PlacementError("no column reaches the lowest active row")
    builder.box("m4", min(joined) - TOP_STRAP / 2, gaps[0] - JOIN / 2, max(joined) + TOP_STRAP / 2, gaps[0] + JOIN / 2)
    for column, (x, reaches) in straps.items():
        if not reaches:
            others = [other for other, (_, flag) in straps.items() if flag]
            nearest = straps[min(others, key=lambda other: (abs(other - column), other))][0]
            builder.box("m4", min(x, nearest) - TOP_STRAP / 2, gaps[-1] - JOIN / 2, max(x, nearest) + TOP_STRAP / 2, gaps[-1] + JOIN / 2)
    first = min(joined)
    builder.pin("m4", top_net, first - TOP_STRAP / 2, gaps[0] - JOIN / 2, first + TOP_STRAP / 2, gaps[0] + JOIN / 2)
    return builder, placement


def write_cell(name, table_path, output):
    """The generator script of one array cell: its table in, its GDS out."""
    table, centre_net = read_table(table_path)
    builder, _ = build(name, table, centre_net)
    return builder.write(output)
