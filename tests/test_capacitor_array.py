import random
from pathlib import Path

import pytest

from awatile import capacitor_array, tables

ROOT = Path(__file__).resolve().parents[1]
RADIX_TABLE = ROOT / "primitives" / "cdac_radix.toml"
SPARE = capacitor_array.SPARE


def radix_table(radix, count):
    return {f"B{bit}": max(1, round(radix ** bit)) for bit in range(count - 1, -1, -1)}


def spare_runs_hold(placement):
    """Every column's spares in one run, and a whole column wherever a spare cuts a column's lowest unit off."""
    half_x, half_y = placement.columns // 2, placement.rows // 2
    whole, cut = [], False
    for column in range(-half_x, half_x + 1):
        rows = sorted(y for (x, y), owner in placement.cells.items() if x == column and owner is SPARE)
        if not rows:
            whole.append(column)
            continue
        if rows[-1] - rows[0] + 1 != len(rows):
            return False
        cut |= rows[0] == -half_y and len(rows) < placement.rows
    return bool(whole) or not cut


def check(table, centre):
    placement = capacitor_array.place(table, centre)
    counts = placement.counts()
    assert {net: counts[net] for net in table} == table
    assert placement.rows * placement.columns == sum(counts.values())
    assert placement.cells[(0, 0)] == centre
    singles = [net for net, count in table.items() if count == 1 and net != centre]
    for net in table:
        if net not in singles:
            assert placement.centroid(net) == (0, 0), net
    assert spare_runs_hold(placement)
    return placement, singles


TABLES = {
    "radix_1.8": (tables.read_table(RADIX_TABLE)),
    "3_4_1": ({"B2": 3, "B1": 4, "B0": 1}, "B0"),
    "8_1_1": ({"B2": 8, "B1": 1, "B0": 1}, "B0"),
    "3_5_7_1": ({"B3": 3, "B2": 5, "B1": 7, "B0": 1}, "B0"),
    "radix_1.87_8": (radix_table(1.87, 8), "B0"),
    "radix_1.87_12": (radix_table(1.87, 12), "B0"),
    "centre_of_four": ({"A": 6, "L": 4}, "L"),
    "centre_of_three": ({"A": 6, "B": 5, "L": 3}, "L"),
}


@pytest.mark.parametrize("name", TABLES)
def test_every_net_keeps_its_centroid_at_the_centre(name):
    table, centre = TABLES[name]
    check(table, centre)


def test_radix_table_is_the_one_in_the_issue():
    table, centre = TABLES["radix_1.8"]
    assert list(table.values()) == [110, 61, 34, 19, 10, 6, 3, 2, 1] and centre == "B0"
    assert list(TABLES["radix_1.87_12"][0].values()) == [978, 523, 280, 150, 80, 43, 23, 12, 7, 3, 2, 1]


def test_single_unit_sits_on_the_top_edge_of_the_centre_column():
    placement, singles = check(*TABLES["8_1_1"])
    assert singles == ["B1"]
    half = placement.rows // 2
    assert placement.offsets("B1") == [(0, half)]
    assert placement.cells[(0, -half)] is SPARE


@pytest.mark.parametrize("order", [("A", "S", "L"), ("S", "A", "L"), ("L", "S", "A")])
def test_single_and_odd_net_in_any_order(order):
    counts = {"A": 5, "S": 1, "L": 1}
    table = {net: counts[net] for net in order}
    placement, singles = check(table, "L")
    assert singles == ["S"]
    # with one odd net besides it, the single unit sits next to the centre
    assert max(abs(offset) for offset in placement.offsets("S")[0]) == 1


@pytest.mark.parametrize("first, second", [(("A", 3), ("B", 7)), (("B", 7), ("A", 3))])
def test_odd_nets_with_an_odd_count_of_them_in_either_order(first, second):
    table = dict([first, second, ("C", 5), ("L", 1)])
    check(table, "L")


def test_converter_table_is_placed_as_before():
    table, centre = tables.read_table(ROOT / "sar_adc" / "weights.toml")
    placement, singles = check(table, centre)
    half = placement.rows // 2
    assert singles == ["BOTH"]
    assert set(placement.offsets("BOT9")) >= {(1, 0), (-1, 1), (0, -1)}
    assert set(placement.offsets("BOT2")) == {(-1, 0), (1, -1), (0, 1)}
    assert placement.offsets("BOTH") == [(0, half)]
    assert placement.offsets(SPARE) == [(0, -half)]


@pytest.mark.parametrize("count", [3, 4, 5])
def test_centre_net_of_three_or_more_units_places(count):
    check({"A": 4, "L": count}, "L")


@pytest.mark.parametrize(
    "table, centre, message",
    [
        ({"A": 4, "S": 1, "T": 1, "L": 1}, "L", "nets S, T have one unit each"),
        ({"A": 4, "S": 1, "T": 1, "U": 1, "L": 3}, "L", "nets S, T, U have one unit each"),
        ({"A": 4, "L": 2}, "L", "centre net L has two units"),
        ({"A": 3, "L": 2, "S": 1}, "L", "centre net L has two units"),
    ],
)
def test_tables_without_an_arrangement_are_refused(table, centre, message):
    with pytest.raises(capacitor_array.PlacementError, match=message):
        capacitor_array.place(table, centre)


def test_refused_table_draws_nothing(tmp_path):
    with pytest.raises(capacitor_array.PlacementError):
        capacitor_array.array("refused", {"A": 4, "S": 1, "T": 1, "L": 1}, "L", cache=tmp_path / "cache")
    assert not any(tmp_path.iterdir())


def test_grids_start_with_the_squarest_smallest():
    assert capacitor_array.grids(15)[0] == (3, 5)
    assert capacitor_array.grids(528)[0] == (23, 23)
    assert capacitor_array.grids(246)[:2] == [(13, 19), (11, 23)]
    grids = capacitor_array.grids(4)
    assert len(grids) == capacitor_array.GRIDS_TRIED
    assert all(rows % 2 and columns % 2 and rows * columns >= 4 for rows, columns in grids)
    wide = [columns > 2 * rows + 1 for rows, columns in grids]
    assert wide == sorted(wide)


def test_netlist_has_one_device_a_net():
    text = capacitor_array.netlist("arr", {"B1": 3, "B0": 1})
    assert text.splitlines()[1:] == [
        ".subckt arr TOP B1 B0 VSS",
        "XCB1 TOP B1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=3",
        "XCB0 TOP B0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=1",
        ".ends arr",
    ]
    assert text.startswith("* arr, written by awatile.capacitor_array.netlist")


@pytest.mark.parametrize("table, message", [({}, "empty"), ({"B1": 0, "B0": 1}, "at least 1"),
                                            ({"B1": 1.5, "B0": 1}, "whole number")])
def test_netlist_refuses_bad_tables(table, message):
    with pytest.raises(tables.TableError, match=message):
        capacitor_array.netlist("arr", table)


def test_committed_schematics_match_their_tables():
    for cell, table in (("cdac_test", "primitives/cdac_test.toml"), ("cdac_radix", "primitives/cdac_radix.toml"),
                        ("cdac_array", "sar_adc/weights.toml")):
        units, _ = tables.read_table(ROOT / table)
        assert (ROOT / "schematic" / f"{cell}.spice").read_text() == capacitor_array.netlist(cell, units)


def test_tables_drawn_with_a_fixed_seed_all_place():
    generator = random.Random(2026122301)
    placed = refused = 0
    for _ in range(300):
        table = {f"N{index}": generator.randint(1, 60) for index in range(generator.randint(1, 10))}
        centre = generator.choice(list(table))
        try:
            check(table, centre)
            placed += 1
        except capacitor_array.PlacementError as error:
            assert "one unit each" in str(error) or "has two units" in str(error), error
            refused += 1
    assert placed > 200 and refused > 0
