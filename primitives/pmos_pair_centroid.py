import sys

from awatile import pairs


def build():
    return pairs.differential_pair("pmos_pair_centroid", "pfet", w=5.0, l=1.0, pattern="common_centroid", units=4,
                                   rows=2)


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/pmos_pair_centroid.gds")
