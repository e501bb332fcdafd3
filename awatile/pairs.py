"""Interdigitated and common-centroid transistor groups: differential pairs and current mirrors."""

from dataclasses import dataclass, field

from awatile import rings
from awatile.layout import CellBuilder, bounding, snap


DEVICES = {
    "nfet": "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet": "sky130_fd_pr__pfet_g5v0d10v5",
}
IMPLANT = {"nfet": "nsdm", "pfet": "psdm"}
RAIL = {"nfet": "VSS", "pfet": "VDD"}
GUARD = {"nfet": "VDD", "pfet": "VSS"}
PATTERNS = ("interdigitated", "common_centroid")
MIN_WIDTH = 0.42
MIN_LENGTH = 0.5
DUMMY = None

TRACK_WIDTH = 0.32
TRACK_PITCH = 0.62
TRACK_CLEARANCE = 0.45
SPINE_WIDTH = 0.4
SPINE_PITCH = 0.8
SPINE_LENGTH = 0.8
STUB_WIDTH = 0.23
ROW_GAP = 0.3
WELL_ENCLOSURE = 0.34


class PairError(ValueError):
    pass


def check_counts(counts):
    """Refuse counts that name a device other than by one letter or give it less than one whole unit."""
    if not counts:
        raise PairError("a group needs at least one device")
    for name, count in counts.items():
        if not isinstance(name, str) or len(name) != 1 or not name.isalpha():
            raise PairError(f"device names are single letters, not {name!r}")
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise PairError(f"device {name} needs a whole number of units of at least 1, not {count!r}")


def interdigitated(counts):
    """One row, every device spread as evenly as its share allows."""
    check_counts(counts)
    order = list(counts)
    total = sum(counts.values())
    placed = {name: 0 for name in order}
    row = []
    for index in range(total):
        name = max(order, key=lambda n: (counts[n] * (index + 1) / total - placed[n], counts[n], -order.index(n)))
        placed[name] += 1
        row.append(name)
    return ["".join(row)]


def common_centroid(counts, rows=1):
    """Units placed so that every device has its centroid at the centre of the group.

    One row is a palindrome, so at most one device may have an odd count and it takes the middle.
    Two rows are point-symmetric, the lower row being the upper one reversed, so every count must be even.
    """
    check_counts(counts)
    if rows == 1:
        odd = [name for name, count in counts.items() if count % 2]
        if len(odd) > 1:
            raise PairError(f"devices {', '.join(odd)} have odd counts, so one row cannot be common-centroid")
        half = {name: count // 2 for name, count in counts.items() if count // 2}
        left = interdigitated(half)[0] if half else ""
        return [left + "".join(odd) + left[::-1]]
    if rows == 2:
        odd = [name for name, count in counts.items() if count % 2]
        if odd:
            raise PairError(f"devices {', '.join(odd)} have odd counts, so two rows cannot be common-centroid")
        upper = interdigitated({name: count // 2 for name, count in counts.items()})[0]
        return [upper, upper[::-1]]
    raise PairError(f"a common-centroid group has one or two rows, not {rows!r}")


def centroid(pattern, name):
    """Centroid of one device in a pattern, in unit pitches from the centre of the group."""
    points = [
        (column - (len(row) - 1) / 2, (len(pattern) - 1) / 2 - line)
        for line, row in enumerate(pattern)
        for column, owner in enumerate(row)
        if owner == name
    ]
    if not points:
        raise PairError(f"device {name} is not in the pattern")
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))


def with_dummies(pattern, count=1):
    """Each row with dummy units at both ends."""
    return [[DUMMY] * count + list(row) + [DUMMY] * count for row in pattern]


@dataclass
class UnitGeometry:
    diffusion: tuple
    strips: list
    pads: list
    extent: tuple


def unit_geometry(builder, cell):
    """Diffusion, contact strips, gate pads and extent of a unit's device cell in um, strips and pads from the left."""
    diffusion = bounding(builder.shapes_of(cell, "diff"))
    strips, pads = [], []
    for box in builder.shapes_of(cell, "m1"):
        if box[1] < diffusion[3] and box[3] > diffusion[1]:
            strips.append(box)
        elif box[1] >= diffusion[3]:
            pads.append(box)
    if len(strips) < 2 or not pads:
        raise PairError("the device cell does not have the contacts that the group expects")
    strips.sort(key=lambda box: box[0])
    pads.sort(key=lambda box: box[0])
    extent = cell.dbbox()
    return UnitGeometry(diffusion, strips, pads, (extent.left, extent.bottom, extent.right, extent.top))


@dataclass
class Group:
    kind: str
    extent: tuple
    devices: tuple
    spines: dict = field(default_factory=dict)
    units: dict = field(default_factory=dict)


def check_size(w, l, fingers):
    """Refuse a finger width w or gate length l in um under the kit's minimum, or fingers under 1."""
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise PairError(f"a unit has a whole number of fingers, at least 1, not {fingers!r}")
    if w < MIN_WIDTH:
        raise PairError(f"finger width {w} um is below the kit's minimum of {MIN_WIDTH} um")
    if l < MIN_LENGTH:
        raise PairError(f"gate length {l} um is below the kit's minimum of {MIN_LENGTH} um")


def build_group(builder, kind, pattern, nets, body, w, l, fingers=2, origin=(0.0, 0.0)):
    """Place a pattern of units and wire every terminal to an m3 spine on the left of the group.

    w is the finger width and l the gate length of a unit in um, and origin its lower left corner in um.

    nets maps each device name to its "gate", "drain" and "source" nets. Dummies, written as None in
    the pattern, have every terminal on the body net.
    """
    if kind not in DEVICES:
        raise PairError(f"kind is nfet or pfet, not {kind!r}")
    check_size(w, l, fingers)
    names = sorted({owner for row in pattern for owner in row if owner is not DUMMY})
    missing = [name for name in names if name not in nets]
    if missing:
        raise PairError(f"no nets given for device {', '.join(missing)}")
    terminals = {name: nets[name] for name in names}
    terminals[DUMMY] = {"gate": body, "drain": body, "source": body}
    for name, given in terminals.items():
        if set(given) != {"gate", "drain", "source"}:
            raise PairError(f"device {name} needs exactly gate, drain and source nets")
    columns = max(len(row) for row in pattern)
    if any(len(row) != columns for row in pattern):
        raise PairError("every row of a pattern has the same length")

    device = DEVICES[kind]
    cell = builder.device(device, {"w": w, "l": l, "nf": fingers, "guard": 0, "botc": 0})
    unit = unit_geometry(builder, cell)
    pitch = snap(unit.extent[2] - unit.extent[0])
    pad_top = max(box[3] for box in unit.pads)

    # net order on the spines: gates, drains, sources, body
    # spines, left to right: gates, body, drains with the sources between them, body again. The two body
    # spines give the first and the last drain spine the same neighbour.
    contacts, gates = tracks_outward(names, terminals, body)
    order = []
    for net in gates[1:] + [body] + contacts[1:]:
        if net not in order:
            order.append(net)
    order.append(body)
    spines = [(net, origin[0] + SPINE_PITCH / 2 + index * SPINE_PITCH) for index, net in enumerate(order)]
    first_column = origin[0] + len(order) * SPINE_PITCH + TRACK_CLEARANCE - unit.extent[0]
    row_left = first_column + unit.extent[0]
    row_right = first_column + (columns - 1) * pitch + unit.extent[2]

    group = Group(kind, None, tuple(names))
    tracks = []
    y = origin[1]
    for line, row in enumerate(reversed(pattern)):
        # every other row is mirrored about its axis, with the device order of its tracks reversed, so that
        # two rows of a point-symmetric pattern give both sides the same neighbours
        flipped = line % 2 == 1
        sequence = names[::-1] if flipped else names
        contacts, gates = tracks_outward(sequence, terminals, body)

        def place_tracks(nets_outward, start):
            return {net: start + (len(nets_outward) - 1 - index) * TRACK_PITCH for index, net in enumerate(nets_outward)}

        lower, upper = (gates, contacts) if flipped else (contacts, gates)
        lower_y = place_tracks(lower, y + TRACK_PITCH / 2)
        lower_reach = pad_top if flipped else -unit.diffusion[1]
        row_y = y + len(lower) * TRACK_PITCH + TRACK_CLEARANCE + lower_reach
        upper_reach = -unit.diffusion[1] if flipped else pad_top
        first_upper = row_y + upper_reach + TRACK_CLEARANCE + TRACK_WIDTH / 2
        upper_y = {net: first_upper + index * TRACK_PITCH for index, net in enumerate(upper)}
        gate_y, contact_y = (lower_y, upper_y) if flipped else (upper_y, lower_y)

        def at(box, x):
            if flipped:
                return (x + box[0], row_y - box[3], x + box[2], row_y - box[1])
            return (x + box[0], row_y + box[1], x + box[2], row_y + box[3])

        for column, owner in enumerate(row):
            x = first_column + column * pitch
            builder.place(cell, x, row_y, mirror=flipped)
            if owner is not DUMMY:
                area = at(unit.diffusion, x)
                group.units.setdefault(owner, []).append(((area[0] + area[2]) / 2, (area[1] + area[3]) / 2))
            given = terminals[owner]

            # gate bar over every pad, a stub to the gate track
            pads = [at(box, x) for box in unit.pads]
            builder.box("m1", pads[0][0], pads[0][1], pads[-1][2], pads[0][3])
            stub_x = snap((pads[0][0] + pads[-1][2]) / 2)
            track = gate_y[given["gate"]]
            builder.box("m1", stub_x - STUB_WIDTH / 2, min(track, pads[0][1]), stub_x + STUB_WIDTH / 2, max(track, pads[0][3]))
            builder.via("via1", stub_x, track)

            # sources on even strips, drains on odd ones, each strip to its track
            for index, strip in enumerate(unit.strips):
                role = "source" if index % 2 == 0 else "drain"
                track = contact_y[given[role]]
                box = at(strip, x)
                builder.box("m1", box[0], min(track, box[1]), box[2], max(track, box[3]))
                builder.via("via1", snap((box[0] + box[2]) / 2), track)

        for net, track in list(lower_y.items()) + list(upper_y.items()):
            tracks.append((net, track))
        y = max(upper_y.values()) + TRACK_PITCH / 2 + ROW_GAP

        # one implant over the row, so the gaps between units leave no slivers
        extent = at(unit.extent, 0)
        builder.box(IMPLANT[kind], row_left + 0.06, extent[1] + 0.06, row_right - 0.06, extent[3] - 0.06)

    # every track on m2 runs under every spine, so the two sides of a pair have tracks of one length that
    # cross the same spines; spines on m3
    start = spines[0][1] - TRACK_WIDTH / 2
    for net, track in tracks:
        own = [x for each, x in spines if each == net]
        builder.box("m2", start, track - TRACK_WIDTH / 2, row_right, track + TRACK_WIDTH / 2)
        for x in own:
            builder.via("via2", x, track)
    for net, x in spines:
        ys = [track for each, track in tracks if each == net]
        low, high = min(ys) - TRACK_WIDTH / 2, max(ys) + TRACK_WIDTH / 2
        high = max(high, low + SPINE_LENGTH)
        group.spines.setdefault(net, (x, low, high))
        builder.box("m3", x - SPINE_WIDTH / 2, low, x + SPINE_WIDTH / 2, high)

    group.extent = (origin[0], origin[1], row_right, y - ROW_GAP)
    if kind == "pfet":
        builder.box("nwell", origin[0] - WELL_ENCLOSURE, origin[1] - WELL_ENCLOSURE, row_right + WELL_ENCLOSURE, y - ROW_GAP + WELL_ENCLOSURE)
    return group


def tracks_outward(sequence, terminals, body):
    """Nets of the contact tracks and of the gate tracks of a row, from the row outward.

    The body comes first, beside the row, where the dummies reach it. The drains of the first half of the
    devices come next, the shared sources in the middle, then the drains of the second half, so that the
    two sides of a pair each have a source track on one side.
    """
    half = (len(sequence) + 1) // 2
    contacts = [body]
    for net in ([terminals[name]["drain"] for name in sequence[:half]]
                + [terminals[name]["source"] for name in sequence]
                + [terminals[name]["drain"] for name in sequence[half:]]):
        if net not in contacts:
            contacts.append(net)
    gates = [body]
    for name in sequence:
        if terminals[name]["gate"] not in gates:
            gates.append(terminals[name]["gate"])
    return contacts, gates




def tie(builder, group, net, ring):
    """Run the spine of a net down to the bottom side of a ring and drop a via stack onto its metal 1."""
    x, low, _ = group.spines[net]
    crossed = [box for box in ring.metal if box[0] <= x - SPINE_WIDTH / 2 and box[2] >= x + SPINE_WIDTH / 2 and box[3] <= group.extent[1]]
    if not crossed:
        raise PairError(f"the spine of {net} crosses no side of the ring below the group")
    side = max(crossed, key=lambda box: box[3])
    middle = snap((side[1] + side[3]) / 2)
    builder.box("m3", x - SPINE_WIDTH / 2, middle - 0.2, x + SPINE_WIDTH / 2, low)
    builder.via_stack("m1", "m3", x, middle)


def pins(builder, group, skip=()):
    """A pin on the top end of every spine."""
    for net, (x, _, high) in group.spines.items():
        if net not in skip:
            builder.pin("m3", net, x - SPINE_WIDTH / 2, high - SPINE_LENGTH, x + SPINE_WIDTH / 2, high)


def cover(builder, box, margin=0.2):
    """One thick-oxide marker over box and margin beyond it (um), so that no hvi edge falls between devices."""
    builder.box("hvi", box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


def body_tie(builder, group, body, substrate="VSS"):
    """The body tie of a group: a p-tap ring for NMOS, or for PMOS a filled n-tap ring inside a p-tap ring.

    Returns the rings from the inside out. The substrate ring of a PMOS group gets its own pin.
    """
    if group.kind == "nfet":
        tap = rings.ptap_ring(builder, group.extent, body)
        tie(builder, group, body, tap)
        return [tap]
    well = rings.ntap_ring(builder, group.extent, body, fill_well=True)
    tap = rings.ptap_ring(builder, well.outer, substrate)
    tie(builder, group, body, well)
    ring_pin(builder, tap, substrate)
    return [well, tap]


def ring_pin(builder, ring, net):
    """A metal 1 pin at the left end of the bottom side of a ring."""
    side = ring.metal[0]
    builder.pin("m1", net, side[0], side[1], side[0] + 1.0, side[3])


def check_kind(kind):
    """Refuse a kind other than nfet or pfet."""
    if kind not in DEVICES:
        raise PairError(f"kind is nfet or pfet, not {kind!r}")


def check_whole(what, value, least):
    """Refuse a value that is not a whole number, or one under least."""
    if not isinstance(value, int) or isinstance(value, bool) or value < least:
        raise PairError(f"{what} must be a whole number of at least {least}, not {value!r}")


def arrange(counts, pattern, rows, dummies):
    """The pattern named interdigitated or common_centroid for these counts, with dummies at every row end."""
    check_whole("dummies", dummies, 0)
    if pattern == "interdigitated":
        if rows != 1:
            raise PairError(f"an interdigitated group has one row, not {rows!r}")
        placed = interdigitated(counts)
    elif pattern == "common_centroid":
        placed = common_centroid(counts, rows)
    else:
        raise PairError(f"pattern is {' or '.join(PATTERNS)}, not {pattern!r}")
    return with_dummies(placed, dummies)


def pair_nets(gates, drains, source):
    """Gate, drain and source nets of the sides A and B of a pair, from two gates and two drains."""
    for what, names in (("gates", gates), ("drains", drains)):
        if not isinstance(names, (list, tuple)) or len(names) != 2:
            raise PairError(f"{what} names two nets, one for each side, not {names!r}")
    return {side: {"gate": gate, "drain": drain, "source": source} for side, gate, drain in zip("AB", gates, drains)}


def new_group(name, kind, w, l, fingers, counts, pattern, rows, dummies, nets, body, options):
    """A new cell with a placed and wired group; every argument is checked before Magic is asked for a device."""
    check_kind(kind)
    check_size(w, l, fingers)
    arranged = arrange(counts, pattern, rows, dummies)
    builder = CellBuilder(name, **options)
    group = build_group(builder, kind, arranged, nets, body, w=w, l=l, fingers=fingers)
    return builder, group


def differential_pair(name, kind, w, l, pattern="interdigitated", units=4, rows=1, dummies=1, fingers=2,
                      gates=("GA", "GB"), drains=("DA", "DB"), source="S", body=None, substrate="VSS", **options):
    """A differential pair in its body tie with a pin on every net, as a CellBuilder ready to write.

    A unit is one device of fingers fingers, each w wide and l long in um, and each side has units of them.
    pattern is interdigitated (one row) or common_centroid (one or two rows), with dummies units at both row
    ends. body is VSS for nfet and VDD for pfet unless given, and a pfet pair has a p-tap ring on substrate
    around its n-tap ring. options (kit, cache) go to the CellBuilder.
    """
    check_whole("units", units, 1)
    check_kind(kind)
    body = RAIL[kind] if body is None else body
    nets = pair_nets(gates, drains, source)
    builder, group = new_group(name, kind, w, l, fingers, {"A": units, "B": units}, pattern, rows, dummies, nets,
                               body, options)
    tied = body_tie(builder, group, body, substrate)
    pins(builder, group)
    cover(builder, tied[-1].outer)
    return builder


def mirror(name, kind, w, l, ratio=(1, 4), pattern="common_centroid", rows=1, dummies=1, fingers=2,
           reference_net="IN", output_net="OUT", source=None, body=None, substrate="VSS", **options):
    """A current mirror in its body tie with a pin on every net, as a CellBuilder ready to write.

    The reference is diode-connected on reference_net, which is also the gate of the output, and ratio gives
    the units of the reference and of the output. w and l are in um. source and body are VSS for nfet and VDD
    for pfet unless given, and the other arguments are those of differential_pair.
    """
    if not isinstance(ratio, (list, tuple)) or len(ratio) != 2:
        raise PairError(f"ratio gives the units of the reference and of the output, not {ratio!r}")
    check_whole("the units of the reference", ratio[0], 1)
    check_whole("the units of the output", ratio[1], 1)
    check_kind(kind)
    source = RAIL[kind] if source is None else source
    body = RAIL[kind] if body is None else body
    nets = {"A": {"gate": reference_net, "drain": reference_net, "source": source},
            "B": {"gate": reference_net, "drain": output_net, "source": source}}
    builder, group = new_group(name, kind, w, l, fingers, {"A": ratio[0], "B": ratio[1]}, pattern, rows, dummies,
                               nets, body, options)
    tied = body_tie(builder, group, body, substrate)
    pins(builder, group)
    cover(builder, tied[-1].outer)
    return builder


def guarded_pair(name, kind, w, l, pattern="common_centroid", units=4, rows=2, dummies=1, fingers=2,
                 gates=("GA", "GB"), drains=("DA", "DB"), source="S", body=None, guard=None, required=2, **options):
    """A differential pair in two rings of tap, every device marked for the ring check, as a CellBuilder.

    An nfet pair sits in a p-tap ring on body (VSS) inside an n-well ring on guard (VDD). A pfet pair sits in a
    filled n-tap ring on body (VDD) inside a p-tap ring on guard (VSS). The marker on the first unit of each
    side asks for required rings. w and l are in um, and the other arguments are those of differential_pair.
    """
    check_whole("units", units, 1)
    check_whole("required", required, 1)
    check_kind(kind)
    body = RAIL[kind] if body is None else body
    guard = GUARD[kind] if guard is None else guard
    nets = pair_nets(gates, drains, source)
    builder, group = new_group(name, kind, w, l, fingers, {"A": units, "B": units}, pattern, rows, dummies, nets,
                               body, options)
    if kind == "nfet":
        tap, = body_tie(builder, group, body)
        outer = rings.ntap_ring(builder, tap.outer, guard, fill_well=False)
        pins(builder, group)
        ring_pin(builder, outer, guard)
    else:
        outer = body_tie(builder, group, body, substrate=guard)[-1]
        pins(builder, group)
    for side in group.devices:
        rings.mark(builder, *group.units[side][0], required)
    cover(builder, outer.outer)
    return builder
