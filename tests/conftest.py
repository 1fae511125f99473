import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def sine_raw(tmp_path_factory):
    """Binary and ASCII raw files of the known-answer deck, made by ngspice."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("sine")
    shutil.copy(CASES / "sine_into_resistor.sp", folder)
    result = subprocess.run(["ngspice", "-b", "sine_into_resistor.sp"], cwd=folder,
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "sine_binary.raw", folder / "sine_ascii.raw"
