import pytest

from elmpac import tech


@pytest.fixture(scope="session")
def sky130():
    return tech.load("sky130")


@pytest.fixture(scope="session")
def sg13g2():
    return tech.load("sg13g2")


@pytest.fixture(scope="session", params=["sky130", "sg13g2"])
def kit(request):
    return tech.load(request.param)
