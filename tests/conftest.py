import pytest

from dubtank.inductor.yue import load_substrate
from dubtank.stack import load_stack


@pytest.fixture(scope="session")
def stack():
    return load_stack()


@pytest.fixture(scope="session")
def substrate(stack):
    return load_substrate(stack)
