# ---------------------------------------------------------------------------
# conftest.py  shared fixtures of the measurement tests
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import make_cases  # noqa: E402


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cases")
    make_cases.main(folder)
    return folder
