from pathlib import Path

import pytest


@pytest.fixture
def cases():
    return Path(__file__).resolve().parent / "cases"
