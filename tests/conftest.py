import shutil
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
PENDING = Path(__file__).parent.parent / "signoff" / "pending"


def listed_misses():
    """{test id: reason} of the rows goorc:test:ID in the pending list."""
    rows = {}
    for line in PENDING.read_text().splitlines() if PENDING.is_file() else ():
        words = line.split(None, 1)
        if words and words[0].startswith("goorc:test:"):
            rows[words[0].removeprefix("goorc:test:")] = words[1].strip() if len(words) > 1 else ""
    return rows


def pytest_collection_modifyitems(config, items):
    # a listed miss still runs and is reported, but does not fail the run
    misses = listed_misses()
    for item in items:
        if item.nodeid in misses:
            item.add_marker(pytest.mark.xfail(reason=f"listed miss: {misses[item.nodeid]}", strict=False))


@pytest.fixture
def project(tmp_path):
    """A project root holding only the test design intent."""
    (tmp_path / "design" / "sky130").mkdir(parents=True)
    shutil.copy(CASES / "intent_sky130.toml", tmp_path / "design" / "sky130" / "correlator.toml")
    return tmp_path
