import os
import re
import subprocess
import sys
import textwrap
from pathlib import Path

import klayout.db as kdb
import pytest

from awatile.layout import LABEL_DATATYPE

ROOT = Path(__file__).resolve().parents[1]
DOCUMENT = ROOT / "doc" / "getting_started.rst"
CALLS = ["pairs.differential_pair(", "pairs.mirror(", "pairs.guarded_pair(", "logic.cell(",
         "routes.shielded_route(", "capacitor_array.array("]
HEADING = re.compile(r"^(-+|=+|~+)$")
ROW = re.compile(r"^\s*\* - (.*)$")


def indented_block(lines, start):
    """The lines after a directive that are indented under it, and the index after them."""
    block = []
    index = start
    while index < len(lines) and (not lines[index].strip() or lines[index].startswith(" ")):
        block.append(lines[index])
        index += 1
    return block, index


def sections(text):
    """Title, python scripts and ports of every section of the document."""
    lines = text.splitlines()
    found = []
    index = 0
    while index < len(lines):
        line = lines[index]
        if index + 1 < len(lines) and line.strip() and HEADING.match(lines[index + 1]):
            found.append({"title": line.strip(), "scripts": [], "ports": []})
            index += 2
            continue
        if line.startswith(".. code-block:: python"):
            block, index = indented_block(lines, index + 1)
            found[-1]["scripts"].append(textwrap.dedent("\n".join(block)).strip() + "\n")
            continue
        if line.startswith(".. list-table::"):
            block, index = indented_block(lines, index + 1)
            if not any(row.strip() == ":header-rows: 1" for row in block):
                raise AssertionError(f"a table in {found[-1]['title']} has no header row")
            first = [ROW.match(row).group(1).strip() for row in block if ROW.match(row)]
            found[-1]["ports"] += first[1:]
            continue
        index += 1
    return found


def scripts():
    return [(section["title"], section["scripts"][0], section["ports"])
            for section in sections(DOCUMENT.read_text()) if section["scripts"]]


def cases():
    return [pytest.param(title, script, ports, id=title) for title, script, ports in scripts()]


def labels(path):
    layout = kdb.Layout()
    layout.read(str(path))
    top, = layout.top_cells()
    found = set()
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != LABEL_DATATYPE:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.add(shape.text_string)
    return found


def environment(target, cache):
    values = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
    values["PYTHONPATH"] = str(target)
    values["AWATILE_CACHE"] = str(cache)
    return values


@pytest.fixture(scope="module")
def installed(tmp_path_factory, pip_installed):
    """The package installed by pip into a target folder, and a cache of device cells shared by the scripts."""
    base = tmp_path_factory.mktemp("getting_started")
    target = pip_installed

    # the venv also holds the checkout as an editable install, which must not be the one imported
    process = subprocess.run([sys.executable, "-c", "import awatile; print(awatile.__file__)"], cwd=base,
                             env=environment(target, base / "cache"), capture_output=True, text=True, timeout=60)
    assert process.returncode == 0, process.stderr
    assert Path(process.stdout.strip()) == target / "awatile" / "__init__.py"
    return target, base / "cache"


def test_document_holds_one_script_for_each_primitive():
    found = scripts()
    assert len(found) == len(CALLS)
    for call in CALLS:
        holders = [title for title, script, _ in found if call in script]
        assert len(holders) == 1, (call, holders)
    for title, script, ports in found:
        assert sum(call in script for call in CALLS) == 1, title
        assert ".write(" in script, title
        assert ports, f"{title} names no port"


def test_parser_reads_scripts_and_ports_of_a_section():
    text = "Title\n=====\n\nPart\n----\n\n.. code-block:: python\n\n   x = 1\n   print(x)\n\n" \
           ".. list-table::\n   :header-rows: 1\n\n   * - port\n     - layer\n   * - A\n     - metal 2\n"
    found = sections(text)
    assert [section["title"] for section in found] == ["Title", "Part"]
    assert found[1]["scripts"] == ["x = 1\nprint(x)\n"]
    assert found[1]["ports"] == ["A"]


def test_parser_refuses_a_table_without_its_header_row():
    text = "Part\n----\n\n.. list-table::\n\n   * - A\n     - metal 2\n"
    with pytest.raises(AssertionError, match="no header row"):
        sections(text)


@pytest.mark.kit
@pytest.mark.parametrize("title, script, ports", cases())
def test_script_runs_outside_the_repository(installed, tmp_path, title, script, ports):
    target, cache = installed
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "script.py").write_text(script)
    process = subprocess.run([sys.executable, "script.py"], cwd=folder, env=environment(target, cache),
                             capture_output=True, text=True, timeout=900)
    assert process.returncode == 0, process.stderr

    written = sorted(folder.glob("*.gds"))
    assert len(written) == 1, written
    missing = sorted(set(ports) - labels(written[0]))
    assert not missing, f"{title}: no label for {', '.join(missing)}"
