"""Writes the schematic of a capacitor array from its weight table."""

import argparse

from awatile import capacitor_array


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cell")
    parser.add_argument("table")
    parser.add_argument("output")
    arguments = parser.parse_args()
    capacitor_array.write_netlist(arguments.cell, arguments.table, arguments.output)


if __name__ == "__main__":
    main()
