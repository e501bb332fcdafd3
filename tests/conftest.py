import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def pytest_configure(config):
    config.addinivalue_line("markers", "kit: needs the PDK, Magic and signoff extract on this machine")
    config.addinivalue_line("markers", "slow: simulates a whole register, over a minute of ngspice")


@pytest.fixture(scope="session")
def pip_installed(tmp_path_factory):
    """The package installed by pip from a copy of its sources into a target folder, which is returned."""
    base = tmp_path_factory.mktemp("pip_installed")
    source = base / "source"
    source.mkdir()
    for name in ("pyproject.toml", "README.md"):
        shutil.copy(ROOT / name, source)
    shutil.copytree(ROOT / "awatile", source / "awatile", ignore=shutil.ignore_patterns("__pycache__"))
    target = base / "site"
    subprocess.run([sys.executable, "-m", "pip", "install", "-q", "--disable-pip-version-check",
                    "--no-deps", "--no-build-isolation", "--no-index", "--target", str(target), str(source)],
                   check=True, capture_output=True, text=True, timeout=300)
    return target
