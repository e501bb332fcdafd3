import subprocess
import tomllib
from pathlib import Path

import pytest

from studies import pair_offset

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "mirror_ratio"
BENCH = ROOT / "benches" / "mirror_ratio.sp"


def row():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    found = [entry for entry in config["spec"] if entry["name"] == "mirror_ratio"]
    assert len(found) == 1
    return found[0]["min"], found[0]["max"]


def ratio(netlist, folder, corner="tt"):
    section = pair_offset.prepare_folder(folder, pair_offset.combined_models(), corner)
    title, *body = BENCH.read_text().splitlines()
    header = [*section, f".temp {pair_offset.TEMPERATURE}", f".param vdd={pair_offset.VDD}", f'.include "{Path(netlist).resolve()}"']
    (Path(folder) / "mirror.sp").write_text("\n".join([title, *header, *body]) + "\n")
    run = subprocess.run(["ngspice", "-b", "mirror.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    if run.returncode != 0:
        raise pair_offset.StudyError(f"ngspice failed: {run.stdout[-300:]}{run.stderr[-300:]}")
    return pair_offset.figure(pair_offset.figures(run.stdout + run.stderr), "ratio")


@pytest.mark.kit
def test_schematic_gives_four(tmp_path):
    low, high = row()
    found = ratio(ROOT / "schematic" / "pmos_mirror.spice", tmp_path)
    assert found == pytest.approx(4.0, abs=0.005)
    assert low <= found <= high


@pytest.mark.kit
@pytest.mark.parametrize("case, expected", [("output_seven", 3.5), ("output_nine", 4.5)])
def test_one_finger_off_leaves_the_row(tmp_path, case, expected):
    found = ratio(CASES / f"{case}.spice", tmp_path)
    assert found == pytest.approx(expected, abs=0.005)
    low, high = row()
    assert not low <= found <= high


@pytest.mark.kit
def test_missing_cell_fails(tmp_path):
    with pytest.raises(pair_offset.StudyError):
        ratio(CASES / "other_cell.spice", tmp_path)


@pytest.mark.kit
def test_missing_netlist_fails(tmp_path):
    with pytest.raises(pair_offset.StudyError):
        ratio(tmp_path / "absent.spice", tmp_path)
