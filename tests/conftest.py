"""Tests run from the repository root's view: tech/ and huvox/ import as packages."""
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


@pytest.fixture
def stand_in_path():
    """PATH with tests/cases/spice first, whose ngspice exits 0 and writes nothing."""
    return f"{ROOT / 'tests' / 'cases' / 'spice'}{os.pathsep}{os.environ['PATH']}"
