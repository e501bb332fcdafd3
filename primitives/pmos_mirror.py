import sys

from awatile import pairs


def build():
    return pairs.mirror("pmos_mirror", "pfet", w=2.0, l=2.0, ratio=(1, 4), pattern="common_centroid", rows=1)


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/pmos_mirror.gds")
