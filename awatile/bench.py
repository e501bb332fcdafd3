"""What sign-off hands a command bench, and the ports of a cell in a SPICE netlist."""

import math
import os
from pathlib import Path


class BenchError(Exception):
    pass


def input_file(name):
    """The file named by an environment variable of sign-off; refuses one that is unset or not a file."""
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"environment variable {name} is not set")
    path = Path(value)
    if not path.is_file():
        raise BenchError(f"{name} names {path}, which is not a file")
    return path


def run_folder():
    """The run folder named by SIGNOFF_DIR."""
    value = os.environ.get("SIGNOFF_DIR")
    if not value:
        raise BenchError("environment variable SIGNOFF_DIR is not set")
    path = Path(value)
    if not path.is_dir():
        raise BenchError(f"SIGNOFF_DIR names {path}, which is not a folder")
    return path


def supply_voltage():
    """The corner's supply voltage in V, from SIGNOFF_VDD; refuses one that is missing, no number or not positive."""
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise BenchError("environment variable SIGNOFF_VDD is not set")
    try:
        vdd = float(value)
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is {value!r}, not a number") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise BenchError(f"SIGNOFF_VDD is {value!r}, not a positive voltage")
    return vdd


def logical_lines(text):
    """Lines with their continuation lines joined on."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckt_ports(netlist, cell):
    """The ports of a cell's .subckt line in a netlist, in order, the cell name matched in any case."""
    for line in logical_lines(netlist.read_text(errors="replace")):
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt" or words[1].lower() != cell.lower():
            continue
        ports = []
        for word in words[2:]:
            if "=" in word or word.lower() == "params:":
                break
            ports.append(word)
        return ports
    raise BenchError(f"no .subckt {cell} in {netlist}")
