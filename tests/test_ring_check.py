import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from awatile.layout import DBU, LAYERS

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ring_check"


def units(value):
    return int(round(value / DBU))


def write_case(case, folder, name=None, marker_text=None):
    """Write a case file to GDS: its first [[cell]] is the top cell, boxes are listed under layer names."""
    data = tomllib.loads((CASES / f"{case}.toml").read_text())
    layout = kdb.Layout()
    layout.dbu = DBU
    cells = {entry["name"]: layout.create_cell(entry["name"]) for entry in data["cell"]}
    for entry in data["cell"]:
        cell = cells[entry["name"]]
        for layer, boxes in entry.items():
            if layer in LAYERS and layer != "marker":
                for box in boxes:
                    cell.shapes(layout.layer(*LAYERS[layer])).insert(kdb.Box(*(units(value) for value in box)))
        for x, y, text in entry.get("marker", []):
            text = text if marker_text is None else marker_text
            cell.shapes(layout.layer(*LAYERS["marker"])).insert(kdb.Text(text, kdb.Trans(units(x), units(y))))
        for child, x, y in entry.get("instances", []):
            cell.insert(kdb.CellInstArray(cells[child].cell_index(), kdb.Trans(units(x), units(y))))
    path = folder / f"{name or case}.gds"
    layout.write(str(path))
    return path


def check(*paths):
    return subprocess.run([sys.executable, "-m", "awatile.ring_check", *map(str, paths)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def line(path, cell, x, y, found, required, verdict):
    return f"{path} {cell} at ({x:.3f}, {y:.3f}) um: rings found {found}, required {required}, {verdict}"


def assert_unreadable(result, words):
    assert result.returncode == 2
    assert "least_margin" not in result.stdout
    assert words in result.stderr


# rings counted

@pytest.mark.parametrize("case, found", [("one_ring", 1), ("two_rings", 2)])
def test_closed_rings_are_counted(tmp_path, case, found):
    path = write_case(case, tmp_path)
    result = check(path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [line(path, case, 0.4, 0.5, found, found, "ok"), "least_margin = 0"]
    assert result.stderr == ""


@pytest.mark.parametrize("case", ["gap_legal", "gap_one_step", "c_shape", "one_tap_short", "corner_touch"])
def test_open_ring_is_no_ring(tmp_path, case):
    path = write_case(case, tmp_path)
    result = check(path)
    assert result.returncode == 1
    assert result.stdout.splitlines() == [line(path, case, 0.4, 0.5, 0, 1, "short"), "least_margin = -1"]
    assert "has 0 rings of tap around it, 1 required" in result.stderr


def test_required_two_found_one(tmp_path):
    path = write_case("required_two_found_one", tmp_path)
    result = check(path)
    assert result.returncode == 1
    assert result.stdout.splitlines() == [line(path, "required_two_found_one", 0.4, 0.5, 1, 2, "short"),
                                          "least_margin = -1"]


def test_device_in_subcell(tmp_path):
    path = write_case("subcell", tmp_path)
    result = check(path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [line(path, "subcell_top", 5.4, 3.5, 1, 1, "ok"), "least_margin = 0"]


# least margin over devices and files

@pytest.mark.parametrize("case, found", [("low_first", [1, 2]), ("low_last", [2, 1])])
def test_least_margin_of_two_devices(tmp_path, case, found):
    path = write_case(case, tmp_path)
    result = check(path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [line(path, case, 0.4, 0.5, found[0], 1, "ok"),
                                          line(path, case, 10.4, 0.5, found[1], 1, "ok"),
                                          "least_margin = 0"]


@pytest.mark.parametrize("order", [("one_ring", "required_two_found_one"), ("required_two_found_one", "one_ring")])
def test_least_margin_over_files(tmp_path, order):
    paths = [write_case(case, tmp_path) for case in order]
    result = check(*paths)
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert len(lines) == 3 and lines[-1] == "least_margin = -1"
    assert [text.split()[0] for text in lines[:2]] == [str(path) for path in paths]


# markers that cannot be judged

@pytest.mark.parametrize("text", ["rings", "rings two", "rings 0", "rings -1", "rings 1.5", "ring 1",
                                  "RINGS 1", " rings 1", "rings 1 2"])
def test_garbled_marker_text(tmp_path, text):
    result = check(write_case("one_ring", tmp_path, marker_text=text))
    assert_unreadable(result, f"marker '{text}' at (0.400, 0.500) um: the text must be 'rings N'")
    assert result.stdout == ""


@pytest.mark.parametrize("case, words", [("no_device", "no diffusion under the marker"),
                                         ("no_poly", "no poly crosses the diffusion under the marker")])
def test_marker_with_no_device(tmp_path, case, words):
    result = check(write_case(case, tmp_path))
    assert_unreadable(result, words)
    assert result.stdout == ""


def test_file_with_no_marker(tmp_path):
    assert_unreadable(check(write_case("no_marker", tmp_path)), "no guard-ring marker")


def test_two_top_cells(tmp_path):
    assert_unreadable(check(write_case("two_tops", tmp_path)), "needs exactly one top cell, has 2 (first, second)")


# files that cannot be read

def test_missing_file(tmp_path):
    assert_unreadable(check(tmp_path / "absent.gds"), "absent.gds: no such file")


def test_text_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    assert_unreadable(check(path), "not a GDS file")


def test_truncated_gds(tmp_path):
    whole = write_case("one_ring", tmp_path).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    assert_unreadable(check(path), "klayout cannot read it")


def test_good_file_beside_a_missing_one(tmp_path):
    good = write_case("one_ring", tmp_path)
    result = check(good, tmp_path / "absent.gds")
    assert_unreadable(result, "absent.gds: no such file")
    assert result.stdout.splitlines() == [line(good, "one_ring", 0.4, 0.5, 1, 1, "ok")]


def test_no_arguments():
    result = check()
    assert result.returncode == 2
    assert "usage" in result.stderr and result.stdout == ""


# the netlist of the circuit under test

def test_netlist_names_the_top_cell(tmp_path):
    path = write_case("one_ring", tmp_path)
    result = check("--netlist", CASES / "one_ring.spice", path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [line(path, "one_ring", 0.4, 0.5, 1, 1, "ok"), "least_margin = 0"]


def test_netlist_of_another_cell(tmp_path):
    result = check("--netlist", CASES / "other_cell.spice", write_case("one_ring", tmp_path))
    assert_unreadable(result, "top cell one_ring is not a subcircuit of the netlist")
    assert result.stdout == ""


@pytest.mark.parametrize("netlist, words", [("absent.spice", "no such file"), ("no_subckt.spice", "holds no .subckt")])
def test_netlist_that_cannot_be_read(tmp_path, netlist, words):
    result = check("--netlist", CASES / netlist, write_case("one_ring", tmp_path))
    assert_unreadable(result, words)
    assert result.stdout == ""


# a crash is never a pass

def test_exception_exits_with_its_own_code(tmp_path, monkeypatch, capsys):
    from awatile import ring_check

    def crash(name, netlist=None):
        raise KeyError("planted")

    monkeypatch.setattr(ring_check, "check_file", crash)
    monkeypatch.setattr(sys, "argv", ["ring_check", str(write_case("one_ring", tmp_path))])
    with pytest.raises(SystemExit) as stop:
        ring_check.run()
    assert stop.value.code == 3
    output = capsys.readouterr()
    assert output.out == "" and "failed with KeyError" in output.err


def test_gds_with_no_cell(tmp_path):
    path = tmp_path / "empty.gds"
    kdb.Layout().write(str(path))
    assert_unreadable(check(path), "needs exactly one top cell, has 0 (none)")
