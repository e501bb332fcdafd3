import importlib.util
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from studies import pair_offset
from studies import register_power as study

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "register_power.py"
CASES = ROOT / "tests" / "cases" / "register_power"
MODELS = CASES / "models"
GOOD_DATA = (CASES / "good.data").read_text()
GOOD_LOG = (CASES / "good_run.out").read_text()
CONFIGS = ROOT / "signoff"

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load(BENCH, "register_power_bench")
generator = load(ROOT / "schematic" / "sar_register.py", "sar_register")


def fake_simulator(folder, data=GOOD_DATA, log=GOOD_LOG, code=0):
    """An ngspice that writes the given data file and log, as the deck would have it do."""
    folder.mkdir(exist_ok=True)
    fake = folder / "ngspice"
    fake.write_text(f"#!{sys.executable}\n"
                    "import sys\n"
                    "log = sys.argv[sys.argv.index('-o') + 1]\n"
                    f"open(log, 'w').write({log!r})\n"
                    f"data = {data!r}\n"
                    "if data is not None:\n"
                    f"    open({bench.DATA!r}, 'w').write(data)\n"
                    f"sys.exit({code})\n")
    fake.chmod(0o755)
    return str(folder)


def run_bench(tmp_path, netlist=CASES / "register_ports.spice", cell="register_case", path=None, form=("--form", "full"),
              **environment):
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    env = dict(os.environ, SIGNOFF_HEADER=str(CASES / "header.spice"), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_DIR=str(folder), SIGNOFF_VDD="3.3", SIGNOFF_CORNER="tt",
               PATH=path or fake_simulator(tmp_path / "bin"))
    for name, value in environment.items():
        if value is None:
            env.pop(name, None)
        else:
            env[name] = value
    return subprocess.run([sys.executable, str(BENCH), cell, *form], cwd=ROOT, env=env, capture_output=True,
                          text=True, timeout=120)


def figures(result):
    assert result.returncode == 0, result.stderr
    values, wrong = {}, []
    for line in result.stdout.splitlines():
        if match := FIGURE.match(line):
            values[match.group(1)] = float(match.group(2))
        elif line.startswith("wrong bit: "):
            wrong.append(line)
        else:
            pytest.fail(f"unexpected output line {line!r}")
    return values, wrong


def assert_fails(result, words):
    assert result.returncode != 0
    assert result.stdout == ""
    assert words in result.stderr


def with_level(name, volts, data=GOOD_DATA):
    changed = re.sub(rf"^{name} = \S+$", f"{name} = {volts:.10e}", data, flags=re.MULTILINE)
    assert changed != data
    return changed


def short_data(data=GOOD_DATA):
    """The run of the full form with its second conversion left out, since the short form's second code is 1365."""
    lines = [line for line in data.splitlines() if not re.match(r"^b\d+_2 ", line)]
    return "".join(re.sub(r"^(b\d+)_3 ", r"\1_2 ", line) + "\n" for line in lines)


SHORT_DATA = short_data()
FORM_DATA = {"full": GOOD_DATA, "short": SHORT_DATA}


# bench stimulus

def level_at(levels, time):
    found = levels[0][1]
    for change, level in levels:
        if change <= time:
            found = level
    return found


@pytest.mark.parametrize("form", sorted(bench.FORMS))
def test_comparator_gives_each_code_at_its_captures(form):
    codes = bench.FORMS[form].codes
    levels = bench.comparator_levels(codes)
    for conversion, code in enumerate(codes):
        found = 0
        for step in range(bench.BITS):
            rising = bench.start_time(conversion) + step * bench.CLOCK_PERIOD + bench.CLOCK_PERIOD / 2
            found = found << 1 | level_at(levels, rising)
        assert found == code


@pytest.mark.parametrize("form, conversions", [("short", 2), ("full", 3)])
def test_codes_change_between_conversions(form, conversions):
    codes = bench.FORMS[form].codes
    assert len(set(codes)) == len(codes) == conversions
    for bit in range(bench.BITS):
        assert {bench.code_bit(code, bit) for code in codes} == {0, 1}


@pytest.mark.parametrize("form", sorted(bench.FORMS))
def test_start_is_high_for_one_period_around_a_falling_edge(form):
    codes = bench.FORMS[form].codes
    levels = bench.start_levels(codes)
    clock = bench.clock_levels(bench.FORMS[form])
    for conversion in range(len(codes)):
        edge = bench.start_time(conversion)
        assert round(edge / bench.CLOCK_PERIOD, 9).is_integer()
        assert level_at(levels, edge) == 1
        assert level_at(levels, edge - bench.CLOCK_PERIOD) == 0
        assert level_at(levels, edge + bench.CLOCK_PERIOD) == 0
        assert level_at(clock, edge - bench.CLOCK_PERIOD / 4) == 1
        assert level_at(clock, edge + bench.RAMP / 2) == 0


def test_power_window_is_one_conversion():
    start, end = bench.power_window()
    assert end - start == pytest.approx(bench.CONVERSION_PERIOD)
    assert start == pytest.approx(bench.start_time(1) - bench.CLOCK_PERIOD / 2)


def pulses_between(levels, start, end):
    return sum(1 for time, level in levels if level == 1 and start <= time < end)


@pytest.mark.parametrize("form, pulses", [("short", 13), ("full", 100)])
def test_clock_pulses_in_the_measured_conversion(form, pulses):
    assert pulses_between(bench.clock_levels(bench.FORMS[form]), *bench.power_window()) == pulses


def test_short_form_flushes_before_its_first_burst():
    levels = bench.clock_levels(bench.FORMS["short"])
    first_start = bench.start_time(0) - bench.CLOCK_PERIOD / 2
    assert pulses_between(levels, 0, first_start) == 14
    assert pulses_between(levels, first_start, bench.start_time(1) - bench.CLOCK_PERIOD) == 13

    # the clock stays low from the end of a burst to the next
    assert level_at(levels, bench.start_time(0) + 121e-9) == 0
    assert level_at(levels, bench.start_time(1) - 6e-9) == 0


def test_full_form_clock_runs_to_the_end():
    form = bench.FORMS["full"]
    levels = bench.clock_levels(form)
    assert pulses_between(levels, 0, bench.stop_time(form.codes)) == 314
    assert levels[-1] == (pytest.approx(bench.stop_time(form.codes) - bench.CLOCK_PERIOD / 2), 0)


# bench output

def test_good_run(tmp_path):
    values, wrong = figures(run_bench(tmp_path))
    assert values == {"power_uw": pytest.approx(250.125), "errors": 0}
    assert wrong == []


def test_deck_stays_in_run_folder(tmp_path):
    figures(run_bench(tmp_path))
    deck = (tmp_path / "run" / bench.DECK).read_text()
    assert "set num_threads=1" in deck
    assert "xdut clk start cmp b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 vdd 0 register_case" in deck
    assert deck.count(" 2e-14") == 12
    assert "tran 1e-09 3.145e-06" in deck
    assert (tmp_path / "run" / ".spiceinit").is_file()


def test_good_run_of_the_short_form(tmp_path):
    path = fake_simulator(tmp_path / "bin", SHORT_DATA)
    values, wrong = figures(run_bench(tmp_path, path=path, form=("--form", "short")))
    assert values == {"power_uw": pytest.approx(250.125), "errors": 0}
    deck = (tmp_path / "run" / bench.DECK).read_text()
    assert "13 clock pulses a conversion (short form)" in deck.splitlines()[0]
    assert "b0_2" in deck and "b0_3" not in deck
    assert "tran 5e-09 2.145e-06" in deck


def test_short_form_reads_the_code_of_its_second_conversion(tmp_path):
    path = fake_simulator(tmp_path / "bin", short_data(with_level("b11_3", 3.3)))
    values, wrong = figures(run_bench(tmp_path, path=path, form=("--form", "short")))
    assert values["errors"] == 1
    assert wrong == ["wrong bit: B11 of conversion 2 (code 1365) at 1.000 VDD"]


def test_short_form_lacking_a_level_fails(tmp_path):
    data = SHORT_DATA.replace("b0_2 = ", "b0_9 = ")
    result = run_bench(tmp_path, path=fake_simulator(tmp_path / "bin", data), form=("--form", "short"))
    assert_fails(result, "lacks 1 values, the first b0_2")


def test_full_form_lacking_its_third_conversion_fails(tmp_path):
    result = run_bench(tmp_path, path=fake_simulator(tmp_path / "bin", SHORT_DATA))
    assert_fails(result, "lacks 12 values, the first b11_3")


def pwl_times(deck, name):
    """Times of the points of one PWL source of a deck, with its continuation lines."""
    lines = deck.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f"{name} "))
    words = lines[start].split("pwl(", 1)[1].split()
    for line in lines[start + 1:]:
        if line == "+ )":
            break
        assert line.startswith("+ ")
        words += line[2:].split()
    else:
        pytest.fail(f"source {name} is not closed")
    assert len(words) % 2 == 0
    return [float(word) for word in words[0::2]]


@pytest.mark.parametrize("form", ["short", "full"])
def test_sources_rise_in_time(tmp_path, form):
    figures(run_bench(tmp_path, path=fake_simulator(tmp_path / "bin", FORM_DATA[form]), form=("--form", form)))
    deck = (tmp_path / "run" / bench.DECK).read_text()
    for name in ("vclk", "vstart", "vcmp"):
        times = pwl_times(deck, name)
        assert all(later > earlier for earlier, later in zip(times, times[1:])), name
    clock = pwl_times(deck, "vclk")
    assert len(clock) == 1 + 4 * len(bench.clock_pulses(bench.FORMS[form]))


@pytest.mark.parametrize("form, words", [
    ((), "--form"),
    (("--form", "medium"), "invalid choice: 'medium'"),
], ids=["no_form", "unknown_form"])
def test_form_must_be_named(tmp_path, form, words):
    result = run_bench(tmp_path, form=form)
    assert_fails(result, words)
    assert not (tmp_path / "run" / bench.DECK).exists()


def test_one_wrong_bit(tmp_path):
    values, wrong = figures(run_bench(tmp_path, path=fake_simulator(tmp_path / "bin", with_level("b4_2", 3.3))))
    assert values["errors"] == 1
    assert wrong == ["wrong bit: B4 of conversion 2 (code 3276) at 1.000 VDD"]


@pytest.mark.parametrize("form", ["short", "full"])
@pytest.mark.parametrize("name, volts, errors", [
    ("b10_1", 0.32, 0),
    ("b10_1", 0.34, 1),
    ("b11_1", 2.98, 0),
    ("b11_1", 2.96, 1),
    ("b11_1", 1.65, 1),
    ("b10_1", 1.65, 1),
], ids=["low_inside", "low_past", "high_inside", "high_past", "undecided_for_one", "undecided_for_zero"])
def test_levels_at_each_limit(tmp_path, form, name, volts, errors):
    data = with_level(name, volts, FORM_DATA[form])
    values, _ = figures(run_bench(tmp_path, path=fake_simulator(tmp_path / "bin", data), form=("--form", form)))
    assert values["errors"] == errors


def test_errors_add_up(tmp_path):
    data = with_level("b5_3", 1.2, with_level("b0_1", 3.3))
    values, wrong = figures(run_bench(tmp_path, path=fake_simulator(tmp_path / "bin", data)))
    assert values["errors"] == 2
    assert len(wrong) == 2


def last_lines_dropped(data):
    return "\n".join(data.splitlines()[:-3]) + "\n"


@pytest.mark.parametrize("form", ["short", "full"])
@pytest.mark.parametrize("change, log, code, words", [
    (lambda data: None, GOOD_LOG, 0, "wrote no data file"),
    (last_lines_dropped, GOOD_LOG, 0, "lacks 3 values, the first b2_"),
    (lambda data: data.replace("2.5012500000e+02", "2.50125OOOOOe+02"), GOOD_LOG, 0, "not a number"),
    (lambda data: data.replace("2.5012500000e+02", "nan"), GOOD_LOG, 0, "power_uw is nan"),
    (lambda data: data.replace("2.5012500000e+02", "-2.5012500000e+02"), GOOD_LOG, 0, "not a positive power"),
    (lambda data: data + "b0_1 = 0\n", GOOD_LOG, 0, "written twice"),
    (lambda data: data + "b0_4 = 0\n", GOOD_LOG, 0, "holds b0_4, which the deck does not measure"),
    (lambda data: data.replace("b9_2 = ", "b9_2 "), GOOD_LOG, 0, "unreadable line"),
    (lambda data: data, GOOD_LOG + "Error: measure  b0_2  :  out of interval\n", 0, "ngspice reported"),
    (lambda data: data, GOOD_LOG.replace("Note: Simulation executed", "doAnalyses: TRAN:  Timestep too small\nNote: Simulation executed"), 0, "Timestep too small"),
    (lambda data: data, GOOD_LOG, 1, "ngspice exited with 1"),
], ids=["no_data", "truncated", "garbled_number", "nan", "negative_power", "twice", "unexpected", "unparsed",
        "error_line", "timestep", "exit"])
def test_bad_run_fails(tmp_path, form, change, log, code, words):
    path = fake_simulator(tmp_path / "bin", change(FORM_DATA[form]), log, code)
    assert_fails(run_bench(tmp_path, path=path, form=("--form", form)), words)


def test_fails_without_simulator(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    assert_fails(run_bench(tmp_path, path=str(empty)), "ngspice is not on PATH")


@pytest.mark.parametrize("netlist, cell, environment, words", [
    (CASES / "register_ports.spice", "register_case", {"SIGNOFF_NETLIST": None}, "SIGNOFF_NETLIST"),
    (CASES / "register_ports.spice", "register_case", {"SIGNOFF_DIR": None}, "SIGNOFF_DIR"),
    (CASES / "register_ports.spice", "register_case", {"SIGNOFF_VDD": None}, "SIGNOFF_VDD"),
    (CASES / "register_ports.spice", "register_case", {"SIGNOFF_VDD": "3.3V"}, "not a number"),
    (CASES / "register_ports.spice", "register_case", {"SIGNOFF_HEADER": "/absent.spice"}, "SIGNOFF_HEADER"),
    (CASES / "register_ports.spice", "sar_register_plain", {}, "no .subckt sar_register_plain"),
    (CASES / "inverter_wire.spice", "count_case", {}, "has no port CLK"),
], ids=["no_netlist", "no_folder", "no_vdd", "garbled_vdd", "no_header", "other_cell", "missing_ports"])
def test_bad_input_fails(tmp_path, netlist, cell, environment, words):
    assert_fails(run_bench(tmp_path, netlist, cell, **environment), words)


def test_extra_port_fails(tmp_path):
    netlist = tmp_path / "extra.spice"
    netlist.write_text((CASES / "register_ports.spice").read_text().replace("VDD VSS\n", "VDD VSS TEST\n", 1))
    assert_fails(run_bench(tmp_path, netlist), "ports TEST")


# hand count

def inverter_wire():
    return study.flatten(study.read_subckts([CASES / "inverter_wire.spice"]), "count_case")


def test_energy_of_known_capacitances():
    capacitance = study.net_capacitance(inverter_wire(), study.Kit(MODELS), {})

    # gate: 3.9 e0 / 11.6 nm over 1 um x (1 - 2 x 0.05) um, and 2 x 0.2 fF of overlap
    gate = 3.9 * study.EPSILON_0 / 1.16e-8 * 1e-6 * 0.9e-6 + 0.4e-15
    # drain: 1 fF of area and 0.3 fF of sidewall, both graded 0.5 at 1 V, taken over a swing of 3.3 V
    swing = 2 * (math.sqrt(4.3) - 1) / 3.3
    drain = 1.3e-15 * swing
    assert sum(capacitance["a"].values()) == pytest.approx(gate + 2e-15, rel=1e-9)
    assert sum(capacitance["y"].values()) == pytest.approx(drain + 12e-15, rel=1e-9)

    rows = study.contributions({"a": 4, "y": 6, "vss": 2}, capacitance, vdd=3.3, rate=1e6)
    energy = (2 * (gate + 2e-15) + 3 * (drain + 12e-15)) * 3.3 ** 2
    assert sum(row[3] for row in rows) / 1e6 == pytest.approx(energy, rel=1e-9)
    assert [row[0] for row in rows] == ["y", "a"]


def test_load_adds_to_its_net():
    capacitance = study.net_capacitance(inverter_wire(), study.Kit(MODELS), {"y": 20e-15})
    assert capacitance["y"]["load"] == pytest.approx(20e-15)
    with pytest.raises(study.StudyError, match="load net b0"):
        study.net_capacitance(inverter_wire(), study.Kit(MODELS), {"b0": 20e-15})


def test_net_missing_from_netlist_fails():
    capacitance = study.net_capacitance(inverter_wire(), study.Kit(MODELS), {})
    with pytest.raises(study.StudyError, match="net z switches"):
        study.contributions({"a": 4, "z": 2}, capacitance)


def test_nets_of_model_and_netlist_must_agree():
    devices = inverter_wire()
    logic = study.Netlist(nets={"a", "y", "vdd", "vss"})
    study.check_nets(devices, logic)
    with pytest.raises(study.StudyError, match="net z of the logic model"):
        study.check_nets(devices, study.Netlist(nets={"a", "y", "z"}))
    with pytest.raises(study.StudyError, match="net y of the netlist"):
        study.check_nets(devices, study.Netlist(nets={"a"}))


def copy_models(tmp_path, old, new):
    folder = tmp_path / "models" / "continuous"
    folder.mkdir(parents=True)
    for path in (MODELS / "continuous").iterdir():
        (folder / path.name).write_text(path.read_text())
    fets = folder / "models_fet.spice"
    text = fets.read_text()
    assert old in text
    fets.write_text(text.replace(old, new, 1))
    return tmp_path / "models"


@pytest.mark.parametrize("old, new, words", [
    ("cgso = {2E-10/sw_func_tox_hv_ratio}", "cgso = {2E-1O/sw_func_tox_hv_ratio}", "unreadable model parameter cgso"),
    ("cgso = {2E-10/sw_func_tox_hv_ratio}", "cgso = {2E-10/sw_func_tox_ratio}", "sw_func_tox_ratio is not defined"),
    ("dlc = 5E-8 dwc = 0", "dwc = 0", "has no dlc"),
    ("lmin = 2E-6", "lmin = 5E-7", "2 bins"),
], ids=["garbled", "undefined", "missing", "overlapping_bins"])
def test_unreadable_model_parameter_fails(tmp_path, old, new, words):
    kit = study.Kit(copy_models(tmp_path, old, new))
    with pytest.raises(study.StudyError, match=words):
        study.net_capacitance(inverter_wire(), kit, {})


@pytest.mark.parametrize("old, new, words", [
    ("C0 Y VSS 10f", "C0 Y VSS 10ff", "unreadable capacitance"),
    ("C0 Y VSS 10f", "C0 Y VSS", "unreadable capacitor"),
    ("ad=1 pd=4", "ad=1 pd=", "unreadable parameter"),
    ("X0 Y A VSS VSS", "X0 Y A VSS", "needs four nodes"),
    ("C1 A Y 2e-15", "R1 A Y 20", "element the count cannot take"),
    ("X0 Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5", "X0 Y A VSS VSS sky130_fd_pr__nfet_01v8", "unknown subcircuit"),
    (".ends count_case", "", "has no .ends"),
], ids=["capacitance", "capacitor", "parameter", "nodes", "resistor", "device", "ends"])
def test_garbled_netlist_fails(tmp_path, old, new, words):
    text = (CASES / "inverter_wire.spice").read_text()
    assert old in text
    path = tmp_path / "garbled.spice"
    path.write_text(text.replace(old, new))
    with pytest.raises(study.StudyError, match=words):
        study.flatten(study.read_subckts([path]), "count_case")


@pytest.mark.parametrize("count, simulated, inside", [
    (70.0, 100.0, True), (69.9, 100.0, False), (130.0, 100.0, True), (130.1, 100.0, False),
    (200.0, 100.0, False), (50.0, 100.0, False),
], ids=["low_edge", "low_past", "high_edge", "high_past", "twice", "half"])
def test_band_of_the_comparison(count, simulated, inside):
    if inside:
        assert study.compare(count, simulated) == pytest.approx(count / simulated)
    else:
        with pytest.raises(study.StudyError, match="outside"):
            study.compare(count, simulated)


def test_power_read_from_bench_output(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("power_uw = 327.73\nerrors = 0\n")
    assert study.bench_power(log) == pytest.approx(327.73)
    log.write_text("errors = 0\n")
    with pytest.raises(study.StudyError, match="0 power_uw lines"):
        study.bench_power(log)
    log.write_text("power_uw = 3x\n")
    with pytest.raises(study.StudyError, match="reads"):
        study.bench_power(log)


# logic model

TOY_CODES = (0b10, 0b01, 0b11)
TOY_FREE = bench.Form(TOY_CODES, None, 1e-9)
TOY_BURST = bench.Form(TOY_CODES[:2], 3, 5e-9)


def toy_logic(tmp_path, variant, change=None):
    path = tmp_path / f"toy_{variant}.spice"
    text = generator.netlist(f"sar_register_{variant}", bits=2, name="toy")
    path.write_text(text.replace(*change) if change else text)
    files = [study.SCHEMATIC / f"{name}.spice" for name in study.CELL_FILES] + [path]
    return study.flatten(study.read_subckts(files), "toy", study.LEAVES)


@pytest.mark.parametrize("variant, code_clock", [("plain", 200), ("gated", 2)])
def test_toy_register_transitions(tmp_path, variant, code_clock):
    counts = study.transitions(toy_logic(tmp_path, variant), bench, TOY_FREE, bits=2)
    inner = "xb{}_ckb"

    # 100 cycles of the clock in the conversion, and one for a gated flip-flop
    assert counts["clk"] == counts["ck"] == counts["ckn"] == 200
    assert counts["xs0_ckb"] == counts["xs1_cki"] == 200
    assert counts[inner.format(1)] == counts[inner.format(0)] == code_clock
    assert counts["s0"] == counts["s1"] == counts["start"] == 2

    # code 10 to 01: both bits change, and CMP rises once for bit 0
    assert counts["b1"] == counts["b0"] == 1
    assert counts["cmp"] == 1


@pytest.mark.parametrize("variant, code_clock", [("plain", 6), ("gated", 2)])
def test_toy_register_in_bursts(tmp_path, variant, code_clock):
    counts = study.transitions(toy_logic(tmp_path, variant), bench, TOY_BURST, bits=2)

    # three pulses: the first fall raises s0, the second s1, the third drops s1
    assert counts["clk"] == counts["ck"] == counts["ckn"] == 6
    assert counts["xs0_ckb"] == counts["xs1_cki"] == 6
    assert counts["xb1_ckb"] == counts["xb0_ckb"] == code_clock
    assert counts["s0"] == counts["s1"] == 2
    assert counts["b1"] == counts["b0"] == 1


@pytest.mark.parametrize("variant", ["plain", "gated"])
def test_burst_one_pulse_short_loses_the_last_bit(tmp_path, variant):
    short = bench.Form(TOY_BURST.codes, TOY_BURST.pulses - 1, TOY_BURST.time_step)

    # b0 is never captured and keeps the level that the model settles to
    with pytest.raises(study.StudyError, match="gives code 3 where the bench expects 2"):
        study.transitions(toy_logic(tmp_path, variant), bench, short, bits=2)


def test_gated_toy_clocks_only_while_enabled(tmp_path):
    counts = study.transitions(toy_logic(tmp_path, "gated"), bench, TOY_FREE, bits=2)
    assert counts["xb1_ckb"] == counts["xb1_cki"] == counts["xb0_cki"] == 2

    # the master of a gated flip-flop follows CMP whenever its clock is off
    assert counts["xb1_m"] == counts["xb0_m"] == 1


@pytest.mark.parametrize("form", [TOY_FREE, TOY_BURST], ids=["free", "burst"])
def test_logic_model_checks_the_code(tmp_path, form):
    logic = toy_logic(tmp_path, "gated", ("xb0 CMP", "xb0 s0"))
    with pytest.raises(study.StudyError, match="gives code"):
        study.transitions(logic, bench, form, bits=2)


def test_hand_count_refuses_an_unknown_form():
    with pytest.raises(study.StudyError, match="no form 'medium'"):
        study.hand_count("sar_register_gated", "medium")


# schematics

@pytest.mark.parametrize("variant, cells", [
    ("plain", {"inv": 8 + 12, "dff": 24, "nand2": 36}),
    ("gated", {"inv": 8, "dff": 12, "cgff": 12}),
])
def test_register_schematic(variant, cells):
    text = generator.netlist(f"sar_register_{variant}")
    assert text.splitlines()[0].startswith(f"* sar_register_{variant}, generated by schematic/sar_register.py")
    assert " m=" not in text
    found = {}
    for line in text.splitlines():
        if line.startswith("x"):
            found[line.split()[-1]] = found.get(line.split()[-1], 0) + 1
    assert found == cells


# configurations

def register_entries(config):
    data = tomllib.loads((CONFIGS / config).read_text())
    benches = {entry["name"]: entry for entry in data["bench"] if entry["name"].startswith("register_")}
    rows = {entry["name"]: entry for entry in data["spec"] if entry["name"].startswith("register_")}
    cells = {entry["name"]: entry["ports"] for entry in data["cell"]}
    return benches, rows, cells


@pytest.mark.parametrize("config, form", [("primitives.toml", "short"), ("register_study.toml", "full")])
def test_configuration_runs_its_form(config, form):
    benches, _, _ = register_entries(config)
    assert sorted(benches) == ["register_gated_power", "register_plain_power"]
    for entry in benches.values():
        assert entry["command"] == f"python3 benches/register_power.py {entry['cell']} --form {form}"


def test_both_configurations_hold_the_same_rows():
    _, rows, cells = register_entries("primitives.toml")
    _, study_rows, study_cells = register_entries("register_study.toml")
    assert sorted(rows) == sorted(study_rows) == ["register_gated_errors", "register_plain_errors"]
    for name, row in rows.items():
        assert {key: row[key] for key in ("figure", "max", "cell")} == \
            {key: study_rows[name][key] for key in ("figure", "max", "cell")}
    for cell, ports in study_cells.items():
        assert cells[cell] == ports


# the kit's models

@pytest.mark.kit
def test_kit_gate_capacitance():
    kit = study.Kit(study.kit_models())
    netlist = study.flatten(study.read_subckts(study.schematic_files("sar_register_gated")), "sar_register_gated")
    by_model = {device.model: study.gate_capacitance(kit.parameters(device), device) for device in netlist.devices}

    # 0.42 x 0.5 um: 3.9 e0 / 11.6 nm over 0.42 x 0.368 um2, and 0.42 um x 2 x (0.2755 + 0.0449) fF/um
    assert by_model["sky130_fd_pr__nfet_g5v0d10v5"] == pytest.approx(0.729e-15, rel=2e-3)
    # 0.84 x 0.5 um: 3.9 e0 / 11.75 nm over 0.84 x 0.41 um2, and 0.84 um x 2 x (0.1942 + 0.0098 + 0.012) fF/um
    assert by_model["sky130_fd_pr__pfet_g5v0d10v5"] == pytest.approx(1.375e-15, rel=2e-3)


@pytest.mark.kit
@pytest.mark.parametrize("form, clock", [("full", 200), ("short", 26)])
def test_kit_hand_counts(form, clock):
    plain, _ = study.hand_count("sar_register_plain", form)
    gated, _ = study.hand_count("sar_register_gated", form)
    assert dict((row[0], row[1]) for row in plain)["xb5_ckb"] == clock
    assert dict((row[0], row[1]) for row in gated)["xb5_ckb"] == 2
    assert dict((row[0], row[1]) for row in gated)["ck"] == clock
    assert sum(row[3] for row in gated) < sum(row[3] for row in plain)


def extracted(cell):
    subprocess.run(["signoff", "extract", "signoff/primitives.toml", cell], cwd=ROOT, check=True, capture_output=True)
    return ROOT / "build" / "extracted" / f"{cell}.spice"


def simulated_power(tmp_path, cell, netlist):
    header = tmp_path / "header.spice"
    section = pair_offset.library_section(study.kit_models() / "sky130.lib.spice", "tt")
    header.write_text("\n".join(["* tt", *section, ".temp 27", ".param vdd=3.3"]) + "\n")
    folder = tmp_path / "run"
    folder.mkdir()
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder),
               SIGNOFF_VDD="3.3", SIGNOFF_CORNER="tt")
    result = subprocess.run([sys.executable, str(BENCH), cell, "--form", "short"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=900)
    values, wrong = figures(result)
    assert values["errors"] == 0, wrong
    return values["power_uw"]


# the gated register in the short form only, to keep the unit tests inside their share of CI; the plain one
# and the full form were compared in the study runs of the clock-gated register document
@pytest.mark.kit
@pytest.mark.slow
def test_hand_count_against_extracted_simulation(tmp_path):
    cell = "sar_register_gated"
    netlist = extracted(cell)
    simulated = simulated_power(tmp_path, cell, netlist)
    rows, _ = study.hand_count(cell, "short", netlist)
    study.compare(sum(row[3] for row in rows) * 1e6, simulated)
