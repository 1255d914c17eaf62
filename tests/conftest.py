import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def design():
    return json.loads((ROOT / "design" / "units.json").read_text())
