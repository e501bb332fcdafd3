"""Common-centroid arrays of cap_mim_m3_1 units with a dummy ring."""

import math
from dataclasses import dataclass, field
from pathlib import Path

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

# grids tried for one table, positions searched for a triple whose offsets add up to zero, and the
# arrangements of the odd nets' balancing units tried on one grid
GRIDS_TRIED = 24
SEARCH_POSITIONS = 120
CORE_OPTIONS = 64


class PlacementError(TableError):
    pass


@dataclass
class Placement:
    rows: int
    columns: int
    centre_net: str
    cells: dict = field(default_factory=dict)

    def offsets(self, net):
        """Grid offsets of every unit of a net, in columns and rows from the centre."""
        return [offset for offset, owner in self.cells.items() if owner == net]

    def centroid(self, net):
        """Mean offset of a net's units, in columns and rows from the centre."""
        offsets = self.offsets(net)
        return (sum(x for x, _ in offsets) / len(offsets), sum(y for _, y in offsets) / len(offsets))

    def counts(self):
        """Units placed for every net, with the spares under None."""
        result = {}
        for owner in self.cells.values():
            result[owner] = result.get(owner, 0) + 1
        return result


def grids(total):
    """Odd-by-odd grids that hold every unit, as rows and columns, smallest and most nearly square first.

    Grids more than twice as wide as high come after all the others, for small tables that fit nothing squarer.
    """
    found = []
    side = max(1, math.isqrt(total))
    for rows in range(1, 2 * side + 3, 2):
        least = max(rows, math.ceil(total / rows))
        least += 1 - least % 2
        for columns in range(least, max(least, 2 * rows + 1) + 2 * GRIDS_TRIED, 2):
            found.append(((columns > 2 * rows + 1, rows * columns, columns - rows), rows, columns))
    found.sort()
    return [(rows, columns) for _, rows, columns in found[:GRIDS_TRIED]]


def grid_size(total):
    """The smallest odd-by-odd grid that holds every unit, as near square as it can be."""
    return grids(total)[0]


def check_placeable(table, centre_net):
    """Refuse a table that has no common-centroid arrangement, naming its nets and the reason."""
    singles = [net for net, count in table.items() if count == 1 and net != centre_net]
    if len(singles) > 1:
        raise PlacementError(
            f"nets {', '.join(singles)} have one unit each: a single unit keeps its centroid at the centre only "
            f"as the centre net {centre_net}, and the array leaves at most one other net of one unit off centre")
    if table[centre_net] == 2:
        raise PlacementError(
            f"the centre net {centre_net} has two units: the one beside the centre cannot be balanced, so the "
            f"centre net needs an odd count or at least four units")


class NoRoom(Exception):
    """This grid cannot hold the arrangement, and a larger one may."""


class Arrangement:
    """Positions of one grid as they are given out, offsets counted from the centre."""

    def __init__(self, rows, columns, centre_net):
        self.placement = Placement(rows, columns, centre_net)
        self.half_x, self.half_y = columns // 2, rows // 2
        self.free = {(x, y) for x in range(-self.half_x, self.half_x + 1) for y in range(-self.half_y, self.half_y + 1)}

    def take(self, offset, owner):
        """Give one free position to a net, or to None for a spare."""
        self.free.remove(offset)
        self.placement.cells[offset] = owner

    def give_back(self, offsets):
        """Free positions that were taken."""
        for offset in offsets:
            del self.placement.cells[offset]
            self.free.add(offset)

    def all_free(self, offsets):
        """Whether the offsets are distinct and none is taken."""
        return len(set(offsets)) == len(offsets) and all(offset in self.free for offset in offsets)

    def boundary(self, offset):
        """Whether a position lies on the outer row or column of the active grid."""
        return abs(offset[0]) == self.half_x or abs(offset[1]) == self.half_y

    def spare_rows(self, column):
        """Rows of the spares placed so far in one column."""
        return {y for (x, y), owner in self.placement.cells.items() if x == column and owner is SPARE}

    def spares_fit(self, offsets):
        """Whether these spares leave the spares of every column in one run, so no top-plate strap is cut twice."""
        added = {}
        for x, y in offsets:
            added.setdefault(x, set()).add(y)
        for column, rows in added.items():
            rows = rows | self.spare_rows(column)
            if max(rows) - min(rows) + 1 != len(rows):
                return False
        return True

    def nearest(self, count=None):
        """Free positions by distance from the centre."""
        ordered = sorted(self.free, key=lambda offset: (offset[0] ** 2 + offset[1] ** 2, offset))
        return ordered if count is None else ordered[:count]

    def full_columns(self):
        """Columns that hold no spare yet."""
        spare = {x for (x, _), owner in self.placement.cells.items() if owner is SPARE}
        return [column for column in range(-self.half_x, self.half_x + 1) if column not in spare]


def zero_sum_triples(candidates, limit):
    """Triples of distinct positions whose offsets add up to zero, from the first positions of the candidates."""
    candidates = candidates[:limit]
    present = set(candidates)
    for index, first in enumerate(candidates):
        for second in candidates[index + 1:]:
            third = (-first[0] - second[0], -first[1] - second[1])
            if third in present and third not in (first, second) and candidates.index(third) > index:
                yield first, second, third


def single_options(grid, single, odd):
    """Places for a lone unit of a net other than the centre net, with the spares and triple that balance it."""
    half_y = grid.half_y
    if len(odd) % 2 == 0:
        # the unit and a spare at mirrored positions on the top and bottom edges
        edge = sorted((offset for offset in grid.free if offset[1] == half_y), key=lambda o: (abs(o[0]), -o[0]))
        for top in edge:
            bottom = (-top[0], -top[1])
            if top != bottom and grid.all_free([top, bottom]):
                yield [(top, single), (bottom, SPARE)], []
        return

    # the unit near the centre, two spares on the boundary, and the mirror image of all three as one odd net's triple
    boundary = sorted((offset for offset in grid.free if grid.boundary(offset)), key=lambda o: (-o[1], -abs(o[0]), -o[0]))
    found = []
    for index, first in enumerate(boundary):
        for second in boundary[index + 1:]:
            unit = (-first[0] - second[0], -first[1] - second[1])
            mirror = [(-x, -y) for x, y in (unit, first, second)]
            if grid.all_free([unit, first, second] + mirror):
                key = (unit[0] ** 2 + unit[1] ** 2, -unit[1], -unit[0], index, boundary.index(second))
                found.append((key, [(unit, single), (first, SPARE), (second, SPARE)], mirror))
    for _, taken, mirror in sorted(found)[:CORE_OPTIONS]:
        yield taken, mirror


def spare_triple_options(grid):
    """Three spares whose offsets add up to zero, on the boundary where the grid allows, and their mirror image."""
    half_x, half_y = grid.half_x, grid.half_y

    # one spare at the middle of a side and two on the top and bottom edges, as far apart as they can be
    family = []
    for top in range(-half_x, half_x + 1):
        bottom = -half_x - top
        if abs(bottom) <= half_x:
            family.append(((half_x, 0), (top, half_y), (bottom, -half_y)))
            family.append(((-half_x, 0), (-top, half_y), (-bottom, -half_y)))
    family.sort(key=lambda triple: (abs(triple[1][0] - triple[2][0]) < half_x, abs(triple[1][0] + triple[2][0] + half_x)))

    around = sorted((offset for offset in grid.free if grid.boundary(offset)), key=lambda o: math.atan2(o[1], o[0]))
    inside = [offset for offset in grid.nearest()[::-1] if not grid.boundary(offset)]
    for triple in family + list(zero_sum_triples(around + inside, SEARCH_POSITIONS)):
        mirror = [(-x, -y) for x, y in triple]
        if grid.all_free(list(triple) + mirror):
            yield [(offset, SPARE) for offset in triple], mirror


def place_triple_pair(grid, first, second, scale):
    """A triple of the first net and its mirror image for the second, so both keep their centroid at the centre."""
    while scale <= max(grid.half_x, grid.half_y):
        triple = [(scale, 0), (-scale, scale), (0, -scale)]
        mirror = [(-x, -y) for x, y in triple]
        scale += 1
        if grid.all_free(triple + mirror):
            break
    else:
        for found in zero_sum_triples(grid.nearest(), SEARCH_POSITIONS):
            triple = list(found)
            mirror = [(-x, -y) for x, y in triple]
            if grid.all_free(triple + mirror):
                break
        else:
            raise NoRoom()
    for offset in triple:
        grid.take(offset, first)
    for offset in mirror:
        grid.take(offset, second)
    return scale


def place_spare_pairs(grid, count):
    """Spares in mirrored pairs, outermost on the top and bottom edges first."""
    candidates = sorted((offset for offset in grid.free if offset[1] > 0 or (offset[1] == 0 and offset[0] > 0)),
                        key=lambda o: (-o[1], -abs(o[0]), -o[0]))
    while count:
        for top in candidates:
            bottom = (-top[0], -top[1])
            if not grid.all_free([top, bottom]) or not grid.spares_fit([top, bottom]):
                continue
            grid.take(top, SPARE)
            grid.take(bottom, SPARE)
            if not columns_join(grid):
                grid.give_back([top, bottom])
                continue
            candidates.remove(top)
            count -= 2
            break
        else:
            raise NoRoom()


def columns_join(grid):
    """Whether every column's top-plate strap can reach the join below the array or a whole column."""
    lowest = -grid.half_y
    cut = [column for column in range(-grid.half_x, grid.half_x + 1)
           if lowest in grid.spare_rows(column) and len(grid.spare_rows(column)) < grid.placement.rows]
    return not cut or bool(grid.full_columns())


def arrange(table, centre_net, rows, columns):
    """Every unit of the table on a grid of this size, or NoRoom."""
    base = Arrangement(rows, columns, centre_net)
    base.take((0, 0), centre_net)
    remaining = dict(table)
    remaining[centre_net] -= 1
    spare = rows * columns - sum(table.values())

    single = next((net for net in table if net != centre_net and table[net] == 1), None)
    odd = [net for net in table if remaining[net] % 2 and remaining[net] >= 3]
    leftover = max(odd, key=lambda net: (remaining[net], -list(table).index(net))) if len(odd) % 2 else None
    if spare < ((2 if leftover else 1) if single else (3 if leftover else 0)):
        raise NoRoom()
    if single:
        options = single_options(base, single, odd)
    elif leftover:
        options = spare_triple_options(base)
    else:
        options = iter([([], [])])

    for _, (taken, mirror) in zip(range(CORE_OPTIONS), options):
        grid = Arrangement(rows, columns, centre_net)
        grid.take((0, 0), centre_net)
        for offset, owner in taken + [(offset, leftover) for offset in mirror]:
            grid.take(offset, owner)
        if not grid.spares_fit([offset for offset, owner in taken if owner is SPARE]):
            continue
        try:
            return fill(grid, table, centre_net, spare, single, [net for net in odd if net != leftover],
                        [] if leftover is None else [leftover])
        except NoRoom:
            continue
    raise NoRoom()


def fill(grid, table, centre_net, spare, single, odd, balanced):
    """The triples, spares and pairs left after the centre and the odd nets' balancing units are placed."""
    remaining = dict(table)
    remaining[centre_net] -= 1
    if single:
        remaining[single] = 0
    for net in balanced:
        remaining[net] -= 3
    spare -= sum(1 for owner in grid.placement.cells.values() if owner is SPARE)
    order = [net for net in table] + ([SPARE] if spare else [])
    if spare < 0 or spare % 2:
        raise NoRoom()

    scale = 1
    for first, second in zip(odd[0::2], odd[1::2]):
        scale = place_triple_pair(grid, first, second, scale)
        remaining[first] -= 3
        remaining[second] -= 3
    place_spare_pairs(grid, spare)
    if not columns_join(grid):
        raise NoRoom()

    # the rest are point-symmetric pairs, dealt out by radius so every net spreads over the array
    pairs = sorted(
        (offset for offset in grid.free if offset[1] > 0 or (offset[1] == 0 and offset[0] > 0)),
        key=lambda offset: (offset[0] ** 2 + offset[1] ** 2, math.atan2(offset[1], offset[0])),
    )
    nets = [net for net in order if net is not SPARE and remaining[net]]
    targets = {net: remaining[net] // 2 for net in nets}
    dealt = {net: 0 for net in nets}
    if sum(targets.values()) != len(pairs) or any(remaining[net] % 2 for net in nets):
        raise PlacementError("internal count mismatch while dealing pairs")
    for index, offset in enumerate(pairs):
        share = len(pairs)
        net = max(nets, key=lambda n: (targets[n] * (index + 1) / share - dealt[n], targets[n], -order.index(n)))
        dealt[net] += 1
        grid.take(offset, net)
        grid.take((-offset[0], -offset[1]), net)
    if grid.free:
        raise PlacementError("internal: positions left over after dealing pairs")
    return grid.placement


def place(table, centre_net):
    """Assign every unit of the table to a grid position, offsets counted from the centre.

    Every net keeps its centroid at the centre of the array, except one net of a single unit, if the table has one
    besides the centre net. Tables without such an arrangement raise PlacementError before anything is drawn.
    """
    check_table(table, centre_net)
    check_placeable(table, centre_net)
    total = sum(table.values())
    for rows, columns in grids(total):
        try:
            placement = arrange(table, centre_net, rows, columns)
        except NoRoom:
            continue
        counts = placement.counts()
        single = [net for net in table if net != centre_net and table[net] == 1]
        if any(counts.get(net) != count for net, count in table.items()):
            raise PlacementError("internal: the placement lost units")
        if any(placement.centroid(net) != (0, 0) for net in table if net not in single):
            raise PlacementError("internal: a net is off centre")
        return placement
    raise PlacementError(f"no grid among the {GRIDS_TRIED} smallest for {total} units holds a common-centroid "
                         f"arrangement of nets {', '.join(table)}")


@dataclass
class UnitGeometry:
    m3: tuple
    capm: tuple
    top_m4: tuple
    bottom_m4: tuple
    bottom_via3_left: float


def unit_geometry(builder, cell):
    """Plate, MIM and contact boxes of the kit's unit capacitor, in um from its origin."""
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
    """Whether two boxes (x1, y1, x2, y2) share some area."""
    return first[0] < second[2] and second[0] < first[2] and first[1] < second[3] and second[1] < first[3]


def build(name, table, centre_net, top_net="TOP", ground_net="VSS", unit=(2.0, 2.0), placement=None, **options):
    """Draw the array and return the builder and its placement.

    unit is the width and length of the MIM unit in um, and options go to the CellBuilder (kit, cache).
    """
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
    top_row = slots_y - 2
    runs = {}
    for column in range(1, slots_x - 1):
        found = []
        for row in range(1, top_row + 1):
            if owner[(column, row)] is SPARE:
                continue
            if found and found[-1][1] == row - 1:
                found[-1][1] = row
            else:
                found.append([row, row])
        if any(low != 1 and high != top_row for low, high in found):
            raise PlacementError(f"column {column} has active units that reach neither edge of the array")
        runs[column] = found

    # a spare cuts its column's strap, and the part above it is joined to the nearest whole column above the array
    whole = [column for column, found in runs.items() if found == [[1, top_row]]]
    joined, upper = [], []
    for column, found in runs.items():
        x = at(column, 0, strap_x, 0)[0]
        start, _ = shield_span(column)
        for low, high in found:
            builder.box("m4", x - TOP_STRAP / 2, gaps[low - 1] - JOIN / 2, x + TOP_STRAP / 2, gaps[high] + JOIN / 2)
            builder.box("m4", start + strap_offset, gaps[low - 1], start + strap_offset + JOIN, gaps[high])
            for row in range(low - 1, high + 1):
                builder.box("m4", column * pitch_x, gaps[row] - JOIN / 2, start + strap_offset + JOIN, gaps[row] + JOIN / 2)
            (joined if low == 1 else upper).append((column, x))
    if not joined:
        raise PlacementError("no column reaches the lowest active row")
    if upper and not whole:
        raise PlacementError(f"column {upper[0][0]} is cut by a spare and no whole column joins its upper part")
    joined = [x for _, x in joined]
    builder.box("m4", min(joined) - TOP_STRAP / 2, gaps[0] - JOIN / 2, max(joined) + TOP_STRAP / 2, gaps[0] + JOIN / 2)
    for column, x in upper:
        nearest = at(min(whole, key=lambda other: (abs(other - column), other)), 0, strap_x, 0)[0]
        builder.box("m4", min(x, nearest) - TOP_STRAP / 2, gaps[-1] - JOIN / 2, max(x, nearest) + TOP_STRAP / 2, gaps[-1] + JOIN / 2)
    first = min(joined)
    builder.pin("m4", top_net, first - TOP_STRAP / 2, gaps[0] - JOIN / 2, first + TOP_STRAP / 2, gaps[0] + JOIN / 2)
    return builder, placement


def array(name, table, centre_net, unit=2.0, top_net="TOP", ground_net="VSS", **options):
    """The finished array cell of a weight table, ready to write.

    table gives the units of every bottom-plate net, centre_net is the net placed at the centre, and unit is the
    side of the square cap_mim_m3_1 unit in um. The ports are top_net on metal 4, one metal 2 pin a net and
    ground_net on metal 3. Options go to the CellBuilder (kit, cache).
    """
    builder, _ = build(name, dict(table), centre_net, top_net, ground_net, unit=(unit, unit), **options)
    return builder


def netlist(name, table, top_net="TOP", ground_net="VSS", unit=2.0):
    """The SPICE subcircuit of an array: one kit MIM device a net, with m equal to its units and sides in um."""
    check_table(table, next(iter(table), None))
    ports = " ".join([top_net, *table, ground_net])
    lines = [f"* {name}, written by awatile.capacitor_array.netlist from its weight table, do not edit",
             f".subckt {name} {ports}"]
    for net, count in table.items():
        lines.append(f"XC{net} {top_net} {net} {DEVICE} W={unit:g} L={unit:g} m={count}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def write_cell(name, table_path, output):
    """The generator script of one array cell: its table in, its GDS out."""
    table, centre_net = read_table(table_path)
    return array(name, table, centre_net).write(output)


def write_netlist(name, table_path, output):
    """The schematic of one array cell: its table in, its SPICE subcircuit out."""
    table, _ = read_table(table_path)
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(netlist(name, table))
    return output
