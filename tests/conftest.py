import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Every library cell and bench deck, built once into a folder of the session's own."""
    folder = tmp_path_factory.mktemp("build")
    result = subprocess.run([sys.executable, "-m", "fringetank.build", "--build", str(folder)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder
