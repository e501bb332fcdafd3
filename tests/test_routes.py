import hashlib
import os
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from awatile import routes
from awatile.layout import DBU, LABEL_DATATYPE, PIN_DATATYPE, CellBuilder


def region(route, layer, net=None):
    result = kdb.Region()
    for box in route.boxes(layer, net):
        result.insert(kdb.Box(*(round(value / DBU) for value in box)))
    return result.merged()


def distance(first, second):
    """Smallest x or y gap between two boxes in um; negative when they overlap."""
    return round(max(first[0] - second[2], second[0] - first[2], first[1] - second[3], second[1] - first[3]), 6)


def assert_tied(route):
    """Every side wire is one piece and reaches the plane through every cut of at least one tie."""
    shield = route.shield
    side = region(route, shield.metal, route.ground)
    plane = region(route, shield.plane, route.ground)
    assert side.count() == 2
    for wire in side.each():
        ties = 0
        for x, y in route.ties:
            point = kdb.Point(round(x / DBU), round(y / DBU))
            if wire.inside(point) and plane.interacting(kdb.Region(kdb.Box(point, point).enlarged(1))).count():
                cuts = [region(route, cut).interacting(kdb.Region(kdb.Box(point, point).enlarged(1))) for cut in shield.cuts]
                assert all(cut.count() == 1 for cut in cuts)
                ties += 1
        assert ties >= 2


def test_horizontal_run_has_side_wires_plane_and_ties():
    shield = routes.shield("m2", "m3")
    route = routes.horizontal(CellBuilder("case"), 0, 20, 5, ["A", "B"], "VSS", shield)

    assert route.tracks == {"B": [(0.0, 5.14), (20.0, 5.14)], "A": [(0.0, 4.86), (20.0, 4.86)]}
    assert_tied(route)
    plane = region(route, "m3").bbox()
    assert (plane.bottom * DBU, plane.top * DBU) == pytest.approx((5 - shield.span(2) / 2 - 0.1, 5 + shield.span(2) / 2 + 0.1))

    # signal to side wire gaps are the shield's gap, on both sides
    signals = route.boxes("m2", "A") + route.boxes("m2", "B")
    sides = route.boxes("m2", "VSS")
    assert sorted(min(distance(wire, signal) for signal in signals) for wire in sides) == [0.14, 0.14]
    assert distance(route.boxes("m2", "A")[0], route.boxes("m2", "B")[0]) == pytest.approx(0.14)


def test_ties_are_spread_along_the_whole_run():
    route = routes.horizontal(CellBuilder("case"), 0, 20, 0, ["A"], "VSS", routes.shield("m2", "m3"))
    for line_y in (0.35, -0.35):
        xs = sorted(x for x, y in route.ties if y == pytest.approx(line_y))
        assert xs[0] == pytest.approx(0.185) and xs[-1] == pytest.approx(19.815)
        assert max(b - a for a, b in zip(xs, xs[1:])) <= 2.0


def test_vertical_run_lists_signals_left_to_right():
    route = routes.vertical(CellBuilder("case"), 3, 10, 0, ["A", "B", "C"], "VSS", routes.shield("m1", "m2"))
    assert [route.tracks[net][0][0] for net in "ABC"] == pytest.approx([2.72, 3.0, 3.28])
    assert_tied(route)


def test_corner_keeps_pitch_and_one_piece_of_each_net():
    shield = routes.shield("m2", "m3")
    route = routes.route(CellBuilder("case"), [(0, 0), (10, 0), (10, 8)], ["A", "B"], "VSS", shield)

    assert route.tracks["A"] == [(0.0, 0.14), (9.86, 0.14), (9.86, 8.0)]
    assert route.tracks["B"] == [(0.0, -0.14), (10.14, -0.14), (10.14, 8.0)]
    for net in ("A", "B"):
        assert region(route, "m2", net).count() == 1
    assert region(route, "m3").count() == 1
    assert_tied(route)

    # the outer corner of the plane is filled
    plane = region(route, "m3")
    corner = kdb.Point(round((10 + shield.span(2) / 2) / DBU), round(-(shield.span(2) / 2) / DBU))
    assert plane.interacting(kdb.Region(kdb.Box(corner, corner).enlarged(1))).count() == 1


def test_stacked_ties_through_a_metal_between():
    shield = routes.shield("m1", "m3", width=0.32, pitch=0.46)
    assert shield.cuts == ["via1", "via2"] and shield.pads == {"m2": 0.37}
    route = routes.horizontal(CellBuilder("case"), 0, 12, 0, ["A", "B", "C"], "VSS", shield)
    assert_tied(route)


def test_plane_below_and_the_area_of_a_pad_between():
    assert routes.shield("m3").plane == "m4" and routes.shield("m4").plane == "m3"
    assert routes.shield("m2", "m4").pads == {"m3": 0.49}
    route = routes.horizontal(CellBuilder("case"), 0, 8, 0, ["A"], "VSS", routes.shield("m2", "m1"))
    assert route.shield.cuts == ["via1"]
    assert_tied(route)


@pytest.mark.parametrize("metal, plane", [(metal, plane) for metal in routes.ORDER for plane in routes.ORDER
                                           if metal != plane])
def test_every_default_shield_draws_a_corner(metal, plane):
    route = routes.route(CellBuilder("case"), [(0, 0), (10, 0), (10, 10)], ["A"], "VSS", routes.shield(metal, plane))
    assert_tied(route)


def test_ties_keep_clear_of_a_crossing_wire():
    shield = routes.shield("m1", "m3", width=0.32, pitch=0.46)
    crossing = (3.93, -2.0, 4.07, 2.0)
    route = routes.horizontal(CellBuilder("case"), 0, 12, 0, ["A"], "VSS", shield, avoid=[("m2", crossing)])
    for pad in route.boxes("m2", "VSS"):
        assert distance(pad, crossing) >= 0.14
    clear = routes.horizontal(CellBuilder("case"), 0, 12, 0, ["A"], "VSS", shield)
    assert len(route.ties) < len(clear.ties)


def test_a_signal_can_end_before_the_shield():
    shield = routes.shield("m2", "m3")
    route = routes.route(CellBuilder("case"), [(0, 0), (10, 0), (10, 8)], ["A", "B"], "VSS", shield,
                         lengths={"A": 4, "B": 12.14})
    assert region(route, "m2", "A").bbox() == kdb.Box(0, 70, 4000, 210)
    assert region(route, "m2", "B").bbox() == kdb.Box(0, -210, 10210, 1860)
    assert region(route, "m2", "B").count() == 1
    assert region(route, "m3").bbox().top == 8000
    for lengths, words in (({"C": 4}, "no signal"), ({"A": 0}, "positive"), ({"A": 18.0}, "longer than"),
                           ({"A": 4.002}, "grid")):
        with pytest.raises(routes.RouteError, match=words):
            routes.route(CellBuilder("case"), [(0, 0), (10, 0), (10, 8)], ["A", "B"], "VSS", shield, lengths=lengths)


def test_margins_widen_one_side_of_the_plane():
    shield = routes.shield("m2", "m3")
    route = routes.vertical(CellBuilder("case"), 0, 0, 10, ["A"], "VSS", shield, margins=(0.1, 1.0))
    plane = region(route, "m3").bbox()
    half = shield.span(1) / 2
    assert (plane.left * DBU, plane.right * DBU) == pytest.approx((-half - 0.1, half + 1.0))


@pytest.mark.parametrize("points, words", [
    ([(0, 0), (0, 0)], "zero length"),
    ([(0, 0), (5, 5)], "diagonal"),
    ([(0, 0), (5, 0), (2, 0)], "turns back"),
    ([(0, 0)], "at least two points"),
    ([(0, 0), (5.0025, 0)], "grid"),
    ([(0, 0), (5, 0), (5, 0.5), (10, 0.5)], None),
    ([(0, 0), (5, 0), (5, 0.5), (0, 0.5)], "too short"),
    ([(0, 0), (5, 0), (5, 1.2), (0, 1.2)], "closer than"),
    ([(0, 0), (5, 0), (5, 1.5), (0, 1.5)], None),
])
def test_bad_paths_are_refused(points, words):
    builder = CellBuilder("case")
    if words is None:
        routes.route(builder, points, ["A"], "VSS", routes.shield("m2"))
        return
    with pytest.raises(routes.RouteError, match=words):
        routes.route(builder, points, ["A"], "VSS", routes.shield("m2"))
    assert builder.top.bbox().empty()


@pytest.mark.parametrize("changes, words", [
    ({"width": 0.13}, "width"),
    ({"width": 0.145}, "multiple"),
    ({"pitch": 0.27}, "pitch"),
    ({"gap": 0.135}, "gap"),
    ({"side_width": 0.26}, "side_width"),
    ({"tie_pitch": 0.395}, "tie_pitch"),
    ({"plane_margin": 0.02}, "plane_margin"),
    ({"gap": "wide"}, "number"),
    ({"spacing": 1}, "unknown"),
])
def test_shields_that_break_a_rule_are_refused(changes, words):
    with pytest.raises(routes.RouteError, match=words):
        routes.shield("m2", "m3", **changes)


def test_values_at_each_limit_are_taken():
    routes.shield("m2", "m3", width=0.14, pitch=0.28, gap=0.14, side_width=0.28, tie_pitch=0.4, plane_margin=0.025)


def test_wide_signals_need_the_wide_spacing():
    with pytest.raises(routes.RouteError, match="pitch"):
        routes.shield("m1", "m2", width=3.01, pitch=3.28)
    routes.shield("m1", "m2", width=3.01, pitch=3.29, gap=0.28)


@pytest.mark.parametrize("signals, ground, words", [
    ([], "VSS", "at least one signal"),
    (["A", "A"], "VSS", "differ"),
    (["A", "VSS"], "VSS", "differ"),
])
def test_bad_nets_are_refused(signals, ground, words):
    with pytest.raises(routes.RouteError, match=words):
        routes.horizontal(CellBuilder("case"), 0, 10, 0, signals, ground, routes.shield("m2"))


def test_same_metal_and_unknown_metals_are_refused():
    for metal, plane in (("m2", "m2"), ("m5", None), ("m2", "poly")):
        with pytest.raises(routes.RouteError):
            routes.shield(metal, plane)


def test_a_side_wire_without_room_for_a_tie_is_refused():
    shield = routes.shield("m1", "m3", width=0.32, pitch=0.46)
    with pytest.raises(routes.RouteError, match="no room for a tie"):
        routes.horizontal(CellBuilder("case"), 0, 12, 0, ["A"], "VSS", shield, avoid=[("m2", (-1, -5, 13, 5))])
    with pytest.raises(routes.RouteError, match="unknown layer"):
        routes.horizontal(CellBuilder("case"), 0, 12, 0, ["A"], "VSS", shield, avoid=[("met2", (0, 0, 1, 1))])


def test_a_run_under_the_minimum_area_is_refused():
    with pytest.raises(routes.RouteError, match="minimum area"):
        routes.horizontal(CellBuilder("case"), 0, 0.5, 0, ["A"], "VSS", routes.shield("m3", "m2"))


# each value of the rule table against the kit's KLayout deck, by the rule's name
DECK_RULES = {
    "m1.1": routes.METALS["m1"]["width"], "m1.2": routes.METALS["m1"]["spacing"],
    "m1.3ab": routes.METALS["m1"]["wide_spacing"], "m1.6": routes.METALS["m1"]["area"] / 1000,
    "m2.1": routes.METALS["m2"]["width"], "m2.2": routes.METALS["m2"]["spacing"],
    "m2.3ab": routes.METALS["m2"]["wide_spacing"], "m2.6": routes.METALS["m2"]["area"] / 1000,
    "m3.1": routes.METALS["m3"]["width"], "m3.2": routes.METALS["m3"]["spacing"],
    "m3.3cd": routes.METALS["m3"]["wide_spacing"], "m3.6": routes.METALS["m3"]["area"] / 1000,
    "m4.1": routes.METALS["m4"]["width"], "m4.2": routes.METALS["m4"]["spacing"],
    "m4.5ab": routes.METALS["m4"]["wide_spacing"], "m4.4a": routes.METALS["m4"]["area"] / 1000,
    "via.1a_a": routes.CUTS["via1"]["size"], "via.2": routes.CUTS["via1"]["spacing"],
    "via.4a": routes.CUTS["via1"]["enclosure"]["m1"][0], "via.5a": routes.CUTS["via1"]["enclosure"]["m1"][1],
    "m2.4": routes.CUTS["via1"]["enclosure"]["m2"][0], "m2.5": routes.CUTS["via1"]["enclosure"]["m2"][1],
    "via2.1a_a": routes.CUTS["via2"]["size"], "via2.2": routes.CUTS["via2"]["spacing"],
    "via2.4": routes.CUTS["via2"]["enclosure"]["m2"][0], "via2.5": routes.CUTS["via2"]["enclosure"]["m2"][1],
    "m3.4": routes.CUTS["via2"]["enclosure"]["m3"][0],
    "via3.1_a": routes.CUTS["via3"]["size"], "via3.2": routes.CUTS["via3"]["spacing"],
    "via3.4": routes.CUTS["via3"]["enclosure"]["m3"][0], "via3.5": routes.CUTS["via3"]["enclosure"]["m3"][1],
    "m4.3": routes.CUTS["via3"]["enclosure"]["m4"][0],
}


@pytest.mark.kit
def test_rule_table_matches_the_kits_deck():
    deck = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
    found = {}
    for match in re.finditer(r'output\("([\w.]+)",\s*"[^"]*:\s*([\d.]+)um', deck.read_text()):
        found.setdefault(match.group(1), round(float(match.group(2)) * 1000, 3))
    assert {rule: found.get(rule) for rule in DECK_RULES} == DECK_RULES


def contact(cut, metal):
    """Magic's contact area of a cut: the cut grown by its enclosure on every side in the lower metal."""
    return routes.CUTS[cut]["size"] + 2 * routes.CUTS[cut]["enclosure"][metal][0]


def surround(cut, metal, lower, which):
    return routes.CUTS[cut]["enclosure"][metal][which] - routes.CUTS[cut]["enclosure"][lower][0]


MAGIC_RULES = [(rf"\n\s*width (?:\*|all)m{index}\S* (\d+)", routes.METALS[f"m{index}"]["width"]) for index in (1, 2, 3, 4)]
MAGIC_RULES += [(rf"\n\s*spacing allm{index},?\S*\s+allm{index}\S*\s+(\d+)", routes.METALS[f"m{index}"]["spacing"])
                for index in (1, 2, 3, 4)]
MAGIC_RULES += [(rf"\n\s*widespacing allm{index}\S* 3005 allm{index}\S*\s+(\d+)", routes.METALS[f"m{index}"]["wide_spacing"])
                for index in (1, 2, 3, 4)]
MAGIC_RULES += [(rf"\n\s*area allm{index},\S+ (\d+)", routes.METALS[f"m{index}"]["area"]) for index in (1, 2, 3, 4)]
MAGIC_RULES += [
    (r"width v1/m1 (\d+)", contact("via1", "m1")),
    (r"spacing v1 v1 (\d+)", routes.CUTS["via1"]["spacing"] + routes.CUTS["via1"]["size"] - contact("via1", "m1")),
    (r"surround v1/m1 \*m1,rm1 (\d+)", surround("via1", "m1", "m1", 1)),
    (r"surround v1/m2 \*m2,rm2 (\d+)", surround("via1", "m2", "m2", 1)),
    (r"width v2/m2 (\d+)", contact("via2", "m2")),
    (r"spacing v2 v2 (\d+)", routes.CUTS["via2"]["spacing"] + routes.CUTS["via2"]["size"] - contact("via2", "m2")),
    (r"surround v2/m2 \*m2,rm2 (\d+)", surround("via2", "m2", "m2", 1)),
    (r"surround v2/m3 \*m3,rm3 (\d+)", surround("via2", "m3", "m2", 0)),
    (r"width v3/m3 (\d+)", contact("via3", "m3")),
    (r"spacing v3 v3 (\d+)", routes.CUTS["via3"]["spacing"] + routes.CUTS["via3"]["size"] - contact("via3", "m3")),
    (r"surround v3/m3 \*m3,rm3 (\d+)", surround("via3", "m3", "m3", 1)),
    (r"surround v3/m4 \*m4,rm4 (\d+)", surround("via3", "m4", "m3", 0)),
]


@pytest.mark.kit
def test_rule_table_matches_magics_rules():
    tech = (Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.tech").read_text()
    found = {}
    for pattern, value in MAGIC_RULES:
        match = re.search(pattern, tech)
        found[pattern] = int(match.group(1)) if match else None
    assert found == {pattern: value for pattern, value in MAGIC_RULES}


@pytest.mark.kit
def test_test_cell_rebuilds_byte_identical(tmp_path):
    from primitives import shielded_route

    digests = []
    for run in ("first", "second"):
        builder, _ = shielded_route.build(cache=tmp_path / run / "cache")
        path = builder.write(tmp_path / run / "shielded_route.gds")
        digests.append(hashlib.sha256(path.read_bytes()).hexdigest())
    assert digests[0] == digests[1]


# a route cell in one call

def pins_and_labels(builder, layer):
    metal = kdb.Region(builder.top.shapes(builder.layer(layer)))
    pins = kdb.Region(builder.top.shapes(builder.layer(layer, PIN_DATATYPE)))
    labels = builder.top.shapes(builder.layer(layer, LABEL_DATATYPE))
    texts = [(shape.text_string, shape.text_pos) for shape in labels.each()]
    return metal.merged(), pins, texts


@pytest.mark.parametrize("points", [[(0, 0), (20, 0), (20, 10)], [(0, 0), (0.8, 0), (0.8, 6)], [(5, 0), (-5, 0)]])
def test_route_cell_has_a_pin_at_both_ends_of_every_net(points):
    builder = routes.shielded_route("bus", points, ["A", "B"], "VSS", "m2")
    drawn = routes.route(CellBuilder("reference"), points, ["A", "B"], "VSS", routes.shield("m2"))
    metal, pins, texts = pins_and_labels(builder, "m2")
    assert (pins - metal).is_empty()
    assert pins.count() == 6 and sorted(net for net, _ in texts) == ["A", "A", "B", "B", "VSS", "VSS"]

    ends = {net: [line[0], line[-1]] for net, line in drawn.tracks.items()}
    ends["VSS"] = [drawn.sides[0][0], drawn.sides[0][-1]]
    for net, (first, last) in ends.items():
        boxes = [pin for pin in pins.each() if any(pin.inside(point) for name, point in texts if name == net)]
        assert len(boxes) == 2, net
        for x, y in (first, last):
            point = kdb.Point(round(x / DBU), round(y / DBU))
            assert sum(box.bbox().contains(point) for box in boxes) == 1, (net, x, y)


@pytest.mark.parametrize("arguments, changes, words", [
    (([(0, 0), (10, 0)], []), {}, "at least one signal"),
    (([(0, 0), (10, 0)], ["A", "VSS"]), {}, "must all differ"),
    (([(0, 0), (10.0025, 0)], ["A"]), {}, "grid"),
    (([(0, 0), (10, 0)], ["A"]), {"width": 0.13}, "under the m2 minimum"),
    (([(0, 0), (10, 0)], ["A"]), {"plane": "m2"}, "another metal"),
    (([(0, 0), (10, 0)], ["A"]), {"metal": "m5"}, "none of"),
    (([(0, 0), (10, 0)], ["A"]), {"tie_space": 1.0}, "unknown shield settings"),
    (([(0, 0), (0.3, 0)], ["A"]), {}, "minimum area"),
])
def test_route_cell_refuses_what_the_route_refuses(arguments, changes, words):
    with pytest.raises(routes.RouteError, match=words):
        routes.shielded_route("bad", *arguments, **changes)
