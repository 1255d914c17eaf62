import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "layout"))


@pytest.fixture(scope="session")
def design():
    return json.loads((ROOT / "design" / "units.json").read_text())
