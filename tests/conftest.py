import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

CASES = os.path.join(ROOT, "tests", "cases")


@pytest.fixture(autouse=True)
def keep_priority(monkeypatch):
    """The benches' mains lower their own priority; the test process keeps its own."""
    monkeypatch.setattr(os, "nice", lambda increment: os.getpriority(os.PRIO_PROCESS, 0))
