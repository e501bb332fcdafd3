import sys

from awatile import pairs
from awatile.layout import CellBuilder

NETS = {"A": {"gate": "GA", "drain": "DA", "source": "S"}, "B": {"gate": "GB", "drain": "DB", "source": "S"}}


def build():
    builder = CellBuilder("pmos_pair_centroid")
    pattern = pairs.with_dummies(pairs.common_centroid({"A": 4, "B": 4}, rows=2))
    group = pairs.build_group(builder, "pfet", pattern, NETS, "VDD", w=5.0, l=1.0)
    outer = pairs.body_tie(builder, group, "VDD")[-1]
    pairs.pins(builder, group)
    pairs.cover(builder, outer.outer)
    return builder


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/pmos_pair_centroid.gds")
