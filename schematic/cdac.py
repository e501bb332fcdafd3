"""Writes the schematic of a capacitor array from its weight table."""

import argparse
from pathlib import Path

from awatile import tables


def netlist(cell, table, top="TOP", ground="VSS", unit=(2, 2)):
    ports = " ".join([top, *table, ground])
    lines = [
        f"* {cell}, written by schematic/cdac.py from its weight table, do not edit",
        f".subckt {cell} {ports}",
    ]
    for net, count in table.items():
        lines.append(f"XC{net} {top} {net} sky130_fd_pr__cap_mim_m3_1 W={unit[0]} L={unit[1]} m={count}")
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cell")
    parser.add_argument("table")
    parser.add_argument("output")
    arguments = parser.parse_args()
    table, _ = tables.read_table(arguments.table)
    Path(arguments.output).write_text(netlist(arguments.cell, table))


if __name__ == "__main__":
    main()
