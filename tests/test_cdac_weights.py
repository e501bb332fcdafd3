import importlib.util
import os
import re
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "cdac_weights.py"
CASES = ROOT / "tests" / "cases" / "cdac_weights"
HEADER = CASES / "header.spice"

# stand-in unit: 2 um x 2 um at 2 fF/um2
STAND_IN_UNIT_FF = 8.0

# the project's row on cdac_weights.error_max_units
ERROR_LIMIT = 0.0022

FIGURE = re.compile(r"^(\w+) = (\S+)$")

specification = importlib.util.spec_from_file_location("cdac_weights", BENCH)
bench = importlib.util.module_from_spec(specification)
sys.modules["cdac_weights"] = bench
specification.loader.exec_module(bench)


def run_bench(tmp_path, table, netlist, cell="cdac_case", header=HEADER, extra=(), **environment):
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(CASES / netlist),
               SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt")
    for name, value in environment.items():
        if value is None:
            env.pop(name, None)
        else:
            env[name] = value
    return subprocess.run([sys.executable, str(BENCH), str(CASES / table), cell, *extra], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def figures(result):
    assert result.returncode == 0, result.stderr
    values, worst = {}, None
    for line in result.stdout.splitlines():
        if match := FIGURE.match(line):
            values[match.group(1)] = float(match.group(2))
        elif line.startswith("worst net: "):
            worst = line.removeprefix("worst net: ")
        else:
            pytest.fail(f"unexpected output line {line!r}")
    return values, worst


def assert_fails(result, words):
    assert result.returncode != 0
    assert result.stdout == ""
    assert words in result.stderr


def by_hand(capacitance_ff, table):
    """Unit, weights and the worst net from capacitances to TOP, in exact arithmetic."""
    capacitance_ff = {net: Fraction(value) for net, value in capacitance_ff.items()}
    unit = sum(capacitance_ff.values()) / sum(table.values())
    weights = {net: capacitance_ff[net] / unit for net in table}
    worst = max(table, key=lambda net: abs(weights[net] - table[net]))
    return unit, weights, worst, abs(weights[worst] - table[worst])


# stand-in arrays

def test_exact_weights(tmp_path):
    values, worst = figures(run_bench(tmp_path, "pair.toml", "exact.spice"))

    assert values["unit_ff"] == pytest.approx(STAND_IN_UNIT_FF, rel=1e-9)
    assert values["weight_BOT1"] == pytest.approx(2, abs=1e-9)
    assert values["weight_BOT0"] == pytest.approx(1, abs=1e-9)
    assert values["error_max_units"] == pytest.approx(0, abs=1e-9)
    assert values["top_ground_ff"] == pytest.approx(0, abs=1e-9)
    assert worst in ("BOT1", "BOT0")
    assert set(values) == {"unit_ff", "weight_BOT1", "weight_BOT0", "error_max_units", "top_ground_ff"}


def test_deck_and_log_stay_in_run_folder(tmp_path):
    figures(run_bench(tmp_path, "pair.toml", "exact.spice"))

    deck = (tmp_path / "run" / "cdac_weights.sp").read_text()
    assert "set num_threads=1" in deck
    assert (tmp_path / "run" / "cdac_weights.log").is_file()


def test_parasitic_on_one_net(tmp_path):
    values, worst = figures(run_bench(tmp_path, "pair.toml", "parasitic.spice"))

    # 0.08 fF more on BOT0 moves the unit to (24 + p) / 3 and BOT0 to 3 (8 + p) / (24 + p)
    parasitic = Fraction("0.08")
    error = 2 * parasitic / (24 + parasitic)
    assert worst in ("BOT1", "BOT0")
    assert values["error_max_units"] == pytest.approx(float(error), abs=1e-6)
    assert values["weight_BOT0"] == pytest.approx(float(1 + error), abs=1e-6)
    assert values["weight_BOT1"] == pytest.approx(float(2 - error), abs=1e-6)
    assert values["unit_ff"] == pytest.approx(float((24 + parasitic) / 3), rel=1e-6)

    # TOP to VSS and to the substrate, and nothing between bottom plates
    assert values["top_ground_ff"] == pytest.approx(6.0, rel=1e-6)


@pytest.mark.parametrize("netlist, capacitance_ff, expected_worst", [
    ("worst_bot3.spice", {"BOT3": "8.16", "BOT2": "7.88", "BOT1": "8", "BOT0": "8"}, "BOT3"),
    ("worst_bot2.spice", {"BOT3": "8.12", "BOT2": "7.84", "BOT1": "8", "BOT0": "8"}, "BOT2"),
])
def test_worst_net_in_both_orders(tmp_path, netlist, capacitance_ff, expected_worst):
    table = {"BOT3": 1, "BOT2": 1, "BOT1": 1, "BOT0": 1}
    unit, weights, worst, error = by_hand(capacitance_ff, table)
    assert worst == expected_worst

    values, printed_worst = figures(run_bench(tmp_path, "four_units.toml", netlist))

    assert printed_worst == expected_worst
    assert values["error_max_units"] == pytest.approx(float(error), abs=1e-6)
    assert values["unit_ff"] == pytest.approx(float(unit), rel=1e-6)
    for net in table:
        assert values[f"weight_{net}"] == pytest.approx(float(weights[net]), abs=1e-6)


@pytest.mark.parametrize("netlist, parasitic_ff, inside", [
    ("limit_below.spice", "0.0252265", True),
    ("limit_above.spice", "0.0276318", False),
])
def test_error_just_past_limit(tmp_path, netlist, parasitic_ff, inside):
    parasitic = Fraction(parasitic_ff)
    error = 2 * parasitic / (24 + parasitic)
    assert float(error) == pytest.approx(0.0021 if inside else 0.0023, abs=1e-8)

    values, _ = figures(run_bench(tmp_path, "pair.toml", netlist))

    assert values["error_max_units"] == pytest.approx(float(error), abs=1e-7)
    assert (values["error_max_units"] <= ERROR_LIMIT) is inside


# failures

def test_fails_without_header_file(tmp_path):
    result = run_bench(tmp_path, "pair.toml", "exact.spice", header=tmp_path / "absent.spice")
    assert_fails(result, "SIGNOFF_HEADER")


@pytest.mark.parametrize("table, netlist, environment, words", [
    ("pair.toml", "exact.spice", {"SIGNOFF_NETLIST": None}, "SIGNOFF_NETLIST"),
    ("pair.toml", "exact.spice", {"SIGNOFF_DIR": None}, "SIGNOFF_DIR"),
    ("pair.toml", "other_cell.spice", {}, "no .subckt cdac_case"),
    ("missing_port.toml", "parasitic.spice", {}, "no port BOT2"),
    ("pair.toml", "extra_port.spice", {}, "SUB"),
    ("garbled.toml", "exact.spice", {}, "cannot be read"),
    ("absent.toml", "exact.spice", {}, "does not exist"),
    ("pair.toml", "garbled_nodes.spice", {}, "ngspice exited with"),
    # ngspice warns about the value, exits 0 and simulates a wrong capacitance
    ("pair.toml", "garbled_value.spice", {}, "ngspice reported errors"),
    ("pair.toml", "zero_net.spice", {}, "not a positive finite number"),
], ids=["no_netlist_variable", "no_run_folder_variable", "no_cell", "table_net_not_a_port",
        "port_outside_table", "garbled_table", "missing_table", "ngspice_stops", "garbled_value",
        "no_capacitance_to_top"])
def test_fails_on_bad_input(tmp_path, table, netlist, environment, words):
    assert_fails(run_bench(tmp_path, table, netlist, **environment), words)


@pytest.mark.parametrize("arguments", [[], ["pair.toml"], ["pair.toml", "cdac_case", "spare"]],
                         ids=["none", "table_only", "extra"])
def test_wrong_argument_count_is_a_usage_error(arguments):
    with pytest.raises(bench.BenchError, match="usage: cdac_weights.py TABLE CELL"):
        bench.main(["cdac_weights.py", *arguments])


def test_extra_argument_fails_the_run(tmp_path):
    assert_fails(run_bench(tmp_path, "pair.toml", "exact.spice", extra=["spare"]), "usage")


def test_fails_without_ngspice(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    assert_fails(run_bench(tmp_path, "pair.toml", "exact.spice", PATH=str(empty)), "ngspice is not on PATH")


GOOD_LOG = "capacitance_bottom0 = 1.6e-14\ncapacitance_bottom1 = 8e-15\ncapacitance_total = 2.4e-14\n"


@pytest.mark.parametrize("log, code, words", [
    (GOOD_LOG, 1, "ngspice exited with 1"),
    (None, 0, "ngspice wrote no log"),
    ("Error: no such vector\n" + GOOD_LOG, 0, "ngspice reported errors"),
    (GOOD_LOG.replace("capacitance_bottom1", "capacitance_other"), 0, "no capacitance of net BOT0"),
    (GOOD_LOG.replace("8e-15", "nan"), 0, "not a positive finite number"),
    (GOOD_LOG.replace("1.6e-14", "-1.6e-14"), 0, "not a positive finite number"),
    (GOOD_LOG.replace("2.4e-14", "2.4e-14x"), 0, "not a number"),
], ids=["exit", "no_log", "error_line", "unparsed", "nan", "negative", "garbled_number"])
def test_fails_on_bad_simulator_output(tmp_path, log, code, words):
    # nets are numbered in table order: BOT1 is bottom0 and BOT0 is bottom1
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / "ngspice"
    lines = [f"#!{sys.executable}", "import sys"]
    if log is not None:
        lines += ["log = sys.argv[sys.argv.index('-o') + 1]", f"open(log, 'w').write({log!r})"]
    lines.append(f"sys.exit({code})")
    fake.write_text("\n".join(lines) + "\n")
    fake.chmod(0o755)
    assert_fails(run_bench(tmp_path, "pair.toml", "exact.spice", PATH=str(folder)), words)


# extracted cdac_test with the kit's models

# the kit's nominal sw_cap_mim_ca (fF/um2) and sw_cap_mim_dw (um), combined/continuous/parameters_cap_nom.spice
MIM_CA = Fraction("2.0")
MIM_DW = Fraction("0.15")


def subckt_lines(text, cell):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    start = next(index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell])
    end = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    return lines[start:end]


def capacitance_by_pair(lines):
    """fF between every pair of nets, and the MIM units between them."""
    capacitance, units = {}, {}
    for line in lines[1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] in "Xx":
            assert words[3] == "sky130_fd_pr__cap_mim_m3_1", line
            parameters = dict(word.split("=") for word in words[4:])
            assert set(parameters) == {"l", "w"}, line
            length, width = Fraction(parameters["l"]), Fraction(parameters["w"])
            value = MIM_CA * (width + MIM_DW) * (length + MIM_DW)
            pair = frozenset(words[1:3])
            units[pair] = units.get(pair, 0) + 1
        elif words[0][0] in "Cc":
            value, pair = Fraction(words[3]) * 10**15, frozenset(words[1:3])
        else:
            continue
        capacitance[pair] = capacitance.get(pair, 0) + value
    return capacitance, units


@pytest.mark.kit
def test_extracted_cdac_test_against_hand_sum(tmp_path):
    subprocess.run([sys.executable, "primitives/cdac_test.py"], cwd=ROOT, check=True, timeout=300)
    subprocess.run(["signoff", "extract", "signoff/primitives.toml", "cdac_test"], cwd=ROOT, check=True,
                   timeout=600)
    netlist = ROOT / "build" / "extracted" / "cdac_test.spice"
    header = tmp_path / "header.spice"
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    header.write_text(f'.lib "{library}" tt\n.temp 27\n')

    table = {"BOT3": 8, "BOT2": 4, "BOT1": 2, "BOT0": 1}
    capacitance, units = capacitance_by_pair(subckt_lines(netlist.read_text(), "cdac_test"))
    for net, count in table.items():
        assert units.get(frozenset({"TOP", net})) == count
    hand = {net: capacitance[frozenset({"TOP", net})] for net in table}
    unit, _, _, error = by_hand(hand, table)
    top_ground = sum(value for pair, value in capacitance.items()
                     if "TOP" in pair and len(pair) == 2 and not pair & set(table))

    result = run_bench(tmp_path, ROOT / "primitives" / "cdac_test.toml", netlist, cell="cdac_test", header=header)
    values, _ = figures(result)

    assert values["unit_ff"] == pytest.approx(float(unit), rel=5e-3)
    for net in table:
        assert values[f"weight_{net}"] * values["unit_ff"] == pytest.approx(float(hand[net]), rel=5e-3)
    assert values["error_max_units"] == pytest.approx(float(error), abs=1e-4)
    assert values["top_ground_ff"] == pytest.approx(float(top_ground), rel=5e-3)
