import importlib.util
import math
import os
import re
import shutil
import struct
import subprocess
import sys
import zlib
from pathlib import Path

import pytest

from sar_adc import spectrum_plot
from sar_adc.spectrum import SpectrumError, fit, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "sampler_spectrum.py"
PLOT = ROOT / "sar_adc" / "spectrum_plot.py"
CASES = ROOT / "tests" / "cases" / "spectrum"

POINTS = 32
CYCLES = 15
AMPLITUDE = 0.4
OFFSET = 0.05

# the project's row on dynamic.sampler_sfdr_db
SFDR_LIMIT = 68

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")

specification = importlib.util.spec_from_file_location("sampler_spectrum", BENCH)
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)


def record(levels, points=POINTS, cycles=CYCLES, offset=OFFSET, printed=True):
    """A sine with harmonics at the given dBc, printed to nine digits as wrdata does unless told otherwise."""
    values = []
    for index in range(points):
        value = offset + AMPLITUDE * math.sin(2 * math.pi * cycles * index / points + 0.3)
        for order, level in levels.items():
            phase = 2 * math.pi * order * cycles * index / points + 0.3 * order + 0.2
            value += AMPLITUDE * 10 ** (level / 20) * math.sin(phase)
        values.append(float(f"{value:.8e}") if printed else value)
    return values


def run_bench(folder, *arguments, held=None, environment=None):
    folder.mkdir(exist_ok=True)
    if held is not None:
        shutil.copy(CASES / held, folder / "held.data")
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    env.update(environment or {})
    env = {name: value for name, value in env.items() if value is not None}
    command = [sys.executable, str(BENCH), *(arguments or ("--points", "32", "--cycles", "15"))]
    return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)


def run_plot(source, output):
    return subprocess.run([sys.executable, str(PLOT), str(source), str(output)], cwd=ROOT, capture_output=True,
                          text=True, timeout=60)


def png_chunks(data):
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    chunks, position = [], 8
    while position < len(data):
        length, = struct.unpack(">I", data[position:position + 4])
        kind = data[position + 4:position + 8]
        body = data[position + 8:position + 8 + length]
        crc, = struct.unpack(">I", data[position + 8 + length:position + 12 + length])
        assert crc == zlib.crc32(kind + body)
        chunks.append((kind, body))
        position += 12 + length
    return chunks


# fit

def test_known_harmonics():
    spectrum = fit(record({2: -74, 3: -80}), CYCLES)

    assert spectrum.fundamental == pytest.approx(AMPLITUDE, rel=1e-6)
    assert spectrum.offset == pytest.approx(OFFSET, abs=1e-7)
    assert spectrum.level_db(2) == pytest.approx(-74, abs=0.5)
    assert spectrum.level_db(3) == pytest.approx(-80, abs=0.5)
    assert spectrum.sfdr_db == pytest.approx(74, abs=0.5)
    assert spectrum.largest_spur == 2
    assert (spectrum.bins[1], spectrum.bins[2], spectrum.bins[3]) == (15, 2, 13)
    assert sorted(spectrum.harmonics) == list(range(2, 17))


def test_single_tone_by_hand():
    # HD2 of 0.4 V at -70 dBc is 126.49 uV
    spectrum = fit(record({2: -70}, printed=False), CYCLES)

    assert spectrum.harmonics[2] == pytest.approx(0.4 * 10 ** -3.5, rel=1e-9)
    assert spectrum.sfdr_db == pytest.approx(70, abs=1e-9)


@pytest.mark.parametrize("levels, order, sfdr", [
    ({2: -70, 3: -75}, 2, 70),
    ({2: -77, 3: -72}, 3, 72),
])
def test_largest_spur(levels, order, sfdr):
    spectrum = fit(record(levels), CYCLES)

    assert spectrum.largest_spur == order
    assert spectrum.sfdr_db == pytest.approx(sfdr, abs=0.05)


def test_harmonics_beyond_the_fit_are_left_out():
    spectrum = fit(record({2: -90, 5: -60}), CYCLES, harmonics=3)

    assert sorted(spectrum.harmonics) == [2, 3]
    assert spectrum.sfdr_db == pytest.approx(90, abs=0.05)


@pytest.mark.parametrize("levels, below", [
    ({2: -67.9, 3: -72}, True),
    ({2: -72, 3: -68.1}, False),
])
def test_sfdr_limit(levels, below):
    assert (fit(record(levels), CYCLES).sfdr_db < SFDR_LIMIT) is below


def test_pure_sine_is_infinite():
    spectrum = fit(record({}, printed=False), CYCLES)

    assert spectrum.sfdr_db == math.inf
    assert spectrum.largest_spur is None
    assert set(spectrum.harmonics.values()) == {0.0}
    assert spectrum.level_db(2) == -math.inf


def test_pure_sine_is_no_figure():
    with pytest.raises(bench.BenchError, match="no harmonic"):
        bench.figures(fit(record({}, printed=False), CYCLES))


@pytest.mark.parametrize("samples, cycles, words", [
    (record({2: -74}, points=15, cycles=7), 7, "15 points"),
    (record({2: -74}), 14, "share a factor"),
    (record({2: -74}), 16, "share a factor"),
    (record({2: -74}, points=33, cycles=17), 17, "not below half"),
    (record({2: -74}), 17, "not below half"),
    (record({2: -74}), 15.5, "not a positive whole number"),
    (record({2: -74}), 0, "not a positive whole number"),
    (record({2: -74}), "15", "not a positive whole number"),
    (record({2: -74})[:10] + [math.nan] + record({2: -74})[11:], CYCLES, "point 10 is nan"),
    (record({2: -74})[:10] + [math.inf] + record({2: -74})[11:], CYCLES, "point 10 is inf"),
    (record({2: -74})[:10] + ["0.1"] + record({2: -74})[11:], CYCLES, "not a number"),
    (record({2: -74})[:10] + [None] + record({2: -74})[11:], CYCLES, "not a number"),
    ([OFFSET] * POINTS, CYCLES, "no fundamental"),
], ids=["short", "shared_factor", "half", "above_half_odd", "above_half", "fraction", "zero", "text_cycles", "nan", "inf",
        "text_sample", "none_sample", "constant"])
def test_refused_records(samples, cycles, words):
    with pytest.raises(SpectrumError, match=words):
        fit(samples, cycles)


@pytest.mark.parametrize("points, cycles", [(16, 7), (33, 16)])
def test_shortest_and_fastest_records(points, cycles):
    spectrum = fit(record({2: -74}, points=points, cycles=cycles), cycles)

    assert spectrum.sfdr_db == pytest.approx(74, abs=0.05)


@pytest.mark.parametrize("harmonics, allowed", [(2, False), (3, True), (16, True), (17, False), (3.5, False)])
def test_harmonics_count(harmonics, allowed):
    if allowed:
        assert len(fit(record({2: -74}), CYCLES, harmonics).harmonics) == harmonics - 1
    else:
        with pytest.raises(SpectrumError, match="harmonics"):
            fit(record({2: -74}), CYCLES, harmonics)


# wrdata records

def test_read_good_record():
    values = read_wrdata(CASES / "held_good.data")

    assert len(values) == POINTS
    assert values == record({2: -74, 3: -80})


@pytest.mark.parametrize("name, words", [
    ("held_missing.data", "no data file"),
    ("held_empty.data", "is empty"),
    ("held_garbled.data", "line 10 does not read"),
    ("held_complex.data", "3 columns"),
    ("held_nan.data", "line 21 holds nan"),
    ("held_index_gap.data", "line 6 has index"),
])
def test_refused_files(name, words):
    with pytest.raises(SpectrumError, match=words):
        read_wrdata(CASES / name)


# post script

def test_bench_figure(tmp_path):
    result = run_bench(tmp_path / "run", held="held_good.data")
    assert result.returncode == 0, result.stderr

    figures = [FIGURE.match(line) for line in result.stdout.splitlines()]
    figures = [match.groups() for match in figures if match]
    assert figures == [("sampler_sfdr_db", "74.00")]
    assert "harmonic 2 at bin 2" in result.stdout

    rows = [line.split() for line in (tmp_path / "run" / "spectrum.data").read_text().splitlines()
            if not line.startswith("#")]
    assert [int(row[0]) for row in rows] == list(range(1, 17))
    assert rows[0][1] == "15" and float(rows[0][3]) == 0
    assert rows[1][1] == "2" and float(rows[1][3]) == pytest.approx(-74, abs=0.01)
    assert rows[2][1] == "13" and float(rows[2][3]) == pytest.approx(-80, abs=0.01)


@pytest.mark.parametrize("held, arguments, environment, words", [
    (None, (), {}, "no data file"),
    ("held_garbled.data", (), {}, "does not read"),
    ("held_short.data", (), {}, "31 points, 32 expected"),
    ("held_good.data", ("--points", "31", "--cycles", "15"), {}, "32 points, 31 expected"),
    ("held_good.data", ("--points", "32", "--cycles", "14"), {}, "share a factor"),
    ("held_good.data", ("--points", "32"), {}, "--cycles"),
    ("held_good.data", (), {"SIGNOFF_DIR": None}, "SIGNOFF_DIR is not set"),
], ids=["missing", "garbled", "short", "long", "shared_factor", "no_cycles", "no_folder"])
def test_bench_refuses(tmp_path, held, arguments, environment, words):
    result = run_bench(tmp_path / "run", *arguments, held=held, environment=environment)

    assert result.returncode != 0
    assert result.stdout == ""
    assert words in result.stderr


# plot

def test_plot(tmp_path):
    first, second = tmp_path / "first.png", tmp_path / "second.png"
    for output in (first, second):
        result = run_plot(CASES / "spectrum_good.data", output)
        assert result.returncode == 0, result.stderr
    data = first.read_bytes()
    assert data == second.read_bytes()

    chunks = png_chunks(data)
    assert [kind for kind, _ in chunks] == [b"IHDR", b"IDAT", b"IEND"]
    assert struct.unpack(">IIBBBBB", chunks[0][1]) == (480, 240, 8, 2, 0, 0, 0)
    raw = zlib.decompress(chunks[1][1])
    assert len(raw) == 240 * (1 + 480 * 3)

    def pixel(x, y):
        start = y * (1 + 480 * 3) + 1 + 3 * x
        return tuple(raw[start:start + 3])

    # bins 0 to 16 share the width, the fundamental reaching 0 dBc and HD2 -74 dBc
    slot = (spectrum_plot.RIGHT - spectrum_plot.LEFT) / 17
    fundamental = round(spectrum_plot.LEFT + 15.5 * slot)
    second_harmonic = round(spectrum_plot.LEFT + 2.5 * slot)
    level = round(spectrum_plot.TOP + 74 / 120 * (spectrum_plot.BOTTOM - spectrum_plot.TOP))
    assert pixel(fundamental, spectrum_plot.TOP) == spectrum_plot.FUNDAMENTAL
    assert pixel(second_harmonic, level) == spectrum_plot.HARMONIC
    assert pixel(second_harmonic, level - 1) != spectrum_plot.HARMONIC


def test_plot_zero_harmonic(tmp_path):
    result = run_plot(CASES / "spectrum_zero_harmonic.data", tmp_path / "plot.png")

    assert result.returncode == 0, result.stderr
    assert (tmp_path / "plot.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("name, words", [
    ("spectrum_missing.data", "no spectrum file"),
    ("spectrum_garbled.data", "3 columns"),
    ("held_empty.data", "holds no spectrum"),
])
def test_plot_refuses(tmp_path, name, words):
    result = run_plot(CASES / name, tmp_path / "plot.png")

    assert result.returncode != 0
    assert words in result.stderr
    assert not (tmp_path / "plot.png").exists()
