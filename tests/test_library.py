import hashlib

import klayout.db as kdb
import pytest

from awatile import capacitor_array, magic, tables
from awatile.layout import LABEL_DATATYPE, LAYERS

MIM = "sky130_fd_pr__cap_mim_m3_1"
FULL_TABLE = "sar_adc/weights.toml"
TEST_TABLE = "primitives/cdac_test.toml"


def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def test_made_up_kit_is_refused(tmp_path):
    with pytest.raises(magic.MagicError, match="nokit"):
        magic.device_gds(MIM, {"w": 2.0, "l": 2.0}, kit="nokit", cache=tmp_path)
    assert not any(tmp_path.rglob("*.gds"))


def test_missing_pdk_root(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(magic.MagicError, match="PDK_ROOT"):
        magic.device_gds(MIM, {"w": 2.0, "l": 2.0}, cache=tmp_path)


def test_missing_magic(tmp_path, monkeypatch):
    monkeypatch.setenv("MAGIC", "magic-that-is-not-installed")
    with pytest.raises(magic.MagicError, match="not on PATH"):
        magic.device_gds(MIM, {"w": 2.0, "l": 2.0}, cache=tmp_path)


@pytest.mark.kit
def test_generator_that_changes_a_size_leaves_nothing(tmp_path):
    with pytest.raises(magic.MagicError, match="changed w"):
        magic.device_gds(MIM, {"w": 1.0, "l": 2.0}, cache=tmp_path)
    assert [path for path in tmp_path.rglob("*") if path.is_file()] == []


@pytest.mark.kit
def test_unknown_device_is_refused(tmp_path):
    with pytest.raises(magic.MagicError, match="no generator"):
        magic.device_gds("sky130_fd_pr__cap_mim_m9_9", {"w": 2.0, "l": 2.0}, cache=tmp_path)
    assert not any(tmp_path.rglob("*.gds"))


@pytest.mark.kit
def test_rebuilds_are_byte_identical(tmp_path):
    table, centre = tables.read_table(TEST_TABLE)
    paths = []
    for run in ("first", "second"):
        builder, _ = capacitor_array.build("cdac_test", table, centre, cache=tmp_path / run / "cache")
        paths.append(builder.write(tmp_path / run / "cdac_test.gds"))
    assert digest(paths[0]) == digest(paths[1])


@pytest.mark.kit
def test_every_net_has_a_pin_label(tmp_path):
    table, centre = tables.read_table(TEST_TABLE)
    builder, _ = capacitor_array.build("cdac_test", table, centre, cache=tmp_path / "cache")
    path = builder.write(tmp_path / "cdac_test.gds")
    layout = kdb.Layout()
    layout.read(str(path))
    labels = set()
    for name in ("m2", "m3", "m4"):
        index = layout.find_layer(LAYERS[name][0], LABEL_DATATYPE)
        if index is not None:
            labels |= {shape.text.string for shape in layout.top_cell().shapes(index).each() if shape.is_text()}
    assert labels == set(table) | {"TOP", "VSS"}


def test_full_table_placement():
    table, centre = tables.read_table(FULL_TABLE)
    placement = capacitor_array.place(table, centre)
    assert (placement.rows, placement.columns) == (23, 23)
    counts = placement.counts()
    assert {net: counts[net] for net in table} == table
    assert counts[capacitor_array.SPARE] == 1
    assert placement.cells[(0, 0)] == centre
    for net in table:
        if net != "BOTH":
            assert placement.centroid(net) == (0, 0), net
    spare = placement.offsets(capacitor_array.SPARE)
    half = placement.rows // 2
    assert spare == [(0, -half)]
    assert placement.offsets("BOTH") == [(0, half)]


def test_weights_spread_over_the_array():
    table, centre = tables.read_table(FULL_TABLE)
    placement = capacitor_array.place(table, centre)
    half = placement.rows // 2
    for net, count in table.items():
        if count < 16:
            continue
        radii = [max(abs(x), abs(y)) for x, y in placement.offsets(net)]
        assert min(radii) <= half // 3 and max(radii) >= half - 2, net


def test_small_table_has_no_spare():
    table, centre = tables.read_table(TEST_TABLE)
    placement = capacitor_array.place(table, centre)
    assert (placement.rows, placement.columns) == (3, 5)
    assert capacitor_array.SPARE not in placement.counts()
    for net in table:
        assert placement.centroid(net) == (0, 0)


@pytest.mark.parametrize("first, second", [(("A", 3), ("B", 5)), (("B", 5), ("A", 3))])
def test_two_odd_weights_keep_their_centroids_in_either_order(first, second):
    table = dict([first, second, ("L", 1)])
    placement = capacitor_array.place(table, "L")
    for net in ("A", "B"):
        assert placement.centroid(net) == (0, 0)
        assert placement.counts()[net] == table[net]


@pytest.mark.parametrize(
    "table, centre, message",
    [
        ({}, "L", "empty"),
        ({"A": 0, "L": 1}, "L", "at least 1"),
        ({"A": 2.5, "L": 1}, "L", "whole number"),
        ({"A": 2, "L": 1}, "X", "centre net"),
    ],
)
def test_impossible_tables_are_refused(table, centre, message):
    with pytest.raises(tables.TableError, match=message):
        capacitor_array.place(table, centre)


def test_missing_and_garbled_tables(tmp_path):
    with pytest.raises(tables.TableError, match="does not exist"):
        tables.read_table(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('lsb_net = "BOT0"\n[units]\nBOT1 = \n')
    with pytest.raises(tables.TableError, match="cannot be read"):
        tables.read_table(garbled)
    wrong = tmp_path / "wrong.toml"
    wrong.write_text('[units]\nBOT1 = 2\n')
    with pytest.raises(tables.TableError, match="lsb_net"):
        tables.read_table(wrong)
