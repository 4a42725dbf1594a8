from pathlib import Path

import pytest

from enqlatch.alg1 import parse_matrix

CASES = Path(__file__).resolve().parents[1] / "cases" / "alg1"


@pytest.fixture(scope="session")
def cases() -> Path:
    return CASES


@pytest.fixture(scope="session")
def ldavpm():
    return parse_matrix((CASES / "ldavpm.matrix").read_text())
