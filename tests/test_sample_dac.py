import subprocess
import sys
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "sar_adc" / "sample_dac.py"
SCHEMATIC = ROOT / "schematic" / "sample_dac.spice"

PORTS = {"VINP", "VINN", "TOPP", "TOPN", "VCM", "PHS", "PHT", "PHV", "VDDA", "VSS"}


def build(path):
    result = subprocess.run([sys.executable, str(GENERATOR), str(path)], cwd=ROOT, capture_output=True, text=True,
                            timeout=600)
    assert result.returncode == 0, result.stderr
    return path.read_bytes()


def test_two_builds_are_identical(tmp_path):
    assert build(tmp_path / "first.gds") == build(tmp_path / "second.gds")


def test_labels_only_in_the_top_cell(tmp_path):
    # equal labels in the two sides' instances would merge their nets in the extraction
    build(tmp_path / "sample_dac.gds")
    layout = kdb.Layout()
    layout.read(str(tmp_path / "sample_dac.gds"))
    top = layout.top_cell()
    labels, pins = {}, set()
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    labels.setdefault(cell.name, set()).add(shape.text.string)
    assert set(labels) == {top.name}
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == 16:
            for shape in top.shapes(index).each():
                pins.add(shape.bbox())
    assert PORTS <= labels[top.name]
    assert len(pins) == len(PORTS)


def test_ports_agree_with_the_schematic():
    header = next(line for line in SCHEMATIC.read_text().splitlines() if line.startswith(".subckt sample_dac"))
    assert set(header.split()[2:]) == PORTS
