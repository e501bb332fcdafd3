import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from awatile import pairs, rings
from awatile.layout import DBU, LABEL_DATATYPE, LAYERS, CellBuilder

ROOT = Path(__file__).resolve().parents[1]

DIFFUSION = (0.0, 0.0, 2.0, 1.0)
GATE = (0.8, -0.3, 1.2, 1.3)
INNER = (0.0, -0.3, 2.0, 1.3)


def units(value):
    return int(round(value / DBU))


def device(name):
    builder = CellBuilder(name)
    builder.box("diff", *DIFFUSION)
    builder.box("poly", *GATE)
    return builder


def nmos_group(name="nmos_group"):
    builder = device(name)
    ptap = rings.ptap_ring(builder, INNER, "VSS")
    ntap = rings.ntap_ring(builder, ptap.outer, "VDD", fill_well=False)
    rings.mark(builder, 0.4, 0.5, 2)
    return builder, ptap, ntap


def pmos_group(name="pmos_group"):
    builder = device(name)
    ntap = rings.ntap_ring(builder, INNER, "VDD")
    ptap = rings.ptap_ring(builder, ntap.outer, "VSS")
    rings.mark(builder, 0.4, 0.5, 2)
    return builder, ntap, ptap


def region(builder, layer):
    return kdb.Region(builder.top.begin_shapes_rec(builder.layout.layer(*layer))).merged()


def boxes(builder, layer):
    return [shape.bbox() for shape in builder.top.shapes(builder.layout.layer(*layer)).each()]


def in_box(ring_box):
    return kdb.Box(*(units(value) for value in ring_box))


def ring_check(path):
    return subprocess.run([sys.executable, "-m", "awatile.ring_check", str(path)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("group", [nmos_group, pmos_group])
def test_rings_close(tmp_path, group):
    builder = group()[0]
    path = builder.write(tmp_path / f"{builder.top.name}.gds")
    result = ring_check(path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        f"{path} {builder.top.name} at (0.400, 0.500) um: rings found 2, required 2, ok", "least_margin = 0"]


@pytest.mark.parametrize("group", [nmos_group, pmos_group])
def test_contacts_cover_the_whole_ring(group):
    builder, *drawn = group()
    licons, mcons = boxes(builder, LAYERS["licon"]), boxes(builder, LAYERS["mcon"])
    for ring in drawn:
        tap = kdb.Region(in_box(ring.tap)) - kdb.Region(in_box(ring.hole))
        ring_licons = [box for box in licons if tap.interacting(kdb.Region(box)).count()]
        ring_mcons = [box for box in mcons if tap.interacting(kdb.Region(box)).count()]

        # tap, li and metal 1 are each one closed loop, and every contact sits on all that it joins
        for layer in ("tap", "li", "m1"):
            loops = [polygon for polygon in region(builder, LAYERS[layer]).each() if tap.interacting(
                kdb.Region(polygon)).count()]
            assert len(loops) == 1 and loops[0].holes() == 1, layer
        for box in ring_licons:
            assert (kdb.Region(box) - region(builder, LAYERS["tap"])).is_empty()
            assert (kdb.Region(box) - region(builder, LAYERS["li"])).is_empty()
        for box in ring_mcons:
            assert (kdb.Region(box) - region(builder, LAYERS["li"])).is_empty()
            assert (kdb.Region(box) - region(builder, LAYERS["m1"])).is_empty()

        # on every side the contacts run at their least spacing from one corner margin to the other
        hole = in_box(ring.hole)
        sides = {
            "bottom": (lambda box: box.top <= hole.bottom, lambda box: box.left, lambda box: box.right,
                       hole.left, hole.right),
            "top": (lambda box: box.bottom >= hole.top, lambda box: box.left, lambda box: box.right,
                    hole.left, hole.right),
            "left": (lambda box: box.right <= hole.left, lambda box: box.bottom, lambda box: box.top,
                     hole.bottom, hole.top),
            "right": (lambda box: box.left >= hole.right, lambda box: box.bottom, lambda box: box.top,
                      hole.bottom, hole.top),
        }
        for contacts, space in ((ring_licons, rings.LICON_SPACE), (ring_mcons, rings.MCON_SPACE)):
            pitch = units(rings.CONTACT + space)
            for side, (on_side, low, high, start, stop) in sides.items():
                row = sorted((box for box in contacts if on_side(box)), key=low)
                assert row, side
                assert all(low(after) - low(before) == pitch for before, after in zip(row, row[1:])), side
                margin = units(rings.CORNER_MARGIN)
                assert margin <= low(row[0]) - start < margin + pitch, side
                assert margin <= stop - high(row[-1]) < margin + pitch, side


def test_spacings_and_enclosures():
    builder, ptap, ntap = nmos_group()
    assert in_box(ptap.hole).left <= units(INNER[0] - rings.PTAP_GAP)
    assert in_box(ntap.hole).left <= in_box(ptap.outer).left - units(rings.NTAP_GAP)

    psdm = region(builder, rings.IMPLANTS["psdm"])
    nsdm = region(builder, rings.IMPLANTS["nsdm"])
    well = region(builder, LAYERS["nwell"])
    ptap_tap = kdb.Region(in_box(ptap.tap)) - kdb.Region(in_box(ptap.hole))
    ntap_tap = kdb.Region(in_box(ntap.tap)) - kdb.Region(in_box(ntap.hole))
    assert (ptap_tap.sized(units(rings.IMPLANT_ENCLOSURE)) - psdm).is_empty()
    assert (ntap_tap.sized(units(rings.IMPLANT_ENCLOSURE)) - nsdm).is_empty()
    assert (ntap_tap.sized(units(rings.WELL_ENCLOSURE)) - well).is_empty()

    # the open well is a strip: the p-tap ring and the device stay out of it
    assert (well & kdb.Region(in_box(ptap.outer))).is_empty()
    assert in_box(ntap.outer) == well.bbox()


def test_filled_well_covers_the_inside():
    builder, ntap, _ = pmos_group()
    well = region(builder, LAYERS["nwell"])
    assert well.count() == 1 and well.bbox() == in_box(ntap.outer)
    assert list(well.each())[0].holes() == 0


@pytest.mark.parametrize("inner", [(0.1, 0.2, 0.3, 0.4), (-0.123, 0.007, 2.011, 1.303)])
def test_every_edge_is_on_the_grid(inner):
    builder = CellBuilder("grid")
    ring = rings.ntap_ring(builder, inner, "VDD", fill_well=False)
    rings.ptap_ring(builder, ring.outer, "VSS")
    for index in builder.layout.layer_indexes():
        for shape in builder.top.shapes(index).each():
            box = shape.bbox()
            assert all(value % rings.GRID == 0 for value in (box.left, box.bottom, box.right, box.top))


def test_metal_boxes_are_returned():
    builder, ptap, _ = nmos_group()
    metal = region(builder, LAYERS["m1"])
    assert len(ptap.metal) == 4
    for box in ptap.metal:
        assert (kdb.Region(in_box(box)) - metal).is_empty()


@pytest.mark.parametrize("inner", [(2.0, 0.0, 1.0, 1.0), (0.0, 0.0, 1.0), "box", None])
def test_bad_inner_is_refused(inner):
    with pytest.raises(rings.RingError, match="inner"):
        rings.ptap_ring(CellBuilder("bad"), inner, "VSS")


def test_ring_too_small_for_contacts():
    with pytest.raises(rings.RingError, match="too small"):
        rings.ntap_ring(CellBuilder("small"), (0.0, 0.0, 0.001, 0.001), "VDD", gap=0.0)


def test_open_well_ring_refuses_a_well_inside():
    builder = device("well_inside")
    builder.box("nwell", 0.0, 0.0, 2.0, 1.0)
    with pytest.raises(rings.RingError, match="nwell.8"):
        rings.ntap_ring(builder, INNER, "VDD", fill_well=False)


@pytest.mark.parametrize("required", [0, -1, 1.5, True, "2"])
def test_bad_marker_count_is_refused(required):
    with pytest.raises(rings.RingError, match="required"):
        rings.mark(CellBuilder("bad"), 0.0, 0.0, required)


def test_open_well_ring_keeps_its_well_out_of_inner():
    with pytest.raises(rings.RingError, match="at least 0.33"):
        rings.ntap_ring(CellBuilder("narrow"), INNER, "VDD", fill_well=False, gap=0.3)


# a pair in its rings, in one call

@pytest.mark.parametrize("changes, words", [
    ({"units": 3}, "odd counts"),
    ({"units": 0}, "units must be a whole number of at least 1, not 0"),
    ({"w": 0.41}, "below the kit's minimum of 0.42"),
    ({"l": 0.49}, "below the kit's minimum of 0.5"),
    ({"required": 0}, "required must be a whole number of at least 1, not 0"),
    ({"required": True}, "required must be a whole number"),
    ({"kind": "nmos"}, "nfet or pfet"),
])
def test_guarded_pair_refuses_before_magic_runs(tmp_path, changes, words):
    arguments = {"kind": "nfet", "w": 3.0, "l": 1.0, **changes}
    with pytest.raises(pairs.PairError, match=words):
        pairs.guarded_pair("refused", cache=tmp_path, **arguments)
    assert not any(tmp_path.iterdir())


@pytest.mark.kit
@pytest.mark.parametrize("kind, ring_nets", [("nfet", {"VSS", "VDD"}), ("pfet", {"VDD", "VSS"})])
def test_guarded_pair_meets_its_own_marker(tmp_path, kind, ring_nets):
    builder = pairs.guarded_pair(f"guarded_{kind}", kind, w=1.0, l=0.5, units=2, cache=tmp_path / "cache")
    path = builder.write(tmp_path / f"guarded_{kind}.gds")
    result = ring_check(path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 3 and lines[-1] == "least_margin = 0"
    assert all("rings found 2, required 2, ok" in line for line in lines[:2])
    texts = {shape.text_string for index in builder.layout.layer_indexes()
             if builder.layout.get_info(index).datatype == LABEL_DATATYPE
             for shape in builder.top.shapes(index).each() if shape.is_text()}
    assert texts == {"GA", "GB", "DA", "DB", "S"} | ring_nets


@pytest.mark.kit
def test_guarded_pair_asking_for_a_third_ring_fails_the_check(tmp_path):
    builder = pairs.guarded_pair("guarded_short", "nfet", w=1.0, l=0.5, units=2, required=3, cache=tmp_path / "cache")
    result = ring_check(builder.write(tmp_path / "guarded_short.gds"))
    assert result.returncode == 1
    assert "rings found 2, required 3, short" in result.stdout
