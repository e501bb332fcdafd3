import sys

from awatile import logic
from awatile.layout import CellBuilder


def build(name):
    builder = CellBuilder(name)
    cell = logic.draw(builder, logic.plan(name))
    logic.pins(builder, cell)
    return builder


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: logic_cell.py CELL OUTPUT.gds")
    build(sys.argv[1]).write(sys.argv[2])
