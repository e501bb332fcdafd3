import sys

from awatile import pairs


def build():
    return pairs.guarded_pair("nmos_pair_guarded", "nfet", w=3.0, l=1.0, pattern="common_centroid", units=4, rows=2,
                              guard="VDD", required=2)


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/nmos_pair_guarded.gds")
