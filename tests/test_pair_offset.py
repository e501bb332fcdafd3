import math
import tomllib
from pathlib import Path

import pytest

from studies import pair_offset

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pair_offset"
PARAMETER = "sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5"

# offset over threshold difference of the two instances of the shared-draw case at the bench's bias
MODEL_GAIN = 1.048

# 99th percentile of a 30-sample sigma over the true sigma, sqrt(chi-square(0.99, 29) / 29)
SIGMA_PERCENTILE = 1.3076

# a band around the hand estimate that a doubled sigma leaves
BAND = (0.75, 1.33)

FAILED_MEASURE = (CASES / "failed_measure.out").read_text()
GOOD_RUN = (CASES / "good_run.out").read_text()


def models(tmp_path, value_line):
    path = tmp_path / "models_global.spice"
    path.write_text((CASES / "models_global.spice").read_text().replace("VALUE_LINE", value_line))
    return path


def pair_offset_row():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    rows = [row for row in config.get("spec", []) if row.get("name") == "pair_offset"]
    assert len(rows) == 1, "signoff/primitives.toml needs exactly one row pair_offset"
    return rows[0]


# kit coefficient

def test_coefficient_read_from_kit_line(tmp_path):
    path = models(tmp_path, f"+ {PARAMETER} = 1.200e-02 ;  5V Pmos VT, estimated, was zero")
    assert pair_offset.mismatch_coefficient(path) == pytest.approx(0.012)


def test_missing_models_file_fails(tmp_path):
    with pytest.raises(pair_offset.StudyError, match="not a file"):
        pair_offset.mismatch_coefficient(tmp_path / "models_global.spice")


def test_missing_coefficient_fails(tmp_path):
    path = models(tmp_path, "+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03 ;  Pmos VT")
    with pytest.raises(pair_offset.StudyError, match="missing"):
        pair_offset.mismatch_coefficient(path)


def test_garbled_coefficient_fails(tmp_path):
    path = models(tmp_path, f"+ {PARAMETER} = 1.2OOe-02 ;  5V Pmos VT")
    with pytest.raises(pair_offset.StudyError, match="unreadable"):
        pair_offset.mismatch_coefficient(path)


def test_coefficient_set_twice_fails(tmp_path):
    path = models(tmp_path, f"+ {PARAMETER} = 1.200e-02\n+ {PARAMETER} = 1.300e-02")
    with pytest.raises(pair_offset.StudyError, match="2 times"):
        pair_offset.mismatch_coefficient(path)


def test_zero_coefficient_fails(tmp_path):
    path = models(tmp_path, f"+ {PARAMETER} = 0")
    with pytest.raises(pair_offset.StudyError, match="positive"):
        pair_offset.mismatch_coefficient(path)


def test_hand_estimate_by_area():
    assert pair_offset.hand_sigma_mv(0.012, 5, 1, 8) == pytest.approx(2.6833, abs=1e-4)
    assert pair_offset.hand_sigma_mv(0.012, 5, 1, 4) == pytest.approx(2.6833 * math.sqrt(2), abs=1e-4)


# ngspice output

def test_offset_read_from_run():
    values = pair_offset.figures(GOOD_RUN)
    assert pair_offset.figure(values, "offset_mv") == pytest.approx(-6.717256)


def test_failed_measure_fails():
    with pytest.raises(pair_offset.StudyError, match="failed"):
        pair_offset.figures(FAILED_MEASURE)


def test_missing_offset_fails():
    values = pair_offset.figures(GOOD_RUN.replace("offset_mv = -6.7172560e+00\n", ""))
    with pytest.raises(pair_offset.StudyError, match="missing"):
        pair_offset.figure(values, "offset_mv")


def test_garbled_offset_fails():
    with pytest.raises(pair_offset.StudyError, match="unreadable"):
        pair_offset.figures(GOOD_RUN.replace("-6.7172560e+00", "-6.71725e+0O"))


def test_offset_printed_twice_fails():
    with pytest.raises(pair_offset.StudyError, match="more than once"):
        pair_offset.figures(GOOD_RUN + "offset_mv = 1.0\n")


def test_offset_not_a_number_fails():
    with pytest.raises(pair_offset.StudyError, match="nan"):
        pair_offset.figures(GOOD_RUN.replace("-6.7172560e+00", "nan"))


def test_spread_needs_two_samples():
    assert pair_offset.spread([1.0, 3.0]) == pytest.approx((2.0, math.sqrt(2)))
    with pytest.raises(pair_offset.StudyError, match="two samples"):
        pair_offset.spread([1.0])


# kit section and deck

def test_section_includes_made_absolute(tmp_path):
    library = tmp_path / "sky130.lib.spice"
    library.write_text(".lib tt\n.param MC_MM_SWITCH=0\n.include a.spice\n.endl tt\n"
                       ".lib tt_mm\n.param MC_MM_SWITCH=1\n.include continuous/b.spice\n.endl tt_mm\n")
    section = pair_offset.library_section(library, "tt_mm")
    assert section == [".param MC_MM_SWITCH=1", f'.include "{tmp_path / "continuous" / "b.spice"}"']


@pytest.mark.parametrize("text, words", [
    (".lib tt\n.include a.spice\n.endl tt\n", "no section tt_mm"),
    (".lib tt_mm\n.include a.spice\n", "no .endl"),
    (".lib tt_mm\n.param MC_MM_SWITCH=1\n.endl tt_mm\n", "no models"),
])
def test_bad_section_fails(tmp_path, text, words):
    library = tmp_path / "sky130.lib.spice"
    library.write_text(text)
    with pytest.raises(pair_offset.StudyError, match=words):
        pair_offset.library_section(library, "tt_mm")


def test_deck_keeps_title_and_one_thread():
    bench = pair_offset.BENCH.read_text()
    deck = pair_offset.sample_deck(bench, [".include models.spice"], Path("/pair.spice"), 7, probes=True)
    lines = deck.splitlines()

    assert lines[0] == bench.splitlines()[0]
    assert lines[1] == ".include models.spice"
    assert ".option seed=7" in lines
    assert '.include "/pair.spice"' in lines
    assert "set num_threads=1" in lines
    assert lines.index("op") < lines.index(".endc")


def test_deck_without_title_fails():
    with pytest.raises(pair_offset.StudyError, match="title"):
        pair_offset.sample_deck("vsupply vdd 0 3.3\n", [], Path("/pair.spice"), 1)


# against the kit

@pytest.mark.kit
def test_row_between_matched_pair_and_half_area():
    estimate = pair_offset.hand_estimate_mv()
    limit = pair_offset_row()["max"]

    assert estimate == pytest.approx(2.683, abs=0.001)
    assert estimate * MODEL_GAIN * SIGMA_PERCENTILE <= limit < estimate * math.sqrt(2)


@pytest.mark.kit
def test_model_gain_of_threshold_difference(tmp_path):
    values = pair_offset.samples(CASES / "pmos_pair_shared_draw.spice", 1, tmp_path, probes=True)[0]
    difference = (values["threshold_a"] - values["threshold_b"]) * 1000
    assert -values["offset_mv"] / difference == pytest.approx(MODEL_GAIN, abs=0.002)


def sigma_ratio(netlist, folder):
    runs = pair_offset.samples(netlist, 30, folder)
    _, sigma = pair_offset.spread([pair_offset.figure(values, "offset_mv") for values in runs])
    return sigma / pair_offset.hand_estimate_mv()


@pytest.mark.kit
def test_schematic_sigma_near_hand_estimate(tmp_path):
    assert BAND[0] < sigma_ratio(pair_offset.SCHEMATIC, tmp_path) < BAND[1]


# ngspice draws one AGAUSS for each kit instance, so m=8 gives all eight fingers of a side one threshold
@pytest.mark.kit
def test_shared_draw_is_outside_the_band(tmp_path):
    assert sigma_ratio(CASES / "pmos_pair_shared_draw.spice", tmp_path) > BAND[1]


@pytest.mark.kit
def test_offset_outside_sweep_voids_the_sample(tmp_path):
    with pytest.raises(pair_offset.StudyError, match="failed"):
        pair_offset.samples(CASES / "pmos_pair_unequal.spice", 1, tmp_path)
