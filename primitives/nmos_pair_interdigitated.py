import sys

from awatile import pairs


def build():
    return pairs.differential_pair("nmos_pair_interdigitated", "nfet", w=2.0, l=1.0, pattern="interdigitated", units=4)


if __name__ == "__main__":
    build().write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/nmos_pair_interdigitated.gds")
