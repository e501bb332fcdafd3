import sys

from awatile import pairs, rings
from awatile.layout import CellBuilder

# reference A is diode-connected, output B carries four times its current
NETS = {"A": {"gate": "IN", "drain": "IN", "source": "VDD"}, "B": {"gate": "IN", "drain": "OUT", "source": "VDD"}}


def build():
    builder = CellBuilder("pmos_mirror")
    pattern = pairs.with_dummies(pairs.common_centroid({"A": 1, "B": 4}, rows=1))
    group = pairs.build_group(builder, "pfet", pattern, NETS, "VDD", w=2.0, l=2.0)
    well = rings.ntap_ring(builder, group.extent, "VDD", fill_well=True)
    substrate = rings.ptap_ring(builder, well.outer, "VSS")
    pairs.tie(builder, group, "VDD", well)
    pairs.pins(builder, group)
    side = substrate.metal[0]
    builder.pin("m1", "VSS", side[0], side[1], side[0] + 1.0, side[3])
    pairs.cover(builder, substrate.outer)
    return builder


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/pmos_mirror.gds")
