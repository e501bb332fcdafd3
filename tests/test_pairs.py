import subprocess
from pathlib import Path

import pytest

from awatile import pairs
from awatile.layout import LABEL_DATATYPE, LAYERS, CellBuilder

ROOT = Path(__file__).resolve().parents[1]
PAIR = {"A": 4, "B": 4}
MIRROR = {"A": 1, "B": 4}


def counts(pattern):
    found = {}
    for row in pattern:
        for owner in row:
            found[owner] = found.get(owner, 0) + 1
    return found


def test_interdigitated_pair_alternates():
    assert pairs.interdigitated(PAIR) == ["ABABABAB"]


def test_interdigitated_keeps_every_count():
    for request in (PAIR, MIRROR, {"A": 3, "B": 5, "C": 2}):
        assert counts(pairs.interdigitated(request)) == request


def test_interdigitated_spreads_the_larger_device():
    assert pairs.interdigitated(MIRROR) == ["BBABB"]


@pytest.mark.parametrize("request_, rows", [
    (PAIR, 1), (PAIR, 2), (MIRROR, 1), ({"A": 2, "B": 8}, 2), ({"A": 3, "B": 2}, 1), ({"A": 6, "B": 6}, 2),
])
def test_common_centroid_centres_every_device(request_, rows):
    pattern = pairs.common_centroid(request_, rows)
    assert len(pattern) == rows
    assert counts(pattern) == request_
    for name in request_:
        x, y = pairs.centroid(pattern, name)
        assert x == pytest.approx(0.0, abs=1e-12) and y == pytest.approx(0.0, abs=1e-12)


def test_one_row_is_a_palindrome():
    row, = pairs.common_centroid(PAIR, 1)
    assert row == row[::-1]


def test_two_rows_are_point_symmetric():
    upper, lower = pairs.common_centroid(PAIR, 2)
    assert lower == upper[::-1]
    assert upper != lower


def test_centroid_is_off_centre_for_a_plain_interdigitated_pair():
    pattern = pairs.interdigitated(PAIR)
    assert pairs.centroid(pattern, "A")[0] == pytest.approx(-0.5)
    assert pairs.centroid(pattern, "B")[0] == pytest.approx(0.5)


@pytest.mark.parametrize("request_, rows, words", [
    ({"A": 1, "B": 1}, 1, "cannot be common-centroid"),
    ({"A": 3, "B": 5}, 1, "cannot be common-centroid"),
    ({"A": 3, "B": 3}, 2, "cannot be common-centroid"),
    ({"A": 2, "B": 1}, 2, "cannot be common-centroid"),
    (PAIR, 3, "one or two rows"),
    ({"A": 0, "B": 2}, 1, "at least 1"),
    ({"A": 2.0, "B": 2}, 1, "whole number"),
    ({"AB": 2}, 1, "single letters"),
    ({}, 1, "at least one device"),
])
def test_impossible_pattern_is_refused(request_, rows, words):
    with pytest.raises(pairs.PairError, match=words):
        pairs.common_centroid(request_, rows)


def test_dummies_sit_at_both_ends():
    pattern = pairs.with_dummies(pairs.common_centroid(PAIR, 2))
    for row in pattern:
        assert row[0] is pairs.DUMMY and row[-1] is pairs.DUMMY
        assert pairs.DUMMY not in row[1:-1]


@pytest.mark.parametrize("w, l, fingers, words", [
    (0.41, 1.0, 2, "below the kit's minimum of 0.42"),
    (2.0, 0.49, 2, "below the kit's minimum of 0.5"),
    (2.0, 1.0, 0, "at least 1"),
    (2.0, 1.0, 1.5, "whole number of fingers"),
])
def test_impossible_size_is_refused_before_magic_runs(tmp_path, w, l, fingers, words):
    builder = CellBuilder("refused", cache=tmp_path)
    nets = {"A": {"gate": "G", "drain": "D", "source": "S"}}
    with pytest.raises(pairs.PairError, match=words):
        pairs.build_group(builder, "nfet", ["AA"], nets, "VSS", w=w, l=l, fingers=fingers)
    assert not any(tmp_path.rglob("*.gds"))


def test_unknown_kind_and_missing_nets_are_refused(tmp_path):
    builder = CellBuilder("refused", cache=tmp_path)
    nets = {"A": {"gate": "G", "drain": "D", "source": "S"}}
    with pytest.raises(pairs.PairError, match="nfet or pfet"):
        pairs.build_group(builder, "nmos", ["AA"], nets, "VSS", w=1.0, l=1.0)
    with pytest.raises(pairs.PairError, match="no nets given for device B"):
        pairs.build_group(builder, "nfet", ["AB"], nets, "VSS", w=1.0, l=1.0)
    with pytest.raises(pairs.PairError, match="gate, drain and source"):
        pairs.build_group(builder, "nfet", ["AA"], {"A": {"gate": "G", "drain": "D"}}, "VSS", w=1.0, l=1.0)


@pytest.mark.kit
def test_drawn_common_centroid_pair_shares_its_centroid(tmp_path):
    builder = CellBuilder("centroid", cache=tmp_path)
    nets = {"A": {"gate": "GA", "drain": "DA", "source": "S"}, "B": {"gate": "GB", "drain": "DB", "source": "S"}}
    pattern = pairs.with_dummies(pairs.common_centroid(PAIR, 2))
    group = pairs.build_group(builder, "pfet", pattern, nets, "VDD", w=1.0, l=1.0)
    middles = []
    for name in ("A", "B"):
        points = group.units[name]
        assert len(points) == 4
        middles.append((sum(x for x, _ in points) / 4, sum(y for _, y in points) / 4))
    assert middles[0] == pytest.approx(middles[1], abs=1e-6)
    assert set(group.spines) == {"GA", "GB", "DA", "DB", "S", "VDD"}


def test_mirrored_row_swaps_the_track_order():
    terminals = {"A": {"gate": "GA", "drain": "DA", "source": "S"}, "B": {"gate": "GB", "drain": "DB", "source": "S"}}
    assert pairs.tracks_outward(["A", "B"], terminals, "VDD") == (["VDD", "DA", "S", "DB"], ["VDD", "GA", "GB"])
    assert pairs.tracks_outward(["B", "A"], terminals, "VDD") == (["VDD", "DB", "S", "DA"], ["VDD", "GB", "GA"])


def test_mirror_shares_its_gate_and_body_nets():
    terminals = {"A": {"gate": "IN", "drain": "IN", "source": "VDD"}, "B": {"gate": "IN", "drain": "OUT", "source": "VDD"}}
    assert pairs.tracks_outward(["A", "B"], terminals, "VDD") == (["VDD", "IN", "OUT"], ["VDD", "IN"])


@pytest.mark.kit
@pytest.mark.parametrize("fingers", [1, 3])
def test_odd_finger_units_have_alternating_strips(tmp_path, fingers):
    builder = CellBuilder("odd", cache=tmp_path)
    nets = {"A": {"gate": "GA", "drain": "DA", "source": "S"}, "B": {"gate": "GB", "drain": "DB", "source": "S"}}
    pairs.build_group(builder, "nfet", ["AB"], nets, "VSS", w=1.0, l=0.5, fingers=fingers)
    cell = next(iter(builder.devices.values()))
    assert len(pairs.unit_geometry(builder, cell).strips) == fingers + 1


def coupling(cell):
    subprocess.run(["signoff", "extract", "signoff/primitives.toml", cell], cwd=ROOT, check=True, capture_output=True)
    found = {}
    for line in (ROOT / "build" / "extracted" / f"{cell}.spice").read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Cc":
            key = frozenset(words[1:3])
            found[key] = found.get(key, 0.0) + float(words[3]) * 1e15
    if not found:
        raise AssertionError(f"no capacitor in the extracted {cell}")
    return found


SWAP = {"DA": "DB", "DB": "DA", "GA": "GB", "GB": "GA"}


# two mirrored rows give both sides the same neighbours and tracks of one length; the layout before the rows
# were mirrored had 6.75 fF from DA to S against 8.50 fF from DB to S
@pytest.mark.kit
@pytest.mark.parametrize("cell", ["pmos_pair_centroid", "nmos_pair_guarded"])
def test_two_row_pair_couples_alike_on_both_sides(cell):
    found = coupling(cell)
    for key, value in found.items():
        partner = frozenset(SWAP.get(net, net) for net in key)
        other = found.get(partner, 0.0)
        assert abs(value - other) <= max(0.05 * max(value, other), 0.1), (sorted(key), value, other)
    for first, second in (("DA", "DB"), ("GA", "GB")):
        totals = [sum(value for key, value in found.items() if net in key) for net in (first, second)]
        assert totals[0] == pytest.approx(totals[1], rel=0.01)


# one call for each primitive

def port_labels(builder):
    found = set()
    for index in builder.layout.layer_indexes():
        if builder.layout.get_info(index).datatype == LABEL_DATATYPE:
            found |= {shape.text_string for shape in builder.top.shapes(index).each() if shape.is_text()}
    return found


@pytest.mark.parametrize("changes, words", [
    ({"pattern": "common_centroid", "units": 3, "rows": 2}, "odd counts"),
    ({"pattern": "common_centroid", "units": 3, "rows": 1}, "odd counts"),
    ({"units": 0}, "units must be a whole number of at least 1, not 0"),
    ({"units": 2.0}, "units must be a whole number"),
    ({"w": 0.41}, "below the kit's minimum of 0.42"),
    ({"l": 0.49}, "below the kit's minimum of 0.5"),
    ({"fingers": 0}, "at least 1"),
    ({"pattern": "interdigitated", "rows": 2}, "one row"),
    ({"pattern": "common_centroid", "rows": 3}, "one or two rows"),
    ({"pattern": "centroid"}, "interdigitated or common_centroid"),
    ({"dummies": -1}, "dummies must be a whole number of at least 0"),
    ({"kind": "nmos"}, "nfet or pfet"),
    ({"gates": "GA"}, "two nets"),
    ({"drains": ("DA", "DB", "DC")}, "two nets"),
])
def test_differential_pair_refuses_before_magic_runs(tmp_path, changes, words):
    arguments = {"kind": "nfet", "w": 2.0, "l": 1.0, **changes}
    with pytest.raises(pairs.PairError, match=words):
        pairs.differential_pair("refused", cache=tmp_path, **arguments)
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("changes, words", [
    ({"ratio": (1, 0)}, "units of the output must be a whole number of at least 1, not 0"),
    ({"ratio": (0, 4)}, "units of the reference must be a whole number of at least 1, not 0"),
    ({"ratio": (1, 3)}, "odd counts"),
    ({"ratio": (1, 4), "rows": 2}, "odd counts"),
    ({"ratio": (1, 4, 1)}, "ratio gives"),
    ({"ratio": 4}, "ratio gives"),
    ({"w": 0.41}, "below the kit's minimum of 0.42"),
    ({"l": 0.49}, "below the kit's minimum of 0.5"),
    ({"kind": "pmos"}, "nfet or pfet"),
])
def test_mirror_refuses_before_magic_runs(tmp_path, changes, words):
    arguments = {"kind": "pfet", "w": 2.0, "l": 2.0, **changes}
    with pytest.raises(pairs.PairError, match=words):
        pairs.mirror("refused", cache=tmp_path, **arguments)
    assert not any(tmp_path.iterdir())


@pytest.mark.kit
def test_differential_pair_at_the_least_size_has_every_port(tmp_path):
    builder = pairs.differential_pair("least", "pfet", w=0.42, l=0.5, units=1, cache=tmp_path)
    assert port_labels(builder) == {"GA", "GB", "DA", "DB", "S", "VDD", "VSS"}
    assert builder.layout.find_layer(*LAYERS["hvi"]) is not None


@pytest.mark.kit
def test_differential_pair_takes_its_net_names(tmp_path):
    builder = pairs.differential_pair("named", "nfet", w=1.0, l=0.5, units=2, gates=("INP", "INN"),
                                      drains=("OUTN", "OUTP"), source="TAIL", body="GND", cache=tmp_path)
    assert port_labels(builder) == {"INP", "INN", "OUTN", "OUTP", "TAIL", "GND"}


@pytest.mark.kit
@pytest.mark.parametrize("kind, ports", [("nfet", {"IN", "OUT", "VSS"}), ("pfet", {"IN", "OUT", "VDD", "VSS"})])
def test_mirror_has_every_port(tmp_path, kind, ports):
    builder = pairs.mirror("mirror", kind, w=1.0, l=1.0, ratio=(2, 4), rows=2, cache=tmp_path)
    assert port_labels(builder) == ports
