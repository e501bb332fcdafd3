import sys

from awatile import logic


def build(name):
    return logic.cell(name)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: logic_cell.py CELL OUTPUT.gds")
    build(sys.argv[1]).write(sys.argv[2])
