import os
import subprocess
import sys
from pathlib import Path

import pytest

DOCUMENT = Path(__file__).resolve().parents[1] / "doc" / "own_cell.rst"
CONFIGURATION = "signoff/my_pair.toml"
ADDITION = "signoff/my_pair.toml, bench and spec"
SCHEMATIC = "schematic/my_pair.spice"
BENCH = "benches/balance.sp"
RUN_LIMIT_SECONDS = 900

# the same cell as the project's nmos_pair_interdigitated, two units a side
GENERATOR = """\
import sys

from awatile import pairs

pairs.differential_pair("my_pair", "nfet", w=1.0, l=0.5, units=2).write(sys.argv[1])
"""


def named_blocks(text):
    blocks = {}
    lines = text.splitlines()
    for index, line in enumerate(lines[:-1]):
        option = lines[index + 1].strip()
        if not line.startswith(".. code-block::") or not option.startswith(":name:"):
            continue
        body = []
        for following in lines[index + 2:]:
            if following.strip() and not following.startswith("   "):
                break
            body.append(following[3:])
        name = option[len(":name:"):].strip()
        assert name not in blocks, f"two blocks are named {name}"
        blocks[name] = "\n".join(body).strip("\n") + "\n"
    return blocks


def document_blocks():
    blocks = named_blocks(DOCUMENT.read_text())
    missing = {CONFIGURATION, ADDITION, SCHEMATIC, BENCH} - set(blocks)
    assert not missing, f"the document has no block named {', '.join(sorted(missing))}"
    return blocks


def signoff(*arguments, cwd):
    return subprocess.run(["signoff", *arguments], cwd=cwd, capture_output=True, text=True,
                          timeout=RUN_LIMIT_SECONDS)


def last_line(process):
    lines = process.stdout.strip().splitlines()
    return lines[-1] if lines else ""


def test_block_reader_takes_named_blocks_only():
    text = ("Title\n=====\n\n.. code-block:: toml\n   :name: a.toml\n\n   x = 1\n\n   y = 2\n\nText.\n\n"
            ".. code-block:: sh\n\n   make\n")
    assert named_blocks(text) == {"a.toml": "x = 1\n\ny = 2\n"}


def test_document_configurations_are_valid(tmp_path):
    blocks = document_blocks()
    least = tmp_path / "my_pair.toml"
    least.write_text(blocks[CONFIGURATION])
    whole = tmp_path / "my_pair_whole.toml"
    whole.write_text(blocks[CONFIGURATION] + "\n" + blocks[ADDITION])
    for path in (least, whole):
        process = signoff("validate", str(path), cwd=tmp_path)
        assert process.returncode == 0, process.stdout + process.stderr


def test_validation_refuses_a_garbled_configuration(tmp_path):
    garbled = tmp_path / "my_pair.toml"
    garbled.write_text(document_blocks()[CONFIGURATION].replace("ports =", "port ="))
    process = signoff("validate", str(garbled), cwd=tmp_path)
    assert process.returncode != 0


@pytest.mark.kit
def test_user_signs_off_a_cell_of_their_own(tmp_path):
    blocks = document_blocks()
    user = tmp_path / "user"
    for name in (CONFIGURATION, SCHEMATIC, BENCH):
        path = user / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(blocks[name])
    (user / "my_pair.py").write_text(GENERATOR)

    environment = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
    build = subprocess.run([sys.executable, "my_pair.py", "build/gds/my_pair.gds"], cwd=user, env=environment,
                           capture_output=True, text=True, timeout=RUN_LIMIT_SECONDS)
    assert build.returncode == 0, build.stderr
    assert (user / "build" / "gds" / "my_pair.gds").is_file()
    assert not (user / "build" / "cache").exists()

    drawn = signoff("run", CONFIGURATION, "--only", "drc,lvs,pex", "-j", "1", cwd=user)
    assert drawn.returncode == 0, drawn.stdout + drawn.stderr
    assert last_line(drawn).startswith("SIGNOFF PARTIAL "), drawn.stdout

    # without a bench the analog kind cannot pass its specification
    unmeasured = signoff("run", CONFIGURATION, "--only", "spec", "-j", "1", cwd=user)
    assert unmeasured.returncode == 1, unmeasured.stdout + unmeasured.stderr
    assert last_line(unmeasured).startswith("SIGNOFF FAIL "), unmeasured.stdout

    configuration = user / CONFIGURATION
    configuration.write_text(configuration.read_text() + "\n" + blocks[ADDITION])
    whole = signoff("run", CONFIGURATION, "-j", "1", cwd=user)
    assert whole.returncode == 0, whole.stdout + whole.stderr
    assert last_line(whole).startswith("SIGNOFF PASS "), whole.stdout
