import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sampler_benches"
STRESS = ROOT / "benches" / "sampler_stress.sp"
DYNAMIC = ROOT / "benches" / "sampler_dynamic.sp"
POST = ROOT / "benches" / "sampler_spectrum.py"
SCHEMATIC = ROOT / "schematic" / "sample_dac.spice"

VDDA = 3.3
# the stress deck's inputs: full scale, 1.6 V peak about VCM, over both runs
INPUT_RANGE = (1.65 - 1.6, 1.65 + 1.6)
# the locked row on stress.boot_stress_v
STRESS_LIMIT = 5.0

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)

def deck_with(bench, cell, folder):
    """The bench deck as sign-off would run it on a stand-in cell: title line, header, cell, the rest."""
    title, rest = bench.read_text().split("\n", 1)
    text = "\n".join([title, f'.include "{CASES / "header.spice"}"', f'.include "{CASES / cell}"', rest])
    deck = folder / "run.sp"
    deck.write_text(text)
    return deck


def simulate(deck):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                            timeout=300)
    return result.stdout + result.stderr


def figures(log):
    return {name: float(value) for name, value in FIGURE.findall(log)}


def levels(cell):
    """The .param levels of a stand-in stress cell."""
    values = {}
    for line in (CASES / cell).read_text().splitlines():
        match = re.match(r"^\.param (\w+)=(\S+)$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def terminal_pairs():
    """Gate-source, gate-drain and gate-bulk of every bootstrap device, and gate-source and gate-drain of every
    input switch, read from the schematic of record."""
    text = SCHEMATIC.read_text()
    bootstrap = text.split(".subckt bootstrap", 1)[1].split(".ends", 1)[0]
    pairs = set()
    for line in bootstrap.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("XM"):
            drain, gate, source, bulk = (name.lower() for name in fields[1:5])
            pairs |= {(gate, source), (gate, drain), (gate, bulk)}
    switches = set()
    for line in text.splitlines():
        fields = line.split()
        if fields and re.fullmatch(r"XMI[PN][0-9PH]", fields[0]):
            switches.add(fields[1][2:].lower())
    return pairs, sorted(switches)


def net_level(values, side, net):
    """The level of a net of one side in a stand-in, or the input's range for VIN."""
    if net == "vin":
        return INPUT_RANGE
    if net == "vdda":
        return (VDDA, VDDA)
    if net == "vss":
        return (0.0, 0.0)
    if net in ("trk", "trkb"):
        return (values[net], values[net])
    return (values[f"{side}_{net}"], values[f"{side}_{net}"])


def expected_stress(cell):
    values = levels(cell)
    pairs, switches = terminal_pairs()
    worst = 0.0
    for side in "pn":
        for first, second in pairs:
            (a_low, a_high), (b_low, b_high) = net_level(values, side, first), net_level(values, side, second)
            worst = max(worst, abs(a_high - b_low), abs(a_low - b_high))
        gate = values[f"{side}_g"]
        for net in switches:
            worst = max(worst, abs(gate - values[f"{side}_b{net}"]))
            worst = max(worst, abs(gate - INPUT_RANGE[0]), abs(gate - INPUT_RANGE[1]))
    return worst


@pytest.mark.parametrize("cell", ["bootstrap_worst.spice", "switch_worst.spice", "just_under.spice",
                                  "just_past.spice", "negative.spice"])
def test_stress_is_the_largest_pair(tmp_path, cell):
    log = simulate(deck_with(STRESS, cell, tmp_path))
    assert "rror" not in log, log[-2000:]
    assert figures(log)["boot_stress_v"] == pytest.approx(expected_stress(cell), abs=2e-3)


def test_stress_cases_stand_on_both_sides_of_the_row():
    assert expected_stress("just_under.spice") == pytest.approx(4.99)
    assert expected_stress("just_past.spice") == pytest.approx(5.01)
    assert expected_stress("just_under.spice") < STRESS_LIMIT < expected_stress("just_past.spice")


def test_stress_worst_comes_from_either_kind_of_device():
    # the largest pair is a bootstrap device in one case and an input switch in the other
    assert expected_stress("bootstrap_worst.spice") == pytest.approx(4.4)
    assert expected_stress("switch_worst.spice") == pytest.approx(4.6)


def test_stress_catches_a_brief_peak(tmp_path):
    # at 4 us of the first run VINN is 1.65 - 1.6 sin(63 degrees), and it falls by about 5 mV over the 2 ns pulse;
    # a deck that missed the pulse would read 3.7 V
    log = simulate(deck_with(STRESS, "brief_peak.spice", tmp_path))
    vinn = 1.65 - 1.6 * math.sin(math.radians(63))
    assert figures(log)["boot_stress_v"] == pytest.approx(4.7 - vinn, abs=0.01)


def test_stress_deck_probes_every_bootstrap_net():
    # every net of a bootstrap device, and every bottom plate of an input switch, is probed on both sides
    deck = STRESS.read_text()
    pairs, switches = terminal_pairs()
    nets = {net for pair in pairs for net in pair} - {"vin", "g", "vdda", "vss", "trk", "trkb"}
    for side in "pn":
        for net in nets:
            assert f"v(xdut.xboot{side}.{net})" in deck
        for net in switches:
            assert f"v(xdut.b{side}{net})" in deck


def test_stress_missing_net_is_an_error(tmp_path):
    # sign-off voids a run in which ngspice reports an error, so the figure cannot come from a partial list
    log = simulate(deck_with(STRESS, "missing_net.spice", tmp_path))
    assert "Error" in log


def run_dynamic(tmp_path, cell):
    folder = tmp_path / "run"
    folder.mkdir()
    log = simulate(deck_with(DYNAMIC, cell, folder))
    assert "rror" not in log, log[-2000:]
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    post = subprocess.run([sys.executable, str(POST), "--points", "32", "--cycles", "15"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)
    return log, post


def deck_amplitude():
    return float(re.search(r"amplitude=([0-9.]+)", DYNAMIC.read_text()).group(1))


def test_dynamic_third_harmonic(tmp_path):
    # topp - topn = -2 A sin - 2 c A^3 sin^3, so HD3 = (c A^3 / 2) / (2 A + 3 c A^3 / 2)
    amplitude, cubic = deck_amplitude(), 6.22e-4
    third = cubic * amplitude ** 3 / 2
    fundamental = 2 * amplitude + 1.5 * cubic * amplitude ** 3
    _, post = run_dynamic(tmp_path, "sampler_hd3.spice")
    assert post.returncode == 0, post.stderr
    assert figures(post.stdout)["sampler_sfdr_db"] == pytest.approx(20 * math.log10(fundamental / third), abs=0.5)


def test_dynamic_second_harmonic(tmp_path):
    # a square term on one side only: HD2 = (s A^2 / 2) / (2 A)
    amplitude, square = deck_amplitude(), 2.0e-4
    second = square * amplitude ** 2 / 2
    _, post = run_dynamic(tmp_path, "sampler_hd2.spice")
    assert post.returncode == 0, post.stderr
    assert figures(post.stdout)["sampler_sfdr_db"] == pytest.approx(20 * math.log10(2 * amplitude / second), abs=0.5)


def test_dynamic_reads_after_the_top_plates_open(tmp_path):
    # a sampler that sits at VCM while the top-plate switches are closed gives the clean sine only if every point
    # is read after they open
    _, post = run_dynamic(tmp_path, "sampler_reset.spice")
    assert post.returncode == 0, post.stderr
    assert figures(post.stdout)["sampler_sfdr_db"] > 120
