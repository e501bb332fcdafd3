import sys

from awatile import routes
from awatile.layout import CellBuilder

NFET = "sky130_fd_pr__nfet_g5v0d10v5"

# the ring carries metal on its left and bottom sides only, so that wires leave over the other two
DEVICE = {"w": 2.0, "l": 0.5, "viagl": 100, "viagb": 100}

DRIVER = (0.0, 0.0)
LOAD = (30.0, 19.5)
START = (4.0, 0.0)
CORNER = (30.0, 0.0)
END = (30.0, 15.5)
STUB = 0.5
PAD = 0.32
AGGRESSOR = (6.0, 26.0)


def build(**options):
    builder = CellBuilder("shielded_route", **options)
    device = builder.device(NFET, DEVICE)

    # driver as drawn, load turned half a turn so its bare ring sides face the route and the output
    builder.place(device, *DRIVER)
    builder.place(device, *LOAD, rotation=180)

    # the kit's ring metal leaves a notch under 0.14 um where its left and bottom sides meet
    builder.box("m1", DRIVER[0] - 1.18, DRIVER[1] - 2.08, DRIVER[0] - 0.95, DRIVER[1] - 1.85)
    builder.box("m1", LOAD[0] + 0.95, LOAD[1] + 1.85, LOAD[0] + 1.18, LOAD[1] + 2.08)

    shield = routes.shield("m2", "m3")
    route = routes.route(builder, [START, CORNER, END], ["MID"], "VSS", shield)

    # driver drain to the route, out over the right side of its ring
    x, y = START[0] - STUB, START[1]
    builder.box("m1", DRIVER[0] + 0.28, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    builder.via("via1", x, y)
    builder.pin("m2", "MID", x, y - shield.width / 2, START[0], y + shield.width / 2)

    # route to the load gate, up over the bottom side of its ring
    x, y = END[0], END[1] + STUB
    builder.box("m2", x - shield.width / 2, END[1], x + shield.width / 2, y)
    builder.via("via1", x, y)
    builder.box("m1", x - PAD / 2, y - PAD / 2, x + PAD / 2, LOAD[1] - 1.16)

    # driver gate and source
    builder.box("m1", -PAD / 2, 1.16, PAD / 2, 3.2)
    builder.pin("m1", "IN", -PAD / 2, 2.7, PAD / 2, 3.2)
    builder.box("m1", -0.95, -PAD / 2, -0.51, PAD / 2)

    # load drain and source
    x, y = LOAD
    builder.box("m1", x - 3.0, y - PAD / 2, x - 0.51, y + PAD / 2)
    builder.pin("m1", "OUT", x - 3.0, y - PAD / 2, x - 2.5, y + PAD / 2)
    builder.box("m1", x + 0.51, y - PAD / 2, x + 0.95, y + PAD / 2)

    # both rings to the plane
    builder.box("m1", 1.0, -2.08, 4.5, -1.78)
    builder.pin("m1", "VSS", 2.0, -2.08, 3.0, -1.78)
    builder.via_stack("m1", "m3", 4.3, -1.93)
    builder.box("m3", 4.05, -2.12, 4.55, -0.5)
    x, y = LOAD[0] + 1.065, END[1] + 1.2
    builder.box("m1", x - 0.165, y - 0.2, x + 0.165, LOAD[1] - 1.5)
    builder.via_stack("m1", "m3", x, y)
    builder.box("m3", END[0] + 0.3, END[1] - 0.3, x + 0.165, y + 0.165)

    # aggressor beside the horizontal run, outside the shield
    outer = shield.span(1) / 2
    y = START[1] - outer - shield.gap - shield.width / 2
    builder.box("m2", AGGRESSOR[0], y - shield.width / 2, AGGRESSOR[1], y + shield.width / 2)
    builder.pin("m2", "AGG", AGGRESSOR[0], y - shield.width / 2, AGGRESSOR[0] + 1.0, y + shield.width / 2)

    box = builder.top.bbox()
    builder.top.shapes(builder.layer("hvi")).insert(box)
    return builder, route


if __name__ == "__main__":
    output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/shielded_route.gds"
    build()[0].write(output)
