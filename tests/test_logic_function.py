import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from studies import pair_offset

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "logic_function.py"
CASES = ROOT / "tests" / "cases" / "logic_function"
SCHEMATIC = ROOT / "schematic"
VDD = 3.3

FIGURE = re.compile(r"^(\w+) = (\S+)$")

specification = importlib.util.spec_from_file_location("logic_function", BENCH)
bench = importlib.util.module_from_spec(specification)
sys.modules["logic_function"] = bench
specification.loader.exec_module(bench)

# a coarse setup scan keeps the flip-flop runs to a few seconds
COARSE = ("--scan-step", "0.1", "--hold-step", "0.1")


def run_bench(tmp_path, cell, netlist, *options, header=None, init=None, **environment):
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    env = dict(os.environ, SIGNOFF_HEADER=str(header or CASES / "header.spice"), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD), SIGNOFF_CORNER="tt")
    if init:
        env["SPICE_USERINIT_DIR"] = str(init)
    for name, value in environment.items():
        if value is None:
            env.pop(name, None)
        else:
            env[name] = value
    return subprocess.run([sys.executable, str(BENCH), cell, *options], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"unexpected output line {line!r}"
        values[match.group(1)] = float(match.group(2))
    return values


def assert_fails(result, words):
    assert result.returncode != 0
    assert result.stdout == ""
    assert words in result.stderr


def netlist(tmp_path, *files):
    """One netlist of the given cells, in order."""
    path = tmp_path / "cells.spice"
    path.write_text("".join(Path(file).read_text() for file in files))
    return path


def record(*cells):
    return [SCHEMATIC / f"{cell}.spice" for cell in cells]


@pytest.fixture(scope="module")
def kit(tmp_path_factory):
    """The tt header and the kit's start-up file, as plain includes that ngspice loads in a fraction of a second."""
    folder = tmp_path_factory.mktemp("kit")
    section = pair_offset.prepare_folder(folder / "init", pair_offset.combined_models(), "tt")
    header = folder / "header.spice"
    header.write_text("\n".join(["* tt", *section, ".temp 27", ""]))
    return {"header": header, "init": folder / "init"}


# synthetic waveforms

def ramps(events, stop, step=bench.STEP, width=100):
    """Samples of a node that starts low and moves to each (time, level) along a ramp centred on the time."""
    values, level, position = [], 0, 0
    for index in range(stop // step + 1):
        time = index * step
        while position < len(events) and time >= events[position][0] + width / 2:
            level = events[position][1]
            position += 1
        if position < len(events) and time > events[position][0] - width / 2:
            fraction = (time - events[position][0] + width / 2) / width
            values.append(VDD * (level + (events[position][1] - level) * fraction))
        else:
            values.append(VDD * level)
    return bench.Waveform(values, step)


def gate_output(cell, rise, fall, wrong=None):
    """Output of an ideal gate over the transition tour, with one state's level replaced by wrong = (state, level)."""
    tour = bench.transition_tour(len(bench.CELLS[cell][0]))
    levels = [bench.LOGIC[cell](*state) for state in tour]
    if wrong:
        levels[wrong[0]] = wrong[1]
    events = []
    for index in range(1, len(tour)):
        if levels[index] != levels[index - 1]:
            events.append((bench.STATE * index + (rise if levels[index] else fall), levels[index]))
    initial = [(0, levels[0])] if levels[0] else []
    return ramps(initial + events, bench.STATE * len(tour)), tour


def flop_output(plan, respond, hold=(0, 0)):
    """Q of an ideal flip-flop: respond(capture, rising) gives the delay in ps of a capture whose D changed
    at capture.lead before the edge, or None when it is missed. A D that changes less than hold (rising,
    falling) after an edge goes through at that edge."""
    events, level = [], 0
    for index, capture in enumerate(plan):
        if not capture.enable or capture.d == level:
            continue
        if capture.kind in bench.HOLDS:
            if -capture.lead < hold[0 if capture.d else 1]:
                events.append((bench.edge_time(index) - capture.lead + 300, capture.d))
                level = capture.d
            continue
        changed = index > 0 and capture.d != plan[index - 1].d
        delay = respond(capture, capture.d == 1) if changed else respond(None, capture.d == 1)
        if delay is not None:
            events.append((bench.edge_time(index) + delay, capture.d))
            level = capture.d
    return ramps(events, bench.flop_stop(plan))


def steady(rise, fall):
    return lambda capture, rising: rise if rising else fall


def with_setup(rise_setup, fall_setup, rise=600, fall=500):
    """Captures whose D changed later than the setup of its direction are missed."""
    def respond(capture, rising):
        if capture is not None and capture.lead < (rise_setup if rising else fall_setup):
            return None
        return rise if rising else fall
    return respond


def flop(respond, cell="dff", leads=None, lags=None, hold=(0, 0)):
    leads = leads if leads is not None else bench.scan_leads(1500, 100)
    lags = lags if lags is not None else bench.scan_leads(600, 100)
    plan = bench.flop_plan(cell, leads, lags)
    return bench.flop_figures(flop_output(plan, respond, hold), plan, leads, VDD, lags)


# gates on synthetic waveforms

def test_tour_passes_every_transition_once():
    for width in (1, 2):
        tour = bench.transition_tour(width)
        pairs = list(zip(tour, tour[1:]))
        states = {tuple((code >> bit) & 1 for bit in range(width)) for code in range(2 ** width)}
        assert len(pairs) == len(set(pairs)) == len(states) * (len(states) - 1)
        assert all(before != after for before, after in pairs)


@pytest.mark.parametrize("cell", ["inv", "nand2"])
@pytest.mark.parametrize("rise, fall", [(300, 200), (200, 300)])
def test_gate_delay_is_worst_of_rise_and_fall(cell, rise, fall):
    wave, tour = gate_output(cell, rise, fall)
    found = bench.combinational_figures(wave, cell, tour, VDD)
    assert found == {"errors": 0, "delay_ns": pytest.approx(0.3, abs=1e-9)}


@pytest.mark.parametrize("delay, inside", [(1990, True), (2010, False)])
def test_gate_delay_measured_to_the_picosecond(delay, inside):
    wave, tour = gate_output("nand2", delay, 100)
    found = bench.combinational_figures(wave, "nand2", tour, VDD)
    assert found["delay_ns"] == pytest.approx(delay / 1000, abs=1e-9)
    assert (found["delay_ns"] <= 2.0) is inside


@pytest.mark.parametrize("level", [1, 0.5])
def test_gate_wrong_or_undecided_state_counts(level):
    tour = bench.transition_tour(2)
    state = tour.index((1, 1))
    wave, _ = gate_output("nand2", 300, 200, wrong=(state, level))
    assert bench.combinational_figures(wave, "nand2", tour, VDD) == {"errors": 1}


@pytest.mark.parametrize("state, level, errors", [
    ((1, 1), 0.09, 0), ((1, 1), 0.11, 1), ((0, 1), 0.91, 0), ((0, 1), 0.89, 1),
], ids=["low_inside", "low_past", "high_inside", "high_past"])
def test_gate_levels_just_inside_and_past_the_thresholds(state, level, errors):
    tour = bench.transition_tour(2)
    # every visit of the state reads that level
    wave, _ = gate_output("nand2", 300, 200)
    values = list(wave.values)
    for index, visited in enumerate(tour):
        if visited == state:
            start, end = bench.STATE * index + 1000, bench.STATE * (index + 1)
            values[start // bench.STEP:end // bench.STEP] = [level * VDD] * ((end - start) // bench.STEP)
    visits = tour.count(state)
    found = bench.combinational_figures(bench.Waveform(values), "nand2", tour, VDD)
    assert found["errors"] == errors * visits


def test_gate_output_that_never_settles_fails():
    tour = bench.transition_tour(1)
    wave = bench.Waveform([VDD / 2] * (bench.STATE * len(tour) // bench.STEP + 1))
    with pytest.raises(bench.BenchError, match="never settles"):
        bench.combinational_figures(wave, "inv", tour, VDD)


# flip-flops on synthetic waveforms

@pytest.mark.parametrize("rise, fall", [(600, 500), (500, 600)])
def test_clk_q_is_worst_of_rise_and_fall(rise, fall):
    found = flop(steady(rise, fall))
    assert found["errors"] == 0
    assert found["clk_q_rise_ns"] == pytest.approx(rise / 1000)
    assert found["clk_q_fall_ns"] == pytest.approx(fall / 1000)
    assert found["clk_q_ns"] == pytest.approx(0.6)


def first_and_rest(first, rest, fall=500):
    """The first rising capture of the fixed sequence takes first ps, every later one rest ps."""
    seen = []

    def respond(capture, rising):
        if not rising:
            return fall
        if capture is not None and capture.kind == "function":
            seen.append(capture)
            return first if len(seen) == 1 else rest
        return 600
    return respond


@pytest.mark.parametrize("first, rest", [(450, 600), (600, 450)])
def test_clk_q_is_worst_and_hold_margin_least_of_unequal_captures(first, rest):
    found = flop(first_and_rest(first, rest), lags=bench.scan_leads(600, 10), hold=(200, 0))
    assert found["errors"] == 0
    assert found["clk_q_rise_ns"] == pytest.approx(0.6)
    assert found["hold_margin_ns"] == pytest.approx(0.45 - 0.2)


@pytest.mark.parametrize("rise, fall", [(500, 600), (600, 500)])
def test_hold_margin_takes_the_faster_direction(rise, fall):
    found = flop(steady(rise, fall), lags=bench.scan_leads(600, 10), hold=(200, 0))
    assert found["hold_margin_ns"] == pytest.approx(0.5 - 0.2)


@pytest.mark.parametrize("delay, inside", [(1990, True), (2010, False)])
def test_clk_q_just_inside_and_past_the_row(delay, inside):
    found = flop(steady(delay, 500))
    assert found["clk_q_ns"] == pytest.approx(delay / 1000, abs=1e-9)
    assert (found["clk_q_ns"] <= 2.0) is inside


@pytest.mark.parametrize("rise_setup, fall_setup", [(300, 200), (200, 300)])
def test_setup_is_worst_of_the_two_edges(rise_setup, fall_setup):
    leads = bench.scan_leads(1500, 10)
    found = flop(with_setup(rise_setup, fall_setup), leads=leads)
    assert found["setup_rise_ns"] == pytest.approx(rise_setup / 1000)
    assert found["setup_fall_ns"] == pytest.approx(fall_setup / 1000)
    assert found["setup_ns"] == pytest.approx(0.3)


@pytest.mark.parametrize("setup, inside", [(990, True), (1010, False)])
def test_setup_just_inside_and_past_the_row(setup, inside):
    found = flop(with_setup(setup, 100), leads=bench.scan_leads(1500, 10))
    assert found["setup_ns"] == pytest.approx(setup / 1000)
    assert (found["setup_ns"] <= 1.0) is inside


def test_setup_scan_returns_the_lead_before_the_first_failure():
    # missed between 0.72 and 0.68 ns only; the scan ends at 0.72 and the lower passes do not count
    def respond(capture, rising):
        if capture is not None and 680 <= capture.lead <= 720:
            return None
        return 600
    found = flop(respond, leads=bench.scan_leads(1500, 10))
    assert found["setup_rise_ns"] == pytest.approx(0.73)
    assert found["setup_fall_ns"] == pytest.approx(0.73)


def test_slow_capture_past_ten_percent_fails():
    # 1.09 times the long-lead delay above 0.4 ns of lead, 1.11 times below
    def respond(capture, rising):
        reference = 600 if rising else 500
        if capture is not None and capture.kind in ("rise", "fall"):
            return reference * (1.09 if capture.lead >= 400 else 1.11)
        return reference
    found = flop(respond, leads=bench.scan_leads(1500, 10))
    assert found["setup_rise_ns"] == pytest.approx(0.4)
    assert found["setup_fall_ns"] == pytest.approx(0.4)


def test_lead_zero_pass_prints_zero():
    found = flop(steady(600, 500))
    assert found["setup_ns"] == 0
    lines = bench.figure_lines(found)
    assert "setup_ns = 0" in lines
    assert "errors = 0" in lines
    assert "clk_q_ns = 0.6000" in lines


def test_longest_lead_failure_fails():
    with pytest.raises(bench.BenchError, match="longest lead"):
        flop(with_setup(1600, 100))


@pytest.mark.parametrize("rise_hold, fall_hold", [(205, 105), (105, 205)])
def test_hold_is_worst_of_the_two_edges(rise_hold, fall_hold):
    # a D that changes less than the hold after the edge leaks through; the scan finds the least safe lag
    found = flop(steady(600, 500), lags=bench.scan_leads(600, 10), hold=(rise_hold, fall_hold))
    assert found["hold_rise_ns"] == pytest.approx((rise_hold + 5) // 10 * 10 / 1000)
    assert found["hold_fall_ns"] == pytest.approx((fall_hold + 5) // 10 * 10 / 1000)
    assert found["hold_ns"] == pytest.approx(0.21)
    assert found["hold_margin_ns"] == pytest.approx(0.5 - 0.21)


@pytest.mark.parametrize("hold, inside", [(390, True), (410, False)])
def test_hold_margin_just_inside_and_past_the_row(hold, inside):
    # fastest clock-to-output 500 ps, row at least 0.1 ns
    found = flop(steady(600, 500), lags=bench.scan_leads(600, 10), hold=(hold, 0))
    assert found["hold_ns"] == pytest.approx(hold / 1000)
    assert (found["hold_margin_ns"] >= 0.1) is inside


def test_lag_zero_pass_prints_zero_hold():
    found = flop(steady(600, 500))
    assert found["hold_ns"] == 0
    assert "hold_ns = 0" in bench.figure_lines(found)
    assert found["hold_margin_ns"] == pytest.approx(0.5)


def test_longest_lag_failure_fails():
    with pytest.raises(bench.BenchError, match="longest lag"):
        flop(steady(600, 500), hold=(700, 0))


def test_hold_leak_does_not_count_as_an_error():
    # the leaked value is the one that the next edge captures anyway, so only the hold figure shows it
    found = flop(steady(600, 500), lags=bench.scan_leads(600, 10), hold=(300, 300))
    assert found["errors"] == 0


@pytest.mark.parametrize("leads, passes, least", [
    ([30, 20, 10, 0], [True, True, False, True], 20),
    ([30, 20, 10, 0], [True, True, True, True], 0),
    ([30, 20, 10, 0], [True, False, False, False], 30),
])
def test_least_lead(leads, passes, least):
    assert bench.least_lead(leads, passes) == least


@pytest.mark.parametrize("leads, passes", [([30, 20], [False, True]), ([], [])])
def test_least_lead_fails_without_a_first_pass(leads, passes):
    with pytest.raises(bench.BenchError):
        bench.least_lead(leads, passes)


def test_missed_capture_counts_and_leaves_out_timing():
    plan = bench.flop_plan("dff", bench.scan_leads(1500, 100))
    target = bench.edge_time(2)

    def respond(capture, rising):
        return 600 if rising else 500
    wave = flop_output(plan, respond)
    # Q held low through the first rising capture
    values = list(wave.values)
    for index in range((target + 600 - 50) // bench.STEP, bench.read_time(2) // bench.STEP + 1):
        values[index] = 0.0
    found = bench.flop_figures(bench.Waveform(values), plan, bench.scan_leads(1500, 100), VDD)
    assert found == {"errors": 1}


def test_enable_low_holds_and_enable_ignored_counts():
    leads = bench.scan_leads(1500, 100)
    assert flop(steady(600, 500), cell="cgff", leads=leads)["errors"] == 0

    plan = bench.flop_plan("cgff", leads)
    ignored = [bench.Capture(capture.d, capture.lead, capture.kind) for capture in plan]
    wave = flop_output(ignored, steady(600, 500))
    disabled = sum(capture.kind == "disabled" for capture in plan)
    assert disabled >= 8
    assert bench.flop_figures(wave, plan, leads, VDD)["errors"] == disabled


def test_q_that_moves_and_returns_while_enable_is_low_counts():
    leads = bench.scan_leads(1500, 100)
    plan = bench.flop_plan("cgff", leads)
    wave = flop_output(plan, steady(600, 500))
    first = next(index for index, capture in enumerate(plan) if capture.kind == "disabled")
    values = list(wave.values)
    # a glitch to 40% of VDD in the middle of one disabled cycle; Q is back low before the read
    middle = (bench.edge_time(first) + 1000) // bench.STEP
    values[middle] = 0.4 * VDD
    found = bench.flop_figures(bench.Waveform(values), plan, leads, VDD)
    assert found == {"errors": 1}


def test_q_that_moves_when_enable_falls_counts():
    leads = bench.scan_leads(1500, 100)
    plan = bench.flop_plan("cgff", leads)
    wave = flop_output(plan, steady(600, 500))
    first = next(index for index, capture in enumerate(plan) if capture.kind == "disabled")
    values = list(wave.values)
    # a glitch 0.5 ns after EN falls, ahead of the first edge with EN low
    moment = (bench.edge_time(first) - bench.ENABLE_LEAD + 500) // bench.STEP
    values[moment] = 0.4 * VDD
    found = bench.flop_figures(bench.Waveform(values), plan, leads, VDD)
    assert found == {"errors": 1}


def test_plans_hold_the_stimulus_rules():
    for cell in ("dff", "cgff"):
        plan = bench.flop_plan(cell, bench.scan_leads())
        function = [capture for capture in plan if capture.kind == "function"]
        pairs = list(zip(function, function[1:]))
        assert len(function) >= 16
        assert any(a.d == 0 and b.d == 1 for a, b in pairs)
        assert any(a.d == 1 and b.d == 0 for a, b in pairs)
        assert any(a.d == b.d for a, b in pairs)

        # EN changes only while CK is low
        changes = bench.flop_changes(plan)
        clock = changes["CK"][1]
        high = [(clock[index][0], clock[index + 1][0]) for index in range(0, len(clock), 2)]
        for time, _ in changes["EN"][1]:
            assert not any(start - 100 <= time + 100 and time - 100 <= end + 100 for start, end in high)
    disabled = [capture for capture in bench.flop_plan("cgff", []) if capture.kind == "disabled"]
    assert len(disabled) >= 8
    assert {capture.d for capture in disabled} == {0, 1}


# data files and logs

def test_good_data_file_reads():
    wave = bench.read_data(CASES / "data_good.data", "v(y)", 100)
    assert wave.end() == 100
    assert wave.at(50) == pytest.approx(VDD / 2)
    assert wave.crossing(VDD / 2, True, 0, 100) == pytest.approx(50)
    assert wave.crossing(VDD / 2, False, 0, 100) is None


@pytest.mark.parametrize("start, end, found", [(4, 10, 5.0), (5, 10, None), (0, 5, 5.0), (0, 4, None)])
def test_crossing_is_after_start_and_up_to_end(start, end, found):
    # the waveform passes 1.0 at 5 ps
    assert bench.Waveform([0.0, 2.0], 10).crossing(1.0, True, start, end) == found


@pytest.mark.parametrize("name, words", [
    ("data_non_numeric", "not numeric"),
    ("data_truncated", "rows"),
    ("data_missing_column", "columns"),
    ("data_short_row", "fields"),
    ("data_long_row", "has 3 fields, not 2"),
    ("data_off_grid", "off the grid"),
    ("data_off_grid_just_past", "off the grid"),
    ("data_nan", "nan"),
    ("data_other_vector", "columns"),
    ("data_empty", "columns"),
    ("absent", "no data file"),
])
def test_garbled_data_file_fails(name, words):
    with pytest.raises(bench.BenchError, match=re.escape(words)):
        bench.read_data(CASES / f"{name}.data", "v(y)", 100)


def test_row_just_inside_the_grid_tolerance_reads():
    # 0.005 ps off a 10 ps grid, where the tolerance is 0.01 ps
    wave = bench.read_data(CASES / "data_off_grid_just_inside.data", "v(y)", 100)
    assert wave.at(50) == pytest.approx(VDD / 2)


def test_data_file_shorter_than_the_run_fails():
    with pytest.raises(bench.BenchError, match="rows"):
        bench.read_data(CASES / "data_good.data", "v(y)", 200)


def test_good_log_passes():
    bench.check_log(CASES / "log_good.out")


@pytest.mark.parametrize("name", ["log_unknown_subckt", "log_timestep"])
def test_log_with_an_error_fails(name):
    with pytest.raises(bench.BenchError, match="reported errors"):
        bench.check_log(CASES / f"{name}.out")


def test_missing_log_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="ngspice wrote no log"):
        bench.check_log(tmp_path / "absent.out")


# the bench against a stand-in simulator

def write_data(path, wave, name):
    lines = [f" time              {name}"]
    lines += [f" {index * wave.step * 1e-12:.10e}  {value:.10e}" for index, value in enumerate(wave.values)]
    path.write_text("\n".join(lines) + "\n")


def fake_ngspice(tmp_path, log, data=None, code=0):
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / "ngspice"
    lines = [f"#!{sys.executable}", "import shutil, sys", "from pathlib import Path"]
    if log is not None:
        lines += ["log = sys.argv[sys.argv.index('-o') + 1]", f"Path(log).write_text({log!r})"]
    if data:
        lines.append(f"shutil.copy({str(data)!r}, Path(sys.argv[-1]).with_suffix('.data'))")
    lines.append(f"sys.exit({code})")
    fake.write_text("\n".join(lines) + "\n")
    fake.chmod(0o755)
    return str(folder)


@pytest.fixture
def inverter_data(tmp_path):
    wave, _ = gate_output("inv", 320, 250)
    path = tmp_path / "inverter.data"
    write_data(path, wave, "v(y)")
    return path


GOOD_LOG = (CASES / "log_good.out").read_text()


def test_stand_in_run_gives_figures(tmp_path, inverter_data):
    path = fake_ngspice(tmp_path, GOOD_LOG, inverter_data)
    found = figures(run_bench(tmp_path, "inv", SCHEMATIC / "inv.spice", PATH=path))
    assert found == {"errors": 0, "delay_ns": pytest.approx(0.32, abs=1e-6)}

    deck = (tmp_path / "run" / "inv_function.sp").read_text()
    assert deck.startswith("* inv: function at tt\n")
    assert "set num_threads=1" in deck
    assert "cload y 0 20f" in deck
    assert "xdut a y vdd 0 inv" in deck


@pytest.mark.parametrize("log, data, code, words", [
    (GOOD_LOG, True, 1, "ngspice exited with 1"),
    ("Error: unknown subckt\n" + GOOD_LOG, True, 0, "ngspice reported errors"),
    (GOOD_LOG, False, 0, "no data file"),
    (None, True, 0, "ngspice wrote no log"),
], ids=["exit", "error_line", "no_data", "no_log"])
def test_stand_in_failures(tmp_path, inverter_data, log, data, code, words):
    path = fake_ngspice(tmp_path, log, inverter_data if data else None, code)
    assert_fails(run_bench(tmp_path, "inv", SCHEMATIC / "inv.spice", PATH=path), words)


def test_short_data_from_the_simulator_fails(tmp_path, inverter_data):
    short = tmp_path / "short.data"
    short.write_text("".join(inverter_data.read_text().splitlines(keepends=True)[:500]))
    path = fake_ngspice(tmp_path, GOOD_LOG, short)
    assert_fails(run_bench(tmp_path, "inv", SCHEMATIC / "inv.spice", PATH=path), "rows")


def test_fails_without_ngspice(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    assert_fails(run_bench(tmp_path, "inv", SCHEMATIC / "inv.spice", PATH=str(empty)), "ngspice is not on PATH")


@pytest.mark.parametrize("cell, file, environment, words", [
    ("inv", "inv.spice", {"SIGNOFF_NETLIST": None}, "SIGNOFF_NETLIST"),
    ("inv", "inv.spice", {"SIGNOFF_HEADER": "/nonexistent/header.spice"}, "SIGNOFF_HEADER"),
    ("inv", "inv.spice", {"SIGNOFF_DIR": None}, "SIGNOFF_DIR"),
    ("inv", "inv.spice", {"SIGNOFF_VDD": "3.3V"}, "SIGNOFF_VDD"),
    ("inv", CASES / "other_cell.spice", {}, "no .subckt inv"),
    ("inv", CASES / "inv_missing_port.spice", {}, "has ports A VDD VSS"),
    ("inv", CASES / "inv_extra_port.spice", {}, "has ports A Y VDD VSS SUB"),
    ("nand2", "inv.spice", {}, "no .subckt nand2"),
], ids=["no_netlist", "no_header", "no_run_folder", "garbled_vdd", "no_cell", "missing_port", "extra_port",
        "other_cell"])
def test_fails_on_bad_input(tmp_path, cell, file, environment, words):
    path = SCHEMATIC / file if isinstance(file, str) else file
    assert_fails(run_bench(tmp_path, cell, path, **environment), words)


@pytest.mark.parametrize("options, words", [
    (("--scan-step", "0.007"), "does not end at a lead of 0"),
    (("--scan-from", "0"), "does not end at a lead of 0"),
    (("--scan-step", "0.0105"), "whole number of picoseconds"),
], ids=["step_off_zero", "no_scan", "fraction_of_a_picosecond"])
def test_fails_on_bad_scan(tmp_path, options, words):
    assert_fails(run_bench(tmp_path, "dff", SCHEMATIC / "dff.spice", *options), words)


def test_unknown_cell_is_refused(tmp_path):
    result = run_bench(tmp_path, "nor2", SCHEMATIC / "inv.spice")
    assert result.returncode != 0
    assert result.stdout == ""


# the cells of record and wrong cells, with the kit's tt models

@pytest.mark.kit
@pytest.mark.parametrize("cell", ["inv", "nand2"])
def test_gates_of_record(tmp_path, kit, cell):
    found = figures(run_bench(tmp_path, cell, SCHEMATIC / f"{cell}.spice", **kit))
    assert found["errors"] == 0
    assert 0.05 < found["delay_ns"] < 1.0
    assert set(found) == {"errors", "delay_ns"}


@pytest.mark.kit
@pytest.mark.parametrize("cell, cells", [("dff", ["dff"]), ("cgff", ["inv", "nand2", "dff", "cgff"])])
def test_flip_flops_of_record(tmp_path, kit, cell, cells):
    found = figures(run_bench(tmp_path, cell, netlist(tmp_path, *record(*cells)), *COARSE, **kit))
    assert found["errors"] == 0
    assert 0.2 < found["clk_q_ns"] < 2.0
    assert found["clk_q_ns"] == max(found["clk_q_rise_ns"], found["clk_q_fall_ns"])
    assert 0 <= found["setup_ns"] <= 0.2
    assert 0 <= found["hold_ns"] < found["clk_q_ns"]
    assert found["hold_margin_ns"] > 0
    assert set(found) == {"errors", "clk_q_ns", "clk_q_rise_ns", "clk_q_fall_ns", "setup_ns", "setup_rise_ns",
                          "setup_fall_ns", "hold_ns", "hold_rise_ns", "hold_fall_ns", "hold_margin_ns"}


@pytest.mark.kit
@pytest.mark.parametrize("cell, files, options", [
    ("inv", [CASES / "inv_buffer.spice"], ()),
    ("nand2", [CASES / "nand2_nor.spice"], ()),
    ("nand2", [CASES / "nand2_and.spice"], ()),
    ("dff", [CASES / "dff_falling_edge.spice"], COARSE),
    ("cgff", [*record("inv", "nand2", "dff"), CASES / "cgff_enable_ignored.spice"], COARSE),
], ids=["inverter_as_buffer", "nand_as_nor", "nand_as_and", "falling_edge", "enable_ignored"])
def test_wrong_cells_count_errors(tmp_path, kit, cell, files, options):
    result = run_bench(tmp_path, cell, netlist(tmp_path, *files), *options, **kit)
    found = figures(result)
    assert found["errors"] > 0
    assert set(found) == {"errors"}
    assert "no timing is measured" in result.stderr


@pytest.mark.kit
def test_late_data_gives_setup_above_zero(tmp_path, kit):
    # D reaches the master through two long-channel inverters; a full scan gives 0.35 ns for a rising D and
    # 0.40 ns for a falling D
    netlist = CASES / "dff_late_data.spice"
    found = figures(run_bench(tmp_path, "dff", netlist, "--scan-from", "0.6", "--scan-step", "0.01", "--hold-step", "0.1",
                              **kit))
    assert found["errors"] == 0
    assert found["setup_rise_ns"] == pytest.approx(0.35, abs=0.02)
    assert found["setup_fall_ns"] == pytest.approx(0.40, abs=0.02)
    assert found["setup_ns"] == max(found["setup_rise_ns"], found["setup_fall_ns"])


@pytest.mark.kit
def test_late_data_fails_at_a_short_longest_lead(tmp_path, kit):
    result = run_bench(tmp_path, "dff", CASES / "dff_late_data.spice", "--scan-from", "0.2", "--scan-step", "0.1",
                       **kit)
    assert_fails(result, "longest lead")


@pytest.mark.kit
@pytest.mark.parametrize("cell, file, options, words", [
    ("inv", "inv_open_output.spice", (), "never settles"),
    ("dff", "dff_open_output.spice", COARSE, "never settles"),
    ("inv", "inv_unknown_device.spice", (), "unknown subckt"),
], ids=["inverter_open_output", "flip_flop_open_output", "unknown_device"])
def test_broken_cells_fail(tmp_path, kit, cell, file, options, words):
    assert_fails(run_bench(tmp_path, cell, CASES / file, *options, **kit), words)
