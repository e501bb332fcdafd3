import sys
from pathlib import Path

import klayout.db as kdb

from awatile import capacitor_array, routes
from awatile.layout import LABEL_DATATYPE, CellBuilder, snap, units
from awatile.tables import read_table

import sampler_bootstrap
import sampler_channel
import sampler_switches

WEIGHTS = Path(__file__).with_name("weights.toml")

# side N is side P mirrored about the channel's centre line, y -> MIRROR - y
MIRROR = -55.12
CHANNEL_SHIFT = -5.0
BOOTSTRAP_ORIGIN = (-130.82, -7.56)
LEFT_EDGE = -135.0

# horizontal metal 4 lines of the upper routing band, between array P and the channel cells; the lower band
# is their mirror image
SUPPLY_WIDTH = 0.8
SIGNAL_WIDTH = 0.3
VSS_Y = -8.5
VDDA_Y = -10.0
VCM_Y = -11.5
VCMN_Y = -12.3
VCMP_Y = -13.0

# vertical metal 3 joins between the bands, in the corridor left of the switch banks
VSS_JOIN_X = -62.0
VDDA_JOIN_X = -60.0
VCM_JOIN_X = -58.0
DRIVER_SUPPLY_X = -54.0

# the top-plate strap leaves the array's join beside its pin, where no unit lies below it
TOP_STRAP_X = (11.0, 11.6)

# metal 4 verticals in the gap between the phase drivers and the top-plate switches
SWITCH_VCM_X = 1.2
SWITCH_VSS_X = -0.6
SWITCH_VDDA_X = -2.4
TSN_X = -1.0
TSP_X = 0.5

# corridor between a bootstrap circuit and its switch bank
VIN_X = -57.5
G_X = -59.5
ROUTE_START = 2.0
ROUTE_END = 1.0
PLANE_MARGIN = 0.1
TIE_MARGIN = 1.5
TIE_OFFSET = 0.9
TIE_X = -61.0


def centre(box):
    return snap((box[1] + box[3]) / 2), snap((box[2] + box[4]) / 2)


def moved(box, dx=0.0, dy=0.0, mirror=False):
    """A landing box of a placed cell: shifted by (dx, dy), then mirrored to side N if asked."""
    layer, x1, y1, x2, y2 = box
    x1, y1, x2, y2 = x1 + dx, y1 + dy, x2 + dx, y2 + dy
    if mirror:
        y1, y2 = MIRROR - y2, MIRROR - y1
    return (layer, snap(x1), snap(y1), snap(x2), snap(y2))


def flip(y, mirror):
    return snap(MIRROR - y) if mirror else y


def wire(builder, layer, x1, y1, x2, y2, width):
    """A straight wire between two points on one axis, with square ends half its width past them."""
    half = width / 2
    builder.box(layer, snap(min(x1, x2) - half), snap(min(y1, y2) - half),
                snap(max(x1, x2) + half), snap(max(y1, y2) + half))


def label(builder, layer, net, x, y):
    """A net name on a metal of the top cell, without a pin shape."""
    builder.top.shapes(builder.layer(layer, LABEL_DATATYPE)).insert(kdb.Text(net, kdb.Trans(units(x), units(y))))


def strip_labels(layout, cell):
    """Remove every label and pin shape under a copied cell, so that two instances keep their nets apart."""
    doomed = [index for index in layout.layer_indexes() if layout.get_info(index).datatype in (5, 16)]
    for child in [cell.cell_index(), *cell.called_cells()]:
        for index in doomed:
            layout.cell(child).shapes(index).clear()


def array_cell(builder):
    table, centre_net = read_table(WEIGHTS)
    source, _ = capacitor_array.build("cdac_array", table, centre_net, kit=builder.kit, cache=builder.cache)
    pins = {}
    for index in source.layout.layer_indexes():
        if source.layout.get_info(index).datatype != 5:
            continue
        for shape in source.top.shapes(index).each():
            if shape.is_text():
                pins[shape.text.string] = (shape.text.x * source.layout.dbu, shape.text.y * source.layout.dbu)
    cell = builder.layout.create_cell("cdac_array")
    cell.copy_tree(source.top)
    strip_labels(builder.layout, cell)
    return cell, pins


def shielded(builder, points, net, start_box, end_box, margins):
    """A one-signal shielded route between two landing boxes on metal 3, its signal on metal 2 over a metal 1
    plane, bridged to each box by a metal 2 stub past the route's end, a via2 and a metal 3 stub."""
    shield = routes.shield("m2", plane="m1")
    drawn = routes.route(builder, points, [net], "VSS", shield, margins=margins)
    track = drawn.tracks[net]
    for end, inward, box in ((track[0], track[1], start_box), (track[-1], track[-2], end_box)):
        dx = (end[0] > inward[0]) - (end[0] < inward[0])
        dy = (end[1] > inward[1]) - (end[1] < inward[1])
        outer = (snap(end[0] + dx * ROUTE_END), snap(end[1] + dy * ROUTE_END))
        wire(builder, "m2", end[0], end[1], outer[0], outer[1], shield.width)
        builder.via("via2", *outer)
        x, y = centre(box)
        wire(builder, "m3", outer[0], outer[1], x, outer[1], 0.5)
        wire(builder, "m3", x, outer[1], x, y, 0.5)
    return drawn


def side(builder, cells, terminals, mirror):
    """Place one side's array, switch bank and bootstrap circuit, with the corridor routes between them."""
    transform = dict(mirror=mirror)
    y_place = MIRROR if mirror else 0.0
    builder.place(cells["array"], 0, y_place, mirror=mirror)
    builder.place(cells["bank"], 0, y_place, mirror=mirror)
    boot_x, boot_y = BOOTSTRAP_ORIGIN
    builder.place(cells["bootstrap"], boot_x, flip(boot_y, mirror), mirror=mirror)

    bank = {net: moved(box, **transform) for net, box in terminals["bank"].items()}
    boot = {net: moved(box, boot_x, boot_y, **transform) for net, box in terminals["bootstrap"].items()}

    # input and boosted gate in their own shielded routes, the plane widened on the side of the VSS trunk, where
    # one metal 3 line ties both shields down to it
    margins = (TIE_MARGIN, PLANE_MARGIN) if mirror else (PLANE_MARGIN, TIE_MARGIN)
    ties = []
    for net, x in (("VIN", VIN_X), ("G", G_X)):
        start = centre(boot[net])
        end = centre(bank[net])
        first = (snap(boot[net][3] + ROUTE_START), start[1])
        last = (snap(bank[net][1] - ROUTE_START), end[1])
        points = [first, (x, first[1]), (x, last[1]), last]
        drawn = shielded(builder, points, net, boot[net], bank[net], margins)
        side_y = drawn.sides[0 if mirror else 1][0][1]
        tie_y = snap(side_y + (TIE_OFFSET if mirror else -TIE_OFFSET))
        builder.via("via1", TIE_X, tie_y)
        builder.via("via2", TIE_X, tie_y)
        ties.append(tie_y)
    trunk = flip(VSS_Y, mirror)
    far = max(ties, key=lambda y: abs(y - trunk))
    wire(builder, "m3", TIE_X, far, TIE_X, trunk, 0.5)
    builder.via("via3", TIE_X, trunk)
    return bank, boot


def via3_on(builder, box):
    x, y = centre(box)
    builder.via("via3", x, y)
    return x, y


def stub_to(builder, box, y):
    """A metal 3 stub from a landing box to height y, with a via3 up to a metal 4 line there."""
    x, y_box = centre(box)
    wire(builder, "m3", x, y_box, x, y, 0.5)
    builder.via("via3", x, y)
    return x


def band(builder, bank, boot, drivers, array_vss, mirror):
    """The routing band between one array and the channel cells: supply trunks, VCM and the VCM gates."""
    y = {name: flip(value, mirror) for name, value in
         (("VSS", VSS_Y), ("VDDA", VDDA_Y), ("VCM", VCM_Y), ("VCMN", VCMN_Y), ("VCMP", VCMP_Y))}

    wire(builder, "m4", LEFT_EDGE, y["VSS"], array_vss[0], y["VSS"], SUPPLY_WIDTH)
    for box in (bank["VSS"], boot["VSS"]):
        stub_to(builder, box, y["VSS"])
    wire(builder, "m3", array_vss[0], array_vss[1], array_vss[0], y["VSS"], 0.5)
    builder.via("via3", array_vss[0], y["VSS"])

    bank_vdda = centre(bank["VDDA"])[0]
    wire(builder, "m4", LEFT_EDGE, y["VDDA"], bank_vdda, y["VDDA"], SUPPLY_WIDTH)
    for box in (bank["VDDA"], boot["VDDA"]):
        stub_to(builder, box, y["VDDA"])

    wire(builder, "m4", LEFT_EDGE, y["VCM"], SWITCH_VCM_X if not mirror else centre(bank["VCM"])[0], y["VCM"],
         0.5)
    stub_to(builder, bank["VCM"], y["VCM"])

    suffix = "_bottom" if mirror else "_top"
    for net in ("VCMN", "VCMP"):
        x_driver, y_driver = via3_on(builder, drivers[net + suffix])
        wire(builder, "m4", x_driver, y_driver, x_driver, y[net], SIGNAL_WIDTH)
        x_bank = stub_to(builder, bank[net], y[net])
        wire(builder, "m4", x_driver, y[net], x_bank, y[net], SIGNAL_WIDTH)
    return y


def build(kit=None, cache=None):
    options = {} if kit is None else {"kit": kit}
    builder = CellBuilder("sample_dac", cache=cache, **options)

    cells, terminals = {}, {}
    cells["array"], array_pins = array_cell(builder)
    cells["bank"], terminals["bank"] = sampler_switches.draw(builder)
    cells["bootstrap"], terminals["bootstrap"] = sampler_bootstrap.draw(builder)
    channel = sampler_channel.draw(builder)
    drivers_cell, drivers_terminals = channel["phase_drivers"]
    switches_cell, switches_terminals = channel["top_switches"]
    builder.place(drivers_cell, 0, CHANNEL_SHIFT)
    builder.place(switches_cell, 0, CHANNEL_SHIFT)
    drivers = {net: moved(box, dy=CHANNEL_SHIFT) for net, box in drivers_terminals.items()}
    switches = {net: moved(box, dy=CHANNEL_SHIFT) for net, box in switches_terminals.items()}

    array_vss = array_pins["VSS"]
    ends = {}
    for mirror in (False, True):
        bank, boot = side(builder, cells, terminals, mirror)
        vss = (array_vss[0], flip(array_vss[1], mirror))
        ends[mirror] = (bank, boot, band(builder, bank, boot, drivers, vss, mirror))

    upper, lower = ends[False][2], ends[True][2]

    # joins of the two bands
    for net, x in (("VSS", VSS_JOIN_X), ("VDDA", VDDA_JOIN_X), ("VCM", VCM_JOIN_X)):
        builder.via("via3", x, upper[net])
        builder.via("via3", x, lower[net])
        wire(builder, "m3", x, upper[net], x, lower[net], 0.5)

    # phase drivers: supplies up and down the corridor, phases and track signals out to the left
    x, y = via3_on(builder, drivers["VDDA"])
    wire(builder, "m4", x, y, DRIVER_SUPPLY_X, y, SIGNAL_WIDTH)
    builder.via("via3", DRIVER_SUPPLY_X, y)
    wire(builder, "m3", DRIVER_SUPPLY_X, y, DRIVER_SUPPLY_X, upper["VDDA"], 0.5)
    builder.via("via3", DRIVER_SUPPLY_X, upper["VDDA"])
    x, y = via3_on(builder, drivers["VSS"])
    wire(builder, "m4", x, y, DRIVER_SUPPLY_X, y, SIGNAL_WIDTH)
    builder.via("via3", DRIVER_SUPPLY_X, y)
    wire(builder, "m3", DRIVER_SUPPLY_X, y, DRIVER_SUPPLY_X, lower["VSS"], 0.5)
    builder.via("via3", DRIVER_SUPPLY_X, lower["VSS"])

    phase_pins = {}
    for net in ("PHS", "PHV", "PHT"):
        x, y = via3_on(builder, drivers[net])
        wire(builder, "m4", x, y, LEFT_EDGE, y, SIGNAL_WIDTH)
        phase_pins[net] = y

    for net in ("TRK", "TRKB"):
        x, y = via3_on(builder, drivers[net])
        boot_p, boot_n = ends[False][1][net], ends[True][1][net]
        column = centre(boot_p)[0]
        wire(builder, "m4", x, y, column, y, SIGNAL_WIDTH)
        builder.via("via3", column, y)
        wire(builder, "m3", column, centre(boot_p)[1], column, centre(boot_n)[1], 0.5)

    # phase drivers to the top-plate switches
    for net, column in (("TSN", TSN_X), ("TSP", TSP_X)):
        x, y = centre(drivers[net])
        x_end, y_end = centre(switches[net])
        wire(builder, "m3", x, y, column, y, 0.4)
        wire(builder, "m3", column, y, column, y_end, 0.4)
        wire(builder, "m3", column, y_end, x_end, y_end, 0.4)

    # supplies and VCM of the top-plate switches
    x, y = via3_on(builder, switches["VCM"])
    wire(builder, "m4", SWITCH_VCM_X, upper["VCM"], SWITCH_VCM_X, y, 0.5)
    wire(builder, "m4", SWITCH_VCM_X, y, x, y, 0.5)
    x, y = via3_on(builder, switches["VSS"])
    wire(builder, "m4", SWITCH_VSS_X, lower["VSS"], SWITCH_VSS_X, y, 0.5)
    wire(builder, "m4", SWITCH_VSS_X, y, x, y, 0.5)
    wire(builder, "m4", SWITCH_VSS_X, lower["VSS"], array_vss[0], lower["VSS"], SUPPLY_WIDTH)
    x, y = centre(switches["VDDA"])
    wire(builder, "m4", SWITCH_VDDA_X, lower["VDDA"], centre(ends[True][0]["VDDA"])[0], lower["VDDA"],
         SUPPLY_WIDTH)
    wire(builder, "m4", SWITCH_VDDA_X, lower["VDDA"], SWITCH_VDDA_X, y, 0.5)
    builder.via("via3", SWITCH_VDDA_X, y)
    wire(builder, "m3", SWITCH_VDDA_X, y, x, y, 0.5)

    # top plates: a metal 4 strap from each array's join down to the switches
    top_pin = array_pins["TOP"]
    strap_x = snap(sum(TOP_STRAP_X) / 2)
    for mirror, net in ((False, "TOPP"), (True, "TOPN")):
        pin_y = flip(top_pin[1], mirror)
        x, y = centre(switches[net])
        wire(builder, "m4", strap_x, pin_y, strap_x, y, TOP_STRAP_X[1] - TOP_STRAP_X[0])
        wire(builder, "m4", strap_x, y, x, y, 0.6)
        low, high = sorted((pin_y, y))
        builder.pin("m4", net, TOP_STRAP_X[0], snap(low + 2), TOP_STRAP_X[1], snap(low + 3))

    # names of the bottom-plate nets, as labels without pins, so that the extracted netlist keeps them
    for pin, (x, y) in array_pins.items():
        if pin.startswith("BOT"):
            for mirror, side_name in ((False, "BP"), (True, "BN")):
                label(builder, "m2", side_name + pin[3:], x, flip(y, mirror))

    # ports
    for net, y in phase_pins.items():
        builder.pin("m4", net, LEFT_EDGE, snap(y - SIGNAL_WIDTH / 2), snap(LEFT_EDGE + 1), snap(y + SIGNAL_WIDTH / 2))
    for net, width in (("VSS", SUPPLY_WIDTH), ("VDDA", SUPPLY_WIDTH), ("VCM", 0.5)):
        y = upper[net]
        builder.pin("m4", net, LEFT_EDGE, snap(y - width / 2), snap(LEFT_EDGE + 1), snap(y + width / 2))
    for mirror, net in ((False, "VINP"), (True, "VINN")):
        box = ends[mirror][1]["VIN"]
        builder.pin("m3", net, *box[1:])
    return builder


if __name__ == "__main__":
    output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/sample_dac.gds"
    build().write(output)
