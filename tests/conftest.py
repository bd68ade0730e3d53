import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


# LISTED MISSES
# A case named in tests/misses, with its reason, is an expected failure: it is reported and does
# not fail the run.
def _listed():
    listed = {}
    path = ROOT / "tests" / "misses"
    if path.exists():
        for line in path.read_text().splitlines():
            parts = line.split(None, 1)
            if len(parts) == 2 and not parts[0].startswith("#"):
                listed[parts[0]] = parts[1]
    return listed


def pytest_collection_modifyitems(items):
    listed = _listed()
    for item in items:
        if item.nodeid in listed:
            item.add_marker(pytest.mark.xfail(reason=listed[item.nodeid], strict=False))
