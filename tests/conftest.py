# Test set-up and listed misses
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"
MISS_PREFIX = "outputtanksizer:miss:"

pytest_plugins = ["pytester"]


def listed_misses(path=PENDING):
    """Names of the failing cases that signoff/pending lists as outputtanksizer:miss:NAME, each with a reason."""
    names = set()
    for line in Path(path).read_text().splitlines():
        fields = line.split(None, 1)
        if not fields or not fields[0].startswith(MISS_PREFIX) or fields[0] == MISS_PREFIX + "*":
            continue
        if len(fields) < 2 or not fields[1].strip():
            raise pytest.UsageError(f"{path}: the row {fields[0]} gives no reason")
        names.add(fields[0][len(MISS_PREFIX):])
    return names


def pytest_addoption(parser):
    parser.addini("miss_pending", "the pending list whose outputtanksizer:miss rows name the listed misses",
                  default=str(PENDING))


def pytest_configure(config):
    config.addinivalue_line("markers", "miss(name): a case that fails, listed in signoff/pending as "
                                       "outputtanksizer:miss:NAME; it runs, and a pass fails the suite")


def pytest_collection_modifyitems(config, items):
    # A listed miss runs and reports as an expected failure. Once it passes, strict xfail fails the suite, so that
    # its row is dropped. A case marked as a miss that the list does not hold fails.
    marked = [item for item in items if item.get_closest_marker("miss") is not None]
    if not marked:
        return
    path = Path(config.getini("miss_pending"))
    if not path.is_absolute():
        path = Path(config.rootpath) / path
    misses = listed_misses(path)
    for item in marked:
        marker = item.get_closest_marker("miss")
        name = marker.args[0] if marker.args else ""
        if name in misses:
            item.add_marker(pytest.mark.xfail(strict=True, reason=f"listed miss {MISS_PREFIX}{name}"))
        else:
            item.user_properties.append(("unlisted_miss", name))


def pytest_runtest_setup(item):
    for key, name in item.user_properties:
        if key == "unlisted_miss":
            pytest.fail(f"the case is marked as the miss {name!r}, which {PENDING.name} does not list as "
                        f"{MISS_PREFIX}{name}", pytrace=False)
