import sys

from awatile import pairs
from awatile.layout import CellBuilder

NETS = {"A": {"gate": "GA", "drain": "DA", "source": "S"}, "B": {"gate": "GB", "drain": "DB", "source": "S"}}


def build():
    builder = CellBuilder("nmos_pair_interdigitated")
    pattern = pairs.with_dummies(pairs.interdigitated({"A": 4, "B": 4}))
    group = pairs.build_group(builder, "nfet", pattern, NETS, "VSS", w=2.0, l=1.0)
    ring, = pairs.body_tie(builder, group, "VSS")
    pairs.pins(builder, group)
    pairs.cover(builder, ring.outer)
    return builder


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/nmos_pair_interdigitated.gds")
