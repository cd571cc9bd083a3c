import json
import os
import shutil
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
PENDING = Path(__file__).parent.parent / "signoff" / "pending"

# GOORC_BUILD names one built design, such as build/sky130/attempts/1, for the tests that predict it; by
# default they take the drawn design of each kit
BUILT = os.environ.get("GOORC_BUILD")


def predicted_kits(kits):
    """The kits whose built design the prediction tests take: the kit of GOORC_BUILD, or else every kit."""
    if not BUILT:
        return tuple(kits)
    path = ROOT / BUILT / "sizes.json"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: GOORC_BUILD names no sized design")
    return (json.loads(path.read_text())["kit"],)


def built(kit):
    """The folder of the built design that the prediction tests take for a kit."""
    return ROOT / BUILT if BUILT else ROOT / "build" / kit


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
