#!/usr/bin/env python3
"""Function, delay and setup of the 3.3 V logic cells on the extracted netlist, run by signoff as a command bench."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass

from awatile.bench import BenchError, input_file, run_folder, subckt_ports, supply_voltage

CELLS = {
    "inv": (("A",), "Y"),
    "nand2": (("A", "B"), "Y"),
    "dff": (("D", "CK"), "Q"),
    "cgff": (("D", "CK", "EN"), "Q"),
}
LOGIC = {
    "inv": lambda a: 1 - a,
    "nand2": lambda a, b: 1 - (a & b),
}
SUPPLY = "VDD"
GROUND = "VSS"

# every time below is in picoseconds
STEP = 10

# largest step of the simulator; on the extracted dff at tt, 50 ps puts the clock-to-output delays within 2 ps
# of those with 2 ps steps, which ngspice cannot carry to the end of the run (timestep too small)
MAX_STEP = 50
RAMP = 200
STATE = 5000
PERIOD = 5000
READ_BEFORE = 150

# D changes 1.25 ns after the rising edge, while CK is still high, so that a cell that captures on the
# falling edge takes the next value and reads wrong
LONG_LEAD = 3750
ENABLE_LEAD = 1500
SCAN_FROM = 1500
SCAN_STEP = 10
HOLD_FROM = 600
HOLD_STEP = 10
HOLDS = ("hold_rise", "hold_fall")
SLOWER = 1.1

HIGH = 0.9
LOW = 0.1
LOAD = "20f"

FUNCTION_D = (0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1, 1, 0, 0, 1, 0, 0)
DISABLED_D = (1, 0) * 5
ENABLED_AGAIN_D = (1, 1, 0)

# a guard against a hung simulator only; the longest run takes well under a minute
TIMEOUT = 1800

SIMULATOR_ERROR = re.compile(r"\berror\b|\bfatal\b|\baborted\b|can't find model|too small", re.IGNORECASE)


def port_nodes(ports, cell):
    """The deck's node of every port, in port order."""
    inputs, output = CELLS[cell]
    expected = [*inputs, output, SUPPLY, GROUND]
    found = [port.upper() for port in ports]
    if sorted(found) != sorted(expected):
        raise BenchError(f"cell {cell} has ports {' '.join(ports) or 'none'}, expected {' '.join(expected)} in any order")
    return ["0" if port == GROUND else port.lower() for port in found]


# stimulus

@dataclass(frozen=True)
class Capture:
    d: int
    lead: int
    kind: str
    enable: int = 1


def transition_tour(width):
    """Input states in an order that passes every ordered pair of distinct states exactly once."""
    states = [tuple((code >> bit) & 1 for bit in reversed(range(width))) for code in range(2 ** width)]
    left = {state: [other for other in states if other != state] for state in states}
    stack, tour = [states[0]], []
    while stack:
        if left[stack[-1]]:
            stack.append(left[stack[-1]].pop(0))
        else:
            tour.append(stack.pop())
    return tour[::-1]


def scan_leads(start=SCAN_FROM, step=SCAN_STEP):
    if step <= 0 or start <= 0 or start % step:
        raise BenchError(f"a scan from {start} ps in steps of {step} ps does not end at a lead of 0")
    return list(range(start, -1, -step))


def flop_plan(cell, leads, lags=()):
    plan = [Capture(d, LONG_LEAD, "function") for d in FUNCTION_D]
    if cell == "cgff":
        plan += [Capture(d, LONG_LEAD, "disabled", enable=0) for d in DISABLED_D]
        plan += [Capture(d, LONG_LEAD, "function") for d in ENABLED_AGAIN_D]
    for lead in leads:
        plan += [Capture(0, LONG_LEAD, "safe"), Capture(1, lead, "rise"),
                 Capture(1, LONG_LEAD, "safe"), Capture(0, lead, "fall")]

    # hold blocks: D changes a lag after the edge, which must still take the old value
    for lag in lags:
        plan += [Capture(0, LONG_LEAD, "safe"), Capture(1, -lag, "hold_rise"),
                 Capture(1, LONG_LEAD, "safe"), Capture(0, -lag, "hold_fall")]
    return plan


def edge_time(index):
    return PERIOD * (index + 1)


def read_time(index):
    return edge_time(index + 1) - READ_BEFORE


def flop_stop(plan):
    return edge_time(len(plan))


def flop_changes(plan):
    """Initial level and the 50% times of every change of CK, D and EN."""
    clock = []
    for index in range(len(plan)):
        clock += [(edge_time(index), 1), (edge_time(index) + PERIOD // 2, 0)]
    data, enable = [], []
    for index in range(1, len(plan)):
        if plan[index].d != plan[index - 1].d:
            data.append((edge_time(index) - plan[index].lead, plan[index].d))
        if plan[index].enable != plan[index - 1].enable:
            enable.append((edge_time(index) - ENABLE_LEAD, plan[index].enable))
    return {"CK": (0, clock), "D": (plan[0].d, data), "EN": (plan[0].enable, enable)}


def flop_expected(plan):
    expected, held = [], None
    for capture in plan:
        if capture.enable and capture.kind not in HOLDS:
            held = capture.d
        expected.append(held)
    return expected


def combinational_changes(inputs, tour):
    changes = {}
    for position, name in enumerate(inputs):
        levels = [state[position] for state in tour]
        changes[name] = (levels[0], [(STATE * index, levels[index]) for index in range(1, len(levels))
                                     if levels[index] != levels[index - 1]])
    return changes


def pwl(initial, changes, vdd):
    points = [(0, initial)]
    for time, level in changes:
        previous = points[-1][1]
        points += [(time - RAMP // 2, previous), (time + RAMP // 2, level)]
    words = [f"{time}p {level * vdd:g}" for time, level in points]
    return [" ".join(words[index:index + 8]) for index in range(0, len(words), 8)]


def write_deck(path, header, netlist, cell, nodes, changes, stop, vdd, data):
    inputs, output = CELLS[cell]
    node = output.lower()
    corner = os.environ.get("SIGNOFF_CORNER", "an unnamed corner")
    lines = [
        f"* {cell}: function at {corner}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        f"xdut {' '.join(nodes)} {cell}",
        f"vdd vdd 0 {vdd:g}",
        f"cload {node} 0 {LOAD}",
        # a floating output sits at mid-rail and reads undecided rather than low
        f"vmid mid 0 {vdd / 2:g}",
        f"rmid {node} mid 1g",
    ]
    for name in inputs:
        initial, steps = changes[name]
        first, *rest = pwl(initial, steps, vdd)
        lines.append(f"v{name.lower()} {name.lower()} 0 pwl({first}")
        lines += [f"+ {line}" for line in rest]
        lines.append("+ )")

    lines += [
        "",
        ".control",
        "set num_threads=1",
        f"tran {STEP}p {stop}p 0 {MAX_STEP}p",
        f"linearize v({node})",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data} v({node})",
        ".endc",
        ".end",
        "",
    ]
    path.write_text("\n".join(lines))


# simulation

def simulate(deck, log, data):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise BenchError("ngspice is not on PATH")
    log.unlink(missing_ok=True)
    data.unlink(missing_ok=True)
    try:
        result = subprocess.run([ngspice, "-b", "-o", str(log), str(deck)], cwd=deck.parent,
                                capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran longer than {TIMEOUT} s on {deck}") from None
    if result.returncode != 0:
        found = first_error(log) if log.is_file() else None
        raise BenchError(f"ngspice exited with {result.returncode} on {deck}" + (f": {found}" if found else ""))
    check_log(log)


def first_error(log):
    for line in log.read_text(errors="replace").splitlines():
        if SIMULATOR_ERROR.search(line):
            return line.strip()
    return None


def check_log(log):
    if not log.is_file():
        raise BenchError(f"ngspice wrote no log {log}")
    found = first_error(log)
    if found:
        raise BenchError(f"ngspice reported errors in {log}: {found}")


class Waveform:
    """One node sampled every STEP picoseconds from time 0."""

    def __init__(self, values, step=STEP):
        self.values = values
        self.step = step

    def end(self):
        return (len(self.values) - 1) * self.step

    def at(self, time):
        if not 0 <= time <= self.end():
            raise BenchError(f"no sample at {time} ps, the waveform ends at {self.end()} ps")
        position = time / self.step
        index = min(int(position), len(self.values) - 2)
        fraction = position - index
        return self.values[index] + fraction * (self.values[index + 1] - self.values[index])

    def between(self, start, end):
        """Samples after start up to end, with the values at both ends."""
        first, last = math.floor(start / self.step) + 1, math.ceil(end / self.step) - 1
        return [self.at(start), *self.values[first:last + 1], self.at(end)]

    def crossing(self, level, rising, start, end):
        """The first time after start and up to end at which the waveform passes level in one direction."""
        if start < 0 or end > self.end():
            raise BenchError(f"no samples from {start} ps to {end} ps, the waveform ends at {self.end()} ps")
        for index in range(int(start // self.step), min(math.ceil(end / self.step), len(self.values) - 1)):
            before, after = self.values[index], self.values[index + 1]
            if rising and not before < level <= after:
                continue
            if not rising and not before > level >= after:
                continue
            time = (index + (level - before) / (after - before)) * self.step
            if start < time <= end:
                return time
            if time > end:
                return None
        return None


def read_data(path, name, stop, step=STEP):
    """The waveform of one vector from a wrdata file of a linearized run, checked against its time grid."""
    if not path.is_file():
        raise BenchError(f"ngspice wrote no data file {path}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or lines[0].split() != ["time", name]:
        raise BenchError(f"{path} does not begin with the columns time and {name}")
    rows = round(stop / step) + 1
    if len(lines) - 1 != rows:
        raise BenchError(f"{path} has {len(lines) - 1} rows, a run to {stop} ps in steps of {step} ps has {rows}")
    values = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != 2:
            raise BenchError(f"line {number} of {path} has {len(words)} fields, not 2")
        try:
            time, value = float(words[0]), float(words[1])
        except ValueError:
            raise BenchError(f"line {number} of {path} is not numeric: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"line {number} of {path} holds {words[1]}")
        if abs(time * 1e12 - (number - 2) * step) > step * 1e-3:
            raise BenchError(f"line {number} of {path} is at {words[0]} s, off the grid of {step} ps")
        values.append(value)
    return Waveform(values, step)


# figures

def logic_level(value, vdd):
    if value > HIGH * vdd:
        return 1
    if value < LOW * vdd:
        return 0
    return None


def nanoseconds(picoseconds):
    return picoseconds / 1000


def worst(delays, what):
    if not delays:
        raise BenchError(f"no {what} could be measured")
    return max(delays)


def combinational_figures(wave, cell, tour, vdd):
    function = LOGIC[cell]
    expected = [function(*state) for state in tour]
    reads = [STATE * (index + 1) - READ_BEFORE for index in range(len(tour))]
    found = [logic_level(wave.at(time), vdd) for time in reads]
    if all(level is None for level in found):
        raise BenchError("the output never settles to a logic level")
    errors = sum(level != want for level, want in zip(found, expected))
    figures = {"errors": errors}
    if errors:
        return figures

    delays = []
    for index in range(1, len(tour)):
        if expected[index] == expected[index - 1]:
            continue
        change = STATE * index
        crossing = wave.crossing(vdd / 2, expected[index] == 1, change, reads[index])
        if crossing is None:
            raise BenchError(f"the output does not cross half VDD after the change at {change} ps")
        delays.append(crossing - change)
    figures["delay_ns"] = nanoseconds(worst(delays, "delay"))
    return figures


def stays_at(wave, level, start, end, vdd):
    return all(logic_level(value, vdd) == level for value in wave.between(start, end))


def capture_passes(wave, index, rising, reference, vdd):
    """A capture takes the new value within SLOWER times its long-lead delay and holds it to the next edge."""
    edge, read = edge_time(index), read_time(index)
    crossing = wave.crossing(vdd / 2, rising, edge, min(edge + SLOWER * reference, read))
    return crossing is not None and logic_level(wave.at(read), vdd) == int(rising)


def least_lead(leads, passes, what="lead"):
    """The lead before the first failure of a scan from the longest lead down."""
    if not leads or len(leads) != len(passes):
        raise BenchError("the setup scan has no captures")
    if not passes[0]:
        raise BenchError(f"the capture fails at the longest {what} of the scan, {nanoseconds(leads[0])} ns")
    least = leads[0]
    for lead, passed in zip(leads, passes):
        if not passed:
            break
        least = lead
    return least


def flop_figures(wave, plan, leads, vdd, lags=()):
    expected = flop_expected(plan)
    errors, decided = 0, 0
    for index, capture in enumerate(plan):
        if capture.kind in ("rise", "fall") + HOLDS:
            continue
        level = logic_level(wave.at(read_time(index)), vdd)
        decided += level is not None
        if capture.kind == "disabled":
            start = read_time(index - 1)
            if plan[index - 1].enable:
                start = edge_time(index) - ENABLE_LEAD - RAMP // 2
            wrong = not stays_at(wave, expected[index], start, read_time(index), vdd)
        else:
            wrong = level != expected[index]
        errors += wrong
    if not decided:
        raise BenchError("the output never settles to a logic level")
    figures = {"errors": errors}
    if errors:
        return figures

    delays = {"rise": [], "fall": []}
    for index, capture in enumerate(plan):
        if capture.kind != "function" or index == 0 or expected[index] == expected[index - 1]:
            continue
        edge = edge_time(index)
        crossing = wave.crossing(vdd / 2, expected[index] == 1, edge, read_time(index))
        if crossing is None:
            raise BenchError(f"the output does not cross half VDD after the edge at {edge} ps")
        delays["rise" if expected[index] else "fall"].append(crossing - edge)
    reference = {direction: worst(found, f"delay of a {direction} of Q") for direction, found in delays.items()}

    passes = {"rise": [], "fall": []}
    for index, capture in enumerate(plan):
        if capture.kind in passes:
            rising = capture.kind == "rise"
            passes[capture.kind].append(capture_passes(wave, index, rising, reference[capture.kind], vdd))
    setup = {direction: least_lead(leads, passes[direction]) for direction in passes}

    held = {"hold_rise": [], "hold_fall": []}
    for index, capture in enumerate(plan):
        if capture.kind in held:
            held[capture.kind].append(stays_at(wave, 1 - capture.d, edge_time(index), read_time(index), vdd))
    hold = {kind: least_lead(lags, held[kind], "lag") for kind in held} if lags else None

    figures["clk_q_ns"] = nanoseconds(max(reference.values()))
    figures["clk_q_rise_ns"] = nanoseconds(reference["rise"])
    figures["clk_q_fall_ns"] = nanoseconds(reference["fall"])
    figures["setup_ns"] = nanoseconds(max(setup.values()))
    figures["setup_rise_ns"] = nanoseconds(setup["rise"])
    figures["setup_fall_ns"] = nanoseconds(setup["fall"])
    if hold:
        figures["hold_ns"] = nanoseconds(max(hold.values()))
        figures["hold_rise_ns"] = nanoseconds(hold["hold_rise"])
        figures["hold_fall_ns"] = nanoseconds(hold["hold_fall"])
        fastest = min(delay for found in delays.values() for delay in found)
        figures["hold_margin_ns"] = nanoseconds(fastest - max(hold.values()))
    return figures


def figure_lines(figures):
    lines = []
    for name, value in figures.items():
        if name == "errors":
            lines.append(f"errors = {value}")
        elif value == 0:
            lines.append(f"{name} = 0")
        else:
            lines.append(f"{name} = {value:.4f}")
    return lines


# bench

def picoseconds(text):
    try:
        value = float(text) * 1000
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a time in ns") from None
    if not math.isfinite(value) or value != round(value):
        raise argparse.ArgumentTypeError(f"{text} ns is not a whole number of picoseconds")
    return int(round(value))


def arguments(argv):
    parser = argparse.ArgumentParser(prog="logic_function.py")
    parser.add_argument("cell", choices=sorted(CELLS))
    parser.add_argument("--scan-from", type=picoseconds, default=SCAN_FROM,
                        help="longest lead of D before CK of the setup scan, in ns")
    parser.add_argument("--scan-step", type=picoseconds, default=SCAN_STEP,
                        help="step of the lead in the setup scan, in ns")
    parser.add_argument("--hold-from", type=picoseconds, default=HOLD_FROM,
                        help="longest lag of D after CK of the hold scan, in ns")
    parser.add_argument("--hold-step", type=picoseconds, default=HOLD_STEP,
                        help="step of the lag in the hold scan, in ns")
    return parser.parse_args(argv[1:])


def main(argv):
    options = arguments(argv)
    cell = options.cell
    header = input_file("SIGNOFF_HEADER")
    netlist = input_file("SIGNOFF_NETLIST")
    folder = run_folder()
    vdd = supply_voltage()

    nodes = port_nodes(subckt_ports(netlist, cell), cell)
    inputs, output = CELLS[cell]
    if cell in LOGIC:
        tour = transition_tour(len(inputs))
        changes = combinational_changes(inputs, tour)
        stop = STATE * len(tour)
    else:
        leads = scan_leads(options.scan_from, options.scan_step)
        lags = scan_leads(options.hold_from, options.hold_step)
        plan = flop_plan(cell, leads, lags)
        changes = flop_changes(plan)
        stop = flop_stop(plan)

    deck = folder / f"{cell}_function.sp"
    log = folder / f"{cell}_function.log"
    data = folder / f"{cell}_function.data"
    write_deck(deck, header.resolve(), netlist.resolve(), cell, nodes, changes, stop, vdd, data.resolve())
    simulate(deck, log, data)
    wave = read_data(data, f"v({output.lower()})", stop)

    if cell in LOGIC:
        figures = combinational_figures(wave, cell, tour, vdd)
    else:
        figures = flop_figures(wave, plan, leads, vdd, lags)
    return figures


if __name__ == "__main__":
    try:
        figures = main(sys.argv)
    except BenchError as error:
        print(f"logic_function: {error}", file=sys.stderr)
        sys.exit(1)
    if figures["errors"]:
        print(f"logic_function: {figures['errors']} wrong outputs, so no timing is measured", file=sys.stderr)
    print("\n".join(figure_lines(figures)))
