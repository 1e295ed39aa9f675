import pytest

from elmpac import tech


@pytest.fixture(scope="session")
def sky130():
    return tech.load("sky130")
