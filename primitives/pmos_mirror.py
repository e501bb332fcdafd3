import sys

from awatile import pairs
from awatile.layout import CellBuilder

# reference A is diode-connected, output B carries four times its current
NETS = {"A": {"gate": "IN", "drain": "IN", "source": "VDD"}, "B": {"gate": "IN", "drain": "OUT", "source": "VDD"}}


def build():
    builder = CellBuilder("pmos_mirror")
    pattern = pairs.with_dummies(pairs.common_centroid({"A": 1, "B": 4}, rows=1))
    group = pairs.build_group(builder, "pfet", pattern, NETS, "VDD", w=2.0, l=2.0)
    outer = pairs.body_tie(builder, group, "VDD")[-1]
    pairs.pins(builder, group)
    pairs.cover(builder, outer.outer)
    return builder


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/pmos_mirror.gds")
