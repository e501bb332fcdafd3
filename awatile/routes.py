"""Shielded routes: signal wires between grounded side wires, over or under a grounded plane."""

import math
from dataclasses import dataclass, field

import klayout.db as kdb

from awatile.layout import CellBuilder

GRID = 5
FINE = 10
WIDE = 3000

# rules in nm from the kit's KLayout deck (sky130A_mr.drc, rule names in brackets); Magic's drc(full) style of
# sky130A.tech gives the same values through its contact sizes and surrounds
METALS = {
    "m1": {"width": 140, "spacing": 140, "wide_spacing": 280, "area": 83_000},    # m1.1 m1.2 m1.3ab m1.6
    "m2": {"width": 140, "spacing": 140, "wide_spacing": 280, "area": 67_600},    # m2.1 m2.2 m2.3ab m2.6
    "m3": {"width": 300, "spacing": 300, "wide_spacing": 400, "area": 240_000},   # m3.1 m3.2 m3.3cd m3.6
    "m4": {"width": 300, "spacing": 300, "wide_spacing": 400, "area": 240_000},   # m4.1 m4.2 m4.5ab m4.4a
}

# enclosures are (on every side, on two adjacent sides)
CUTS = {
    # via.1a via.2 via.4a via.5a m2.4 m2.5
    "via1": {"size": 150, "spacing": 170, "enclosure": {"m1": (55, 85), "m2": (55, 85)}},
    # via2.1a via2.2 via2.4 via2.5 m3.4
    "via2": {"size": 200, "spacing": 200, "enclosure": {"m2": (40, 85), "m3": (65, 65)}},
    # via3.1 via3.2 via3.4 via3.5 m4.3
    "via3": {"size": 200, "spacing": 200, "enclosure": {"m3": (60, 90), "m4": (65, 65)}},
}

ORDER = ["m1", "m2", "m3", "m4"]
TIE_PITCH = 2000
PLANE_MARGIN = 100
PIN_LENGTH = 500


class RouteError(ValueError):
    pass


def nm(value):
    """A length in um as whole nm."""
    return int(round(value * 1000))


def um(value):
    """A length in nm as um."""
    return value / 1000


def round_up(value, step):
    """value rounded up to a whole multiple of step."""
    return -(-value // step) * step


def cuts_between(first, second):
    """The via layers of a stack between two metals, from the lower metal up."""
    low, high = sorted((ORDER.index(first), ORDER.index(second)))
    return [f"via{index + 1}" for index in range(low, high)]


def pad_size(metal, cuts):
    """Side of a square pad on one metal that meets the enclosure and area rules of every cut through it."""
    side = max(CUTS[cut]["size"] + 2 * CUTS[cut]["enclosure"][metal][1] for cut in cuts)
    side = round_up(side, FINE)
    area = METALS[metal]["area"]
    while side * side < area:
        side += FINE
    return side


@dataclass(frozen=True)
class Shield:
    """How a shielded route is drawn. Lengths are in um."""

    metal: str
    plane: str
    width: float
    pitch: float
    gap: float
    side_width: float
    plane_margin: float
    tie_pitch: float

    def __post_init__(self):
        for name in ("metal", "plane"):
            if getattr(self, name) not in METALS:
                raise RouteError(f"{name} {getattr(self, name)!r} is none of {', '.join(ORDER)}")
        if self.metal == self.plane:
            raise RouteError(f"the plane must be on another metal than the signals ({self.metal})")
        for name, step in (("width", FINE), ("pitch", FINE), ("side_width", FINE), ("gap", GRID),
                           ("plane_margin", GRID), ("tie_pitch", GRID)):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise RouteError(f"{name} must be a number of um, not {value!r}")
            if nm(value) % step or abs(nm(value) - value * 1000) > 1e-6:
                raise RouteError(f"{name} {value} um is not a multiple of {step / 1000} um")

        rules = METALS[self.metal]
        cut = CUTS[self.cuts[0]]
        width, side, gap, pitch = nm(self.width), nm(self.side_width), nm(self.gap), nm(self.pitch)
        spacing = rules["wide_spacing"] if max(width, side) > WIDE else rules["spacing"]
        if width < rules["width"]:
            raise RouteError(f"width {self.width} um is under the {self.metal} minimum of {um(rules['width'])} um")
        least_side = max(rules["width"], cut["size"] + 2 * cut["enclosure"][self.metal][0])
        if side < least_side:
            raise RouteError(f"side_width {self.side_width} um cannot hold a {self.cuts[0]} tie "
                             f"(at least {um(least_side)} um)")
        if pitch - width < (rules["wide_spacing"] if width > WIDE else rules["spacing"]):
            raise RouteError(f"pitch {self.pitch} um leaves less than the {self.metal} spacing between signals")
        if gap < spacing:
            raise RouteError(f"gap {self.gap} um is under the {self.metal} spacing of {um(spacing)} um")
        if nm(self.plane_margin) < least_margin(self):
            raise RouteError(f"plane_margin {self.plane_margin} um does not enclose the {self.cuts[-1]} ties "
                             f"(at least {self.least_margin} um)")
        if nm(self.tie_pitch) < least_tie_pitch(self):
            raise RouteError(f"tie_pitch {self.tie_pitch} um is under {self.least_tie_pitch} um, "
                             f"where tie pads or cuts would come too close")

    @property
    def cuts(self):
        """Via layers of a tie, from the side wire to the plane."""
        cuts = cuts_between(self.metal, self.plane)
        return cuts if ORDER.index(self.metal) < ORDER.index(self.plane) else cuts[::-1]

    @property
    def pads(self):
        """Metals between the side wire and the plane, each with the side of its square tie pad in um."""
        return {metal: um(side) for metal, side in pad_sides(self).items()}

    @property
    def least_margin(self):
        """The least plane_margin in um that encloses the last cut of a tie."""
        return um(least_margin(self))

    @property
    def least_tie_pitch(self):
        """The least tie_pitch in um at which the cuts and pads of neighbouring ties keep their spacing."""
        return um(least_tie_pitch(self))

    @property
    def tie_inset(self):
        """Distance in um from a run's end or corner to its nearest tie."""
        return um(tie_inset(self))

    def span(self, count):
        """Width in um of a bundle of this many signals with its side wires."""
        return um(2 * side_offset(self, count) + nm(self.side_width))


def pad_sides(shield):
    """Metals between the side wire and the plane, each with the side of its square tie pad in nm."""
    low, high = sorted((ORDER.index(shield.metal), ORDER.index(shield.plane)))
    return {ORDER[index]: pad_size(ORDER[index], [f"via{index}", f"via{index + 1}"]) for index in range(low + 1, high)}


def least_margin(shield):
    """The least plane margin in nm that encloses the last cut of a tie."""
    cut = CUTS[shield.cuts[-1]]
    return max(0, cut["enclosure"][shield.plane][0] - (nm(shield.side_width) - cut["size"]) // 2)


def least_tie_pitch(shield):
    """The least tie pitch in nm at which the cuts and pads of neighbouring ties keep their spacing."""
    pitches = [CUTS[cut]["size"] + CUTS[cut]["spacing"] for cut in shield.cuts]
    pitches += [side + METALS[metal]["spacing"] for metal, side in pad_sides(shield).items()]
    return max(pitches)


def tie_inset(shield):
    """Distance in nm from a run's end or corner to its nearest tie."""
    # every layer of the stack, the plane included, keeps its larger enclosure towards the end of the wire
    return max(CUTS[cut]["size"] // 2 + max(max(pair) for pair in CUTS[cut]["enclosure"].values())
               for cut in shield.cuts)


def signal_offsets(shield, count):
    """Centre of every signal wire in nm to the left of the direction of travel, the first one leftmost."""
    pitch = nm(shield.pitch)
    return [(count - 1 - 2 * index) * pitch // 2 for index in range(count)]


def side_offset(shield, count):
    """Centre of the left side wire in nm; the right one is its mirror."""
    return (count - 1) * nm(shield.pitch) // 2 + nm(shield.width) // 2 + nm(shield.gap) + nm(shield.side_width) // 2


def shield(metal, plane=None, **changes):
    """A Shield with defaults that meet the kit's rules, changed by lengths in um.

    The plane defaults to the metal above, or below m4.
    """
    if metal not in METALS:
        raise RouteError(f"metal {metal!r} is none of {', '.join(ORDER)}")
    if plane is None:
        index = ORDER.index(metal)
        plane = ORDER[index + 1] if index + 1 < len(ORDER) else ORDER[index - 1]
    if plane not in METALS:
        raise RouteError(f"plane {plane!r} is none of {', '.join(ORDER)}")
    if plane == metal:
        raise RouteError(f"the plane must be on another metal than the signals ({metal})")
    rules = METALS[metal]
    nearest = ORDER[ORDER.index(metal) + (1 if ORDER.index(plane) > ORDER.index(metal) else -1)]
    cut = CUTS[cuts_between(metal, nearest)[0]]
    side = round_up(max(rules["width"], cut["size"] + 2 * cut["enclosure"][metal][0]), FINE)
    # a stacked tie needs its pads between the metals to clear those of the other side wire over one signal
    low, high = sorted((ORDER.index(metal), ORDER.index(plane)))
    gap = rules["spacing"]
    for index in range(low + 1, high):
        between = ORDER[index]
        pad = pad_size(between, [f"via{index}", f"via{index + 1}"])
        gap = max(gap, round_up(-(-(pad + METALS[between]["spacing"] - rules["width"] - side) // 2), GRID))
    values = {
        "width": um(rules["width"]),
        "pitch": um(rules["width"] + rules["spacing"]),
        "gap": um(gap),
        "side_width": um(side),
        "plane_margin": um(PLANE_MARGIN),
        "tie_pitch": um(TIE_PITCH),
    }
    unknown = set(changes) - set(values)
    if unknown:
        raise RouteError(f"unknown shield settings: {', '.join(sorted(unknown))}")
    values.update(changes)
    return Shield(metal, plane, **values)


@dataclass
class Route:
    """What a route drew. Points and boxes are in um."""

    points: list
    signals: tuple
    ground: str
    shield: Shield
    tracks: dict = field(default_factory=dict)
    sides: tuple = ()
    ties: list = field(default_factory=list)
    shapes: list = field(default_factory=list)

    def boxes(self, layer, net=None):
        """Boxes in um drawn on one layer, of one net when net is given."""
        return [box for each, box, owner in self.shapes if each == layer and (net is None or owner == net)]


def left_normal(direction):
    """The unit vector a quarter turn to the left of direction."""
    return (-direction[1], direction[0])


def dot(first, second):
    """The dot product of two vectors."""
    return first[0] * second[0] + first[1] * second[1]


def directions(points):
    """Unit steps of the segments between points in nm; refuses a zero-length, diagonal or reversing segment."""
    result = []
    for start, end in zip(points, points[1:]):
        dx, dy = end[0] - start[0], end[1] - start[1]
        where = f"from ({um(start[0])}, {um(start[1])}) to ({um(end[0])}, {um(end[1])})"
        if dx == 0 and dy == 0:
            raise RouteError(f"the segment {where} has zero length")
        if dx and dy:
            raise RouteError(f"the segment {where} is diagonal; routes run horizontally and vertically only")
        length = abs(dx) + abs(dy)
        result.append((dx // length, dy // length))
    for index, (incoming, outgoing) in enumerate(zip(result, result[1:])):
        if dot(incoming, outgoing) < 0:
            point = points[index + 1]
            raise RouteError(f"the route turns back on itself at ({um(point[0])}, {um(point[1])})")
    return result


def band_extents(points, steps, low, high):
    """Along each segment, the start and end of a band of offsets (low, high) with mitred corners, or None
    where its inner edge would turn back on itself."""
    extents = []
    last = len(steps) - 1
    for index, step in enumerate(steps):
        starts, ends = [], []
        for offset in (low, high):
            start = dot(points[index], step)
            end = dot(points[index + 1], step)
            if index > 0:
                start += dot(left_normal(steps[index - 1]), step) * offset
            if index < last:
                end += dot(left_normal(steps[index + 1]), step) * offset
            starts.append(start)
            ends.append(end)
        extents.append((min(starts), max(ends)) if all(end > start for start, end in zip(starts, ends)) else None)
    return extents


def shorten(points, steps, extents, offset, length):
    """The extents of a wire that ends at a distance along its own centre line from the route's start."""
    line = centre_line(points, steps, offset)
    travelled = 0
    for index, (start, end) in enumerate(extents):
        piece = abs(line[index + 1][0] - line[index][0]) + abs(line[index + 1][1] - line[index][1])
        if length <= travelled + piece:
            return extents[:index] + [(start, dot(line[index], steps[index]) + length - travelled)]
        travelled += piece
    raise RouteError(f"a length of {um(length)} um is longer than the wire, {um(travelled)} um")


def check_clearance(bands):
    """Refuse a route whose legs come too close to each other, which a tight U-turn would do."""
    for layer in {layer for layer, _, _ in bands}:
        mine = [(net, boxes) for each, net, boxes in bands if each == layer]
        regions = []
        for net, boxes in mine:
            region = kdb.Region()
            for box in boxes:
                region.insert(kdb.Box(*box))
            widest = max(min(box[2] - box[0], box[3] - box[1]) for box in boxes)
            spacing = METALS[layer]["wide_spacing"] if widest > WIDE else METALS[layer]["spacing"]
            regions.append((net, region.merged(), spacing))
        for index, (net, region, spacing) in enumerate(regions):
            if not region.space_check(spacing).is_empty():
                raise RouteError(f"two legs of the route come closer than the {layer} spacing")
            for other, region_other, spacing_other in regions[index + 1:]:
                if other == net:
                    continue
                rule = max(spacing, spacing_other)
                if not (region & region_other).is_empty() or not region.separation_check(region_other, rule).is_empty():
                    raise RouteError(f"two legs of the route bring {net} and {other} closer than the {layer} spacing")


def segment_box(point, step, along, low, high):
    """A box in nm from along-travel extents and left-of-travel offsets of one segment."""
    normal = left_normal(step)
    across = dot(point, normal)
    if step[0]:
        xs = [step[0] * position for position in along]
        ys = [normal[1] * (across + offset) for offset in (low, high)]
    else:
        ys = [step[1] * position for position in along]
        xs = [normal[0] * (across + offset) for offset in (low, high)]
    return (min(xs), min(ys), max(xs), max(ys))


def centre_line(points, steps, offset):
    """The mitred polyline at a constant offset to the left of the route, in nm."""
    line = []
    for index, point in enumerate(points):
        normals = []
        if index > 0:
            normals.append(left_normal(steps[index - 1]))
        if index < len(steps):
            normals.append(left_normal(steps[index]))
        if len(normals) == 2 and normals[0] != normals[1]:
            shift = (normals[0][0] + normals[1][0], normals[0][1] + normals[1][1])
        else:
            shift = normals[0]
        line.append((point[0] + shift[0] * offset, point[1] + shift[1] * offset))
    return line


def tie_positions(line, pitch, inset):
    """Evenly spread points along every segment of a side wire, kept inset from its ends and corners."""
    positions = []
    for start, end in zip(line, line[1:]):
        length = abs(end[0] - start[0]) + abs(end[1] - start[1])
        usable = length - 2 * inset
        if usable < 0:
            continue
        count = -(-usable // pitch) + 1 if usable else 1
        step = ((end[0] - start[0]) // length, (end[1] - start[1]) // length)
        for index in range(count):
            distance = inset + (usable * index // (count - 1) if count > 1 else 0)
            distance -= distance % GRID
            positions.append((start[0] + step[0] * distance, start[1] + step[1] * distance))
    return positions


def tie_shapes(shield, centre):
    """Cuts and pads of one tie in nm, as (layer, box); the side wire and the plane hold the rest."""
    x, y = centre
    shapes = []
    for cut in shield.cuts:
        half = CUTS[cut]["size"] // 2
        shapes.append((cut, (x - half, y - half, x + half, y + half)))
    for metal, side in pad_sides(shield).items():
        half = side // 2
        shapes.append((metal, (x - half, y - half, x + half, y + half)))
    return shapes


def spacing_of(layer):
    """The spacing in nm of a metal or a via layer."""
    return METALS[layer]["spacing"] if layer in METALS else CUTS[layer]["spacing"]


def collides(shapes, others):
    """Whether two sets of (layer, box) come closer than their layer's spacing, measured along x or y."""
    for layer, box in shapes:
        for other, box_other in others:
            if layer != other:
                continue
            gap_x = max(box[0] - box_other[2], box_other[0] - box[2])
            gap_y = max(box[1] - box_other[3], box_other[1] - box[3])
            if max(gap_x, gap_y) < spacing_of(layer):
                return True
    return False


def route(builder, points, signals, ground, shield, margins=None, avoid=(), lengths=None):
    """Draw a shielded route along a Manhattan polyline of bundle centre points in um.

    Signals are listed from left to right as seen travelling from the first point. The plane reaches
    margins (left, right) beyond the side wires, the shield's plane_margin on both sides by default.
    No tie is placed closer than its layer's spacing to a box of avoid, given as (layer, (x1, y1, x2, y2)).
    A signal named in lengths ends that far along its own centre line from the start; the shield runs on.
    """
    signals = tuple(signals)
    if not signals:
        raise RouteError("a route needs at least one signal")
    if len(set(signals)) != len(signals) or ground in signals:
        raise RouteError(f"signal and ground nets must all differ: {', '.join(signals)} and {ground}")
    if len(points) < 2:
        raise RouteError("a route needs at least two points")
    for point in points:
        if len(point) != 2 or any(nm(value) % GRID or abs(nm(value) - value * 1000) > 1e-6 for value in point):
            raise RouteError(f"point {point} is not on the {GRID / 1000} um grid")
    corners = [(nm(x), nm(y)) for x, y in points]
    steps = directions(corners)
    left, right = (shield.plane_margin,) * 2 if margins is None else margins
    for value in (left, right):
        if nm(value) % GRID or nm(value) < least_margin(shield):
            raise RouteError(f"plane margin {value} um is off the grid or under {shield.least_margin} um")
    reach = {}
    for net, length in (lengths or {}).items():
        if net not in signals:
            raise RouteError(f"lengths names {net}, which is no signal of this route")
        if nm(length) <= 0 or nm(length) % GRID:
            raise RouteError(f"the length of {net} must be positive and on the {GRID / 1000} um grid, not {length}")
        reach[net] = nm(length)
    blocked = []
    for layer, box in avoid:
        if layer not in METALS and layer not in CUTS:
            raise RouteError(f"avoid names an unknown layer {layer!r}")
        blocked.append((layer, tuple(nm(value) for value in box)))

    width, side = nm(shield.width), nm(shield.side_width)
    offsets = signal_offsets(shield, len(signals))
    outer = side_offset(shield, len(signals))
    bands = [(shield.metal, net, offset - width // 2, offset + width // 2) for net, offset in zip(signals, offsets)]
    bands += [(shield.metal, ground, outer - side // 2, outer + side // 2),
              (shield.metal, ground, -outer - side // 2, -outer + side // 2),
              (shield.plane, ground, -outer - side // 2 - nm(right), outer + side // 2 + nm(left))]
    result = Route(list(points), signals, ground, shield)

    drawn = []
    for layer, net, low, high in bands:
        extents = band_extents(corners, steps, low, high)
        for index, extent in enumerate(extents):
            if extent is None:
                raise RouteError(f"segment {index + 1} is too short for a bundle {shield.span(len(signals))} um wide")
        if net in reach:
            extents = shorten(corners, steps, extents, (low + high) // 2, reach[net])
        boxes = [segment_box(corners[index], steps[index], extent, low, high) for index, extent in enumerate(extents)]
        drawn.append((layer, net, boxes))
    check_clearance(drawn)
    for layer, net, boxes in drawn:
        region = kdb.Region()
        for box in boxes:
            region.insert(kdb.Box(*box))
        if layer != shield.plane and region.merged().area() < METALS[layer]["area"]:
            raise RouteError(f"a {layer} wire of this route is under the minimum area of "
                             f"{METALS[layer]['area'] / 1e6} um2")
        result.shapes += [(layer, tuple(um(value) for value in box), net) for box in boxes]

    for net, offset in zip(signals, offsets):
        result.tracks[net] = [(um(x), um(y)) for x, y in centre_line(corners, steps, offset)]
    lines = [centre_line(corners, steps, outer), centre_line(corners, steps, -outer)]
    result.sides = tuple([(um(x), um(y)) for x, y in line] for line in lines)

    # pads of the two side wires must clear each other across the narrowest bundle
    for metal, pad in pad_sides(shield).items():
        if 2 * outer - pad < METALS[metal]["spacing"]:
            raise RouteError(f"the {metal} tie pads of the two side wires come too close; widen the gap")

    kept = []
    for line in lines:
        placed = 0
        for centre in tie_positions(line, nm(shield.tie_pitch), tie_inset(shield)):
            shapes = tie_shapes(shield, centre)
            if collides(shapes, blocked) or any(collides(shapes, tie) for tie in kept):
                continue
            kept.append(shapes)
            result.ties.append((um(centre[0]), um(centre[1])))
            placed += 1
        if not placed:
            raise RouteError("a side wire of this route has no room for a tie to the plane")
    for shapes in kept:
        for layer, box in shapes:
            result.shapes.append((layer, tuple(um(value) for value in box), ground))

    for layer, box, _ in result.shapes:
        builder.box(layer, *box)
    return result


def horizontal(builder, x1, x2, y, signals, ground, shield, margins=None, avoid=(), lengths=None):
    """A straight run along y from the smaller x to the larger, signals listed from bottom to top,
    margins (above, below), all in um."""
    start, end = sorted((x1, x2))
    return route(builder, [(start, y), (end, y)], tuple(signals)[::-1], ground, shield, margins, avoid, lengths)


def vertical(builder, x, y1, y2, signals, ground, shield, margins=None, avoid=(), lengths=None):
    """A straight run along x from the smaller y to the larger, signals listed from left to right,
    margins (left, right), all in um."""
    start, end = sorted((y1, y2))
    return route(builder, [(x, start), (x, end)], signals, ground, shield, margins, avoid, lengths)


def end_pin(end, inward, width):
    """The box of a pin over a wire of this width from its end towards inward, at most PIN_LENGTH (nm) long.

    end, inward, width and the box are in um.
    """
    (x, y), (next_x, next_y) = [(nm(a), nm(b)) for a, b in (end, inward)]
    length = min(PIN_LENGTH, abs(next_x - x) + abs(next_y - y))
    half = nm(width) // 2
    if next_y == y:
        along = x + (length if next_x > x else -length)
        box = (min(x, along), y - half, max(x, along), y + half)
    else:
        along = y + (length if next_y > y else -length)
        box = (x - half, min(y, along), x + half, max(y, along))
    return tuple(um(value) for value in box)


def shielded_route(name, points, signals, ground="VSS", metal="m2", plane=None, margins=None, **settings):
    """A cell that holds one shielded route with a pin at both ends of every signal and of the ground.

    points are the bundle's centre points in um, signals are listed from left to right as seen from the first
    point, and settings (width, pitch, gap, side_width, plane_margin, tie_pitch, in um) change the defaults of
    shield(metal, plane). The ground pins are on the left side wire. Returns a CellBuilder ready to write.
    """
    chosen = shield(metal, plane, **settings)
    builder = CellBuilder(name)
    drawn = route(builder, points, signals, ground, chosen, margins)
    ends = [(net, line, chosen.width) for net, line in drawn.tracks.items()]
    ends.append((ground, drawn.sides[0], chosen.side_width))
    for net, line, width in ends:
        for end, inward in ((line[0], line[1]), (line[-1], line[-2])):
            builder.pin(chosen.metal, net, *end_pin(end, inward, width))
    return builder
