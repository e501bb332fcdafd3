import os
import subprocess
import sys
from importlib import metadata
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODULES = sorted(path.stem for path in (ROOT / "awatile").glob("*.py") if path.stem != "__init__")


def python(code, cwd, path=None):
    environment = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
    if path:
        environment["PYTHONPATH"] = str(path)
    return subprocess.run([sys.executable, "-c", code], cwd=cwd, env=environment,
                          capture_output=True, text=True, timeout=60)


def import_all():
    return "; ".join([f"import awatile.{module}" for module in MODULES] + ["print(awatile.__file__)"])


def test_installed_package_imports_outside_the_repository(tmp_path):
    process = python(import_all(), cwd=tmp_path)
    assert process.returncode == 0, process.stderr
    assert Path(process.stdout.strip()) == ROOT / "awatile" / "__init__.py"


def test_checkout_is_not_on_the_path_outside_it(tmp_path):
    # the converter's scripts stay out of the package
    process = python("import sar_adc.weights", cwd=tmp_path)
    assert process.returncode != 0
    assert "No module named 'sar_adc'" in process.stderr


def test_pip_install_gives_the_package_and_its_dependency(tmp_path, pip_installed):
    target = pip_installed

    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    process = python(import_all(), cwd=elsewhere, path=target)
    assert process.returncode == 0, process.stderr
    assert Path(process.stdout.strip()) == target / "awatile" / "__init__.py"

    distribution, = [item for item in metadata.distributions(path=[str(target)])
                     if item.metadata["Name"] == "awatile"]
    assert any(requirement.startswith("klayout") for requirement in distribution.requires)
    installed = sorted(Path(item).stem for item in distribution.files
                       if str(item).startswith("awatile/") and str(item).endswith(".py"))
    assert installed == sorted(MODULES + ["__init__"])
