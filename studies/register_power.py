"""Hand count of the supply power of the SAR registers: the capacitance of every net times its transitions in one conversion."""

import argparse
import ast
import importlib.util
import math
import os
import re
import sys
from collections import Counter, defaultdict
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "schematic"
CELL_FILES = ("inv", "nand2", "dff", "cgff")
BENCH = ROOT / "benches" / "register_power.py"

CORNER = "tt"
VDD = 3.3
EPSILON_0 = 8.8541878128e-12

# the kit's device subcircuits and the binned models behind them
MODELS = {"sky130_fd_pr__nfet_g5v0d10v5": "nhv_model", "sky130_fd_pr__pfet_g5v0d10v5": "phv_model"}

# as the sign-off header sets them: nominal process, no mismatch
SWITCHES = {"mc_mm_switch": 0, "mc_pr_switch": 0, "corner_factor": 1, "process_mc_factor": 1, "mismatch_factor": 1}

CAPACITANCE_PARAMETERS = ("epsrox", "toxe", "xl", "xw", "dlc", "dwc", "cgso", "cgdo", "cgsl", "cgdl", "cf",
                          "cjs", "mjs", "pbs", "cjsws", "mjsws", "pbsws", "cjswgs", "mjswgs", "pbswgs")
BIN_PARAMETERS = ("lmin", "lmax", "wmin", "wmax")

RAILS = ("vdd", "vss", "0")

# the bench's ideal sources charge these, not the supply
DRIVEN = ("clk", "start", "cmp")

# logic cells of the model and the nets inside them
LATCHES = ("ckb", "cki", "m", "mb", "mf", "s", "sf")
LEAVES = {"inv": (), "nand2": ("x",), "dff": LATCHES, "cgff": ("x",) + LATCHES}

# accepted hand count over simulated power
BAND = (0.7, 1.3)

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*")
BENCH_FIGURE = re.compile(r"^power_uw\s*=\s*(\S+)\s*$")


class StudyError(RuntimeError):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} is not a file")
    return path.read_text(errors="replace")


def load_bench():
    spec = importlib.util.spec_from_file_location("register_power_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(text)
    value = float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


# netlists

@dataclass
class Subckt:
    name: str
    ports: list
    lines: list = field(default_factory=list)


@dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    width: float
    length: float
    drain_area: float
    source_area: float
    drain_perimeter: float
    source_perimeter: float
    multiplier: float


@dataclass
class Netlist:
    devices: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    cells: list = field(default_factory=list)
    nets: set = field(default_factory=set)


def physical_lines(text):
    """Lines with their comments removed, continuation lines joined, and the line number of each start."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StudyError(f"line {number} continues nothing")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def read_subckts(paths):
    subckts = {}
    for path in paths:
        current = None
        for number, line in physical_lines(read_text(path)):
            words = line.lower().split()
            where = f"{path}:{number}"
            if words[0] == ".subckt":
                if current is not None or len(words) < 2:
                    raise StudyError(f"unreadable .subckt line at {where}")
                ports = []
                for word in words[2:]:
                    if "=" in word or word == "params:":
                        break
                    ports.append(word)
                current = Subckt(words[1], ports)
            elif words[0] == ".ends":
                if current is None:
                    raise StudyError(f".ends without .subckt at {where}")
                if current.name in subckts:
                    raise StudyError(f"subcircuit {current.name} is defined twice")
                subckts[current.name] = current
                current = None
            elif words[0] == ".end" and current is None:
                continue
            elif current is None:
                raise StudyError(f"unreadable line outside a subcircuit at {where}: {line.strip()!r}")
            else:
                current.lines.append((where, words))
        if current is not None:
            raise StudyError(f"subcircuit {current.name} of {path} has no .ends")
    return subckts


def split_instance(words, where):
    nodes, parameters = [], {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise StudyError(f"unreadable parameter {word!r} at {where}")
            parameters[key] = value
        elif parameters:
            raise StudyError(f"node {word!r} after the parameters at {where}")
        else:
            nodes.append(word)
    if len(nodes) < 2:
        raise StudyError(f"instance without nodes at {where}")
    return nodes[:-1], nodes[-1], parameters


def net_name(prefix, local):
    return local if not prefix else f"{prefix}_{local}"


def size(parameters, key, where, default=None):
    if key not in parameters:
        if default is None:
            raise StudyError(f"device without {key} at {where}")
        return default
    try:
        return spice_number(parameters[key])
    except ValueError:
        raise StudyError(f"unreadable {key}={parameters[key]} at {where}") from None


def flatten(subckts, top, leaves=()):
    """Kit devices, capacitors and, for the names in leaves, logic cells of the top cell, with flat net names."""
    if top not in subckts:
        raise StudyError(f"no .subckt {top}")
    netlist = Netlist()

    def walk(cell, mapping, prefix):
        def net(local):
            if local == "0":
                return local
            return mapping.get(local) or net_name(prefix, local)

        for where, words in cell.lines:
            kind = words[0][0]
            if kind == "x":
                nodes, model, parameters = split_instance(words, where)
                child_prefix = net_name(prefix, words[0])
                if model in leaves or model in subckts:
                    child = subckts.get(model)
                    if child is None:
                        raise StudyError(f"no .subckt {model} for {where}")
                    if len(nodes) != len(child.ports):
                        raise StudyError(f"{len(nodes)} nodes for the {len(child.ports)} ports of {model} at {where}")
                    child_mapping = {port: net(node) for port, node in zip(child.ports, nodes)}
                    netlist.nets.update(child_mapping.values())
                    if model in leaves:
                        inside = {name: net_name(child_prefix, name) for name in leaves[model]}
                        netlist.nets.update(inside.values())
                        netlist.cells.append((model, child_prefix, {**child_mapping, **inside}))
                    else:
                        walk(child, child_mapping, child_prefix)
                elif model in MODELS:
                    if len(nodes) != 4:
                        raise StudyError(f"{model} needs four nodes at {where}")
                    terminals = [net(node) for node in nodes]
                    netlist.nets.update(terminals)
                    multiplier = size(parameters, "m", where, 1) * size(parameters, "mult", where, 1)
                    netlist.devices.append(Device(
                        child_prefix, model, *terminals,
                        size(parameters, "w", where), size(parameters, "l", where),
                        size(parameters, "ad", where, 0), size(parameters, "as", where, 0),
                        size(parameters, "pd", where, 0), size(parameters, "ps", where, 0), multiplier))
                else:
                    raise StudyError(f"unknown subcircuit or device {model} at {where}")
            elif kind == "c":
                if len(words) != 4:
                    raise StudyError(f"unreadable capacitor at {where}: {' '.join(words)}")
                try:
                    value = spice_number(words[3])
                except ValueError:
                    raise StudyError(f"unreadable capacitance {words[3]!r} at {where}") from None
                ends = (net(words[1]), net(words[2]))
                netlist.nets.update(ends)
                netlist.capacitors.append((*ends, value))
            else:
                raise StudyError(f"element the count cannot take at {where}: {' '.join(words)}")

    top_cell = subckts[top]
    walk(top_cell, {port: port for port in top_cell.ports}, "")
    netlist.nets.update(top_cell.ports)
    return netlist


def schematic_files(top):
    return [SCHEMATIC / f"{name}.spice" for name in CELL_FILES] + [SCHEMATIC / f"{top}.spice"]


# kit parameters

def parameter_text(paths):
    """Every .param assignment of the files, unevaluated."""
    values = {}
    for path in paths:
        for _, line in physical_lines(read_text(path)):
            if not line.lower().startswith(".param"):
                continue
            body = line[len(".param"):]
            matches = list(ASSIGNMENT.finditer(body))
            for index, match in enumerate(matches):
                end = matches[index + 1].start() if index + 1 < len(matches) else len(body)
                values[match.group(1).lower()] = body[match.end():end].strip()
    return values


def model_cards(path, bases):
    """The raw parameters of every binned .model of the given base names."""
    cards, current = {}, None
    for _, line in physical_lines(read_text(path)):
        words = line.split()
        if words[0].lower() == ".model":
            name = words[1].lower()
            current = name if name.split(".")[0] in bases else None
            if current:
                cards[current] = {}
                text = " ".join(words[3:])
            else:
                continue
        elif current is None or words[0].startswith("."):
            current = None
            continue
        else:
            text = line
        for match in re.finditer(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)", text):
            cards[current][match.group(1).lower()] = match.group(2)
    return cards


class Expressions:
    FUNCTIONS = {"agauss": lambda mean, *_: mean, "gauss": lambda mean, *_: mean, "exp": math.exp,
                 "sqrt": math.sqrt, "abs": abs}

    def __init__(self, text):
        self.text = {**text, **{name: str(value) for name, value in SWITCHES.items()}}
        self.values = {}
        self.open = set()

    def value(self, name):
        name = name.lower()
        if name in self.values:
            return self.values[name]
        if name not in self.text:
            raise StudyError(f"parameter {name} is not defined")
        if name in self.open:
            raise StudyError(f"parameter {name} is defined through itself")
        self.open.add(name)
        try:
            self.values[name] = self.evaluate(self.text[name])
        finally:
            self.open.discard(name)
        return self.values[name]

    def evaluate(self, text):
        source = text.replace("{", "(").replace("}", ")").replace("'", "").strip()
        try:
            tree = ast.parse(source, mode="eval")
        except SyntaxError:
            raise StudyError(f"unreadable expression {text!r}") from None
        value = self.node(tree.body, text)
        if not math.isfinite(value):
            raise StudyError(f"expression {text!r} is {value}")
        return value

    def node(self, node, text):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            return self.value(node.id)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            operand = self.node(node.operand, text)
            return -operand if isinstance(node.op, ast.USub) else operand
        if isinstance(node, ast.BinOp):
            left, right = self.node(node.left, text), self.node(node.right, text)
            operations = {ast.Add: lambda: left + right, ast.Sub: lambda: left - right,
                          ast.Mult: lambda: left * right, ast.Div: lambda: left / right,
                          ast.Pow: lambda: left ** right}
            if type(node.op) in operations:
                try:
                    return operations[type(node.op)]()
                except ZeroDivisionError:
                    raise StudyError(f"division by zero in {text!r}") from None
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords:
            function = self.FUNCTIONS.get(node.func.id.lower())
            if function is not None:
                return function(*(self.node(argument, text) for argument in node.args))
        raise StudyError(f"unreadable expression {text!r}")


class Kit:
    """Capacitance parameters of the kit's binned models at one corner."""

    def __init__(self, models, corner=CORNER):
        models = Path(models)
        continuous = models / "continuous"
        self.expressions = Expressions(parameter_text([continuous / "models_global.spice",
                                                       continuous / f"parameters_fet_{corner}.spice"]))
        self.cards = model_cards(continuous / "models_fet.spice", set(MODELS.values()))
        self.cache = {}

    def card_value(self, card, parameters, key):
        if key not in parameters:
            raise StudyError(f"model {card} has no {key}")
        text = parameters[key]
        try:
            return spice_number(text)
        except ValueError:
            pass
        try:
            return self.expressions.evaluate(text)
        except StudyError as error:
            raise StudyError(f"unreadable model parameter {key} = {text} of {card}: {error}") from None

    def parameters(self, device):
        """The parameters of the bin that holds the device, in metres and farads."""
        base = MODELS[device.model]
        key = (base, device.width, device.length)
        if key in self.cache:
            return self.cache[key]
        width, length = device.width * 1e-6, device.length * 1e-6
        found = []
        for card, parameters in self.cards.items():
            if card.split(".")[0] != base:
                continue
            bounds = {name: self.card_value(card, parameters, name) for name in BIN_PARAMETERS}
            if (bounds["lmin"] * (1 - 1e-9) <= length < bounds["lmax"] * (1 - 1e-9)
                    and bounds["wmin"] * (1 - 1e-9) <= width < bounds["wmax"] * (1 - 1e-9)):
                found.append(card)
        if len(found) != 1:
            raise StudyError(f"{len(found)} bins of {base} hold w={device.width} l={device.length}")
        values = {name: self.card_value(found[0], self.cards[found[0]], name) for name in CAPACITANCE_PARAMETERS}
        values["card"] = found[0]
        self.cache[key] = values
        return values


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set")
    return Path(root) / "sky130A" / "libs.tech" / "combined"


# capacitance

def swing_factor(grading, potential, vdd):
    """Charge of a junction reverse-biased from 0 to vdd, over its zero-bias capacitance times vdd."""
    if potential <= 0 or not 0 <= grading < 1:
        raise StudyError(f"junction with grading {grading} and potential {potential} V")
    return potential / (1 - grading) * ((1 + vdd / potential) ** (1 - grading) - 1) / vdd


def gate_capacitance(parameters, device):
    width = device.width * 1e-6 + parameters["xw"] - 2 * parameters["dwc"]
    length = device.length * 1e-6 + parameters["xl"] - 2 * parameters["dlc"]
    oxide = parameters["epsrox"] * EPSILON_0 / parameters["toxe"]
    overlap = parameters["cgso"] + parameters["cgdo"] + parameters["cgsl"] + parameters["cgdl"] + 2 * parameters["cf"]
    return device.multiplier * (oxide * width * length + overlap * width)


def junction_capacitance(parameters, device, area, perimeter, vdd):
    """Area, sidewall and gate-edge parts; the drain takes the source's parameters, as BSIM4 does when none are given."""
    width = device.width * 1e-6 + parameters["xw"] - 2 * parameters["dwc"]
    sidewall = max(perimeter * 1e-6 - width, 0)
    return device.multiplier * (
        parameters["cjs"] * area * 1e-12 * swing_factor(parameters["mjs"], parameters["pbs"], vdd)
        + parameters["cjsws"] * sidewall * swing_factor(parameters["mjsws"], parameters["pbsws"], vdd)
        + parameters["cjswgs"] * width * swing_factor(parameters["mjswgs"], parameters["pbswgs"], vdd))


def net_capacitance(netlist, kit, loads, vdd=VDD):
    """Farads of every net other than the rails, in the parts wiring, gate, junction and load."""
    parts = {}

    def add(net, part, value):
        if net in RAILS:
            return
        parts.setdefault(net, Counter())[part] += value

    for first, second, value in netlist.capacitors:
        if first != second:
            add(first, "wiring", value)
            add(second, "wiring", value)
    for device in netlist.devices:
        parameters = kit.parameters(device)
        add(device.gate, "gate", gate_capacitance(parameters, device))
        add(device.drain, "junction",
            junction_capacitance(parameters, device, device.drain_area, device.drain_perimeter, vdd))
        add(device.source, "junction",
            junction_capacitance(parameters, device, device.source_area, device.source_perimeter, vdd))
    for net, value in loads.items():
        if net not in netlist.nets:
            raise StudyError(f"the load net {net} is not in the netlist")
        add(net, "load", value)
    return parts


# logic model

class LogicModel:
    """Zero-delay model of the logic cells: clocks settle before any latch moves."""

    LIMIT = 200

    def __init__(self, cells):
        self.cells = cells
        self.values = defaultdict(int)

    def combinational(self):
        for _ in range(self.LIMIT):
            changed = False
            for kind, _, nets in self.cells:
                changed |= self.evaluate(kind, nets)
            if not changed:
                return
        raise StudyError("the logic model does not settle")

    def evaluate(self, kind, nets):
        value = self.values
        new = {}
        if kind == "inv":
            new[nets["y"]] = 1 - value[nets["a"]]
        elif kind == "nand2":
            a, b = value[nets["a"]], value[nets["b"]]
            new[nets["y"]] = 1 - (a & b)

            # the node between the n-channel devices follows the output only through the upper device
            if a:
                new[nets["x"]] = 0
            elif b:
                new[nets["x"]] = 1
        else:
            clock = value[nets["ck"]]
            if kind == "cgff":
                # the clock gate is a NAND2 with EN on the lower n-channel device
                enable = value[nets["en"]]
                clock &= enable
                if enable:
                    new[nets["x"]] = 0
                elif value[nets["ck"]]:
                    new[nets["x"]] = 1
            new[nets["ckb"]] = 1 - clock
            new[nets["cki"]] = clock
            new[nets["mb"]] = 1 - value[nets["m"]]
            new[nets["mf"]] = value[nets["m"]]
            new[nets["q"]] = 1 - value[nets["s"]]
            new[nets["sf"]] = value[nets["s"]]
        changed = False
        for net, level in new.items():
            if value[net] != level:
                value[net] = level
                changed = True
        return changed

    def latches(self):
        changed = False
        for kind, _, nets in self.cells:
            if kind not in ("dff", "cgff"):
                continue
            if self.values[nets["cki"]]:
                target, level = nets["s"], 1 - self.values[nets["m"]]
            else:
                target, level = nets["m"], self.values[nets["d"]]
            if self.values[target] != level:
                self.values[target] = level
                changed = True
        return changed

    def settle(self):
        for _ in range(self.LIMIT):
            self.combinational()
            if not self.latches():
                return
        raise StudyError("the logic model does not settle")


def picoseconds(seconds):
    return round(seconds * 1e12)


def input_events(bench, form, bits, reads=()):
    """Levels of CLK, START and CMP at each time where one changes, as the bench drives them, and the read times."""
    events = {read: {} for read in reads}
    for name, levels in (("clk", bench.clock_levels(form)), ("start", bench.start_levels(form.codes)),
                         ("cmp", bench.comparator_levels(form.codes, bits))):
        for time, level in levels:
            events.setdefault(picoseconds(time), {})[name] = level
    return sorted(events.items())


def transitions(netlist, bench, form, bits=None, measured=None):
    """Transitions of every net over the measured conversion, from its START to the next."""
    bits = bits or bench.BITS
    measured = bench.MEASURED if measured is None else measured
    start = picoseconds(bench.start_time(measured) - bench.CLOCK_PERIOD / 2)
    end = start + picoseconds(bench.CONVERSION_PERIOD)
    reads = {picoseconds(bench.read_time(conversion)): code for conversion, code in enumerate(form.codes)}

    model = LogicModel(netlist.cells)
    model.settle()
    counts = Counter()
    for time, levels in input_events(bench, form, bits, reads):
        for read, code in list(reads.items()):
            if read <= time:
                check_code(model, code, bits)
                del reads[read]
        before = dict(model.values)
        model.values.update(levels)
        model.settle()
        if start <= time < end:
            for net, level in model.values.items():
                if before.get(net, 0) != level:
                    counts[net] += 1
    return counts


def check_code(model, code, bits):
    found = sum(model.values[f"b{bit}"] << bit for bit in range(bits))
    if found != code:
        raise StudyError(f"the logic model gives code {found} where the bench expects {code}")


# hand count

def contributions(counts, capacitance, vdd=VDD, rate=1e6):
    """Power of every switching net, largest first; each pair of transitions draws C VDD^2 from the supply."""
    rows = []
    for net, count in counts.items():
        if net in RAILS or net in DRIVEN:
            continue
        if net not in capacitance:
            raise StudyError(f"net {net} switches in the logic model but is not in the netlist")
        total = sum(capacitance[net].values())
        rows.append((net, count, total, rate * count / 2 * total * vdd ** 2))
    return sorted(rows, key=lambda row: (-row[3], row[0]))


def check_nets(devices, logic):
    """The netlist and the logic model must have the same nets."""
    for net in sorted(devices.nets - logic.nets):
        if net not in RAILS:
            raise StudyError(f"net {net} of the netlist is not in the logic model")
    for net in sorted(logic.nets - devices.nets):
        if net not in RAILS:
            raise StudyError(f"net {net} of the logic model is not in the netlist")


def hand_count(top, form, netlist_path=None, models=None, bench=None):
    bench = bench or load_bench()
    if form not in bench.FORMS:
        raise StudyError(f"the bench has no form {form!r}, only {', '.join(sorted(bench.FORMS))}")
    schematic = read_subckts(schematic_files(top))
    logic = flatten(schematic, top, LEAVES)
    counts = transitions(logic, bench, bench.FORMS[form])

    if netlist_path is None:
        devices = flatten(schematic, top)
    else:
        devices = flatten(read_subckts([netlist_path]), top)
    check_nets(devices, logic)

    kit = Kit(models or kit_models())
    loads = {f"b{bit}": bench.LOAD for bit in range(bench.BITS)}
    capacitance = net_capacitance(devices, kit, loads)
    rows = contributions(counts, capacitance, VDD, 1 / bench.CONVERSION_PERIOD)
    return rows, capacitance


def role(net):
    if net in ("ck", "ckn"):
        return "clock buffer outputs"
    if re.search(r"_(ckb|cki)$", net) or re.search(r"^xb\d+_x$", net):
        return "clocks inside the flip-flops"
    if re.fullmatch(r"b\d+", net):
        return "outputs with their 20 fF"
    return "data"


def compare(count, simulated):
    """The hand count over the simulated power, which must lie in the band."""
    if not simulated > 0:
        raise StudyError(f"simulated power {simulated} uW is not positive")
    ratio = count / simulated
    if not BAND[0] <= ratio <= BAND[1]:
        raise StudyError(f"the hand count is {ratio:.3f} of the simulated power, outside {BAND[0]} to {BAND[1]}")
    return ratio


def bench_power(log):
    found = [BENCH_FIGURE.match(line.strip()) for line in read_text(log).splitlines()]
    values = [match.group(1) for match in found if match]
    if len(values) != 1:
        raise StudyError(f"{log} holds {len(values)} power_uw lines, not one")
    try:
        return float(values[0])
    except ValueError:
        raise StudyError(f"power_uw reads {values[0]!r} in {log}") from None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cell", choices=("sar_register_plain", "sar_register_gated"))
    parser.add_argument("--form", required=True, choices=sorted(load_bench().FORMS), help="stimulus of the power bench")
    parser.add_argument("--netlist", help="extracted netlist (default: the schematic, with no wiring)")
    parser.add_argument("--top", type=int, default=12, help="contributors to print")
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--simulated", type=float, help="the bench's power_uw at tt")
    source.add_argument("--bench-log", help="output of the power bench, such as signoff's command.log")
    arguments = parser.parse_args()

    rows, capacitance = hand_count(arguments.cell, arguments.form, arguments.netlist)
    total = sum(row[3] for row in rows)
    print(f"hand_count_uw = {total * 1e6:.4g}")
    print(f"energy_pj = {total / 1e6 * 1e12:.4g}")

    groups = Counter()
    for net, _, _, power in rows:
        groups[role(net)] += power
    for name, power in groups.most_common():
        print(f"  {name}: {power * 1e6:.4g} uW ({power / total:.1%})")

    print(f"{'net':<14}{'transitions':>12}{'C (fF)':>9}{'wiring':>8}{'gate':>8}{'junction':>9}{'load':>7}{'uW':>8}")
    for net, count, _, power in rows[:arguments.top]:
        parts = capacitance[net]
        print(f"{net:<14}{count:>12}{sum(parts.values()) * 1e15:>9.2f}{parts['wiring'] * 1e15:>8.2f}"
              f"{parts['gate'] * 1e15:>8.2f}{parts['junction'] * 1e15:>9.2f}{parts['load'] * 1e15:>7.1f}"
              f"{power * 1e6:>8.2f}")

    simulated = arguments.simulated
    if arguments.bench_log:
        simulated = bench_power(arguments.bench_log)
    if simulated is not None:
        print(f"simulated_uw = {simulated:.4g}")
        print(f"ratio = {total * 1e6 / simulated:.4f}")
        compare(total * 1e6, simulated)


if __name__ == "__main__":
    try:
        main()
    except StudyError as error:
        print(f"register_power: {error}", file=sys.stderr)
        sys.exit(1)
