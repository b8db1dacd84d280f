import json
from pathlib import Path

import pytest

REPORTS = Path(__file__).resolve().parent.parent / "reports"


@pytest.fixture
def report():
    """Load a results file that `make test` produced before pytest ran; missing is a failure."""
    def load(name):
        f = REPORTS / f"{name}.json"
        assert f.is_file(), f"reports/{name}.json is missing: run `make test` (it runs the benches first)"
        return json.loads(f.read_text())
    return load
