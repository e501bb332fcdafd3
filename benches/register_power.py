#!/usr/bin/env python3
"""Supply power and output errors of a 12-bit SAR register at 1 MS/s, run by signoff as a command bench."""

import argparse
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass

from awatile.bench import BenchError, input_file, run_folder, subckt_ports, supply_voltage

BITS = 12
CLOCK_PERIOD = 10e-9
CONVERSION_PERIOD = 1e-6
RAMP = 0.2e-9
LOAD = 20e-15

# the sequence register is flushed by 14 clock pulses with START low before the first conversion
FIRST_START = 150e-9


@dataclass(frozen=True)
class Form:
    codes: tuple
    pulses: int | None
    time_step: float


# a conversion needs a falling edge to raise each of the 12 steps and one more to drop the last
BURST = BITS + 1

# The short form clocks two conversions with the pulses of an asynchronous conversion only, and its clock is
# stopped for most of the run, where a largest step of 5 ns in place of 1 ns saves about a sixth of the time.
# The full form clocks three conversions with a free-running clock.
FORMS = {
    "short": Form((0b101010101010, 0b010101010101), BURST, 5e-9),
    "full": Form((0b101010101010, 0b110011001100, 0b010101010101), None, 1e-9),
}
MEASURED = 1

# a level between these fractions of VDD is undecided
LOW = 0.1
HIGH = 0.9
DECK = "register_power.sp"
LOG = "register_power.log"
DATA = "register_power.data"

# a guard against a hung simulator only
TIMEOUT = 1800

DATA_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)$")
SIMULATOR_ERROR = re.compile(r"\berror\b|\bfatal\b|\bfailed\b|\baborted\b|too small|can't find model",
                             re.IGNORECASE)


def bit_names():
    return [f"b{bit}" for bit in reversed(range(BITS))]


def port_nodes(ports, cell):
    known = ["clk", "start", "cmp", *bit_names(), "vdd", "vss"]
    found = [port.lower() for port in ports]
    missing = [name.upper() for name in known if name not in found]
    if missing:
        raise BenchError(f"cell {cell} has no port {' '.join(missing)} (its ports: {' '.join(ports)})")
    extra = [port for port in ports if port.lower() not in known]
    if extra:
        raise BenchError(f"cell {cell} has ports {' '.join(extra)} that the bench does not drive")
    return ["0" if port == "vss" else port for port in found]


def start_time(conversion):
    return FIRST_START + conversion * CONVERSION_PERIOD


def code_bit(code, bit):
    return (code >> bit) & 1


def start_levels(codes):
    levels = [(0.0, 0)]
    for conversion in range(len(codes)):
        levels += [(start_time(conversion) - CLOCK_PERIOD / 2, 1), (start_time(conversion) + CLOCK_PERIOD / 2, 0)]
    return levels


def comparator_levels(codes, bits=BITS):
    """CMP changes at the falling edge that starts each step and holds its last bit between conversions."""
    levels, level = [(0.0, 0)], 0
    for conversion, code in enumerate(codes):
        for step in range(bits):
            value = code_bit(code, bits - 1 - step)
            if value != level:
                levels.append((start_time(conversion) + step * CLOCK_PERIOD, value))
                level = value
    return levels


def clock_pulses(form):
    """Indices of the CLK pulses, pulse k rising at (k + 1/2) periods and falling at k + 1."""
    last = math.floor(stop_time(form.codes) / CLOCK_PERIOD + 1e-6) - 1
    if form.pulses is None:
        return list(range(last + 1))

    # the flush runs up to the first conversion, and each conversion starts at the fall of its first pulse
    firsts = [round(start_time(conversion) / CLOCK_PERIOD) - 1 for conversion in range(len(form.codes))]
    pulses = set(range(firsts[0]))
    for first in firsts:
        pulses.update(range(first, first + form.pulses))
    return sorted(pulse for pulse in pulses if pulse <= last)


def clock_levels(form):
    levels = [(0.0, 0)]
    for pulse in clock_pulses(form):
        levels += [((pulse + 0.5) * CLOCK_PERIOD, 1), ((pulse + 1) * CLOCK_PERIOD, 0)]
    return levels


def pwl(levels, vdd, per_line=8):
    points = [(0.0, levels[0][1] * vdd)]
    for (_, before), (time, after) in zip(levels, levels[1:]):
        points += [(time, before * vdd), (time + RAMP, after * vdd)]
    words = [f"{time:.6g} {value:.6g}" for time, value in points]
    return [" ".join(words[index:index + per_line]) for index in range(0, len(words), per_line)]


def source(name, node, levels, vdd):
    first, *rest = pwl(levels, vdd)
    return [f"{name} {node} 0 pwl({first}", *[f"+ {line}" for line in rest], "+ )"]


def power_window():
    start = start_time(MEASURED) - CLOCK_PERIOD / 2
    return start, start + CONVERSION_PERIOD


def read_time(conversion):
    """Just before the next START rises."""
    return start_time(conversion + 1) - CLOCK_PERIOD


def stop_time(codes):
    return read_time(len(codes) - 1) + CLOCK_PERIOD / 2


def level_name(bit, conversion):
    return f"b{bit}_{conversion + 1}"


def level_names(codes):
    return [level_name(bit, conversion) for conversion in range(len(codes)) for bit in reversed(range(BITS))]


def write_deck(path, header, netlist, cell, nodes, vdd, form_name):
    form = FORMS[form_name]
    clock = "a free-running 100 MHz clock" if form.pulses is None else f"{form.pulses} clock pulses a conversion"
    window = power_window()
    lines = [
        f"* {cell}: supply power at 1 MS/s with {clock} ({form_name} form)",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        f"xdut {' '.join(nodes)} {cell}",
        f"vvdd vdd 0 dc {vdd:g}",
        *source("vclk", "clk", clock_levels(form), vdd),
        *source("vstart", "start", start_levels(form.codes), vdd),
        *source("vcmp", "cmp", comparator_levels(form.codes), vdd),
    ]
    lines += [f"c{name} {name} 0 {LOAD:g}" for name in bit_names()]

    lines += ["", ".options klu", ".control", "set num_threads=1", "set numdgt=10",
              f"tran {form.time_step:g} {stop_time(form.codes):g}",
              f"meas tran supply_current avg i(vvdd) from={window[0]:g} to={window[1]:g}",
              f"let power_uw = -supply_current * {vdd:g} * 1e6"]
    for conversion in range(len(form.codes)):
        for bit in reversed(range(BITS)):
            lines.append(f"meas tran {level_name(bit, conversion)} find v(b{bit}) at={read_time(conversion):g}")
    lines += [f"print {' '.join(['power_uw', *level_names(form.codes)])} > {DATA}", ".endc", ".end", ""]
    path.write_text("\n".join(lines))


def simulate(deck, log):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise BenchError("ngspice is not on PATH")
    log.unlink(missing_ok=True)
    (deck.parent / DATA).unlink(missing_ok=True)

    # the settings that the kit's spinit asks for
    (deck.parent / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    try:
        result = subprocess.run([ngspice, "-b", "-o", str(log), str(deck)], cwd=deck.parent,
                                capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran longer than {TIMEOUT} s on {deck}") from None
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {deck} (log: {log})")
    check_log(log)


def check_log(log):
    if not log.is_file():
        raise BenchError(f"ngspice wrote no log {log}")
    for line in log.read_text(errors="replace").splitlines():
        if SIMULATOR_ERROR.search(line):
            raise BenchError(f"ngspice reported in {log}: {line.strip()}")


def read_data(path, codes):
    if not path.is_file():
        raise BenchError(f"ngspice wrote no data file {path}")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        if not line.strip():
            continue
        match = DATA_LINE.match(line.strip())
        if not match:
            raise BenchError(f"unreadable line {line.strip()!r} in {path}")
        name, text = match.groups()
        if name in values:
            raise BenchError(f"{name} is written twice in {path}")
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"{name} reads {text!r} in {path}, not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} is {text} in {path}")
        values[name] = value

    expected = ["power_uw", *level_names(codes)]
    missing = [name for name in expected if name not in values]
    if missing:
        raise BenchError(f"{path} lacks {len(missing)} values, the first {missing[0]}")
    unexpected = [name for name in values if name not in expected]
    if unexpected:
        raise BenchError(f"{path} holds {unexpected[0]}, which the deck does not measure")
    return values


def wrong_bits(values, vdd, codes):
    wrong = []
    for conversion, code in enumerate(codes):
        for bit in reversed(range(BITS)):
            level = values[level_name(bit, conversion)] / vdd
            if level >= HIGH:
                found = 1
            elif level <= LOW:
                found = 0
            else:
                found = None
            if found != code_bit(code, bit):
                wrong.append((conversion, bit, level))
    return wrong


def figures(values, vdd, codes):
    if values["power_uw"] <= 0:
        raise BenchError(f"the supply delivers {values['power_uw']} uW, not a positive power")
    wrong = wrong_bits(values, vdd, codes)
    lines = [f"power_uw = {values['power_uw']:.6g}", f"errors = {len(wrong)}"]
    for conversion, bit, level in wrong:
        lines.append(f"wrong bit: B{bit} of conversion {conversion + 1} (code {codes[conversion]}) "
                     f"at {level:.3f} VDD")
    return lines


def main(argv):
    parser = argparse.ArgumentParser(prog="register_power.py")
    parser.add_argument("cell")
    parser.add_argument("--form", required=True, choices=sorted(FORMS))
    arguments = parser.parse_args(argv[1:])
    codes = FORMS[arguments.form].codes

    header = input_file("SIGNOFF_HEADER")
    netlist = input_file("SIGNOFF_NETLIST")
    folder = run_folder()
    vdd = supply_voltage()

    nodes = port_nodes(subckt_ports(netlist, arguments.cell), arguments.cell)
    deck = folder / DECK
    write_deck(deck, header.resolve(), netlist.resolve(), arguments.cell, nodes, vdd, arguments.form)
    simulate(deck, folder / LOG)
    return figures(read_data(folder / DATA, codes), vdd, codes)


if __name__ == "__main__":
    try:
        output = main(sys.argv)
    except BenchError as error:
        print(f"register_power: {error}", file=sys.stderr)
        sys.exit(1)
    print("\n".join(output))
