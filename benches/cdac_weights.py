#!/usr/bin/env python3
"""Capacitor array weights from the extracted netlist, run by signoff as a command bench."""

import math
import re
import shutil
import subprocess
import sys

from awatile import tables
from awatile.bench import BenchError, input_file, run_folder, subckt_ports

TOP_NET = "TOP"
GROUND_NET = "VSS"
FREQUENCY = 1e6
DECK = "cdac_weights.sp"
LOG = "cdac_weights.log"

# a guard against a hung simulator only; the run itself takes well under a minute
TIMEOUT = 1800

RESULT = re.compile(r"^capacitance_(\w+)\s*=\s*(\S+)\s*$")

# ngspice reads a garbled element value as a model name, warns and runs on with a wrong value
SIMULATOR_ERROR = re.compile(r"\berror\b|\bfatal\b|can't find model", re.IGNORECASE)


def port_nodes(ports, table, cell):
    """The deck's node for every port, in port order, and the bottom-plate node of every net."""
    by_name = {port.lower(): port for port in ports}
    missing = [net for net in [TOP_NET, GROUND_NET, *table] if net.lower() not in by_name]
    if missing:
        raise BenchError(f"cell {cell} has no port {', '.join(missing)} (its ports: {' '.join(ports)})")
    known = {net.lower() for net in [TOP_NET, GROUND_NET, *table]}
    extra = [port for port in ports if port.lower() not in known]
    if extra:
        raise BenchError(f"cell {cell} has ports {' '.join(extra)} that are neither {TOP_NET}, {GROUND_NET} "
                         f"nor in the weight table")

    # generated node names, so that any net name is safe in the deck
    bottom = {net: f"bottom{index}" for index, net in enumerate(table)}
    node = {TOP_NET.lower(): "top", GROUND_NET.lower(): "0"}
    node.update({net.lower(): name for net, name in bottom.items()})
    return [node[port.lower()] for port in ports], bottom


def measurement(source, label):
    return [
        f"alter {source} acmag=1",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"let capacitance_{label} = abs(imag(i(vtop))) / (2 * pi * {FREQUENCY:g})",
        f"print capacitance_{label}",
        f"alter {source} acmag=0",
    ]


def write_deck(path, header, netlist, cell, nodes, bottom):
    lines = [
        f"* {cell}: capacitance of every bottom plate to the top plate",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        f"xdut {' '.join(nodes)} {cell}",
        "vtop top 0 dc 0 ac 0",
    ]
    lines += [f"v{node} {node} 0 dc 0 ac 0" for node in bottom.values()]

    lines += ["", ".control", "set num_threads=1", "set numdgt=15"]
    for node in bottom.values():
        lines += measurement(f"v{node}", node)
    lines += measurement("vtop", "total")
    lines += [".endc", ".end", ""]
    path.write_text("\n".join(lines))


def simulate(deck, log):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise BenchError("ngspice is not on PATH")
    log.unlink(missing_ok=True)
    try:
        result = subprocess.run([ngspice, "-b", "-o", str(log), str(deck)], cwd=deck.parent,
                                capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran longer than {TIMEOUT} s on {deck}") from None
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {deck} (log: {log})")
    if not log.is_file():
        raise BenchError(f"ngspice wrote no log {log}")

    text = log.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if SIMULATOR_ERROR.search(line)]
    if errors:
        raise BenchError(f"ngspice reported errors in {log}: {errors[0]}")
    values = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if match:
            values[match.group(1)] = match.group(2)
    return values


def capacitance(values, label, what):
    if label not in values:
        raise BenchError(f"no capacitance of {what} in the ngspice log")
    try:
        value = float(values[label])
    except ValueError:
        raise BenchError(f"capacitance of {what} reads {values[label]!r}, not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise BenchError(f"capacitance of {what} is {value!r}, not a positive finite number")
    return value


def figures(table, bottom_capacitance, total_capacitance):
    units = sum(table.values())
    unit = sum(bottom_capacitance.values()) / units
    weights = {net: bottom_capacitance[net] / unit for net in table}
    errors = {net: abs(weights[net] - table[net]) for net in table}
    worst = max(table, key=lambda net: errors[net])

    lines = [f"unit_ff = {unit * 1e15:.9g}"]
    lines += [f"weight_{net} = {weights[net]:.9g}" for net in table]
    lines.append(f"error_max_units = {errors[worst]:.9g}")
    lines.append(f"worst net: {worst}")
    top_ground = total_capacitance - sum(bottom_capacitance.values())
    lines.append(f"top_ground_ff = {top_ground * 1e15:.9g}")
    return lines


def main(argv):
    if len(argv) != 3:
        raise BenchError("usage: cdac_weights.py TABLE CELL")
    table_path, cell = argv[1], argv[2]

    header = input_file("SIGNOFF_HEADER")
    netlist = input_file("SIGNOFF_NETLIST")
    folder = run_folder()
    try:
        table, _ = tables.read_table(table_path)
    except tables.TableError as error:
        raise BenchError(str(error)) from None

    nodes, bottom = port_nodes(subckt_ports(netlist, cell), table, cell)
    deck = folder / DECK
    write_deck(deck, header.resolve(), netlist.resolve(), cell, nodes, bottom)
    values = simulate(deck, folder / LOG)

    bottom_capacitance = {net: capacitance(values, node, f"net {net}") for net, node in bottom.items()}
    total_capacitance = capacitance(values, "total", f"net {TOP_NET} to everything")
    return figures(table, bottom_capacitance, total_capacitance)


if __name__ == "__main__":
    try:
        output = main(sys.argv)
    except BenchError as error:
        print(f"cdac_weights: {error}", file=sys.stderr)
        sys.exit(1)
    print("\n".join(output))
