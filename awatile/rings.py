"""Contacted p-tap and n-tap guard rings drawn as plain boxes in a composite cell."""

from dataclasses import dataclass

import klayout.db as kdb

from awatile.layout import DBU, LAYERS

IMPLANTS = {name: LAYERS[name] for name in ("psdm", "nsdm")}

# every edge on the 5 nm manufacturing grid
GRID = 5

# tap width of the kit's own rings: a 0.17 um licon with 0.06 um of tap on either side
TAP_WIDTH = 0.29
CONTACT = 0.17
LICON_SPACE = 0.17
MCON_SPACE = 0.19
LI_WIDTH = 0.17
M1_WIDTH = 0.23
IMPLANT_ENCLOSURE = 0.125
WELL_ENCLOSURE = 0.33

# contacts stay this far from the inside corners, so that the end contacts of two sides that meet at a
# corner stay more than the contact spacing apart in both directions
CORNER_MARGIN = 0.2

# gap from the cleared region to the tap. A p-tap keeps 0.76 um from a 5 V p-diffusion or n-tap
# (diff/tap.20), and that sets the p-tap ring and the open n-well ring, since either may have the other
# kind of tap just inside. The filled n-well ring holds p-channel devices only, so 0.27 um (diff/tap.3).
PTAP_GAP = 0.76
NTAP_GAP = 0.76
NTAP_FILLED_GAP = 0.27


class RingError(ValueError):
    pass


@dataclass(frozen=True)
class Ring:
    """Boxes in um: the region cleared, the tap's inside and outside edges, everything drawn, metal 1."""

    kind: str
    net: str
    inner: tuple
    hole: tuple
    tap: tuple
    outer: tuple
    metal: tuple


def to_units(value):
    """A length in um as whole database units (nm)."""
    return int(round(value / DBU))


def to_um(box):
    """A box in database units as a box in um."""
    return tuple(round(value * DBU, 3) for value in box)


def snap_out(box):
    """A box in database units grown outward onto the 5 nm grid."""
    x1, y1, x2, y2 = box
    return (x1 // GRID * GRID, y1 // GRID * GRID, -(-x2 // GRID) * GRID, -(-y2 // GRID) * GRID)


def grow(box, amount):
    """A box grown by amount on every side."""
    x1, y1, x2, y2 = box
    return (x1 - amount, y1 - amount, x2 + amount, y2 + amount)


def frame(outside, width):
    """Four boxes of a closed frame: bottom and top full length, left and right between them."""
    x1, y1, x2, y2 = outside
    return [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
            (x1, y1 + width, x1 + width, y2 - width), (x2 - width, y1 + width, x2, y2 - width)]


def row(start, stop, size, space):
    """Starts of the most contacts that fit in [start, stop], centred on the grid."""
    count = (stop - start + space) // (size + space)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    first = start + (stop - start - used) // 2 // GRID * GRID
    return [first + index * (size + space) for index in range(count)]


def contacts(tap, width, space):
    """Contact boxes along the four sides of the tap frame, clear of the corners."""
    x1, y1, x2, y2 = tap
    size, margin = to_units(CONTACT), to_units(CORNER_MARGIN)
    across = (width - size) // 2
    along_x = row(x1 + width + margin, x2 - width - margin, size, space)
    along_y = row(y1 + width + margin, y2 - width - margin, size, space)
    if not along_x or not along_y:
        raise RingError("the ring is too small for a contact on every side")
    boxes = []
    for start in along_x:
        boxes.append((start, y1 + across, start + size, y1 + across + size))
        boxes.append((start, y2 - across - size, start + size, y2 - across))
    for start in along_y:
        boxes.append((x1 + across, start, x1 + across + size, start + size))
        boxes.append((x2 - across - size, start, x2 - across, start + size))
    return boxes


def layer_index(builder, name):
    """The layer index of a drawing layer or an implant, by name."""
    if name in IMPLANTS:
        return builder.layout.layer(*IMPLANTS[name])
    return builder.layer(name)


def draw(builder, name, boxes):
    """Boxes in database units on one layer of the builder's current cell."""
    shapes = builder.top.shapes(layer_index(builder, name))
    for box in boxes:
        shapes.insert(kdb.Box(*box))


def check_inner(inner):
    """The box inner, given in um, in database units; refuses anything but four numbers with x1 < x2 and y1 < y2."""
    try:
        x1, y1, x2, y2 = (float(value) for value in inner)
    except (TypeError, ValueError):
        raise RingError(f"inner must be four numbers (x1, y1, x2, y2) in um, not {inner!r}") from None
    if not (x1 < x2 and y1 < y2):
        raise RingError(f"inner {inner!r} is empty; it must have x1 < x2 and y1 < y2")
    return tuple(to_units(value) for value in (x1, y1, x2, y2))


def check_gap(gap, least):
    """A gap in um as database units, least when none is given; refuses a negative gap or one that is no number."""
    if gap is None:
        return to_units(least)
    if not isinstance(gap, (int, float)) or isinstance(gap, bool) or gap < 0:
        raise RingError(f"gap must be a length in um of at least 0, not {gap!r}")
    return to_units(gap)


def tap_ring(builder, kind, inner, net, gap, implant):
    """A contacted tap ring with its implant around inner (um), gap (database units) from inner to the tap."""
    cleared = check_inner(inner)
    hole = snap_out(grow(cleared, gap))
    width = to_units(TAP_WIDTH)
    tap = grow(hole, width)

    licons = contacts(tap, width, to_units(LICON_SPACE))
    mcons = contacts(tap, width, to_units(MCON_SPACE))
    li = frame(grow(tap, -((width - to_units(LI_WIDTH)) // 2)), to_units(LI_WIDTH))
    metal = frame(grow(tap, -((width - to_units(M1_WIDTH)) // 2)), to_units(M1_WIDTH))
    enclosure = to_units(IMPLANT_ENCLOSURE)

    draw(builder, "tap", frame(tap, width))
    draw(builder, implant, frame(grow(tap, enclosure), width + 2 * enclosure))
    draw(builder, "licon", licons)
    draw(builder, "li", li)
    draw(builder, "mcon", mcons)
    draw(builder, "m1", metal)
    return Ring(kind=kind, net=net, inner=to_um(cleared), hole=to_um(hole), tap=to_um(tap),
                outer=to_um(grow(tap, enclosure)), metal=tuple(to_um(box) for box in metal))


def ptap_ring(builder, inner, net, gap=None):
    """A p-tap ring (tap and psdm) around the box inner, contacted up to metal 1 all the way round.

    inner and gap, from inner to the tap, are in um.
    """
    return tap_ring(builder, "ptap", inner, net, check_gap(gap, PTAP_GAP), "psdm")


def ntap_ring(builder, inner, net, fill_well=True, gap=None):
    """An n-tap ring (tap and nsdm) in n-well around the box inner, contacted up to metal 1 all the way round.

    With fill_well the n-well also covers inner, as the body tie of p-channel devices. Without it the
    n-well is a strip under the ring only, the n-well guard ring around n-channel devices. inner and gap are in um.
    """
    gap = check_gap(gap, NTAP_FILLED_GAP if fill_well else NTAP_GAP)
    if not fill_well and gap < to_units(WELL_ENCLOSURE):
        raise RingError(f"an open n-well ring needs a gap of at least {WELL_ENCLOSURE} um, so that its well "
                        f"stays out of inner")
    if not fill_well:
        wells = kdb.Region(builder.top.begin_shapes_rec(builder.layer("nwell")))
        cleared = kdb.Region(kdb.Box(*snap_out(grow(check_inner(inner), gap - to_units(WELL_ENCLOSURE)))))
        if not (wells & cleared).is_empty():
            raise RingError(f"inner {inner!r} holds n-well, which must keep 2.0 um from the well of an open "
                            f"n-well ring (nwell.8); use fill_well=True")

    ring = tap_ring(builder, "ntap", inner, net, gap, "nsdm")
    well = to_units(WELL_ENCLOSURE)
    tap = tuple(to_units(value) for value in ring.tap)
    outside = grow(tap, well)
    if fill_well:
        draw(builder, "nwell", [outside])
    else:
        draw(builder, "nwell", frame(outside, to_units(TAP_WIDTH) + 2 * well))
    return Ring(kind=ring.kind, net=net, inner=ring.inner, hole=ring.hole, tap=ring.tap,
                outer=to_um(outside), metal=ring.metal)


def mark(builder, x, y, required):
    """The guard-ring marker: a device under (x, y) in um needs this many rings of tap around it."""
    if not isinstance(required, int) or isinstance(required, bool) or required < 1:
        raise RingError(f"required must be a whole number of at least 1, not {required!r}")
    text = kdb.Text(f"rings {required}", kdb.Trans(to_units(x), to_units(y)))
    builder.top.shapes(builder.layer("marker")).insert(text)
