import sys

from awatile import pairs, rings
from awatile.layout import CellBuilder

NETS = {"A": {"gate": "GA", "drain": "DA", "source": "S"}, "B": {"gate": "GB", "drain": "DB", "source": "S"}}
RINGS = 2


def build():
    builder = CellBuilder("nmos_pair_guarded")
    pattern = pairs.with_dummies(pairs.common_centroid({"A": 4, "B": 4}, rows=2))
    group = pairs.build_group(builder, "nfet", pattern, NETS, "VSS", w=3.0, l=1.0)
    tap, = pairs.body_tie(builder, group, "VSS")
    well = rings.ntap_ring(builder, tap.outer, "VDD", fill_well=False)
    pairs.pins(builder, group)
    pairs.ring_pin(builder, well, "VDD")
    for name in ("A", "B"):
        rings.mark(builder, *group.units[name][0], RINGS)
    pairs.cover(builder, well.outer)
    return builder


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/nmos_pair_guarded.gds")
