import importlib.util
from pathlib import Path

import klayout.db as kdb
import pytest

from awatile import logic
from awatile.layout import LABEL_DATATYPE, CellBuilder

ROOT = Path(__file__).resolve().parents[1]
D = logic.Device
C = logic.Column


def load(script):
    spec = importlib.util.spec_from_file_location(script.stem, script)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def drawn(plan):
    builder = CellBuilder(plan.name)
    return builder, logic.draw(builder, plan)


def region(builder, layer):
    return kdb.Region(builder.top.begin_shapes_rec(builder.layer(layer)))


# plans

@pytest.mark.parametrize("name", sorted(logic.PLANS))
def test_every_plan_validates(name):
    plan = logic.plan(name)
    logic.validate(plan)
    wires = logic.verticals(plan)
    logic.check_connected(plan, wires)
    assert len(plan.rows) <= logic.TRACKS


def test_unknown_cell_is_refused():
    with pytest.raises(logic.LogicError, match="no logic cell named 'xor2'"):
        logic.plan("xor2")


def test_one_call_refuses_an_unknown_cell_before_magic_runs(tmp_path):
    with pytest.raises(logic.LogicError, match="no logic cell named 'xor2'"):
        logic.cell("xor2", cache=tmp_path)
    assert not any(tmp_path.iterdir())


@pytest.mark.kit
@pytest.mark.parametrize("name", sorted(logic.PLANS))
def test_one_call_gives_every_port_a_label(tmp_path, name):
    builder = logic.cell(name, cache=tmp_path)
    texts = {shape.text_string for index in builder.layout.layer_indexes()
             if builder.layout.get_info(index).datatype == LABEL_DATATYPE
             for shape in builder.top.shapes(index).each() if shape.is_text()}
    assert texts == set(logic.plan(name).ports)


def test_flip_flop_splits_ckb_around_cki():
    rows = logic.tracks_of(logic.dff_plan())
    assert len(rows["ckb"]) == 2
    assert min(rows["ckb"]) < rows["cki"][0] < max(rows["ckb"])


def test_gate_tracks_in_the_wrong_order_are_refused():
    plan = logic.Plan("tg", ("A", "B"), (C(D("A", "G", "B"), D("A", "H", "B")),), (("A",), ("H",), ("G",), ("B",)))
    with pytest.raises(logic.LogicError, match="track of G must lie below that of H"):
        logic.verticals(plan)


def test_gate_tracks_in_order_are_accepted():
    plan = logic.Plan("tg", ("A", "B"), (C(D("A", "G", "B"), D("A", "H", "B")),), (("A",), ("G",), ("H",), ("B",)))
    assert len(logic.verticals(plan)) == 4


def test_net_without_a_track_is_refused():
    plan = logic.Plan("inv", ("A", "Y"), (C(D("VSS", "A", "Y"), D("VDD", "A", "Y")),), (("A",),))
    with pytest.raises(logic.LogicError, match="net Y of column 0 has no track"):
        logic.verticals(plan)


def test_split_net_left_unjoined_is_refused():
    # two tracks of G, reached by one n-channel gate and one p-channel gate of other columns only
    plan = logic.Plan("split", ("G",), (
        C(D("VSS", "G", "Y"), None),
        C(None, D("VDD", "G", "Y")),
    ), (("G",), ("Y",), ("G",)))
    wires = logic.verticals(plan)
    with pytest.raises(logic.LogicError, match="tracks of G are not joined"):
        logic.check_connected(plan, wires)


@pytest.mark.parametrize("column, side", [
    (C(D("VSS", "A", "A"), None), "right"),
    (C(None, D("A", "A", "VDD")), "left"),
])
def test_gate_and_terminal_via_on_one_row_are_refused(column, side):
    # a diode, whose gate and drain take their vias on the one track of their net: the pads would stand
    # 0.135 um apart on metal 1
    plan = logic.Plan("diode", ("A",), (column,), (("A",),))
    with pytest.raises(logic.LogicError, match=f"vias of A on its gate and its {side} terminal on track row 0"):
        logic.verticals(plan)


def test_too_many_rows_are_refused():
    plan = logic.inv_plan()
    plan.rows = tuple((f"n{index}",) for index in range(logic.TRACKS + 1))
    with pytest.raises(logic.LogicError, match="track rows"):
        logic.validate(plan)


@pytest.mark.parametrize("column, message", [
    (C(D("VSS", "VSS", "Y"), None), "gate on a rail"),
    (C(D("VDD", "A", "Y"), None), "ties its n-channel device to VDD"),
    (C(None, D("Y", "A", "VSS")), "ties its p-channel device to VSS"),
    (C(None, None), "holds no device"),
])
def test_bad_columns_are_refused(column, message):
    plan = logic.Plan("bad", ("A", "Y"), (column,), (("A",), ("Y",)))
    with pytest.raises(logic.LogicError, match=message):
        logic.validate(plan)


def test_port_without_room_is_refused():
    # two ports of one column on one row leave neither the length of a pin
    plan = logic.Plan("crowded", ("A", "Y"), (C(D("VSS", "A", "Y"), D("VDD", "A", "Y")),), (("A", "Y"),))
    wires = logic.verticals(plan)
    with pytest.raises(logic.LogicError, match="tracks of A and Y meet|no room"):
        logic.segments(plan, wires, logic.PITCH)


# drawn cells

@pytest.mark.kit
def test_cells_share_one_height_and_whole_columns():
    for name in logic.PLANS:
        plan = logic.plan(name)
        _, cell = drawn(plan)
        assert cell.height == logic.height()
        assert cell.width == pytest.approx(len(plan.columns) * logic.PITCH)


@pytest.mark.kit
@pytest.mark.parametrize("name", sorted(logic.PLANS))
def test_every_signal_port_has_a_pin_long_enough_for_a_via(name):
    plan = logic.plan(name)
    _, cell = drawn(plan)
    signals = {port for port in plan.ports if port not in ("VDD", "VSS")}
    assert set(cell.pins) == signals
    for y, low, high in cell.pins.values():
        assert high - low >= logic.PIN_LENGTH - 1e-9
        assert logic.EDGE_MARGIN - 1e-9 <= low and high <= cell.width - logic.EDGE_MARGIN + 1e-9


@pytest.mark.kit
def test_flip_flop_has_twenty_devices_on_two_kinds():
    builder, _ = drawn(logic.dff_plan())
    names = [builder.layout.cell(instance.cell_index).name for instance in builder.top.each_inst()]
    assert len(names) == 20
    assert sum(name.startswith("nfet_g5v0d10v5") for name in names) == 10
    assert sum(name.startswith("pfet_g5v0d10v5") for name in names) == 10


def rows_sharing_rails():
    # a nand2 between an inverter and a gap below and a gap and an inverter above, sharing the VDD rail
    # with the row below and the VSS rail with the row above
    builder = CellBuilder("rows")
    cells = logic.library(builder, ["inv", "nand2"])
    logic.place_rows(builder, cells, [
        [("x1", "inv", {"A": "a", "Y": "b"}), 1],
        [("x2", "nand2", {"A": "a", "B": "b", "Y": "c"})],
        [2, ("x3", "inv", {"A": "c", "Y": "d"})],
    ])
    return builder


@pytest.mark.kit
def test_contacts_of_shared_rails_coincide_whatever_the_cells():
    # every contact of a shared rail lies on a contact of the other row or on none
    builder = rows_sharing_rails()
    for layer, space in (("licon", 170), ("mcon", 190)):
        contacts = region(builder, layer).merged()
        assert contacts.space_check(space).is_empty()
        assert {(box.width(), box.height()) for box in (polygon.bbox() for polygon in contacts.each())} == {(170, 170)}


@pytest.mark.kit
def test_rebuild_is_byte_identical(tmp_path):
    script = load(ROOT / "primitives" / "logic_cell.py")
    first, second = tmp_path / "first.gds", tmp_path / "second.gds"
    script.build("cgff").write(first)
    script.build("cgff").write(second)
    assert first.read_bytes() == second.read_bytes()


# the kit's least enclosure of a diffusion or a tap by its implant, away from a butting junction, in um
IMPLANT_MARGIN = 0.125


def implant_shortfall(builder):
    """Boxes in um where a diffusion or tap has no implant, or lies closer to the edge of its implant than the
    kit allows on any edge but one that butts a diffusion or tap of the other type."""
    reach = round(IMPLANT_MARGIN / builder.layout.dbu)
    active = region(builder, "diff") + region(builder, "tap")
    bare = active - region(builder, "psdm") - region(builder, "nsdm")
    places = [polygon.bbox().to_dtype(builder.layout.dbu) for polygon in bare.each()]
    for own, other in (("psdm", "nsdm"), ("nsdm", "psdm")):
        implant = region(builder, own).merged()
        mine = (active & implant).merged()
        theirs = (active & region(builder, other)).merged()
        short = (mine.edges() - theirs.edges()).extended_out(reach) - implant
        places += [polygon.bbox().to_dtype(builder.layout.dbu) for polygon in short.merged().each()]
    return places


def planted(boxes):
    builder = CellBuilder("planted")
    for layer, box in boxes:
        builder.box(layer, *box)
    return builder


@pytest.mark.parametrize("margin, short", [(0.125, False), (0.12, True), (0.0, True)])
def test_implant_shortfall_just_inside_and_past_the_margin(margin, short):
    builder = planted([("tap", (0.0, 0.0, 1.0, 0.29)), ("psdm", (-margin, -0.125, 1.125, 0.415))])
    places = implant_shortfall(builder)
    assert bool(places) == short
    if short:
        assert len(places) == 1
        assert (places[0].left, places[0].right) == pytest.approx((-0.125, -margin))


@pytest.mark.parametrize("side", ["left", "right"])
def test_implant_shortfall_finds_a_short_end_on_either_side(side):
    implant = (0.0, -0.125, 1.125, 0.415) if side == "left" else (-0.125, -0.125, 1.0, 0.415)
    places = implant_shortfall(planted([("tap", (0.0, 0.0, 1.0, 0.29)), ("psdm", implant)]))
    assert len(places) == 1
    assert places[0].center().x == pytest.approx(-0.0625 if side == "left" else 1.0625)


def test_implant_shortfall_finds_a_diffusion_with_no_implant_or_part_of_one():
    assert len(implant_shortfall(planted([("diff", (0.0, 0.0, 1.0, 0.42))]))) == 1
    places = implant_shortfall(planted([("diff", (0.0, 0.0, 1.0, 0.42)), ("nsdm", (-0.125, -0.125, 1.125, 0.2))]))
    assert len(places) == 2


def test_implant_shortfall_leaves_out_a_butting_edge():
    builder = planted([
        ("tap", (0.0, 0.0, 1.0, 0.29)), ("psdm", (-0.125, -0.125, 1.125, 0.29)),
        ("diff", (0.0, 0.29, 1.0, 0.71)), ("nsdm", (-0.125, 0.29, 1.125, 0.835)),
    ])
    assert implant_shortfall(builder) == []


def test_implant_shortfall_finds_a_short_edge_near_the_other_type_that_does_not_butt_it():
    # the implants meet 0.1 um below an n-diffusion, where the tap's psdm stops at its top edge: the tap is
    # short by 0.125 um and the diffusion by 0.025 um
    builder = planted([
        ("tap", (0.0, 0.0, 1.0, 0.29)), ("psdm", (-0.125, -0.125, 1.125, 0.29)),
        ("diff", (0.0, 0.39, 1.0, 0.81)), ("nsdm", (-0.125, 0.29, 1.125, 0.935)),
    ])
    places = sorted((box.bottom, box.top) for box in implant_shortfall(builder))
    assert places == [pytest.approx((0.265, 0.29)), pytest.approx((0.29, 0.415))]


@pytest.mark.kit
@pytest.mark.parametrize("name", sorted(logic.PLANS) + ["rows", "register_plain", "register_gated"])
def test_implants_enclose_every_diffusion_and_tap_by_the_kit_margin(name):
    if name == "rows":
        builder = rows_sharing_rails()
    elif name.startswith("register_"):
        builder = load(ROOT / "primitives" / "sar_register.py").build(name.split("_")[1])
    else:
        builder, _ = drawn(logic.plan(name))
    assert not region(builder, "tap").is_empty() and not region(builder, "diff").is_empty()
    assert implant_shortfall(builder) == []


# rows and routes

@pytest.mark.kit
def test_instance_with_an_open_port_is_refused():
    builder = CellBuilder("open")
    cells = logic.library(builder, ["inv"])
    with pytest.raises(logic.LogicError, match="leaves port Y unconnected"):
        logic.place_rows(builder, cells, [[("x1", "inv", {"A": "a"})]])


@pytest.mark.kit
@pytest.mark.parametrize("entry, message", [
    (("x1", "nor2", {}), "not in the library"),
    (0, "at least one column"),
    (("x1", "inv", {"A": "a", "Y": "b", "Z": "c"}), "connects Z, which cell inv has no signal port for"),
])
def test_bad_row_entries_are_refused(entry, message):
    builder = CellBuilder("bad")
    cells = logic.library(builder, ["inv"])
    with pytest.raises(logic.LogicError, match=message):
        logic.place_rows(builder, cells, [[entry]])


def test_route_puts_every_net_on_its_own_trunk_piece():
    builder = CellBuilder("wires")
    nets = {"a": [(1.0, 0.0, 1.0), (1.0, 5.0, 6.0)], "b": [(2.0, 2.0, 3.0)]}
    trunk = logic.route(builder, nets, [4.0, 5.0], ports=["b"])
    assert set(trunk) == {"a", "b"}
    metal = region(builder, "m4").merged()
    assert metal.count() == 2


def test_route_without_a_free_lane_fails():
    builder = CellBuilder("wires")
    nets = {"a": [(1.0, 0.0, 1.0), (1.0, 5.0, 6.0)], "b": [(2.0, 2.0, 3.0), (2.0, 7.0, 8.0)]}
    with pytest.raises(logic.LogicError, match="no free trunk lane"):
        logic.route(builder, nets, [4.0])


def test_route_without_room_for_a_vertical_fails():
    # two nets whose pins sit one above the other in a window narrower than the vertical pitch, with
    # trunks on the far side of both
    builder = CellBuilder("wires")
    nets = {"a": [(1.0, 0.0, 0.5)], "b": [(2.0, 0.0, 0.5)]}
    with pytest.raises(logic.LogicError, match="no room for a vertical"):
        logic.route(builder, nets, [6.0, 7.0])


@pytest.mark.parametrize("high, fits", [(1.075, False), (1.125, True)])
def test_route_keeps_every_via_inside_its_window(high, fits):
    # the vertical of a sits at 0.185 um, so that of b must go to 0.885 um or further, in a window of b that
    # ends at 0.89 or 0.94 um and is not a whole number of steps long
    builder = CellBuilder("wires")
    nets = {"a": [(1.0, 0.0, 1.0)], "b": [(2.0, 0.37, high)]}
    if not fits:
        with pytest.raises(logic.LogicError, match="no room for a vertical to the pin of b"):
            logic.route(builder, nets, [6.0, 6.7])
        return
    logic.route(builder, nets, [6.0, 6.7])
    centres = sorted(polygon.bbox().center().x * builder.layout.dbu for polygon in region(builder, "via2").each())
    assert centres == pytest.approx([0.185, 0.905])
    assert centres[-1] <= high - logic.VIA2_REACH + 1e-9


def test_route_refuses_a_port_without_pins():
    builder = CellBuilder("wires")
    with pytest.raises(logic.LogicError, match="port c reaches no pin"):
        logic.route(builder, {"a": [(1.0, 0.0, 1.0)]}, [4.0], ports=["c"])


def test_route_refuses_a_pin_too_short_for_a_via():
    builder = CellBuilder("wires")
    with pytest.raises(logic.LogicError, match="too short for a via"):
        logic.route(builder, {"a": [(1.0, 0.0, 0.3)]}, [4.0])


@pytest.mark.kit
@pytest.mark.parametrize("variant, cells", [("plain", 12 * 6 + 8), ("gated", 12 * 2 + 8)])
def test_register_places_every_cell(variant, cells):
    builder = load(ROOT / "primitives" / "sar_register.py").build(variant)
    placed = [builder.layout.cell(instance.cell_index).name for instance in builder.top.each_inst()]
    assert sum(not name.startswith("fill_") for name in placed) == cells
